loop_filter: transconductance, DC gain over the VC range, phase lag and idle current
* VENVP and VENVN move together, so the error is their mean less VREF. VC is held by a source.
* The output current's derivatives give Gm and the output conductance, and DC gain is their ratio.

VDD vdd 0 {vdd}
VLF vdd vddlf 0
IB vdd ib 2u
VREF vref 0 0.8
VERR err 0 dc 0 ac 1
EP venvp vref err 0 1
EN venvn vref err 0 1
VEN en 0 {vdd}
VENB enb 0 0
VVC vc 0 0.7

XLF venvp venvn vref vc en enb ib vddlf 0 loop_filter

.control
set num_threads=1
save i(vvc) i(vlf) v(vc)

* idle current at balance, VC mid-range, from a transient, with the 2 uA of IB
tran 20n 10u
let idd = 1e30
meas tran idd avg i(vlf) from=5u to=10u
if idd = 1e30
  echo "idle current measure failed"
  quit 1
end
let idd_ua = idd*1e6 + 2

* Gm0 and the lag of the output current at 200 kHz from the mirror poles
ac dec 20 1k 10meg
let iac = -i(vvc)
let lag = 180/pi*(cph(iac) - cph(iac)[0])
let gm_lag = 1e30
meas ac gm_lag find lag at=200k
let gm_mag = abs(iac)/abs(iac[0])
let gm_200k = 1e30
meas ac gm_200k find gm_mag at=200k
let pole = 1e30
meas ac pole when lag=-45
if gm_lag = 1e30 | gm_200k = 1e30 | pole = 1e30
  echo "ac measure failed"
  quit 1
end
let gm0_us = abs(iac[0])*1e6
let gm_lag_200k_deg = -gm_lag
let gm_200k_rel = gm_200k
let pole_mhz = pole/1e6

* output current against VC at two errors, and its slope at balance
alter verr dc = 0.2m
dc vvc 0.39 1.01 5m
alter verr dc = -0.2m
dc vvc 0.39 1.01 5m
alter verr dc = 0
dc vvc 0.39 1.01 5m
let gm = (dc2.i(vvc) - dc1.i(vvc))/0.4m
let ibal = -dc3.i(vvc)
let go = deriv(ibal)
let vcaxis = dc3.v(vc)
let k = 0
let gains = vector(7)
let at = 2
while k < 7
  let gmk = gm[at]
  let gok = go[at]
  if gmk <= 0
    echo "transconductance has the wrong sign"
    quit 1
  end
  if gok > 0
    let gains[k] = db(gmk/gok)
  else
    let gains[k] = 200
  end
  let k = k + 1
  let at = at + 20
end
let dc_gain_04_db = gains[0]
let dc_gain_05_db = gains[1]
let dc_gain_06_db = gains[2]
let dc_gain_07_db = gains[3]
let dc_gain_08_db = gains[4]
let dc_gain_09_db = gains[5]
let dc_gain_10_db = gains[6]
let dc_gain_span_db = min(min(gains[2], gains[3]), min(gains[4], gains[5]))

let idd_ua = tran1.idd_ua
let gm0_us = ac1.gm0_us
let gm_lag_200k_deg = ac1.gm_lag_200k_deg
let gm_200k_rel = ac1.gm_200k_rel
let pole_mhz = ac1.pole_mhz
echo "gm0_us = $&gm0_us"
echo "gm_lag_200k_deg = $&gm_lag_200k_deg"
echo "gm_200k_rel = $&gm_200k_rel"
echo "gm_lag45_mhz = $&pole_mhz"
echo "dc_gain_04_db = $&dc_gain_04_db"
echo "dc_gain_05_db = $&dc_gain_05_db"
echo "dc_gain_06_db = $&dc_gain_06_db"
echo "dc_gain_07_db = $&dc_gain_07_db"
echo "dc_gain_08_db = $&dc_gain_08_db"
echo "dc_gain_09_db = $&dc_gain_09_db"
echo "dc_gain_10_db = $&dc_gain_10_db"
echo "dc_gain_span_db = $&dc_gain_span_db"
echo "idd_ua = $&idd_ua"
.endc
.end
