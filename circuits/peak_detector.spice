* Peak detector: full-wave peak follower with one-way charge mirrors

.subckt peak_detector INP INN VREF VENV CHG IB VDD VSS

* bias, 1 uA per unit
xib IB IB VSS VSS sg13_lv_nmos w=2u l=2u m=10           ; takes the 10 uA bias
xtail_p tail_p IB VSS VSS sg13_lv_nmos w=2u l=2u m=15   ; 15 uA per half
xtail_n tail_n IB VSS VSS sg13_lv_nmos w=2u l=2u m=15   ; same as tail_p

* INP half
* Each output has its own pair, so the low output near a peak adds no current to the
* balance. The inputs are self-cascoded (wide top, narrow bottom on one gate) for gain.
xinp_top drive_p INP inp_mid VSS sg13_lv_nmos w=22u l=1u ng=11  ; input capacitance limits the area
xinp_bottom inp_mid INP tail_p VSS sg13_lv_nmos w=16u l=1u ng=8 ; sets most of the matching
xfbp_top feedback_p VENV fbp_mid VSS sg13_lv_nmos w=22u l=1u ng=11      ; matches the input
xfbp_bottom fbp_mid VENV tail_p VSS sg13_lv_nmos w=16u l=1u ng=8        ; matches the input
xloadp_in feedback_p mirror_p VDD VDD sg13_lv_pmos w=24u l=1u ng=4      ; short for the mirror pole
xloadp_out drive_p mirror_p VDD VDD sg13_lv_pmos w=24u l=1u ng=4        ; matches xloadp_in

* The mirror gate sits one shift below feedback_p, so the feedback drain and the load
* rest where the charge diode holds drive_p near a peak. Both pair drains and both load
* drains then see the same voltage, which keeps the balance from moving with temperature.
* The sink on drive_p returns the shift current that xloadp_out copies.
xshift_p feedback_p mirror_p VSS rppd w=0.5u l=310u      ; 160 kohm, 85 mV at 0.54 uA
xbypass_p feedback_p mirror_p cap_cmim w=16u l=16u      ; 0.38 pF, keeps the mirror pole for phase margin
xshift_sink_p1 mirror_p IB shift_sink_p VSS sg13_lv_nmos w=2u l=2u      ; two units in series, 0.5 uA
xshift_sink_p2 shift_sink_p IB VSS VSS sg13_lv_nmos w=2u l=2u
xshift_copy_p1 drive_p IB shift_copy_p VSS sg13_lv_nmos w=2u l=2u       ; matches the sink
xshift_copy_p2 shift_copy_p IB VSS VSS sg13_lv_nmos w=2u l=2u

* one-way charge mirror
xchargep_in drive_p drive_p VDD VDD sg13_lv_pmos w=2.8u l=1u ng=2      ; strong enough for a step up, small for the drive pole
xchargep_out CHG drive_p VDD VDD sg13_lv_pmos w=1.4u l=1u      ; half of the diode, sources into the hold node only

* INN half
xinn_top drive_n INN inn_mid VSS sg13_lv_nmos w=22u l=1u ng=11  ; same as the INP half
xinn_bottom inn_mid INN tail_n VSS sg13_lv_nmos w=16u l=1u ng=8
xfbn_top feedback_n VENV fbn_mid VSS sg13_lv_nmos w=22u l=1u ng=11
xfbn_bottom fbn_mid VENV tail_n VSS sg13_lv_nmos w=16u l=1u ng=8
xloadn_in feedback_n mirror_n VDD VDD sg13_lv_pmos w=24u l=1u ng=4
xloadn_out drive_n mirror_n VDD VDD sg13_lv_pmos w=24u l=1u ng=4
xshift_n feedback_n mirror_n VSS rppd w=0.5u l=310u
xbypass_n feedback_n mirror_n cap_cmim w=16u l=16u
xshift_sink_n1 mirror_n IB shift_sink_n VSS sg13_lv_nmos w=2u l=2u
xshift_sink_n2 shift_sink_n IB VSS VSS sg13_lv_nmos w=2u l=2u
xshift_copy_n1 drive_n IB shift_copy_n VSS sg13_lv_nmos w=2u l=2u
xshift_copy_n2 shift_copy_n IB VSS VSS sg13_lv_nmos w=2u l=2u
xchargen_in drive_n drive_n VDD VDD sg13_lv_pmos w=2.8u l=1u ng=2
xchargen_out CHG drive_n VDD VDD sg13_lv_pmos w=1.4u l=1u

* hold capacitor
* The loop filter's input gates add about 0.5 pF here, so resize this with them.
xhold VENV VSS cap_cmim w=28u l=28u                     ; 1.2 pF, 1.9 pF on VENV in all

