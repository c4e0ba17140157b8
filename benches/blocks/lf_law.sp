loop_filter: output current against the mean error, and the floor of VC above the span
* VENVP and VENVN move together and VC is held at 0.7 V. A second cell with VC left on its own
* C_loop shows where VC stops with the error held positive, as it is above the span.

VDD vdd 0 {vdd}
IB vdd ib 2u
VREF vref 0 0.8
VERR err 0 0
EP venvp vref err 0 1
EN venvn vref err 0 1
VEN en 0 {vdd}
VENB enb 0 0
VVC vc 0 0.7

XLF venvp venvn vref vc en enb ib vdd 0 loop_filter

* free output
IB2 vdd ib2 2u
VFLOOR floor_err 0 15m
EP2 venvp2 vref floor_err 0 1
EN2 venvn2 vref floor_err 0 1
XFREE venvp2 venvn2 vref vcfree en enb ib2 vdd 0 loop_filter

.control
set num_threads=1
save i(vvc) v(err) v(vcfree) @n.xlf.xtail_p.nsg13_lv_nmos[ids] @n.xlf.xup_p.nsg13_lv_nmos[ids]
+ @n.xlf.xdown_p.nsg13_lv_nmos[ids]

* law at VC = 0.7 V, sink current positive
dc verr -0.3 0.3 0.5m
let e = v(err)
let isink = -i(vvc)
let gm = deriv(isink)
let i_m40 = 1e30
let i_m30 = 1e30
let i_m15 = 1e30
let i_p15 = 1e30
let i_p30 = 1e30
let i_p40 = 1e30
let i_p100 = 1e30
let i_p250 = 1e30
let gm_0 = 1e30
let gm_m15 = 1e30
let gm_p15 = 1e30
meas dc i_m40 find isink at=-0.04
meas dc i_m30 find isink at=-0.03
meas dc i_m15 find isink at=-0.015
meas dc i_p15 find isink at=0.015
meas dc i_p30 find isink at=0.03
meas dc i_p40 find isink at=0.04
meas dc i_p100 find isink at=0.1
meas dc i_p250 find isink at=0.25
meas dc gm_0 find gm at=0
meas dc gm_m15 find gm at=-0.015
meas dc gm_p15 find gm at=0.015
if i_m40 = 1e30 | i_m30 = 1e30 | i_p30 = 1e30 | i_p40 = 1e30 | i_p250 = 1e30 | gm_0 = 1e30 | gm_m15 = 1e30 | gm_p15 = 1e30
  echo "law measure failed"
  quit 1
end
let law_gm0_us = gm_0*1e6
let law_i_m40_ua = i_m40*1e6
let law_i_m30_ua = i_m30*1e6
let law_i_m15_ua = i_m15*1e6
let law_i_p15_ua = i_p15*1e6
let law_i_p30_ua = i_p30*1e6
let law_i_p40_ua = i_p40*1e6
let law_i_p100_ua = i_p100*1e6
let law_i_p250_ua = i_p250*1e6
let law_gm_15_rel = max(gm_m15, gm_p15)/gm_0
let law_gm_min_us = vecmin(gm)*1e6
let law_gm_max_us = vecmax(gm)*1e6
* current at moderate errors over the linear law, and the squarer's share of each tail there
let law_i40_rel = min(-i_m40, i_p40)/(gm_0*0.04)
let law_i30_rel = min(-i_m30, i_p30)/(gm_0*0.03)
let law_largest_ua = max(i_p250, -vecmin(isink))*1e6
let boost = @n.xlf.xup_p.nsg13_lv_nmos[ids] + @n.xlf.xdown_p.nsg13_lv_nmos[ids]
let tail_share = boost/@n.xlf.xtail_p.nsg13_lv_nmos[ids]
let boost_0 = 1e30
let boost_40 = 1e30
meas dc boost_0 find tail_share at=0
meas dc boost_40 find tail_share at=0.04
let law_boost_0 = boost_0
let law_boost_40 = boost_40
* Where the law saturates the slope is a few nS and the derivative's noise can cross zero, so
* the law fails when the current falls more than 1 nA below its running maximum.
let k = 1
let top = isink[0]
let law_fall_na = 0
while k < length(isink)
  if isink[k] > top
    let top = isink[k]
  end
  if (top - isink[k])*1e9 > law_fall_na
    let law_fall_na = (top - isink[k])*1e9
  end
  let k = k + 1
end
if law_fall_na > 1
  echo "the law is not monotonic"
  quit 1
end

echo "law_gm0_us = $&law_gm0_us"
echo "law_i_m40_ua = $&law_i_m40_ua"
echo "law_i_m30_ua = $&law_i_m30_ua"
echo "law_i_m15_ua = $&law_i_m15_ua"
echo "law_i_p15_ua = $&law_i_p15_ua"
echo "law_i_p30_ua = $&law_i_p30_ua"
echo "law_i_p40_ua = $&law_i_p40_ua"
echo "law_i_p100_ua = $&law_i_p100_ua"
echo "law_i_p250_ua = $&law_i_p250_ua"
echo "law_gm_15_rel = $&law_gm_15_rel"
echo "law_gm_min_us = $&law_gm_min_us"
echo "law_gm_max_us = $&law_gm_max_us"
echo "law_fall_na = $&law_fall_na"
echo "law_i40_rel = $&law_i40_rel"
echo "law_i30_rel = $&law_i30_rel"
echo "law_largest_ua = $&law_largest_ua"
echo "law_boost_0 = $&law_boost_0"
echo "law_boost_40 = $&law_boost_40"

* floor with +15 mV and +100 mV of error
op
let floor_15mv_v = v(vcfree)
if floor_15mv_v < 0.05 | floor_15mv_v > 0.9
  echo "floor operating point failed"
  quit 1
end
echo "floor_15mv_v = $&floor_15mv_v"
alter vfloor dc = 0.1
op
let floor_100mv_v = v(vcfree)
echo "floor_100mv_v = $&floor_100mv_v"
.endc
.end
