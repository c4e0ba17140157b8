ravagc atest: detector output on ATEST in test mode at two output amplitudes
.include benches/fixture.spice

* 4 mVpp, then 8 mVpp from 20 us, at maximum forced gain: outputs of about 100 and 200 mVpp,
* where the hold node follows the peak (above VREF + 20 mV the fast discharge would pull it down)
vcm cm 0 0.75
vsp1 sigp sp1 sin(0 1m 1meg)
vsp2 sp1 cm sin(0 1m 1meg 20u)
vsn1 sign sn1 sin(0 -1m 1meg)
vsn2 sn1 cm sin(0 -1m 1meg 20u)
vtest test_src 0 {vdd}
vforce vforce_src 0 {vdd}

xdut inp inn outp outn vref ibias test vforce atest vdd 0 channel

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(atest) v(xdut.env)
tran 5n 40u 0 5n
let outp = v(outp)
let outn = v(outn)
let atest = v(atest)
let venv = v(xdut.env)
wrdata out.txt outp outn atest venv
.endc
.end
