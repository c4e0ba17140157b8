ravagc model: servo network, output offset and input noise at maximum gain
* The forward path with the servo closed at VC = VDD gives the output offset and the .noise figure;
* KLU breaks .noise, so the default sparse solver stays.
* Three more servo_net copies, each with its other nodes held, give R_int, C_int, the servo
* weight k at the gates and the input network loss.

vsup vdd 0 {vdd}
vbench bsup 0 {vdd}
ibias bsup ibias 10u
vvref vref_src 0 0.8
rvref vref_src vref 1k
xbias ibias vref vcm ib_vga1 ib_vga2 ib_det ib_lf ib_servo vdd 0 bias

* closed forward path, no signal
vcmin cm 0 0.75
vdiff d 0 dc 0 ac 1
ep sigp cm d 0 0.5
en sign cm d 0 -0.5
rinp sigp inp 100 noisy=0
rinn sign inn 100 noisy=0
xnet inp inn outp outn aip ain sp sn gp gn 0 servo_net
xservo aip ain sp sn vcm scm scm ib_servo vdd 0 servo_amp
vcs vc 0 {vdd}
xvga1 gp gn m1p m1n vc vcm ib_vga1 cm1 cm1 vdd 0 vga
xvga2 m1p m1n outp outn vc vcm ib_vga2 cm2 cm2 vdd 0 vga
vholdp venvp 0 0.8
vholdn venvn 0 0.8
xdet outp outn vref venvp venvn venvp venvn ib_det vdd 0 peak_detector
cloadp outp 0 2p
cloadn outn 0 2p
xwgp gp 0 cparasitic c=20f
xwgn gn 0 cparasitic c=20f
xwm1p m1p 0 cparasitic c=40f
xwm1n m1n 0 cparasitic c=40f
xwop outp 0 cparasitic c=300f
xwon outn 0 cparasitic c=300f
xwaip aip 0 cparasitic c=20f
xwain ain 0 cparasitic c=20f
xwsp sp 0 cparasitic c=30f
xwsn sn 0 cparasitic c=30f

* R_int: OUTP driven, AIN held
vr_outp outpr 0 dc 0.75 ac 1
vr_outn outnr 0 dc 0.75
vr_aip aipr 0 dc 0.75
vr_ain ainr 0 dc 0.75
vr_ao aor 0 dc 0.75
vr_in inr 0 dc 0.75
xr inr inr outpr outnr aipr ainr aor aor gpr gnr 0 servo_net

* C_int and the weight k: AOP driven, chip input through 100 ohm
vc_out outc 0 dc 0.75
vc_aip aipc 0 dc 0.75
vc_ain ainc 0 dc 0.75
vc_aop aopc 0 dc 0.75 ac 1
vc_aon aonc 0 dc 0.75
vc_inp inpc_s 0 dc 0.75
vc_inn innc_s 0 dc 0.75
rc_inp inpc_s inpc 100 noisy=0
rc_inn innc_s innc 100 noisy=0
xc inpc innc outc outc aipc ainc aopc aonc gpc gnc 0 servo_net

* input network loss: source driven through 100 ohm, AOP held
vl_out outl 0 dc 0.75
vl_ai ail 0 dc 0.75
vl_ao aol 0 dc 0.75
vl_inp inpl_s 0 dc 0.75 ac 1
vl_inn innl_s 0 dc 0.75
rl_inp inpl_s inpl 100 noisy=0
rl_inn innl_s innl 100 noisy=0
xl inpl innl outl outl ail ail aol aol gpl gnl 0 servo_net

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output offset through the servo
op
let offset = v(outp) - v(outn)
wrdata offset.txt offset

ac lin 3 0.5k 2k
let rint = real(1 / i(vr_ain))
let cint = imag(i(vc_ain)) / (2 * pi * frequency)
let weight = real(v(gpc))
let loss = real(v(gpl))
wrdata network.txt rint cint weight loss

* input-referred noise at 1 MHz, maximum gain
noise v(outp,outn) vdiff lin 3 0.9meg 1.1meg
setplot noise1
let input_v = inoise_spectrum
wrdata noise.txt input_v
.endc
.end
