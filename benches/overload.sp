ravagc overload: 20 mVpp, then 640 mVpp above the span, then 20 mVpp again
* Run by the overload command bench, which sets vforce to the VC that gives 20 mVpp 200 mVpp, and
* the times release, high and low. The operating point is taken in test mode, where an AC run at
* VFORCE = 0 first gives the minimum gain; TEST falls at release.
.include benches/pins.spice

vdd vdd 0 {vdd}
vbench bsup 0 {vdd}
ibias bsup ibias 10u
vvref vref_src 0 0.8

* each change is a sine started at a whole period, so it lands at a zero crossing
vcm cm 0 0.75
vsp1 sigp sp1 dc 0 ac 0.5 sin(0 5m 1meg)
vsp2 sp1 sp2 sin(0 155m 1meg {high})
vsp3 sp2 cm sin(0 -155m 1meg {low})
vsn1 sign sn1 dc 0 ac -0.5 sin(0 -5m 1meg)
vsn2 sn1 sn2 sin(0 -155m 1meg {high})
vsn3 sn2 cm sin(0 155m 1meg {low})
vtest test_src 0 pwl(0 {vdd} {release} {vdd} {release+20n} 0)
vforce vforce_src 0 0

xdut inp inn outp outn vref ibias test vforce atest vdd 0 channel
.csparam stop_time={stop}
.csparam start_vc={vforce}

* A 1 Tohm shunt on every node carries the test-mode operating point through gmin stepping at
* ss_cold, where ngspice otherwise falls back to a transient operating point that is not settled.
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* minimum gain at 1 MHz
ac lin 1 1meg 1meg
let gain = mag(v(outp) - v(outn))
wrdata min_gain.txt gain

alter vforce dc = $&start_vc
save v(outp) v(outn) v(xdut.xcore.vc)
tran 10n $&stop_time 0 10n
let vout = v(outp) - v(outn)
let vc = v(xdut.xcore.vc)
wrdata out.txt vout vc
.endc
.end
