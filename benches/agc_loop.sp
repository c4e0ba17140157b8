ravagc agc_loop: closed loop at the fastest point with a four-tone amplitude modulation
* Run by the agc_loop command bench, which sets vin_pp from a gain sweep first.
.include benches/fixture.spice

* Each tone moves the amplitude by 2.5 %; all are whole periods of the 100 us record, and they
* bracket crossovers from 40 to 350 kHz.
.param depth=0.025 tone1=40k tone2=100k tone3=200k tone4=350k
.func envelope(t) {1 + depth * (cos(2*pi*tone1*t) + cos(2*pi*tone2*t + 2) + cos(2*pi*tone3*t + 4)
+ + cos(2*pi*tone4*t + 1))}
bsp sigp 0 v = 0.75 + vin_pp / 4 * envelope(time) * sin(2 * pi * 1meg * time)
bsn sign 0 v = 0.75 - vin_pp / 4 * envelope(time) * sin(2 * pi * 1meg * time)
vtest test_src 0 0
vforce vforce_src 0 0

xdut inp inn outp outn vref ibias test vforce atest vdd 0 channel

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn)
tran 10n 130u 0 10n
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata out.txt vout vin
.endc
.end
