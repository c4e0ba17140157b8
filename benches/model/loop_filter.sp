ravagc model: loop filter output current against VENV less VREF and against VC
* VC is held at 41 levels from 0 to VDD and the error VENV - VREF is swept at each, finely near the
* balance and coarsely out to the boost. The table holds Gm, the finite gain, the offset and the
* boost, with the floor hold's arm node forced low. The hold and its arm node come from the same
* copy with the arm node forced; loop_filter_step.sp steps the error and runs the AC response.

vsup vdd 0 {vdd}
vbench bsup 0 {vdd}
ibias bsup ibias 10u
vvref vref_src 0 0.8
rvref vref_src vref 1k
xbias ibias vref vcm ib_vga1 ib_vga2 ib_det ib_lf ib_servo vdd 0 bias

verr venv shift 0
eshift shift 0 vref 0 1
ven en 0 {vdd}
venb enb 0 0
vvc vc 0 dc 0.65 ac 1
xlf venv vref vc en enb ib_lf vdd 0 loop_filter
varm xlf.arm 0 dc 0 ac 0

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vc) v(venv) v(vref) i(vvc) i(varm) v(xlf.arm) @n.xlf.xsink_out_on.nsg13_lv_nmos[ids]
let vmax = @vsup[dc]
let vstep = vmax / 40
let vstop = vmax + vstep / 2
set vsteps = "$&vstep"
set vstops = "$&vstop"

dc verr -6m 6m 0.25m vvc 0 $vstops $vsteps
let vc_v = v(vc)
let error = v(venv) - v(vref)
let source = i(vvc)
wrdata fine.txt vc_v error source

dc verr -150m 150m 5m vvc 0 $vstops $vsteps
let vc_v = v(vc)
let error = v(venv) - v(vref)
let source = i(vvc)
wrdata coarse.txt vc_v error source

* output capacitance on VC, C_loop included
ac lin 1 100k 100k
let cloop = -imag(i(vvc)) / (2 * pi * 100k)
let vc_v = 0.65
wrdata cloop.txt vc_v cloop

* sink mirror output against the error, arm node at mid-rail
alter vvc dc = 0.65
alter varm dc = 0.6
dc verr -150m 150m 1m
let error = v(venv) - v(vref)
let sink = @n.xlf.xsink_out_on.nsg13_lv_nmos[ids]
wrdata arm.txt error sink

* arm node's current against the error at 11 arm levels, as its trip point moves with the level
let astep = vmax / 10
let astop = vmax + astep / 2
set asteps = "$&astep"
set astops = "$&astop"
dc verr -150m 150m 2m varm 0 $astops $asteps
let arm_v = v(xlf.arm)
let error = v(venv) - v(vref)
let arm_source = i(varm)
wrdata arm_table.txt arm_v error arm_source

* arm node capacitance
alter verr dc = 0
alter vvc acmag = 0
alter varm acmag = 1
ac lin 1 1meg 1meg
let carm = -imag(i(varm)) / (2 * pi * 1meg)
wrdata carm.txt carm

* floor hold: armed less disarmed against VC, and its gate against the arm node below the floor
alter varm dc = 0
dc vvc 0 $vstops $vsteps
let vc_v = v(vc)
let source = i(vvc)
wrdata hold_off.txt vc_v source
alter varm dc = $&vmax
dc vvc 0 $vstops $vsteps
let vc_v = v(vc)
let source = i(vvc)
wrdata hold_on.txt vc_v source
alter vvc dc = 0.5
dc varm 0 $&vmax 10m
let arm = v(xlf.arm)
let source = i(vvc)
wrdata hold_gate.txt arm source
.endc
.end
