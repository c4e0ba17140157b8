loop_filter: input-referred offset of the mean, over the settled VC range and with the hold nodes apart
* VC is held at each point and the mean of VENVP and VENVN is swept through balance, so the offset
* includes the finite-gain term (VC - V0)/A0 that the loop sees. The same is repeated at VC = 0.7 V
* with the hold nodes 30 mV apart either way: the loop regulates their mean, so the balance stays put.

VDD vdd 0 {vdd}
IB vdd ib 2u
VREF vref 0 0.8
VERR err 0 0
VHALF half 0 0
BP venvp 0 v = v(vref) + v(err) + v(half)
BN venvn 0 v = v(vref) + v(err) - v(half)
VEN en 0 {vdd}
VENB enb 0 0
VVC vc 0 0.7

XLF venvp venvn vref vc en enb ib vdd 0 loop_filter

.control
set num_threads=1
save i(vvc) v(err)

let points = vector(6)
let points[0] = 0.6
let points[1] = 0.7
let points[2] = 0.8
let points[3] = 0.9
let points[4] = 0.7
let points[5] = 0.7
let halves = vector(6)*0
let halves[4] = 15m
let halves[5] = -15m
let offsets = vector(6)
let k = 0
while k < 6
  let vcset = points[k]
  let halfset = halves[k]
  alter vvc dc = $&vcset
  alter vhalf dc = $&halfset
  dc verr -10m 10m 0.1m
  let balance = 1e30
  meas dc balance find v(err) when i(vvc)=0
  if balance = 1e30
    echo "balance measure failed at point $&k"
    quit 1
  end
  let offsets[k] = balance*1e3
  destroy
  let k = k + 1
end

let offset_06_mv = offsets[0]
let offset_07_mv = offsets[1]
let offset_08_mv = offsets[2]
let offset_09_mv = offsets[3]
let offset_apart_mv = max(abs(offsets[4] - offsets[1]), abs(offsets[5] - offsets[1]))
let offset_mv = offsets[1]
let offset_worst_mv = offsets[0]
let k = 1
while k < 4
  if abs(offsets[k]) > abs(offset_worst_mv)
    let offset_worst_mv = offsets[k]
  end
  let k = k + 1
end
echo "offset_mv = $&offset_mv"
echo "offset_06_mv = $&offset_06_mv"
echo "offset_08_mv = $&offset_08_mv"
echo "offset_09_mv = $&offset_09_mv"
echo "offset_worst_mv = $&offset_worst_mv"
echo "offset_apart_mv = $&offset_apart_mv"
.endc
.end
