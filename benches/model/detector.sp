ravagc model: detector tracking, charging and release currents, hold capacitance
* Copy t follows a 1 MHz sine of 200 mVpp differential on VCM through the second VGA's output
* impedance, as at regulation, with the bias cell and the loop filter on its pins as in the channel.
* Copy f has the hold node forced: one input is moved above it for the charging current, then
* both inputs sit low while the hold node is swept for the bleed and the fast discharge.

vsup vdd 0 {vdd}
vbench bsup 0 {vdd}

* tracking copy
ibias_t bsup ibias_t 10u
vvref_t vref_src_t 0 0.8
rvref_t vref_src_t vref_t 1k
xbias_t ibias_t vref_t vcm_t ib1_t ib2_t ib_det_t ib_lf_t ib_servo_t vdd 0 bias
bsp sp 0 v = v(vcm_t) + 0.05 * sin(2 * pi * 1meg * time)
bsn sn 0 v = v(vcm_t) - 0.05 * sin(2 * pi * 1meg * time)
rsp sp inp 2.5k
rsn sn inn 2.5k
csp inp 0 2.3p
csn inn 0 2.3p
xdet_t inp inn vref_t venv_t venv_t ib_det_t vdd 0 peak_detector
xwenv_t venv_t 0 cparasitic c=20f
ven en 0 {vdd}
venb enb 0 0
xlf_t venv_t vref_t vc_t en enb ib_lf_t vdd 0 loop_filter
xwvc_t vc_t 0 cparasitic c=100f

* forced copy
ibias_f bsup ibias_f 10u
vvref_f vref_src_f 0 0.8
rvref_f vref_src_f vref_f 1k
xbias_f ibias_f vref_f vcm_f ib1_f ib2_f ib_det_f ib_lf_f ib_servo_f vdd 0 bias
vforce venv_f 0 dc 0.8 ac 1
vdelta inp_f high 0
ehigh high 0 venv_f 0 1
vlow inn_f low -0.1
elow low 0 venv_f 0 1
xdet_f inp_f inn_f vref_f venv_f venv_f ib_det_f vdd 0 peak_detector
xlf_f venv_f vref_f vc_f en enb ib_lf_f vdd 0 loop_filter
vvc_f vc_f 0 0.65

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(venv_t) v(vref_t) v(vcm_t) i(vforce) v(venv_f) v(inp_f)

* charging current against the input's overdrive, hold node at VREF
dc vdelta -20m 60m 0.25m
let overdrive = v(inp_f) - v(venv_f)
let sink = i(vforce)
wrdata charge.txt overdrive sink

* bleed and fast discharge against the hold node, inputs 0.1 V below it
alter vdelta dc = -0.1
dc vforce 0.70 1.0 1m
let venv = v(venv_f)
let sink = i(vforce)
wrdata release.txt venv sink

* hold node capacitance
alter vforce dc = 0.8
ac lin 1 200k 200k
let chold = -imag(i(vforce)) / (2 * pi * 200k)
let venv = real(v(venv_f))
wrdata hold.txt venv chold

* error at the regulated amplitude
tran 5n 8u 3u 5n
let inp = v(inp)
let inn = v(inn)
let venv = v(venv_t)
let vref = v(vref_t)
let vcm = v(vcm_t)
wrdata track.txt inp inn venv vref vcm
.endc
.end
