* Peak detector: two half-wave peak followers, each on its own hold node, with one-way charge mirrors

.subckt peak_detector INP INN VREF VENVP VENVN CHGP CHGN IB VDD VSS

* bias, 1 uA per unit
xib IB IB VSS VSS sg13_lv_nmos w=2u l=2u m=10           ; takes the 10 uA bias
xtail_p tail_p IB VSS VSS sg13_lv_nmos w=2u l=2u m=15   ; 15 uA per half
xtail_n tail_n IB VSS VSS sg13_lv_nmos w=2u l=2u m=15   ; same as tail_p

* INP half
* Each output has its own pair, so the low output near a peak adds no current to the
* balance, and its own hold node. The inputs are self-cascoded (wide top, narrow bottom on
* one gate) for gain.
xinp_top drive_p INP inp_mid VSS sg13_lv_nmos w=22u l=1u ng=11  ; input capacitance limits the area
xinp_bottom inp_mid INP tail_p VSS sg13_lv_nmos w=16u l=1u ng=8 ; sets most of the matching
xfbp_top feedback_p VENVP fbp_mid VSS sg13_lv_nmos w=22u l=1u ng=11      ; matches the input
xfbp_bottom fbp_mid VENVP tail_p VSS sg13_lv_nmos w=16u l=1u ng=8        ; matches the input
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
xchargep_out CHGP drive_p VDD VDD sg13_lv_pmos w=2.8u l=1u ng=2      ; 1:1 with the diode, sources into the hold node only

* INN half
xinn_top drive_n INN inn_mid VSS sg13_lv_nmos w=22u l=1u ng=11  ; same as the INP half
xinn_bottom inn_mid INN tail_n VSS sg13_lv_nmos w=16u l=1u ng=8
xfbn_top feedback_n VENVN fbn_mid VSS sg13_lv_nmos w=22u l=1u ng=11
xfbn_bottom fbn_mid VENVN tail_n VSS sg13_lv_nmos w=16u l=1u ng=8
xloadn_in feedback_n mirror_n VDD VDD sg13_lv_pmos w=24u l=1u ng=4
xloadn_out drive_n mirror_n VDD VDD sg13_lv_pmos w=24u l=1u ng=4
xshift_n feedback_n mirror_n VSS rppd w=0.5u l=310u
xbypass_n feedback_n mirror_n cap_cmim w=16u l=16u
xshift_sink_n1 mirror_n IB shift_sink_n VSS sg13_lv_nmos w=2u l=2u
xshift_sink_n2 shift_sink_n IB VSS VSS sg13_lv_nmos w=2u l=2u
xshift_copy_n1 drive_n IB shift_copy_n VSS sg13_lv_nmos w=2u l=2u
xshift_copy_n2 shift_copy_n IB VSS VSS sg13_lv_nmos w=2u l=2u
xchargen_in drive_n drive_n VDD VDD sg13_lv_pmos w=2.8u l=1u ng=2
xchargen_out CHGN drive_n VDD VDD sg13_lv_pmos w=2.8u l=1u ng=2

* hold capacitors
* Each node also carries one loop filter input gate (about 0.34 pF) and 20 fF of wire.
xholdp VENVP VSS cap_cmim w=31.2u l=31.2u               ; 1.46 pF, 1.9 pF on each node in all
xholdn VENVN VSS cap_cmim w=31.2u l=31.2u

* bleed, IB / 10 / 6 / 4.4
* Cascodes on VREF hold the mirror drains near the diode voltages, so the bleed does not
* follow VDD or the hold node.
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
xbleedp_1 bleedp_top nref bleedp_mid1 VSS sg13_lv_nmos w=1u l=9.3u      ; four in series, 37.2 um sets 39 nA, 20 mV/us
xbleedp_2 bleedp_mid1 nref bleedp_mid2 VSS sg13_lv_nmos w=1u l=9.3u
xbleedp_3 bleedp_mid2 nref bleedp_mid3 VSS sg13_lv_nmos w=1u l=9.3u
xbleedp_4 bleedp_mid3 nref VSS VSS sg13_lv_nmos w=1u l=9.3u
xbleedp_cas VENVP VREF bleedp_top VSS sg13_lv_nmos w=1u l=1u
xbleedn_1 bleedn_top nref bleedn_mid1 VSS sg13_lv_nmos w=1u l=9.3u      ; same as xbleedp
xbleedn_2 bleedn_mid1 nref bleedn_mid2 VSS sg13_lv_nmos w=1u l=9.3u
xbleedn_3 bleedn_mid2 nref bleedn_mid3 VSS sg13_lv_nmos w=1u l=9.3u
xbleedn_4 bleedn_mid3 nref VSS VSS sg13_lv_nmos w=1u l=9.3u
xbleedn_cas VENVN VREF bleedn_top VSS sg13_lv_nmos w=1u l=1u

