ravagc records test case: the n side of the second step is missing
.include benches/fixture.spice
vsp1 sigp sp1 sin(0 5m 1meg)
vsp2 sp1 cm sin(0 45m 1meg 25u)
vsn1 sign cm sin(0 -5m 1meg)
.control
tran 10n 40u 0 10n
.endc
.end
