ravagc test_exit: leaving test mode with VFORCE mid-range
.include benches/fixture.spice
.csparam vsup={vdd}

* The input amplitude is set in the control block so that the forced gain gives 200 mVpp,
* the point where the loop takes over when TEST falls. The small-signal gain is only the first
* guess: near the bottom of the span the shunts expand by up to 0.7 dB at 200 mVpp, and the
* loop would then correct that after the exit, which is not a step of the exit itself.
vsp sigp 0 dc 0.75 ac 0.5 sin(0.75 10m 1meg)
vsn sign 0 dc 0.75 ac -0.5 sin(0.75 -10m 1meg)

* test mode until 20 us, then TEST falls in 2 ns
vtest test_src 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
vforce vforce_src 0 {0.55*vdd}

xdut inp inn outp outn vref ibias test vforce atest vdd 0 channel

* A 1 Tohm shunt on every node carries the test-mode operating points at ss_cold through the
* near-singular steps of gmin stepping, where ngspice otherwise fell back to an unsettled
* transient operating point. At tt the figures moved by under 1e-5 dB.
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1

* gain and its slope at the forced point
let forced = 0.55 * vsup
let nudged = forced + 0.01
ac lin 1 1meg 1meg
let gain = mag(v(outp) - v(outn))
alter vforce dc = $&nudged
ac lin 1 1meg 1meg
let slope = (db(mag(v(outp) - v(outn))) - db(ac1.gain)) / 0.01
alter vforce dc = $&forced

let amplitude = 0.2 / ac1.gain / 4
let negative = -amplitude
alter @vsp[sin] = [ 0.75 $&amplitude 1meg ]
alter @vsn[sin] = [ 0.75 $&negative 1meg ]

* amplitude corrected on a short test-mode transient
save v(outp) v(outn)
tran 10n 6u 0 10n
let vout = v(outp) - v(outn)
meas tran top max vout from=4u to=6u
meas tran bottom min vout from=4u to=6u
let scaled = ac2.amplitude * 0.2 / (top - bottom)
let negative = -scaled
alter @vsp[sin] = [ 0.75 $&scaled 1meg ]
alter @vsn[sin] = [ 0.75 $&negative 1meg ]

* The loop filter takes over 1.0 to 1.8 us after TEST falls, so VC is read once it has.
save v(xdut.xcore.vc)
tran 10n 23u 0 10n
meas tran vc_before avg v(xdut.xcore.vc) from=19u to=20u
meas tran vc_after avg v(xdut.xcore.vc) from=22.5u to=23u
let vc_step_mv = (vc_after - vc_before) * 1e3
let step_db = ac2.slope * (vc_after - vc_before)
echo "vc_step_mv = $&vc_step_mv"
echo "step_db = $&step_db"
.endc
.end
