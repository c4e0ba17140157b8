servo_amp in its integrator: differential and common-mode loop gain, dc gain, supply current
* Tian probes sit in both op-amp output lines, driven in antiphase for the differential
* loop, and between CMO and CMG for the common-mode loop. Each probe is a voltage source
* from the driving side x to the driven side y with a current injected into y, and
* T = (Tv Ti - 1)/(Tv + Ti + 2) with Tv = -v(x)/v(y) and Ti = i_x/i_y.
* The same output probes driven in phase, with CMG held at its dc value, give the return
* ratio of the path from the output common mode through C_int and the input pair; it must
* stay below 0 dB for the CMO/CMG loop to be an ordinary one.
* A second, open-loop copy of the op-amp with the same load gives the dc gain.

.param vtd=0 itd=0 vtc=0 itc=0 vti=0 iti=0 vol=0 hold=0

VDD vdd 0 {vdd}
VAMP vdd vdda 0
IB vdd ib 10u
VCMS vcms 0 0.75
RVCM vcms vcm 10k

* chip input, 100 ohm per side
VINP sp 0 0.75
VINN sn 0 0.75
RSP sp inp 100
RSN sn inn 100

* second VGA output, 2.5 kohm and 2.3 pF per side
VOP op_s 0 0.75
VON on_s 0 0.75
ROP op_s outp 2.5k
RON on_s outn 2.5k
COP outp 0 2.3p
CON outn 0 2.3p

* first VGA gates
CGP gp 0 0.1p
CGN gn 0 0.1p

XA aip ain ap an vcm cmo cmg ib vdda 0 servo_amp
XN inp inn outp outn aip ain aop aon gp gn 0 servo_net

* output probes, antiphase (vtd, itd) or in phase (vti, iti)
VTP ap aop dc 0 ac {vtd+vti}
VTN an aon dc 0 ac {-vtd+vti}
ITP 0 aop dc 0 ac {itd+iti}
ITN 0 aon dc 0 ac {-itd+iti}

* common-mode probe
* With hold = 1 the inductor keeps CMG at its dc value and the 1 F capacitor
* grounds it for ac, so the CMFB is open for the in-phase run.
VTC cmo cmx dc 0 ac {vtc}
RHOLD cmx cmg {1m + hold*1e12}
LHOLD cmx cmg {1p + hold*1meg}
CHOLD cmg 0 {1e-18 + hold}
ITC 0 cmg dc 0 ac {itc}

* open-loop copy
IB2 vdd ib2 10u
VCM2 vcm2 0 0.75
VIP2 aip2 0 dc 0.75 ac {vol/2}
VIN2 ain2 0 dc 0.75 ac {-vol/2}
VINP2 sp2 0 0.75
VINN2 sn2 0 0.75
RSP2 sp2 inp2 100
RSN2 sn2 inn2 100
ROP2 op_s outp2 2.5k
RON2 on_s outn2 2.5k
COP2 outp2 0 2.3p
CON2 outn2 0 2.3p
CGP2 gp2 0 0.1p
CGN2 gn2 0 0.1p
XA2 aip2 ain2 aop2 aon2 vcm2 cm2 cm2 ib2 vdd 0 servo_amp
XN2 inp2 inn2 outp2 outn2 float2p float2n aop2 aon2 gp2 gn2 0 servo_net

.control
set num_threads=1
save v(ap) v(an) v(aop) v(aon) v(cmo) v(cmg) v(aop2) v(aon2) i(vtp) i(vtn) i(vtc) i(vamp)

* supply current of the probed op-amp
tran 10n 2u
let idd_amp = 1e30
meas tran idd_amp avg i(vamp) from=1u to=2u
if idd_amp = 1e30
  echo "measure idd_amp failed"
  quit 1
end
let idd_ua = idd_amp*1e6

