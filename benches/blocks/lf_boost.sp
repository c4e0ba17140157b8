loop_filter: boost and floor hold onsets and strength, output range and slew
* The error is swept with VC held near the floor; the boost and hold devices' own currents are read.
* A transient with VC free then drives C_loop to the top and down onto the floor, and a third copy
* with an error below the arm threshold shows that the bare OTA still reaches the bottom rail.

VDD vdd 0 {vdd}
IB vdd ib 2u
VREF vref 0 0.8
VENV venv vref 0
VEN en 0 {vdd}
VENB enb 0 0
VVC vc 0 0.65

XLF venv vref vc en enb ib vdd 0 loop_filter

* second copy, output free on its own C_loop
IB2 vdd ib2 2u
VSTEP venv2 vref pwl(0 0.1 20u 0.1 20.01u -0.1 40u -0.1 40.01u 0.1)
XLF2 venv2 vref vc2 en enb ib2 vdd 0 loop_filter

* third copy, 3 mV of error from VC = 0.3 V
IB3 vdd ib3 2u
VLOW venv3 vref 3m
XLF3 venv3 vref vc3 en enb ib3 vdd 0 loop_filter
.ic v(vc3)=0.3

.control
set num_threads=1
save i(vvc) v(venv) v(vc2) v(vc3) v(vdd) v(xlf.arm) @n.xlf.xdown_out.nsg13_lv_nmos[ids] @n.xlf.xup_out.nsg13_lv_pmos[ids] @n.xlf.xhold_out.nsg13_lv_pmos[ids]
dc venv -0.15 0.15 0.5m
let err = v(venv) - 0.8
let down = @n.xlf.xdown_out.nsg13_lv_nmos[ids]
let up = @n.xlf.xup_out.nsg13_lv_pmos[ids]
let hold = @n.xlf.xhold_out.nsg13_lv_pmos[ids]
let boost = down + up
let arm_high = v(xlf.arm) - v(vdd)/2
let onset_up = 1e30
let onset_down = 1e30
meas dc onset_down find err when down=0.1u
meas dc onset_up find err when up=0.1u
let full_down = 1e30
let full_up = 1e30
meas dc full_down find down at=0.14
meas dc full_up find up at=-0.14
let mid_down = 1e30
let mid_up = 1e30
meas dc mid_down find down at=0.06
meas dc mid_up find up at=-0.06
let in_band = 1e30
meas dc in_band max boost from=-0.005 to=0.005
let arm_onset = 1e30
meas dc arm_onset find err when arm_high=0 rise=1
let full_hold = 1e30
meas dc full_hold find hold at=0.14
let hold_band = 1e30
meas dc hold_band max hold from=-0.005 to=0.005
if onset_down = 1e30 | onset_up = 1e30 | full_down = 1e30 | full_up = 1e30 | in_band = 1e30 | mid_down = 1e30 | mid_up = 1e30
  echo "boost measure failed"
  quit 1
end
if arm_onset = 1e30 | full_hold = 1e30 | hold_band = 1e30
  echo "hold measure failed"
  quit 1
end
let boost_onset_mv = min(onset_down, -onset_up)*1e3
let boost_onset_down_mv = onset_down*1e3
let boost_onset_up_mv = onset_up*1e3
let boost_ua = min(full_down, full_up)*1e6
let boost_idle_na = in_band*1e9
let boost_60mv_ua = min(mid_down, mid_up)*1e6
let arm_onset_mv = arm_onset*1e3
let hold_ua = full_hold*1e6
let hold_idle_na = hold_band*1e9

tran 20n 60u
let vc_max = 1e30
let vc_floor = 1e30
let vc_low = 1e30
let t_rise = 1e30
let t_fall = 1e30
meas tran vc_floor find v(vc2) at=20u
meas tran vc_max find v(vc2) at=40u
meas tran vc_low find v(vc3) at=60u
meas tran t_rise trig v(vc2) val=0.7 rise=1 targ v(vc2) val=0.9 rise=1
meas tran t_fall trig v(vc2) val=0.9 fall=1 targ v(vc2) val=0.7 fall=1
if vc_max = 1e30 | vc_floor = 1e30 | vc_low = 1e30 | t_rise = 1e30 | t_fall = 1e30
  echo "range measure failed"
  quit 1
end
let vdd_v = vecmax(v(vdd))
let vc_headroom_mv = min(vc_low, vdd_v - vc_max)*1e3
let slew_v_us = min(0.2/t_rise, 0.2/t_fall)*1e-6

let boost_onset_mv = dc1.boost_onset_mv
let boost_onset_down_mv = dc1.boost_onset_down_mv
let boost_onset_up_mv = dc1.boost_onset_up_mv
let boost_ua = dc1.boost_ua
let boost_idle_na = dc1.boost_idle_na
let boost_60mv_ua = dc1.boost_60mv_ua
let arm_onset_mv = dc1.arm_onset_mv
let hold_ua = dc1.hold_ua
let hold_idle_na = dc1.hold_idle_na
echo "boost_onset_mv = $&boost_onset_mv"
echo "boost_onset_down_mv = $&boost_onset_down_mv"
echo "boost_onset_up_mv = $&boost_onset_up_mv"
echo "boost_ua = $&boost_ua"
echo "boost_idle_na = $&boost_idle_na"
echo "boost_60mv_ua = $&boost_60mv_ua"
echo "arm_onset_mv = $&arm_onset_mv"
echo "hold_ua = $&hold_ua"
echo "hold_idle_na = $&hold_idle_na"
echo "vc_floor_v = $&vc_floor"
echo "vc_low_v = $&vc_low"
echo "vc_max_v = $&vc_max"
echo "vc_headroom_mv = $&vc_headroom_mv"
echo "slew_v_us = $&slew_v_us"
.endc
.end
