loop_filter: input-referred offset where the AGC loop settles
* VC is held at each point of the settled range and VENV is swept through the balance, so the
* offset includes the finite-gain term (VC - V0)/A0 that the loop sees.

VDD vdd 0 {vdd}
IB vdd ib 2u
VREF vref 0 0.8
VENV venv vref 0
VEN en 0 {vdd}
VENB enb 0 0
VVC vc 0 0.75

XLF venv vref vc en enb ib vdd 0 loop_filter

.control
set num_threads=1
save i(vvc) v(venv) v(vref)

let points = vector(4)
let points[0] = 0.75
let points[1] = 0.8
let points[2] = 0.85
let points[3] = 0.9
let offsets = vector(4)
let k = 0
while k < 4
  let vcset = points[k]
  alter vvc dc = $&vcset
  dc venv -12m 12m 0.05m
  let err = v(venv) - v(vref)
  let balance = 1e30
  meas dc balance find err when i(vvc)=0
  if balance = 1e30
    echo "balance measure failed at VC = $&vcset"
    quit 1
  end
  let offsets[k] = balance*1e3
  destroy
  let k = k + 1
end

let offset_075_mv = offsets[0]
let offset_080_mv = offsets[1]
let offset_085_mv = offsets[2]
let offset_090_mv = offsets[3]
let offset_mean_mv = mean(offsets)
let offset_worst_mv = offsets[0]
let k = 1
while k < 4
  if abs(offsets[k]) > abs(offset_worst_mv)
    let offset_worst_mv = offsets[k]
  end
  let k = k + 1
end
echo "offset_075_mv = $&offset_075_mv"
echo "offset_080_mv = $&offset_080_mv"
echo "offset_085_mv = $&offset_085_mv"
echo "offset_090_mv = $&offset_090_mv"
echo "offset_mean_mv = $&offset_mean_mv"
echo "offset_worst_mv = $&offset_worst_mv"
.endc
.end
