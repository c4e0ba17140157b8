loop_filter: DC gain over the VC range, transconductance, offset and idle current
* VC is held by a source, so the output current and its derivatives give Gm and the output
* conductance at each VC; DC gain is their ratio.

VDD vdd 0 {vdd}
VLF vdd vddlf 0
IB vdd ib 2u
VREF vref 0 0.8
VENV venv vref dc 0 ac 1
VEN en 0 {vdd}
VENB enb 0 0
VVC vc 0 0.65

XLF venv vref vc en enb ib vddlf 0 loop_filter

.control
set num_threads=1
save i(vvc) i(vlf) v(vc)

* idle current, VENV at VREF and VC mid-range
tran 20n 20u
let idd = 1e30
meas tran idd avg i(vlf) from=10u to=20u
if idd = 1e30
  echo "idle current measure failed"
  quit 1
end
let idd_ua = idd*1e6

* phase lag of the output current at 200 kHz, near the AGC crossover, from the mirror poles
ac dec 20 1k 10meg
let iac = -i(vvc)
let lag = 180/pi*(cph(iac) - cph(iac)[0])
let gm_lag = 1e30
meas ac gm_lag find lag at=200k
if gm_lag = 1e30
  echo "phase measure failed"
  quit 1
end
let gm_lag_200k_deg = -gm_lag
let gm_mag = abs(iac)/abs(iac[0])
let gm_200k = 1e30
meas ac gm_200k find gm_mag at=200k
if gm_200k = 1e30
  echo "magnitude measure failed"
  quit 1
end
let gm_200k_rel = gm_200k

* output current against VC, at three input errors and two VC offsets
alter venv dc=0.2m
dc vvc 0.35 1.0 0.05
alter venv dc=-0.2m
dc vvc 0.35 1.0 0.05
alter venv dc=0
dc vvc 0.35 1.0 0.05
dc vvc 0.355 1.005 0.05
dc vvc 0.345 0.995 0.05

let gm = (dc2.i(vvc) - dc1.i(vvc))/0.4m
let go = (dc5.i(vvc) - dc4.i(vvc))/10m
if vecmin(gm) <= 0 | vecmin(go) <= 0
  echo "gain sweep has the wrong sign"
  quit 1
end
let gain = db(gm/go)
let vcaxis = dc3.v(vc)
print vcaxis gain gm go
let dc_gain_db = vecmin(gain)

* lowest gain where the loop settles, VC from 0.5 to 0.9 V
let dc_gain_settled_db = 1e30
let k = 0
while k < length(gain)
  if vcaxis[k] > 0.499 & vcaxis[k] < 0.901
    if gain[k] < dc_gain_settled_db
      let dc_gain_settled_db = gain[k]
    end
  end
  let k = k + 1
end

* highest VC up to which the gain stays at 50 dB or more from the bottom of the range
let vc_top_50db_v = 0
let inside = 1
let k = 0
while k < length(gain)
  if inside = 1
    if gain[k] >= 50
      let vc_top_50db_v = vcaxis[k]
    else
      let inside = 0
    end
  end
  let k = k + 1
end

* Gm and offset at VC = 0.65 V
let gm_us = gm[6]*1e6
let offset_mv = dc3.i(vvc)[6]/gm[6]*1e3
let idd_ua = tran1.idd_ua
let gm_lag_200k_deg = ac1.gm_lag_200k_deg
let gm_200k_rel = ac1.gm_200k_rel

echo "dc_gain_db = $&dc_gain_db"
echo "dc_gain_settled_db = $&dc_gain_settled_db"
echo "vc_top_50db_v = $&vc_top_50db_v"
echo "gm_us = $&gm_us"
echo "gm_lag_200k_deg = $&gm_lag_200k_deg"
echo "gm_200k_rel = $&gm_200k_rel"
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
