peak_detector: release slope, bleed and fast-discharge currents
* Inputs sit well below VENV, so only the bleed and the fast-discharge pair act on the hold node.
* One copy has VENV forced and swept for the currents; a second starts just under VREF and
* droops on its own for the release slope.

VDD vdd 0 {vdd}
IB vdd ib 10u
VREFS vrefs 0 0.8
RREF vrefs vref 1k
VLOW low 0 0.60

* forced copy
XDET low low vref venv chg ib vdd 0 peak_detector
VCHG chg venv 0
VFORCE force 0 0.78
VSENSE force venv 0
IBLF vdd iblf 2u
XLF venv vref vc vdd 0 iblf vdd 0 loop_filter

* free copy with its supply measured
VDET2 vdd vdd2 0
IB2 vdd ib2 10u
XDET2 low low vref venv2 chg2 ib2 vdd2 0 peak_detector
VCHG2 chg2 venv2 0
IBLF2 vdd iblf2 2u
XLF2 venv2 vref vc2 vdd 0 iblf2 vdd 0 loop_filter
.ic v(venv2)=0.79

.control
set num_threads=1
save i(vsense) v(venv) v(venv2) i(vdet2)
dc vforce 0.70 1.05 1m
let isink = i(vsense)
let excess = isink - isink[80]
let bleed = 1e30
let fast = 1e30
let idle = 1e30
let onset = 1e30
let half = 1e30
meas dc bleed find isink at=0.78
meas dc fast find excess at=0.86
meas dc idle max excess from=0.78 to=0.805
meas dc onset find v(venv) when excess=0.1u
meas dc half find v(venv) when excess=0.5u
if bleed = 1e30 | fast = 1e30 | idle = 1e30 | onset = 1e30 | half = 1e30
  echo "current measure failed"
  quit 1
end
let bleed_na = bleed*1e9
let fast_discharge_ua = fast*1e6
let fast_idle_na = idle*1e9
let fast_onset_mv = (onset - 0.8)*1e3
let fast_half_mv = (half - 0.8)*1e3

tran 5n 3u 0 5n
let v1 = 1e30
let v2 = 1e30
let idd = 1e30
meas tran v1 find v(venv2) at=0.5u
meas tran v2 find v(venv2) at=2.5u
meas tran idd avg i(vdet2) from=1u to=3u
if v1 = 1e30 | v2 = 1e30 | idd = 1e30
  echo "release measure failed"
  quit 1
end
let release_mv_us = (v1 - v2)/2u*1e-3
let hold_pf = dc1.bleed/(release_mv_us*1e3)*1e12
let idd_ua = idd*1e6

let bleed_na = dc1.bleed_na
let fast_discharge_ua = dc1.fast_discharge_ua
let fast_idle_na = dc1.fast_idle_na
let fast_onset_mv = dc1.fast_onset_mv
let fast_half_mv = dc1.fast_half_mv
echo "release_mv_us = $&release_mv_us"
echo "bleed_na = $&bleed_na"
echo "hold_pf = $&hold_pf"
echo "fast_discharge_ua = $&fast_discharge_ua"
echo "fast_idle_na = $&fast_idle_na"
echo "fast_onset_mv = $&fast_onset_mv"
echo "fast_half_mv = $&fast_half_mv"
echo "idle_idd_ua = $&idd_ua"
.endc
.end
