peak_detector: phase margin of each follower while it charges its hold node
* The probed output sits at the instant of its positive peak (0.80 V) and the other at 0.70 V
* or, in a second set, also at 0.80 V. A DC load on the probed hold node sets the charging
* current in steps from the bleed alone up to the peak charging current after a step up
* (about 4 uA in det_track). A Tian probe sits between each CHG and hold node pair, and the
* lowest phase margin over both followers and all steps is reported. The stage gain is taken
* at the bleed, loaded by the charge mirror.

* one loop filter input pair, the load on each hold node
* The gate needs its pair and tail: with the source held at 0.3 V it sits in strong inversion
* and loads the node with about 0.94 pF instead of 0.34 pF.
.subckt lf_input GATE REF SUPPLY
xgate_top SUPPLY GATE gate_mid 0 sg13_lv_nmos w=10u l=6u ng=2
xgate_bottom gate_mid GATE tail 0 sg13_lv_nmos w=10u l=6u ng=2
xref_top SUPPLY REF ref_mid 0 sg13_lv_nmos w=10u l=6u ng=2
xref_bottom ref_mid REF tail 0 sg13_lv_nmos w=10u l=6u ng=2
itail tail 0 1u
.ends lf_input

.param vtp=0 itp=0 vtn=0 itn=0 iloadp=0 iloadn=0 vinp=0.80 vinn=0.70

VDD vdd 0 {vdd}
VLF vlf 0 {vdd}
VDET vdd vdddet 0
IB vdd ib 10u
VREFS vrefs 0 0.8
RREF vrefs vref 1k

* second VGA output, 2.5 kohm and 2.3 pF per side
VINP sp 0 {vinp}
VINN sn 0 {vinn}
RSP sp inp 2.5k
RSN sn inn 2.5k
CSP inp 0 2.3p
CSN inn 0 2.3p

XDET inp inn vref venvp venvn chgp chgn ib vdddet 0 peak_detector
XLFP venvp vref vlf lf_input
XLFN venvn vref vlf lf_input
XWP venvp 0 cparasitic c=20f
XWN venvn 0 cparasitic c=20f

* probes and loads
VTP venvp chgp dc 0 ac {vtp}
ITP 0 venvp dc 0 ac {itp}
ILOADP venvp 0 dc {iloadp}
VTN venvn chgn dc 0 ac {vtn}
ITN 0 venvn dc 0 ac {itn}
ILOADN venvn 0 dc {iloadn}

.control
set num_threads=1
save v(venvp) v(venvn) i(vtp) i(vtn) v(xdet.drive_p) v(xdet.drive_n)

* steps: other output's level and the DC load on the probed node
let other = vector(9)
let load = vector(9)
let other[0] = 0.70
let other[1] = 0.70
let other[2] = 0.70
let other[3] = 0.70
let other[4] = 0.70
let other[5] = 0.70
let other[6] = 0.70
let other[7] = 0.80
let other[8] = 0.80
let load[0] = 0
let load[1] = 0.1u
let load[2] = 0.3u
let load[3] = 0.7u
let load[4] = 1.4u
let load[5] = 2.5u
let load[6] = 4u
let load[7] = 0
let load[8] = 4u

let pm_p = 1e30
let pm_n = 1e30
let ugf_max = 0
let stage_p = 0
let stage_n = 0
let side = 0
while side < 2
  let k = 0
  while k < 9
    let lvl = other[k]
    let ild = load[k]
    if side = 0
      alterparam vinp = 0.80
      alterparam vinn = $&lvl
      alterparam iloadp = $&ild
      alterparam iloadn = 0
      alterparam vtp = 1
      alterparam itp = 0
    else
      alterparam vinn = 0.80
      alterparam vinp = $&lvl
      alterparam iloadn = $&ild
      alterparam iloadp = 0
      alterparam vtn = 1
      alterparam itn = 0
    end
    reset
    ac dec 40 1k 1G
    set first = $curplot
    if side = 0
      alterparam vtp = 0
      alterparam itp = 1
    else
      alterparam vtn = 0
      alterparam itn = 1
    end
    reset
    ac dec 40 1k 1G
    if side = 0
      let tl = -1/(1 - 1/(2*({$first}.i(vtp)*v(venvp) - {$first}.v(venvp)*i(vtp)) + {$first}.v(venvp) + i(vtp)))
    else
      let tl = -1/(1 - 1/(2*({$first}.i(vtn)*v(venvn) - {$first}.v(venvn)*i(vtn)) + {$first}.v(venvn) + i(vtn)))
    end
    let tl_db = db(tl)
    let tl_ph = 180/pi*cph(tl)
    let ugf = 1e30
    let phase = 1e30
    meas ac ugf when tl_db=0 fall=1
    meas ac phase find tl_ph at=ugf
    if ugf = 1e30 | phase = 1e30
      echo "loop measure failed at side $&side step $&k"
      quit 1
    end
    let pm = 180 + phase
    echo "side $&side step $&k: other output $&lvl load $&ild ugf $&ugf pm $&pm"
    if side = 0
      let pm_p = min(pm_p, pm)
      if k = 0
        let gain = {$first}.v(xdet.drive_p)/{$first}.v(venvp)
        let stage_p = db(gain[0])
      end
    else
      let pm_n = min(pm_n, pm)
      if k = 0
        let gain = {$first}.v(xdet.drive_n)/{$first}.v(venvn)
        let stage_n = db(gain[0])
      end
    end
    let ugf_max = max(ugf_max, ugf)
    alterparam vtp = 0
    alterparam itp = 0
    alterparam vtn = 0
    alterparam itn = 0
    let k = k + 1
  end
  let side = side + 1
end

let detector_pm_deg = min(pm_p, pm_n)
let detector_pm_p_deg = pm_p
let detector_pm_n_deg = pm_n
let detector_ugf_max_mhz = ugf_max/1e6
let detector_stage_p_db = stage_p
let detector_stage_n_db = stage_n
echo "detector_pm_deg = $&detector_pm_deg"
echo "detector_pm_p_deg = $&detector_pm_p_deg"
echo "detector_pm_n_deg = $&detector_pm_n_deg"
echo "detector_ugf_max_mhz = $&detector_ugf_max_mhz"
echo "detector_stage_p_db = $&detector_stage_p_db"
echo "detector_stage_n_db = $&detector_stage_n_db"
.endc
.end