* saturation margin, smallest vds - vdsat over the devices that carry signal or bias
* (diode-connected devices are left out)
op
let out_cm_mv = ((v(ap) + v(an))/2 - 0.75)*1e3
let headroom = 1
let margin = abs(@n.xa.xinp.nsg13_lv_nmos[vds]) - abs(@n.xa.xinp.nsg13_lv_nmos[vdss])
let headroom = min(headroom, margin)
let margin = abs(@n.xa.xinn.nsg13_lv_nmos[vds]) - abs(@n.xa.xinn.nsg13_lv_nmos[vdss])
let headroom = min(headroom, margin)
let margin = abs(@n.xa.xtail.nsg13_lv_nmos[vds]) - abs(@n.xa.xtail.nsg13_lv_nmos[vdss])
let headroom = min(headroom, margin)
let margin = abs(@n.xa.xsinkp.nsg13_lv_nmos[vds]) - abs(@n.xa.xsinkp.nsg13_lv_nmos[vdss])
let headroom = min(headroom, margin)
let margin = abs(@n.xa.xsinkn.nsg13_lv_nmos[vds]) - abs(@n.xa.xsinkn.nsg13_lv_nmos[vdss])
let headroom = min(headroom, margin)
let margin = abs(@n.xa.xsensep.nsg13_lv_nmos[vds]) - abs(@n.xa.xsensep.nsg13_lv_nmos[vdss])
let headroom = min(headroom, margin)
let margin = abs(@n.xa.xrefp.nsg13_lv_nmos[vds]) - abs(@n.xa.xrefp.nsg13_lv_nmos[vdss])
let headroom = min(headroom, margin)
let margin = abs(@n.xa.xsensen.nsg13_lv_nmos[vds]) - abs(@n.xa.xsensen.nsg13_lv_nmos[vdss])
let headroom = min(headroom, margin)
let margin = abs(@n.xa.xrefn.nsg13_lv_nmos[vds]) - abs(@n.xa.xrefn.nsg13_lv_nmos[vdss])
let headroom = min(headroom, margin)
let margin = abs(@n.xa.xsensetailp.nsg13_lv_nmos[vds]) - abs(@n.xa.xsensetailp.nsg13_lv_nmos[vdss])
let headroom = min(headroom, margin)
let margin = abs(@n.xa.xsensetailn.nsg13_lv_nmos[vds]) - abs(@n.xa.xsensetailn.nsg13_lv_nmos[vdss])
let headroom = min(headroom, margin)
let margin = abs(@n.xa.xloadp.nsg13_lv_pmos[vds]) - abs(@n.xa.xloadp.nsg13_lv_pmos[vdss])
let headroom = min(headroom, margin)
let margin = abs(@n.xa.xloadn.nsg13_lv_pmos[vds]) - abs(@n.xa.xloadn.nsg13_lv_pmos[vdss])
let headroom = min(headroom, margin)
let margin = abs(@n.xa.xdrivep.nsg13_lv_pmos[vds]) - abs(@n.xa.xdrivep.nsg13_lv_pmos[vdss])
let headroom = min(headroom, margin)
let margin = abs(@n.xa.xdriven.nsg13_lv_pmos[vds]) - abs(@n.xa.xdriven.nsg13_lv_pmos[vdss])
let headroom = min(headroom, margin)
let margin = abs(@n.xa.xcmmirror.nsg13_lv_pmos[vds]) - abs(@n.xa.xcmmirror.nsg13_lv_pmos[vdss])
let headroom = min(headroom, margin)
let headroom_mv = headroom*1e3

* differential loop
alterparam vtd=1
reset
ac dec 50 1 1G
let tv = -(v(ap) - v(an))/(v(aop) - v(aon))

alterparam vtd=0
alterparam itd=1
reset
ac dec 50 1 1G
let idiff = (i(vtp) - i(vtn))/2
let ti = -idiff/(1 + idiff)
let tdm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
let ugf = 1e30
let phase = 1e30
meas ac ugf when tdm_db=0 fall=last
meas ac phase find tdm_ph at=ugf
if ugf = 1e30 | phase = 1e30
  echo "differential loop measure failed"
  quit 1