* leak replica
* At hot, fast corners each charge mirror conducts slightly when off and lifts its hold node
* between peaks. This off PMOS leaks into the shared bleed reference with the same physics, so
* both bleeds grow with it. It carries no current elsewhere.
xleak_replica nref VDD VDD VDD sg13_lv_pmos w=30u l=1u ng=3     ; sized for ff_hot, one charge mirror on each node

* fast discharge on the mean
* Two pairs with equal tails, one on each hold node, sum into one load, so the comparator trips
* on the mean of the nodes. A comparator on one node would trip in regulation once an output
* offset lifts that node's peak past the threshold.
* Each tail sits on the VREF side and the hold-node device reaches it through the resistor, so
* the threshold is n times the drop of half the tail, and a tail error only scales that drop.
xfast_tail_p1 fast_refp_src IB VSS VSS sg13_lv_nmos w=2u l=2u   ; 1.5 uA
xfast_tail_p2 fast_refp_src IB fast_tail_p VSS sg13_lv_nmos w=2u l=2u
xfast_tail_p3 fast_tail_p IB VSS VSS sg13_lv_nmos w=2u l=2u
xfast_offset_p fast_envp_src fast_refp_src VSS rppd w=0.5u l=50u        ; 26 kohm, 19.5 mV at 0.75 uA
xfast_envp fast_ref VENVP fast_envp_src VSS sg13_lv_nmos w=4u l=8u ng=2 ; 32 um2 for threshold spread
xfast_vrefp fast_out VREF fast_refp_src VSS sg13_lv_nmos w=4u l=8u ng=2 ; long, keeps the pair's Vds at ss_hot
xfast_tail_n1 fast_refn_src IB VSS VSS sg13_lv_nmos w=2u l=2u   ; same as the VENVP pair
xfast_tail_n2 fast_refn_src IB fast_tail_n VSS sg13_lv_nmos w=2u l=2u
xfast_tail_n3 fast_tail_n IB VSS VSS sg13_lv_nmos w=2u l=2u
xfast_offset_n fast_envn_src fast_refn_src VSS rppd w=0.5u l=50u
xfast_envn fast_ref VENVN fast_envn_src VSS sg13_lv_nmos w=4u l=8u ng=2
xfast_vrefn fast_out VREF fast_refn_src VSS sg13_lv_nmos w=4u l=8u ng=2
xfast_diode fast_ref fast_ref VDD VDD sg13_lv_pmos w=16u l=2u ng=4      ; low Vsg, 32 um2 for matching
xfast_load fast_out fast_ref VDD VDD sg13_lv_pmos w=16u l=2u ng=4

* steering, one pair and one 1 uA sink per node
* Equal sinks pull both nodes alike and leave their difference alone. The pull is a stack of
* two minimum-length devices, which leak less into the hold node at ss_hot than one. The idle
* side is only four times the stack, because at ff_hot fast_ref sits 0.28 V under VDD and a
* wider one kept part of the current when tripped.
xfast_sink_p fast_src_p IB VSS VSS sg13_lv_nmos w=2u l=2u
xfast_on_p VENVP fast_out fast_on_mid_p VSS sg13_lv_nmos w=2u l=0.13u
xfast_on2_p fast_on_mid_p fast_out fast_src_p VSS sg13_lv_nmos w=2u l=0.13u
xfast_off_p VDD fast_ref fast_src_p VSS sg13_lv_nmos w=1u l=0.13u m=4
xfast_sink_n fast_src_n IB VSS VSS sg13_lv_nmos w=2u l=2u
xfast_on_n VENVN fast_out fast_on_mid_n VSS sg13_lv_nmos w=2u l=0.13u
xfast_on2_n fast_on_mid_n fast_out fast_src_n VSS sg13_lv_nmos w=2u l=0.13u
xfast_off_n VDD fast_ref fast_src_n VSS sg13_lv_nmos w=1u l=0.13u m=4

.ends peak_detector
