ravagc dc_step: servo recovery from a DC step at the input, maximum gain
.include benches/fixture.spice

* A 5 mV differential DC step at 2 us, as from a mixer whose offset moves; the servo must
* bring the output back to its offset within a few of its time constants.
vsp sigp 0 pwl(0 0.75 2u 0.75 2.01u 0.7525)
vsn sign 0 pwl(0 0.75 2u 0.75 2.01u 0.7475)
vtest test_src 0 {vdd}
vforce vforce_src 0 {vdd}

xdut inp inn outp outn vref ibias test vforce atest vdd 0 channel

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn)
tran 10n 22u 0 10n
let vout = v(outp) - v(outn)
meas tran before avg vout from=1u to=2u
meas tran kick max vout from=2u to=6u
meas tran after avg vout from=20u to=22u
let residual_mv = abs(after - before) * 1e3
let kick_mv = (kick - before) * 1e3
echo "residual_mv = $&residual_mv"
echo "kick_mv = $&kick_mv"
.endc
.end
