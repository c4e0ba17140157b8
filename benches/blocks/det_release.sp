peak_detector: release slope of each hold node, bleed and fast-discharge currents
* Inputs sit well below the hold nodes, so only the bleeds and the fast discharge act on them.
* One copy has both nodes forced and their mean swept, with no offset and with the nodes 25 mV
* and 50 mV either side of the mean (output offsets of 50 and 100 mV). A second copy starts
* just under VREF and droops on its own for the release slopes. A third starts 0.25 V above
* VREF, as after a step up, and shows the fast discharge's slope and where it lets go.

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
VLOW low 0 0.60

* forced copy
XDET low low vref venvp venvn chgp chgn ib vdd 0 peak_detector
VCHGP chgp venvp 0
VCHGN chgn venvn 0
VMEAN mean 0 0.78
VOFFP forcep mean 0
VOFFN mean forcen 0
VSENSEP forcep venvp 0
VSENSEN forcen venvn 0
XLFP venvp vref vlf lf_input
XLFN venvn vref vlf lf_input
XWP venvp 0 cparasitic c=20f
XWN venvn 0 cparasitic c=20f

* free copy with its supply measured
VDET2 vdd vdd2 0
IB2 vdd ib2 10u
XDET2 low low vref venvp2 venvn2 chgp2 chgn2 ib2 vdd2 0 peak_detector
VCHGP2 chgp2 venvp2 0
VCHGN2 chgn2 venvn2 0
XLFP2 venvp2 vref vlf lf_input
XLFN2 venvn2 vref vlf lf_input
XWP2 venvp2 0 cparasitic c=20f
XWN2 venvn2 0 cparasitic c=20f
.ic v(venvp2)=0.79 v(venvn2)=0.79

* copy after a step up
IB3 vdd ib3 10u
XDET3 low low vref venvp3 venvn3 chgp3 chgn3 ib3 vdd 0 peak_detector
VCHGP3 chgp3 venvp3 0
VCHGN3 chgn3 venvn3 0
XLFP3 venvp3 vref vlf lf_input
XLFN3 venvn3 vref vlf lf_input
XWP3 venvp3 0 cparasitic c=20f
XWN3 venvn3 0 cparasitic c=20f
.ic v(venvp3)=1.05 v(venvn3)=1.05

.control
set num_threads=1
save i(vsensep) i(vsensen) v(mean) v(venvp2) v(venvn2) i(vdet2) v(venvp3) v(venvn3)

* no offset
dc vmean 0.70 1.05 1m
let isinkp = i(vsensep)
let isinkn = i(vsensen)
let excessp = isinkp - isinkp[80]
let excessn = isinkn - isinkn[80]
let excess = (excessp + excessn)/2
let bleedp = 1e30
let bleedn = 1e30
let fastp = 1e30
let fastn = 1e30
let idle = 1e30
let onset = 1e30
let half = 1e30
meas dc bleedp find isinkp at=0.78
meas dc bleedn find isinkn at=0.78
meas dc fastp find excessp at=0.86
meas dc fastn find excessn at=0.86
meas dc idle max excess from=0.78 to=0.805
meas dc onset find v(mean) when excess=0.1u
meas dc half find v(mean) when excess=0.5u
if bleedp = 1e30 | bleedn = 1e30 | fastp = 1e30 | fastn = 1e30 | idle = 1e30 | onset = 1e30 | half = 1e30
  echo "current measure failed"
  quit 1
end

* output offset of +50 mV, then -50 mV
alter voffp dc = 0.025
alter voffn dc = 0.025
dc vmean 0.70 1.05 1m
let isinkp = i(vsensep)
let isinkn = i(vsensen)
let excess = (isinkp - isinkp[80] + isinkn - isinkn[80])/2
let onset_up = 1e30
let fastp_up = 1e30
let fastn_up = 1e30
meas dc onset_up find v(mean) when excess=0.1u
meas dc fastp_up find isinkp at=0.86
meas dc fastn_up find isinkn at=0.86
if onset_up = 1e30 | fastp_up = 1e30 | fastn_up = 1e30
  echo "offset measure failed"
  quit 1
