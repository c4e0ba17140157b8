ravagc records test case: 20 mVpp, 200 mVpp at 10 us, 20 mVpp at 25 us, end at 40 us
.include benches/fixture.spice
vsp1 sigp sp1 sin(0 5m 1meg)
vsp2 sp1 sp2 sin(0 45m 1meg 10u)
vsp3 sp2 cm sin(0 -45m 1meg 25u)
vsn1 sign sn1 sin(0 -5m 1meg)
vsn2 sn1 sn2 sin(0 -45m 1meg 10u)
vsn3 sn2 cm sin(0 45m 1meg 25u)
.control
tran 10n 40u 0 10n
.endc
.end
