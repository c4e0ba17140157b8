ravagc model: loop filter output current against the hold nodes and against VC
* Both hold-node inputs sit at VREF + error + split and VREF + error - split. VC is held at 41
* levels from 0 to VDD and the error is swept at each with no split, finely near the balance and
* coarsely out to the largest error after a step up. At VC = 0.65 V the same copy gives the
* output capacitance with C_loop, the capacitance of each input, the current with the inputs
* split by 20 mV about the same mean, and the current over a grid of both inputs.

vsup vdd 0 {vdd}
vbench bsup 0 {vdd}
ibias bsup ibias 10u
vvref vref_src 0 0.8
rvref vref_src vref 1k
xbias ibias vref vcm ib_vga1 ib_vga2 ib_det ib_lf ib_servo vdd 0 bias

verr mean shift 0
eshift shift 0 vref 0 1
vsplitp envp mean dc 0 ac 0
vsplitn envn mean dc 0 ac 0
ven en 0 {vdd}
venb enb 0 0
vvc vc 0 dc 0.65 ac 1
xlf envp envn vref vc en enb ib_lf vdd 0 loop_filter

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vc) v(mean) v(vref) v(envp) v(envn) i(vvc) i(vsplitp) i(vsplitn)
let vmax = @vsup[dc]
let vstep = vmax / 40
let vstop = vmax + vstep / 2
set vsteps = "$&vstep"
set vstops = "$&vstop"

dc verr -6m 6m 0.25m vvc 0 $vstops $vsteps
let vc_v = v(vc)
let error = v(mean) - v(vref)
let source = i(vvc)
wrdata fine.txt vc_v error source

dc verr -200m 300m 5m vvc 0 $vstops $vsteps
let vc_v = v(vc)
let error = v(mean) - v(vref)
let source = i(vvc)
wrdata coarse.txt vc_v error source

* output capacitance on VC, C_loop included
ac lin 1 100k 100k
let cloop = -imag(i(vvc)) / (2 * pi * 100k)
let vc_v = 0.65
wrdata cloop.txt vc_v cloop

* input capacitance on each hold node, VC held
alter vvc acmag = 0
alter vsplitp acmag = 1
ac lin 1 200k 200k
let cin = -imag(i(vsplitp)) / (2 * pi * 200k)
wrdata input_p.txt cin
alter vsplitp acmag = 0
alter vsplitn acmag = 1
ac lin 1 200k 200k
let cin = -imag(i(vsplitn)) / (2 * pi * 200k)
wrdata input_n.txt cin

* the same mean with VENVP 20 mV above VENVN
alter vsplitp dc = 10m
alter vsplitn dc = -10m
dc verr -6m 6m 0.25m
let split = v(envp) - v(envn)
let error = v(mean) - v(vref)
let source = i(vvc)
wrdata split.txt split error source

* each hold node's own error over a grid
alter verr dc = 0
dc vsplitp -200m 300m 10m vsplitn -200m 300m 10m
let error_p = v(envp) - v(vref)
let error_n = v(envn) - v(vref)
let source = i(vvc)
wrdata pairs.txt error_p error_n source
.endc
.end
