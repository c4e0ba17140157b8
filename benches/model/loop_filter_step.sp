ravagc model: loop filter current after steps of the hold nodes, VC held
* The mean error rises to 250 mV for 3 us, long enough for the adaptive tails to build up, as after
* a step up, then to 100 mV for 0.3 us and to 30 mV for 1 us, and falls to -40 mV for 2 us, as
* after a step down, each followed by a rest at zero. The AC run at zero error gives the
* small-signal response of the same copy up to 100 MHz.

vsup vdd 0 {vdd}
vbench bsup 0 {vdd}
ibias bsup ibias 10u
vvref vref_src 0 0.8
rvref vref_src vref 1k
xbias ibias vref vcm ib_vga1 ib_vga2 ib_det ib_lf ib_servo vdd 0 bias

vstep mean shift dc 0 ac 1 pwl(0 0 2u 0 2.01u 0.25 5u 0.25 5.01u 0 8u 0 8.01u 0.1 8.3u 0.1 8.31u 0
+ 12u 0 12.01u 0.03 13u 0.03 13.01u 0 17u 0 17.01u -0.04 19u -0.04 19.01u 0 23u 0)
eshift shift 0 vref 0 1
ven en 0 {vdd}
venb enb 0 0
vvc vc 0 0.65
xlf mean mean vref vc en enb ib_lf vdd 0 loop_filter

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(mean) v(vref) i(vvc)
ac dec 10 1k 100meg
let source = i(vvc)
wrdata step_ac.txt source
tran 5n 23u 0 5n
let error = v(mean) - v(vref)
let source = i(vvc)
wrdata step.txt error source
.endc
.end