end
alter voffp dc = -0.025
alter voffn dc = -0.025
dc vmean 0.70 1.05 1m
let isinkp = i(vsensep)
let isinkn = i(vsensen)
let excess = (isinkp - isinkp[80] + isinkn - isinkn[80])/2
let onset_down = 1e30
meas dc onset_down find v(mean) when excess=0.1u
if onset_down = 1e30
  echo "offset measure failed"
  quit 1
end

* output offset of 100 mV, the largest after a step down
alter voffp dc = 0.05
alter voffn dc = 0.05
dc vmean 0.70 1.05 1m
let isinkp = i(vsensep)
let isinkn = i(vsensen)
let excess = (isinkp - isinkp[80] + isinkn - isinkn[80])/2
let onset_wide = 1e30
meas dc onset_wide find v(mean) when excess=0.1u
if onset_wide = 1e30
  echo "offset measure failed"
  quit 1
end

tran 5n 3u 0 5n
let p1 = 1e30
let p2 = 1e30
let n1 = 1e30
let n2 = 1e30
let idd = 1e30
meas tran p1 find v(venvp2) at=0.5u
meas tran p2 find v(venvp2) at=2.5u
meas tran n1 find v(venvn2) at=0.5u
meas tran n2 find v(venvn2) at=2.5u
meas tran idd avg i(vdet2) from=1u to=3u
if p1 = 1e30 | p2 = 1e30 | n1 = 1e30 | n2 = 1e30 | idd = 1e30
  echo "release measure failed"
  quit 1
end
let high = (v(venvp3) + v(venvn3))/2
let fall = deriv(high)
let t1 = 1e30
let t2 = 1e30
let tend = 1e30
meas tran t1 when high=1.0 fall=1
meas tran t2 when high=0.9 fall=1
meas tran tend when fall=-0.1e6 rise=1 from=t2
if t1 = 1e30 | t2 = 1e30 | tend = 1e30
  echo "discharge measure failed"
  quit 1
end
let vend = 1e30
meas tran vend find high at=tend
let release_p_mv_us = (p1 - p2)/2u*1e-3
let release_n_mv_us = (n1 - n2)/2u*1e-3
let hold_p_pf = dc1.bleedp/(release_p_mv_us*1e3)*1e12
let hold_n_pf = dc1.bleedn/(release_n_mv_us*1e3)*1e12
let idle_idd_ua = idd*1e6
let fast_slope_v_us = 0.1/(t2 - t1)*1e-6
let fast_end_mv = (vend - 0.8)*1e3

let bleed_p_na = dc1.bleedp*1e9
let bleed_n_na = dc1.bleedn*1e9
let fast_p_ua = dc1.fastp*1e6
let fast_n_ua = dc1.fastn*1e6
let fast_discharge_ua = min(fast_p_ua, fast_n_ua)
let fast_idle_na = dc1.idle*1e9
let fast_onset_mv = (dc1.onset - 0.8)*1e3
let fast_half_mv = (dc1.half - 0.8)*1e3
let fast_onset_shift_mv = max(abs(dc2.onset_up - dc1.onset), abs(dc3.onset_down - dc1.onset))*1e3
let fast_onset_shift_100_mv = (dc4.onset_wide - dc1.onset)*1e3
let fast_split_pct = (dc2.fastp_up - dc2.fastn_up)/(dc2.fastp_up + dc2.fastn_up)*200
echo "release_p_mv_us = $&release_p_mv_us"
echo "release_n_mv_us = $&release_n_mv_us"
echo "bleed_p_na = $&bleed_p_na"
echo "bleed_n_na = $&bleed_n_na"
echo "hold_p_pf = $&hold_p_pf"
echo "hold_n_pf = $&hold_n_pf"
echo "fast_discharge_ua = $&fast_discharge_ua"
echo "fast_p_ua = $&fast_p_ua"
echo "fast_n_ua = $&fast_n_ua"
echo "fast_idle_na = $&fast_idle_na"
echo "fast_onset_mv = $&fast_onset_mv"
echo "fast_half_mv = $&fast_half_mv"
echo "fast_onset_shift_mv = $&fast_onset_shift_mv"
echo "fast_onset_shift_100_mv = $&fast_onset_shift_100_mv"
echo "fast_split_pct = $&fast_split_pct"
echo "fast_slope_v_us = $&fast_slope_v_us"
echo "fast_end_mv = $&fast_end_mv"
echo "idle_idd_ua = $&idle_idd_ua"
.endc
.end
