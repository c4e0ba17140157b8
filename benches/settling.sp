ravagc settling: 20 dB input steps up and down within the span
.include benches/fixture.spice

* Input 20 mVpp, then 200 at 25 us, 20 at 40 us, 32 at 55 us, 320 at 65 us and 32 at 80 us.
* Each step is a sine started at a whole period, so it lands at a zero crossing.
vcm cm 0 0.75
vsp1 sigp sp1 sin(0 5m 1meg)
vsp2 sp1 sp2 sin(0 45m 1meg 25u)
vsp3 sp2 sp3 sin(0 -45m 1meg 40u)
vsp4 sp3 sp4 sin(0 3m 1meg 55u)
vsp5 sp4 sp5 sin(0 72m 1meg 65u)
vsp6 sp5 cm sin(0 -72m 1meg 80u)
vsn1 sign sn1 sin(0 -5m 1meg)
vsn2 sn1 sn2 sin(0 -45m 1meg 25u)
vsn3 sn2 sn3 sin(0 45m 1meg 40u)
vsn4 sn3 sn4 sin(0 -3m 1meg 55u)
vsn5 sn4 sn5 sin(0 -72m 1meg 65u)
vsn6 sn5 cm sin(0 72m 1meg 80u)
vtest test_src 0 0
vforce vforce_src 0 0

xdut inp inn outp outn vref ibias test vforce atest vdd 0 channel

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 10n 95u 0 10n
let vout = v(outp) - v(outn)
wrdata out.txt vout
.endc
.end
