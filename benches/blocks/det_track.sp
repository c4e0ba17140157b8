peak_detector: error and ripple at 100 mVpp, then charging after a step to 300 mV per side
* 1 MHz sine of 100 mVpp differential on 0.75 V, as the second VGA drives it at regulation;
* at 10 us, at a zero crossing, the amplitude steps to 300 mV per side, the clipped level
* after a 20 dB step up at the channel input. The error is VREF less the mean of the two hold
* nodes. Charging time runs from the start of each output's first rising half-cycle after the
* step (10 us for INP, 10.5 us for INN) until its hold node is within 15 mV of the peak it
* holds later.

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

XDET inp inn vref venvp venvn chgp chgn ib vdddet 0 peak_detector
VCHGP chgp venvp 0
VCHGN chgn venvn 0
XLFP venvp vref vlf lf_input
XLFN venvn vref vlf lf_input
XWP venvp 0 cparasitic c=20f
XWN venvn 0 cparasitic c=20f

.control
set num_threads=1
save v(venvp) v(venvn) i(vchgp) i(vchgn) i(vdet)
tran 2n 14u 0 2n
let mean = (v(venvp) + v(venvn))/2
let avgp = 1e30
let avgn = 1e30
let top = 1e30
let bottom = 1e30
let topp = 1e30
let bottomp = 1e30
let idd = 1e30
meas tran avgp avg v(venvp) from=8u to=10u
meas tran avgn avg v(venvn) from=8u to=10u
meas tran top max mean from=8u to=10u
meas tran bottom min mean from=8u to=10u
meas tran topp max v(venvp) from=8u to=10u
meas tran bottomp min v(venvp) from=8u to=10u
meas tran idd avg i(vdet) from=8u to=10u
if avgp = 1e30 | avgn = 1e30 | top = 1e30 | bottom = 1e30 | topp = 1e30 | bottomp = 1e30 | idd = 1e30
  echo "tracking measure failed"
  quit 1
end

let peakp = 1e30
let peakn = 1e30
let tchargep = 1e30
let tchargen = 1e30
let ichgp = 1e30
let ichgn = 1e30
meas tran peakp max v(venvp) from=12u to=14u
meas tran peakn max v(venvn) from=12u to=14u
let nearp = peakp - 0.015
let nearn = peakn - 0.015
meas tran tchargep when v(venvp)=nearp rise=1 from=10u
meas tran tchargen when v(venvn)=nearn rise=1 from=10.5u
meas tran ichgp max i(vchgp) from=10u to=14u
meas tran ichgn max i(vchgn) from=10u to=14u
if peakp = 1e30 | peakn = 1e30 | tchargep = 1e30 | tchargen = 1e30 | ichgp = 1e30 | ichgn = 1e30
  echo "charging measure failed"
  quit 1
end

let detector_error_mv = (0.80 - (avgp + avgn)/2)*1e3
let error_p_mv = (0.80 - avgp)*1e3
let error_n_mv = (0.80 - avgn)*1e3
let ripple_mv = (top - bottom)*1e3
let ripple_node_mv = (topp - bottomp)*1e3
let mean_peak_mv = (top - (avgp + avgn)/2)*1e3
let charge_p_ns = (tchargep - 10u)*1e9
let charge_n_ns = (tchargen - 10.5u)*1e9
let charge_ns = max(charge_p_ns, charge_n_ns)
let charge_peak_ua = min(ichgp, ichgn)*1e6
let idd_ua = idd*1e6
let step_peak_v = min(peakp, peakn)
echo "detector_error_mv = $&detector_error_mv"
echo "error_p_mv = $&error_p_mv"
echo "error_n_mv = $&error_n_mv"
echo "ripple_mv = $&ripple_mv"
echo "mean_peak_mv = $&mean_peak_mv"
echo "ripple_node_mv = $&ripple_node_mv"
echo "charge_ns = $&charge_ns"
echo "charge_p_ns = $&charge_p_ns"
echo "charge_n_ns = $&charge_n_ns"
echo "charge_peak_ua = $&charge_peak_ua"
echo "idd_ua = $&idd_ua"
echo "step_peak_v = $&step_peak_v"
.endc
.end
