ravagc model: loop filter sink mirror after steps of VENV less VREF, VC held
* The error rises to 200 mV for 0.4 us, as after a step up, then to 100 mV for 0.2 us and to 30 mV
* for 1 us, each followed by a rest; the arm node is free. The AC run at zero error gives the
* small-signal response of the same copy up to 100 MHz.

vsup vdd 0 {vdd}
vbench bsup 0 {vdd}
ibias bsup ibias 10u
vvref vref_src 0 0.8
rvref vref_src vref 1k
xbias ibias vref vcm ib_vga1 ib_vga2 ib_det ib_lf ib_servo vdd 0 bias

vstep venv shift dc 0 ac 1 pwl(0 0 2u 0 2.01u 0.2 2.4u 0.2 2.45u 0 2.5u -0.01 6u -0.01 6.01u 0 10u 0
+ 10.01u 0.1 10.2u 0.1 10.21u 0 14u 0 14.01u 0.03 15u 0.03 15.01u 0 19u 0)
eshift shift 0 vref 0 1
ven en 0 {vdd}
venb enb 0 0
vvc vc 0 0.65
xlf venv vref vc en enb ib_lf vdd 0 loop_filter

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(venv) v(vref) i(vvc) @n.xlf.xsink_out_on.nsg13_lv_nmos[ids]
ac dec 10 1k 100meg
let source = i(vvc)
wrdata sink_ac.txt source
tran 5n 19u 0 5n
let error = v(venv) - v(vref)
let sink = @n.xlf.xsink_out_on.nsg13_lv_nmos[ids]
let source = i(vvc)
wrdata sink_step.txt error sink source
.endc
.end
