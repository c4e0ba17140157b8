servo_net alone: integrator time constant, servo weight and the high-pass corner at gain 17
* The corner is A k /(2 pi R_int C_int) with A = 17, the channel's typical maximum gain,
* and the droop is that of a first-order high-pass at 312.5 kHz.

* servo_net has no supply pin, so the source only carries the corner's vdd
VDD vdd 0 {vdd}
RDD vdd 0 1meg

* R_int: drive OUTP, hold AIN and read its current
VR_OUTP outpr 0 dc 0.75 ac 1
VR_OUTN outnr 0 dc 0.75
VR_AIP aipr 0 dc 0.75
VR_AIN ainr 0 dc 0.75
VR_AO aor 0 dc 0.75
VR_IN inr 0 dc 0.75
XR inr inr outpr outnr aipr ainr aor aor gpr gnr 0 servo_net

* C_int and the weight: drive AOP, hold AIN, chip input through 100 ohm
VC_OUT outc 0 dc 0.75
VC_AIP aipc 0 dc 0.75
VC_AIN ainc 0 dc 0.75
VC_AOP aopc 0 dc 0.75 ac 1
VC_AON aonc 0 dc 0.75
VC_INP inpc_s 0 dc 0.75
VC_INN innc_s 0 dc 0.75
RC_INP inpc_s inpc 100
RC_INN innc_s innc 100
CC_GP gpc 0 0.1p
CC_GN gnc 0 0.1p
XC inpc innc outc outc aipc ainc aopc aonc gpc gnc 0 servo_net

.control
set num_threads=1
ac lin 3 0.5k 2k
let rint = real(1/i(vr_ain))
let cint = imag(i(vc_ain))/(2*pi*frequency)
let weight = real(v(gpc))
let rint_meas = 1e30
let cint_meas = 1e30
let weight_meas = 1e30
meas ac rint_meas find rint at=1k
meas ac cint_meas find cint at=1k
meas ac weight_meas find weight at=1k
if rint_meas = 1e30 | cint_meas = 1e30 | weight_meas = 1e30
  echo "servo_net measure failed"
  quit 1
end

let gain = 17
let subcarrier = 312.5e3
let corner = gain*weight_meas/(2*pi*rint_meas*cint_meas)
let r_int_kohm = rint_meas/1e3
let c_int_pf = cint_meas*1e12
let servo_tau_us = rint_meas*cint_meas*1e6
let servo_k = weight_meas
let servo_corner_khz = corner/1e3
let servo_droop_db = 20*log10(subcarrier/sqrt(subcarrier^2 + corner^2))
echo "r_int_kohm = $&r_int_kohm"
echo "c_int_pf = $&c_int_pf"
echo "servo_tau_us = $&servo_tau_us"
echo "servo_k = $&servo_k"
echo "servo_corner_khz = $&servo_corner_khz"
echo "servo_droop_db = $&servo_droop_db"
.endc
.end
