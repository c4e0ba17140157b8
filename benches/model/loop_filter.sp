ravagc model: loop filter output current against VENV less VREF and against VC
* VC is held at 41 levels from 0 to VDD and the error VENV - VREF is swept at each, finely near the
* balance and coarsely out to the boost and floor hold. The table holds Gm, the finite gain, the
* offset, the boost and the armed hold.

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

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vc) v(venv) v(vref) i(vvc)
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
.endc
.end
