loop_filter: large steps of the error with VC free on C_loop
* From VC = 0.9 V the mean error steps to +250 mV (the largest after a step up) and VC slews down
* onto the floor. At 4 us it steps to -46 mV (the largest after a step down) and VC climbs back.
* VC must move one way only in each phase: the law has no dead zone, latch or side loop.

VDD vdd 0 {vdd}
IB vdd ib 2u
VREF vref 0 0.8
VERR err 0 pwl(0 0 1u 0 1.01u 0.25 4u 0.25 4.01u -0.046 16u -0.046)
EP venvp vref err 0 1
EN venvn vref err 0 1
VEN en 0 {vdd}
VENB enb 0 0

XLF venvp venvn vref vc en enb ib vdd 0 loop_filter
.ic v(vc)=0.9

.control
set num_threads=1
save v(vc)
tran 5n 16u
let dvc = deriv(v(vc))
let fall_max = 1e30
let floor_250 = 1e30
let rise_at = 1e30
let up_worst = 1e30
let down_worst = 1e30
meas tran fall_max min dvc from=1.1u to=4u
meas tran floor_250 find v(vc) at=4u
meas tran rise_at when v(vc)=0.9 rise=1 from=4u
meas tran up_worst max dvc from=1.1u to=4u
meas tran down_worst min dvc from=4.5u to=rise_at
if fall_max = 1e30 | floor_250 = 1e30 | rise_at = 1e30 | up_worst = 1e30 | down_worst = 1e30
  echo "slew measure failed"
  quit 1
end
let slew_down_v_us = -fall_max*1e-6
let floor_250mv_v = floor_250
let return_us = (rise_at - 4u)*1e6
let slew_wrong_way_v_us = max(0, max(up_worst, -down_worst))*1e-6
echo "slew_down_v_us = $&slew_down_v_us"
echo "floor_250mv_v = $&floor_250mv_v"
echo "return_us = $&return_us"
echo "slew_wrong_way_v_us = $&slew_wrong_way_v_us"
.endc
.end
