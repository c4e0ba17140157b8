ravagc gain_range: gain at 1 MHz with VC forced through test mode
.include benches/fixture.spice
.csparam vsup={vdd}

* differential drive from one AC source
vcm cm 0 0.75
vdiff d 0 dc 0 ac 1
ep sigp cm d 0 0.5
en sign cm d 0 -0.5
vtest test_src 0 {vdd}
vforce vforce_src 0 0

xdut inp inn outp outn vref ibias test vforce atest vdd 0 channel

* A 1 Tohm shunt on every node carries the test-mode operating points at ss_cold through the
* near-singular steps of gmin stepping, where ngspice otherwise fell back to an unsettled
* transient operating point. At tt the figures moved by under 1e-5 dB.
.option method=gear reltol=1e-4 rshunt=1e12
* Up to 0.3 VDD the gain lies below the span at every corner, so only VFORCE = 0 is taken there.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach share 0 0.3 0.325 0.35 0.375 0.4 0.425 0.45 0.475 0.5 0.525 0.55 0.575 0.6 0.625 0.65 0.675 0.7 0.725 0.75 0.775 0.8 0.825 0.85 0.875 0.9 0.925 0.95 0.975 1
  let level = $share * vsup
  alter vforce dc = $&level
  ac lin 1 1meg 1meg
  let vout = v(outp) - v(outn)
  let vforce_v = vout * 0 + level
  wrdata gain_{$share}.txt vout vforce_v
end
.endc
.end
