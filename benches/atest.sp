ravagc atest: joined hold nodes on ATEST in test mode at two output amplitudes
.include benches/fixture.spice

* 3 mVpp, then 6 mVpp from 20 us, at maximum forced gain
* The second level stays under the fast-discharge threshold (VENV at VREF + 16 to 20 mV, an
* output of about 260 mVpp) at every corner: 6 mVpp gives 135 to 215 mVpp for 27 to 31 dB.
vcm cm 0 0.75
vsp1 sigp sp1 sin(0 0.75m 1meg)
vsp2 sp1 cm sin(0 0.75m 1meg 20u)
vsn1 sign sn1 sin(0 -0.75m 1meg)
vsn2 sn1 cm sin(0 -0.75m 1meg 20u)
vtest test_src 0 {vdd}
vforce vforce_src 0 {vdd}

xdut inp inn outp outn vref ibias test vforce atest vdd 0 channel

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(atest) v(xdut.envp) v(xdut.envn)
tran 10n 40u 0 10n
let outp = v(outp)
let outn = v(outn)
let atest = v(atest)
let venvp = v(xdut.envp)
let venvn = v(xdut.envn)
wrdata out.txt outp outn atest venvp venvn
.endc
.end
