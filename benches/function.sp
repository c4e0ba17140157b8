ravagc function: settled output at 80 mVpp and 1 MHz
.include benches/fixture.spice

.param vin_pp=80m
vsp sigp 0 dc 0.75 sin(0.75 {vin_pp/4} 1meg)
vsn sign 0 dc 0.75 sin(0.75 {-vin_pp/4} 1meg)
* TEST left open: the on-chip pull-down selects normal mode
vforce vforce_src 0 0

xdut inp inn outp outn vref ibias test vforce atest vdd 0 channel

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 10n 40u 0 10n
let vout = v(outp) - v(outn)
wrdata out.txt vout
.endc
.end
