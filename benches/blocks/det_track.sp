peak_detector: error and ripple at 100 mVpp, then charging after a step to 300 mV per side
* 1 MHz sine of 100 mVpp differential on 0.75 V, as the second VGA drives it at regulation;
* at 10 us, at a zero crossing, the amplitude steps to 300 mV per side, the clipped level
* after a 20 dB step up at the channel input. Charging time runs from the step until VENV is
* within 15 mV of the peak it holds later.

VDD vdd 0 {vdd}
VDET vdd vdddet 0
IB vdd ib 10u
VREFS vrefs 0 0.8
RREF vrefs vref 1k

VINP sp0 0 sin(0.75 0.05 1meg)
VSTEPP sp sp0 sin(0 0.25 1meg 10u)
VINN sn0 0 sin(0.75 -0.05 1meg)
VSTEPN sn sn0 sin(0 -0.25 1meg 10u)
RSP sp inp 2.5k
RSN sn inn 2.5k
CSP inp 0 2.3p
CSN inn 0 2.3p

XDET inp inn vref venv chg ib vdddet 0 peak_detector
VCHG chg venv 0

IBLF vdd iblf 2u
XLF venv vref vc vdd 0 iblf vdd 0 loop_filter

.control
set num_threads=1
save v(venv) i(vchg) i(vdet)
tran 2n 14u 0 2n
let mean = 1e30
let top = 1e30
let bottom = 1e30
let idd = 1e30
let tcharge = 1e30
wrdata venv.txt v(venv) i(vchg)
let ichg = 1e30
meas tran mean avg v(venv) from=8u to=10u
meas tran top max v(venv) from=8u to=10u
meas tran bottom min v(venv) from=8u to=10u
meas tran idd avg i(vdet) from=8u to=10u
let peak = 1e30
meas tran peak max v(venv) from=12u to=14u
let near = peak - 0.015
meas tran tcharge when v(venv)=near rise=1 from=10u
meas tran ichg max i(vchg) from=10u to=14u
if peak = 1e30 | mean = 1e30 | top = 1e30 | bottom = 1e30 | idd = 1e30 | tcharge = 1e30 | ichg = 1e30
  echo "tracking measure failed"
  quit 1
end
let detector_error_mv = (0.80 - mean)*1e3
let ripple_mv = (top - bottom)*1e3
let charge_ns = (tcharge - 10u)*1e9
let charge_peak_ua = ichg*1e6
let idd_ua = idd*1e6
echo "detector_error_mv = $&detector_error_mv"
echo "ripple_mv = $&ripple_mv"
echo "charge_ns = $&charge_ns"
echo "charge_peak_ua = $&charge_peak_ua"
echo "idd_ua = $&idd_ua"
let step_peak_v = peak
echo "step_peak_v = $&step_peak_v"
.endc
.end
