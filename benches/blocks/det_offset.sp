peak_detector: mean of the hold nodes with a differential output offset
* 1 MHz sine of 100 mVpp differential on 0.75 V, with each output shifted by half of a
* differential offset of 0, -50, -20, +20 and +50 mV. VREF is first set to the mean of the
* two hold nodes without offset, as the loop would hold it, so the fast discharge sees the
* level of regulation. The error is the shift of the mean from the zero-offset case, in dB of
* the 50 mV peak. The fast discharge is idle when the average charging current of both nodes
* stays that of the zero-offset case.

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

VDD vdd 0 {vdd}
VLF vlf 0 {vdd}
IB vdd ib 10u
VREFS vrefs 0 0.8
RREF vrefs vref 1k

VINP sp 0 sin(0.75 0.05 1meg)
VINN sn 0 sin(0.75 -0.05 1meg)
RSP sp inp 2.5k
RSN sn inn 2.5k
CSP inp 0 2.3p
CSN inn 0 2.3p

XDET inp inn vref venvp venvn chgp chgn ib vdd 0 peak_detector
VCHGP chgp venvp 0
VCHGN chgn venvn 0
XLFP venvp vref vlf lf_input
XLFN venvn vref vlf lf_input
XWP venvp 0 cparasitic c=20f
XWN venvn 0 cparasitic c=20f

.control
set num_threads=1
save v(venvp) v(venvn) i(vchgp) i(vchgn)
let offsets = vector(5)
let offsets[0] = 0
let offsets[1] = -0.05
let offsets[2] = -0.02
let offsets[3] = 0.02
let offsets[4] = 0.05
let means = vector(5)
let charges = vector(5)
let k = 0

* VREF at the mean without offset
tran 2n 9u 0 2n
let mean = (v(venvp) + v(venvn))/2
let level = 1e30
meas tran level avg mean from=7u to=9u
if level = 1e30
  echo "mean measure failed without offset"
  quit 1
end
let vref_set = level + 0
alter vrefs dc = $&vref_set
echo "vref set to $&vref_set"

while k < 5
  let vos = offsets[k]
  let dcp = 0.75 + vos/2
  let dcn = 0.75 - vos/2
  alter @vinp[sin] = [ $&dcp 0.05 1meg ]
  alter @vinn[sin] = [ $&dcn -0.05 1meg ]
  tran 2n 9u 0 2n
  let mean = (v(venvp) + v(venvn))/2
  let charge = i(vchgp) + i(vchgn)
  let level = 1e30
  let supply = 1e30
  meas tran level avg mean from=7u to=9u
  meas tran supply avg charge from=7u to=9u
  if level = 1e30 | supply = 1e30
    echo "measure failed at offset $&vos"
    quit 1
  end
  let means[k] = level
  let charges[k] = supply
  let k = k + 1
end

let shift = means - means[0]
let error_db = 20*log10(1 + shift/0.05)
let extra_na = (charges - charges[0])*1e9
let error_m50_db = error_db[1]
let error_m20_db = error_db[2]
let error_p20_db = error_db[3]
let error_p50_db = error_db[4]
let offset_error_db = vecmax(abs(error_db))
let fast_extra_na = vecmax(extra_na)
let charge_na = charges[0]*1e9
echo "error_m50_db = $&error_m50_db"
echo "error_m20_db = $&error_m20_db"
echo "error_p20_db = $&error_p20_db"
echo "error_p50_db = $&error_p50_db"
echo "offset_error_db = $&offset_error_db"
echo "charge_na = $&charge_na"
echo "fast_extra_na = $&fast_extra_na"
.endc
.end
