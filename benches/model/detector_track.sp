ravagc model: detector tracking a sine at the regulated amplitude
* The detector follows a 1 MHz sine of 200 mVpp differential on VCM through the second vga's
* output impedance, as at regulation, with the bias cell and the loop filter on its pins as in
* the channel and VC held.

vsup vdd 0 {vdd}
vbench bsup 0 {vdd}
ibias bsup ibias 10u
vvref vref_src 0 0.8
rvref vref_src vref 1k
xbias ibias vref vcm ib_vga1 ib_vga2 ib_det ib_lf ib_servo vdd 0 bias

bsp sp 0 v = v(vcm) + 0.05 * sin(2 * pi * 1meg * time)
bsn sn 0 v = v(vcm) - 0.05 * sin(2 * pi * 1meg * time)
rsp sp inp 2.5k
rsn sn inn 2.5k
csp inp 0 2.3p
csn inn 0 2.3p
xdet inp inn vref envp envn envp envn ib_det vdd 0 peak_detector
xwenvp envp 0 cparasitic c=20f
xwenvn envn 0 cparasitic c=20f
ven en 0 {vdd}
venb enb 0 0
xlf envp envn vref vc en enb ib_lf vdd 0 loop_filter
vvc vc 0 0.75

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(envp) v(envn) v(vref) v(vcm)
tran 5n 10u 4u 5n
let inp = v(inp)
let inn = v(inn)
let venvp = v(envp)
let venvn = v(envn)
let vref = v(vref)
let vcm = v(vcm)
wrdata track.txt inp inn venvp venvn vref vcm
.endc
.end