end
let servo_pm_deg = 180 + phase
let servo_ugf_mhz = ugf/1e6

* common-mode loop at CMO/CMG
alterparam itd=0
alterparam vtc=1
reset
ac dec 50 1 1G
let tv = -v(cmo)/v(cmg)

alterparam vtc=0
alterparam itc=1
reset
ac dec 50 1 1G
let ti = -i(vtc)/(1 + i(vtc))
let tcm = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
let cm_ugf = 1e30
let cm_phase = 1e30
let cm_phase_lf = 1e30
let cm_phase_max = 1e30
let cm_dc = 1e30
meas ac cm_ugf when tcm_db=0 fall=last
meas ac cm_phase find tcm_ph at=cm_ugf
meas ac cm_phase_lf find tcm_ph at=1
meas ac cm_dc find tcm_db at=1
meas ac cm_phase_max max tcm_ph
if cm_ugf = 1e30 | cm_phase = 1e30 | cm_phase_lf = 1e30 | cm_phase_max = 1e30 | cm_dc = 1e30
  echo "common-mode loop measure failed"
  quit 1
end
let servo_cmfb_pm_deg = 180 + cm_phase
let cmfb_ugf_mhz = cm_ugf/1e6
let cmfb_dc_db = cm_dc
let cmfb_phase_1hz_deg = cm_phase_lf
let cmfb_phase_max_deg = cm_phase_max

* output common mode through C_int, CMFB held
alterparam itc=0
alterparam hold=1
alterparam vti=1
reset
ac dec 50 1 1G
let tv = -(v(ap) + v(an))/(v(aop) + v(aon))

alterparam vti=0
alterparam iti=1
reset
ac dec 50 1 1G
let icm = (i(vtp) + i(vtn))/2
let ti = -icm/(1 + icm)
let tin = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tin_db = db(tin)
let inner = 1e30
meas ac inner max tin_db
if inner = 1e30
  echo "inner common-mode measure failed"
  quit 1
end
let cm_inner_db = inner

* open-loop dc gain
alterparam iti=0
alterparam hold=0
alterparam vol=1
reset
ac dec 10 1 10
let aol_db = db(v(aop2) - v(aon2))
let gain = 1e30
meas ac gain find aol_db at=1
if gain = 1e30
  echo "dc gain measure failed"
  quit 1
end
let servo_gain_db = gain

let servo_pm_deg = ac2.servo_pm_deg
let servo_ugf_mhz = ac2.servo_ugf_mhz
let servo_cmfb_pm_deg = ac4.servo_cmfb_pm_deg
let cmfb_ugf_mhz = ac4.cmfb_ugf_mhz
let cmfb_dc_db = ac4.cmfb_dc_db
let cmfb_phase_1hz_deg = ac4.cmfb_phase_1hz_deg
let cmfb_phase_max_deg = ac4.cmfb_phase_max_deg
let cm_inner_db = ac6.cm_inner_db
let headroom_mv = op1.headroom_mv
let out_cm_mv = op1.out_cm_mv
let idd_ua = tran1.idd_ua
echo "servo_pm_deg = $&servo_pm_deg"
echo "servo_ugf_mhz = $&servo_ugf_mhz"
echo "servo_cmfb_pm_deg = $&servo_cmfb_pm_deg"
echo "cmfb_ugf_mhz = $&cmfb_ugf_mhz"
echo "cmfb_dc_db = $&cmfb_dc_db"
echo "cmfb_phase_1hz_deg = $&cmfb_phase_1hz_deg"
echo "cmfb_phase_max_deg = $&cmfb_phase_max_deg"
echo "cm_inner_db = $&cm_inner_db"
echo "servo_gain_db = $&servo_gain_db"
echo "headroom_mv = $&headroom_mv"
echo "out_cm_mv = $&out_cm_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
