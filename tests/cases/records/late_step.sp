ravagc records test case: the second step starts between two carrier periods
.include benches/fixture.spice
vsp1 sigp sp1 sin(0 5m 1meg)
vsp2 sp1 cm sin(0 45m 1meg 25.5u)
vsn1 sign sn1 sin(0 -5m 1meg)
vsn2 sn1 cm sin(0 -45m 1meg 25.5u)
.control
tran 10n 40u 0 10n
.endc
.end
