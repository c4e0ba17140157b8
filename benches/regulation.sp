ravagc regulation: settled output from 20 to 320 mVpp at 1 MHz
.include benches/fixture.spice

* Input staircase 20, 40, 80, 160, 320 mVpp; each step is a sine started at a whole period, so it
* lands at a zero crossing. Steps at 30, 45, 60 and 75 us; record ends at 90 us.
vcm cm 0 0.75
vsp1 sigp sp1 sin(0 5m 1meg)
vsp2 sp1 sp2 sin(0 5m 1meg 30u)
vsp3 sp2 sp3 sin(0 10m 1meg 45u)
vsp4 sp3 sp4 sin(0 20m 1meg 60u)
vsp5 sp4 cm sin(0 40m 1meg 75u)
vsn1 sign sn1 sin(0 -5m 1meg)
vsn2 sn1 sn2 sin(0 -5m 1meg 30u)
vsn3 sn2 sn3 sin(0 -10m 1meg 45u)
vsn4 sn3 sn4 sin(0 -20m 1meg 60u)
vsn5 sn4 cm sin(0 -40m 1meg 75u)
vtest test_src 0 0
vforce vforce_src 0 0

xdut inp inn outp outn vref ibias test vforce atest vdd 0 channel

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 10n 90u 0 10n
let vout = v(outp) - v(outn)
wrdata out.txt vout
.endc
.end
