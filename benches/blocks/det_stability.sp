peak_detector: follower phase margin while it charges the hold capacitor
* The inputs sit at the instant of a positive peak (INP 0.80 V, INN 0.70 V) and, in a second
* set, both at 0.80 V, where both halves charge. A DC load on VENV sets the charging current
* in steps from the bleed alone up to the peak charging current after a step up (about 4 uA
* in det_track). A Tian probe sits between CHG and VENV, and the lowest phase margin over all
* steps is reported. The stage gain is taken at the bleed, loaded by the charge mirror.

.param vt=0 it=0 iload=0 vinn=0.70

VDD vdd 0 {vdd}
VDET vdd vdddet 0
IB vdd ib 10u
VREFS vrefs 0 0.8
RREF vrefs vref 1k

* second VGA output, 2.5 kohm and 2.3 pF per side
VINP sp 0 0.80
VINN sn 0 {vinn}
RSP sp inp 2.5k
RSN sn inn 2.5k
CSP inp 0 2.3p
CSN inn 0 2.3p

XDET inp inn vref venv chg ib vdddet 0 peak_detector

* loop filter input on VENV, as in the channel
IBLF vdd iblf 2u
XLF venv vref vc vdd 0 iblf vdd 0 loop_filter

* probe and load
VT venv chg dc 0 ac {vt}
IT 0 venv dc 0 ac {it}
ILOAD venv 0 dc {iload}

.control
set num_threads=1
save v(venv) i(vt) v(xdet.drive_p)
let pm_min = 1e30
let ugf_max = 0

* low input at 0.70 V, load 0A
alterparam vinn = 0.70
alterparam iload = 0
alterparam vt = 1
alterparam it = 0
reset
ac dec 40 1k 1G
alterparam vt = 0
alterparam it = 1
reset
ac dec 40 1k 1G
let tl = -1/(1 - 1/(2*(ac1.i(vt)*v(venv) - ac1.v(venv)*i(vt)) + ac1.v(venv) + i(vt)))
let tl_db = db(tl)
let tl_ph = 180/pi*cph(tl)
let ugf = 1e30
let phase = 1e30
meas ac ugf when tl_db=0 fall=1
meas ac phase find tl_ph at=ugf
if ugf = 1e30 | phase = 1e30
  echo "loop measure failed at step 1"
  quit 1
end
let pm = 180 + phase
echo "step 1: low input 0.70 load 0 ugf $&ugf pm $&pm"
let pm_min = min(pm_min, pm)
let ugf_max = max(ugf_max, ugf)

* low input at 0.70 V, load 0.1uA
alterparam vinn = 0.70
alterparam iload = 0.1u
alterparam vt = 1
alterparam it = 0
reset
ac dec 40 1k 1G
alterparam vt = 0
alterparam it = 1
reset
ac dec 40 1k 1G
let tl = -1/(1 - 1/(2*(ac3.i(vt)*v(venv) - ac3.v(venv)*i(vt)) + ac3.v(venv) + i(vt)))
let tl_db = db(tl)
let tl_ph = 180/pi*cph(tl)
let ugf = 1e30
let phase = 1e30
meas ac ugf when tl_db=0 fall=1
meas ac phase find tl_ph at=ugf
if ugf = 1e30 | phase = 1e30
  echo "loop measure failed at step 2"
  quit 1
end
let pm = 180 + phase
echo "step 2: low input 0.70 load 0.1u ugf $&ugf pm $&pm"
let pm_min = min(pm_min, pm)
let ugf_max = max(ugf_max, ugf)

* low input at 0.70 V, load 0.3uA
alterparam vinn = 0.70
alterparam iload = 0.3u
alterparam vt = 1
alterparam it = 0
reset
ac dec 40 1k 1G
alterparam vt = 0
alterparam it = 1
reset
ac dec 40 1k 1G
let tl = -1/(1 - 1/(2*(ac5.i(vt)*v(venv) - ac5.v(venv)*i(vt)) + ac5.v(venv) + i(vt)))
let tl_db = db(tl)
let tl_ph = 180/pi*cph(tl)
let ugf = 1e30
let phase = 1e30
meas ac ugf when tl_db=0 fall=1
meas ac phase find tl_ph at=ugf
if ugf = 1e30 | phase = 1e30
  echo "loop measure failed at step 3"
  quit 1