* bleed, IB / 10 / 6 / 4.4
* Cascodes on VREF hold the mirror drains near the diode voltages, so the bleed does not
* follow VDD or VENV.
xref_1 ref_top IB ref_mid1 VSS sg13_lv_nmos w=2u l=2u   ; two by two units, 1 uA
xref_2 ref_mid1 IB VSS VSS sg13_lv_nmos w=2u l=2u
xref_3 ref_top IB ref_mid2 VSS sg13_lv_nmos w=2u l=2u
xref_4 ref_mid2 IB VSS VSS sg13_lv_nmos w=2u l=2u
xref_cas pref VREF ref_top VSS sg13_lv_nmos w=2u l=1u
xref_pin pref pref VDD VDD sg13_lv_pmos w=2u l=2u m=6   ; divides by 6
xref_p1 pout_a pref VDD VDD sg13_lv_pmos w=2u l=2u      ; two by two units, 167 nA
xref_p2 nref pref pout_a VDD sg13_lv_pmos w=2u l=2u
xref_p3 pout_b pref VDD VDD sg13_lv_pmos w=2u l=2u
xref_p4 nref pref pout_b VDD sg13_lv_pmos w=2u l=2u
* The kit draws no device longer than 10 um, so the diode and the bleed are series stacks.
* Each segment adds its own halo, and a stack carries 8% (ff_hot) to 44% (ss_cold) less
* than one device of the same length at the same gate voltage. Both sides therefore use
* segments of about the same length, which keeps their ratio.
xref_nin_a1 nref nref nin_a VSS sg13_lv_nmos w=1u l=8u  ; 16 um a stack, so the diode stays saturated at ff_hot (0.21 V)
xref_nin_a2 nin_a nref VSS VSS sg13_lv_nmos w=1u l=8u
xref_nin_b1 nref nref nin_b VSS sg13_lv_nmos w=1u l=8u  ; second stack as separate instances, which mismatch independently
xref_nin_b2 nin_b nref VSS VSS sg13_lv_nmos w=1u l=8u
xbleed_1 bleed_top nref bleed_mid1 VSS sg13_lv_nmos w=1u l=9.3u        ; four in series, 37.2 um sets 39 nA, 20 mV/us
xbleed_2 bleed_mid1 nref bleed_mid2 VSS sg13_lv_nmos w=1u l=9.3u
xbleed_3 bleed_mid2 nref bleed_mid3 VSS sg13_lv_nmos w=1u l=9.3u
xbleed_4 bleed_mid3 nref VSS VSS sg13_lv_nmos w=1u l=9.3u
xbleed_cas VENV VREF bleed_top VSS sg13_lv_nmos w=1u l=1u

* Leakage of the charge mirrors at hot, fast corners lifts the hold node between peaks.
* This off PMOS leaks into the bleed reference with the same physics, so the bleed grows
* with it. It carries no current elsewhere.
xleak_replica nref VDD VDD VDD sg13_lv_pmos w=60u l=1u ng=6     ; sized for ff_hot

* fast discharge
* The comparator's tails are 1 and 2 uA with 32 kohm between them, so its balance sits
* 16 mV above VREF, set by a resistor rather than by nUT. Discharge starts near 20 mV.
xfast_tail_env fast_env_src IB VSS VSS sg13_lv_nmos w=2u l=2u           ; 1 uA
xfast_tail_ref fast_ref_src IB VSS VSS sg13_lv_nmos w=2u l=2u m=2       ; 2 uA
xfast_offset fast_env_src fast_ref_src VSS rppd w=0.5u l=62u            ; 32 kohm
xfast_env fast_ref VENV fast_env_src VSS sg13_lv_nmos w=4u l=2u ; 8 um2 for a few mV of threshold spread
xfast_vref fast_out VREF fast_ref_src VSS sg13_lv_nmos w=4u l=2u
xfast_diode fast_ref fast_ref VDD VDD sg13_lv_pmos w=4u l=1u ng=2       ; low Vsg at ss_cold
xfast_load fast_out fast_ref VDD VDD sg13_lv_pmos w=4u l=1u ng=2
xfast_sink fast_src IB VSS VSS sg13_lv_nmos w=2u l=2u   ; the 1 uA that is steered
* Minimum length for the steering pair: its higher threshold keeps the idle side off
* even though the common source follows VENV when the discharge is on. The pull is two
* devices in series, which leak less into VENV at ss_hot than one.
xfast_on VENV fast_out fast_on_mid VSS sg13_lv_nmos w=2u l=0.13u       ; pulls on VENV when tripped
xfast_on2 fast_on_mid fast_out fast_src VSS sg13_lv_nmos w=2u l=0.13u
xfast_off VDD fast_ref fast_src VSS sg13_lv_nmos w=1u l=0.13u m=16      ; much wider, so little reaches VENV when idle

.ends peak_detector
