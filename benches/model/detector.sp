ravagc model: detector charging and release currents and hold node capacitances
* Both hold nodes are forced. One input is moved above its own hold node for that half's
* charging current, then both inputs sit 0.1 V below their nodes while the two nodes are swept
* over a grid for the bleed and the fast discharge. The loop filter's inputs are left out, which
* keeps this sweep fast; loop_filter.sp measures their capacitance.

vsup vdd 0 {vdd}
vbench bsup 0 {vdd}
ibias bsup ibias 10u
vvref vref_src 0 0.8
rvref vref_src vref 1k
xbias ibias vref vcm ib_vga1 ib_vga2 ib_det ib_lf ib_servo vdd 0 bias

vforcep envp 0 dc 0.8 ac 0
vforcen envn 0 dc 0.8 ac 0
vdeltap inp highp 0
ehighp highp 0 envp 0 1
vdeltan inn highn -0.1
ehighn highn 0 envn 0 1
xdet inp inn vref envp envn envp envn ib_det vdd 0 peak_detector

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vforcep) i(vforcen) v(envp) v(envn) v(inp) v(inn)

* each half's charging current against its input's overdrive, both hold nodes at VREF
dc vdeltap -20m 60m 0.25m
let overdrive = v(inp) - v(envp)
let sink = i(vforcep)
wrdata charge_p.txt overdrive sink
alter vdeltap dc = -0.1
dc vdeltan -20m 60m 0.25m
let overdrive = v(inn) - v(envn)
let sink = i(vforcen)
wrdata charge_n.txt overdrive sink

* bleed and fast discharge over both hold nodes, inputs 0.1 V below them
alter vdeltan dc = -0.1
dc vforcep 0.70 1.10 5m vforcen 0.70 1.10 5m
let venvp = v(envp)
let venvn = v(envn)
let sinkp = i(vforcep)
let sinkn = i(vforcen)
wrdata release.txt venvp venvn sinkp sinkn

* hold node capacitances, each with the other node and both inputs still
alter vforcep dc = 0.8
alter vforcen dc = 0.8
alter ehighp gain = 0
alter ehighn gain = 0
alter vdeltap dc = 0.7
alter vdeltan dc = 0.7
alter vforcep acmag = 1
ac lin 1 200k 200k
let chold = -imag(i(vforcep)) / (2 * pi * 200k)
wrdata hold_p.txt chold
alter vforcep acmag = 0
alter vforcen acmag = 1
ac lin 1 200k 200k
let chold = -imag(i(vforcen)) / (2 * pi * 200k)
wrdata hold_n.txt chold
.endc
.end