end
let pm = 180 + phase
echo "step 3: low input 0.70 load 0.3u ugf $&ugf pm $&pm"
let pm_min = min(pm_min, pm)
let ugf_max = max(ugf_max, ugf)

* low input at 0.70 V, load 0.7uA
alterparam vinn = 0.70
alterparam iload = 0.7u
alterparam vt = 1
alterparam it = 0
reset
ac dec 40 1k 1G
alterparam vt = 0
alterparam it = 1
reset
ac dec 40 1k 1G
let tl = -1/(1 - 1/(2*(ac7.i(vt)*v(venv) - ac7.v(venv)*i(vt)) + ac7.v(venv) + i(vt)))
let tl_db = db(tl)
let tl_ph = 180/pi*cph(tl)
let ugf = 1e30
let phase = 1e30
meas ac ugf when tl_db=0 fall=1
meas ac phase find tl_ph at=ugf
if ugf = 1e30 | phase = 1e30
  echo "loop measure failed at step 4"
  quit 1
end
let pm = 180 + phase
echo "step 4: low input 0.70 load 0.7u ugf $&ugf pm $&pm"
let pm_min = min(pm_min, pm)
let ugf_max = max(ugf_max, ugf)

* low input at 0.70 V, load 1.4uA
alterparam vinn = 0.70
alterparam iload = 1.4u
alterparam vt = 1
alterparam it = 0
reset
ac dec 40 1k 1G
alterparam vt = 0
alterparam it = 1
reset
ac dec 40 1k 1G
let tl = -1/(1 - 1/(2*(ac9.i(vt)*v(venv) - ac9.v(venv)*i(vt)) + ac9.v(venv) + i(vt)))
let tl_db = db(tl)
let tl_ph = 180/pi*cph(tl)
let ugf = 1e30
let phase = 1e30
meas ac ugf when tl_db=0 fall=1
meas ac phase find tl_ph at=ugf
if ugf = 1e30 | phase = 1e30
  echo "loop measure failed at step 5"
  quit 1
end
let pm = 180 + phase
echo "step 5: low input 0.70 load 1.4u ugf $&ugf pm $&pm"
let pm_min = min(pm_min, pm)
let ugf_max = max(ugf_max, ugf)

* low input at 0.70 V, load 2.5uA
alterparam vinn = 0.70
alterparam iload = 2.5u
alterparam vt = 1
alterparam it = 0
reset
ac dec 40 1k 1G
alterparam vt = 0
alterparam it = 1
reset
ac dec 40 1k 1G
let tl = -1/(1 - 1/(2*(ac11.i(vt)*v(venv) - ac11.v(venv)*i(vt)) + ac11.v(venv) + i(vt)))
let tl_db = db(tl)
let tl_ph = 180/pi*cph(tl)
let ugf = 1e30
let phase = 1e30
meas ac ugf when tl_db=0 fall=1
meas ac phase find tl_ph at=ugf
if ugf = 1e30 | phase = 1e30
  echo "loop measure failed at step 6"
  quit 1
end
let pm = 180 + phase
echo "step 6: low input 0.70 load 2.5u ugf $&ugf pm $&pm"
let pm_min = min(pm_min, pm)
let ugf_max = max(ugf_max, ugf)

* low input at 0.70 V, load 4uA
alterparam vinn = 0.70
alterparam iload = 4u
alterparam vt = 1
alterparam it = 0
reset
ac dec 40 1k 1G
alterparam vt = 0
alterparam it = 1
reset
ac dec 40 1k 1G
let tl = -1/(1 - 1/(2*(ac13.i(vt)*v(venv) - ac13.v(venv)*i(vt)) + ac13.v(venv) + i(vt)))
let tl_db = db(tl)
let tl_ph = 180/pi*cph(tl)
let ugf = 1e30
let phase = 1e30
meas ac ugf when tl_db=0 fall=1
meas ac phase find tl_ph at=ugf
if ugf = 1e30 | phase = 1e30
  echo "loop measure failed at step 7"
  quit 1
