ravagc offset: differential output offset at maximum gain, servo on, no signal
.include benches/fixture.spice

vsp sigp 0 0.75
vsn sign 0 0.75
vtest test_src 0 {vdd}
vforce vforce_src 0 {vdd}

xdut inp inn outp outn vref ibias test vforce atest vdd 0 channel

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 50n 10u 0 50n
let vout = v(outp) - v(outn)
wrdata out.txt vout
.endc
.end
