ravagc agc_loop: closed loop at the fastest point with a five-tone amplitude modulation
* Run by the agc_loop command bench, which sets vin_pp, vforce (the VC that regulates it) and
* release from the gain table. The operating point is taken in test mode at vforce, so the loop
* and the servo start settled; TEST falls at release.
.include benches/pins.spice

vdd vdd 0 {vdd}
vbench bsup 0 {vdd}
ibias bsup ibias 10u
vvref vref_src 0 0.8

* Each tone moves the amplitude by 2.5 %; all are whole periods of the 40 us record, and they
* bracket crossovers from 50 to 300 kHz.
.param depth=0.025 tone1=50k tone2=100k tone3=150k tone4=200k tone5=300k
.func envelope(t) {1 + depth * (cos(2*pi*tone1*t) + cos(2*pi*tone2*t + 2) + cos(2*pi*tone3*t + 4)
+ + cos(2*pi*tone4*t + 1) + cos(2*pi*tone5*t + 3))}
bsp sigp 0 v = 0.75 + vin_pp / 4 * envelope(time) * sin(2 * pi * 1meg * time)
bsn sign 0 v = 0.75 - vin_pp / 4 * envelope(time) * sin(2 * pi * 1meg * time)
vtest test_src 0 pwl(0 {vdd} {release} {vdd} {release+20n} 0)
vforce vforce_src 0 {vforce}

xdut inp inn outp outn vref ibias test vforce atest vdd 0 channel
.csparam stop_time={stop}

* A 1 Tohm shunt on every node carries the test-mode operating point through gmin stepping at
* ss_cold, where ngspice otherwise falls back to a transient operating point that is not settled.
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn)
tran 10n $&stop_time 0 10n
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata out.txt vout vin
.endc
.end