end
let pm = 180 + phase
echo "step 7: low input 0.70 load 4u ugf $&ugf pm $&pm"
let pm_min = min(pm_min, pm)
let ugf_max = max(ugf_max, ugf)

* low input at 0.80 V, load 0A
alterparam vinn = 0.80
alterparam iload = 0
alterparam vt = 1
alterparam it = 0
reset
ac dec 40 1k 1G
alterparam vt = 0
alterparam it = 1
reset
ac dec 40 1k 1G
let tl = -1/(1 - 1/(2*(ac15.i(vt)*v(venv) - ac15.v(venv)*i(vt)) + ac15.v(venv) + i(vt)))
let tl_db = db(tl)
let tl_ph = 180/pi*cph(tl)
let ugf = 1e30
let phase = 1e30
meas ac ugf when tl_db=0 fall=1
meas ac phase find tl_ph at=ugf
if ugf = 1e30 | phase = 1e30
  echo "loop measure failed at step 8"
  quit 1
end
let pm = 180 + phase
echo "step 8: low input 0.80 load 0 ugf $&ugf pm $&pm"
let pm_min = min(pm_min, pm)
let ugf_max = max(ugf_max, ugf)

* low input at 0.80 V, load 0.7uA
alterparam vinn = 0.80
alterparam iload = 0.7u
alterparam vt = 1
alterparam it = 0
reset
ac dec 40 1k 1G
alterparam vt = 0
alterparam it = 1
reset
ac dec 40 1k 1G
let tl = -1/(1 - 1/(2*(ac17.i(vt)*v(venv) - ac17.v(venv)*i(vt)) + ac17.v(venv) + i(vt)))
let tl_db = db(tl)
let tl_ph = 180/pi*cph(tl)
let ugf = 1e30
let phase = 1e30
meas ac ugf when tl_db=0 fall=1
meas ac phase find tl_ph at=ugf
if ugf = 1e30 | phase = 1e30
  echo "loop measure failed at step 9"
  quit 1
end
let pm = 180 + phase
echo "step 9: low input 0.80 load 0.7u ugf $&ugf pm $&pm"
let pm_min = min(pm_min, pm)
let ugf_max = max(ugf_max, ugf)

* low input at 0.80 V, load 4uA
alterparam vinn = 0.80
alterparam iload = 4u
alterparam vt = 1
alterparam it = 0
reset
ac dec 40 1k 1G
alterparam vt = 0
alterparam it = 1
reset
ac dec 40 1k 1G
let tl = -1/(1 - 1/(2*(ac19.i(vt)*v(venv) - ac19.v(venv)*i(vt)) + ac19.v(venv) + i(vt)))
let tl_db = db(tl)
let tl_ph = 180/pi*cph(tl)
let ugf = 1e30
let phase = 1e30
meas ac ugf when tl_db=0 fall=1
meas ac phase find tl_ph at=ugf
if ugf = 1e30 | phase = 1e30
  echo "loop measure failed at step 10"
  quit 1
end
let pm = 180 + phase
echo "step 10: low input 0.80 load 4u ugf $&ugf pm $&pm"
let pm_min = min(pm_min, pm)
let ugf_max = max(ugf_max, ugf)

* gain stage at the bleed current, loaded by the charge mirror
let stage = db(ac1.v(xdet.drive_p)/ac1.v(venv))
let detector_stage_db = stage[0]
let detector_pm_deg = pm_min
let detector_ugf_mhz = ugf_max/1e6
echo "detector_pm_deg = $&detector_pm_deg"
echo "detector_ugf_max_mhz = $&detector_ugf_mhz"
echo "detector_stage_db = $&detector_stage_db"
.endc
.end
