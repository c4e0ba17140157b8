* Loop filter: two NMOS pairs on shared loads with squarer-boosted tails, current-mirror output on C_loop

.subckt loop_filter VENVP VENVN VREF VC EN ENB IB VDD VSS

* PTAT reference
* The Widlar cell gives about n kT/q ln(128)/R, and the trim takes a fixed share of IB off it, so the
* tail current rises a little faster than T and the weak-inversion Gm stays within 7% from -40 to
* 105 C. R sets Gm0 at ff_cold.
xref_in IB IB VSS VSS sg13_lv_nmos w=10u l=1u ng=10      ; 2 uA, 1 um fingers like the trim
xref_out ptat IB widlar VSS sg13_lv_nmos w=10u l=1u ng=10 m=32      ; 32 times xref_in
* The tap at a fifth of the resistor biases the floor device's gate.
xref_res_top widlar floor_bias VSS rppd w=0.5u l=393u      ; 256 kohm in all
xref_res_bottom floor_bias VSS VSS rppd w=0.5u l=98u
xptat ptat ptat VDD VDD sg13_lv_pmos w=8u l=8u ng=8      ; 64 um2, tail match
xptat_tail tail_bias ptat VDD VDD sg13_lv_pmos w=8u l=8u ng=8

* tail bias
xtail_diode tail_bias tail_bias VSS VSS sg13_lv_nmos w=8u l=10u ng=4      ; one tail
xtail_trim_top tail_bias IB tail_trim VSS sg13_lv_nmos w=1u l=1u m=3      ; 0.13 uA of IB
xtail_trim_bottom tail_trim IB VSS VSS sg13_lv_nmos w=1u l=1u

* pairs
* Each device is 120 um2 as two 60 um2 halves, weak inversion for the offset of the mirrors.
xpair_p_env_top load_a VENVP pair_p_env VSS sg13_lv_nmos w=8u l=7.5u
xpair_p_env_bottom pair_p_env VENVP tail_p VSS sg13_lv_nmos w=8u l=7.5u
xpair_p_ref_top load_b VREF pair_p_ref VSS sg13_lv_nmos w=8u l=7.5u
xpair_p_ref_bottom pair_p_ref VREF tail_p VSS sg13_lv_nmos w=8u l=7.5u
xpair_n_env_top load_a VENVN pair_n_env VSS sg13_lv_nmos w=8u l=7.5u
xpair_n_env_bottom pair_n_env VENVN tail_n VSS sg13_lv_nmos w=8u l=7.5u
xpair_n_ref_top load_b VREF pair_n_ref VSS sg13_lv_nmos w=8u l=7.5u
xpair_n_ref_bottom pair_n_ref VREF tail_n VSS sg13_lv_nmos w=8u l=7.5u

* tails
* They stay on in test mode, so every mirror node sits at its operating point when the
* outputs come back.
xtail_p tail_p tail_bias VSS VSS sg13_lv_nmos w=8u l=10u ng=4      ; 80 um2, 0.4 uA at tt
xtail_n tail_n tail_bias VSS VSS sg13_lv_nmos w=8u l=10u ng=4

* loads
* Weak inversion, so the pairs keep 0.17 V of Vds at ss_cold. Plain diodes: a zero resistor
* between drain and gate made the copies overshoot several times on a large step.
xload_a load_a load_a VDD VDD sg13_lv_pmos w=19.2u l=4u ng=64      ; 77 um2 in 64 units, pole near 2 MHz
xload_b load_b load_b VDD VDD sg13_lv_pmos w=19.2u l=4u ng=64

* source
xsource source_drain load_b VDD VDD sg13_lv_pmos w=19.2u l=4u ng=64      ; 64 units, later 1 + 63
xsource_on source_drain disable_slow VC VDD sg13_lv_pmos w=2u l=0.13u      ; to VC
xsource_park source_drain enable_slow VSS VDD sg13_lv_pmos w=2u l=0.13u      ; to VSS in test mode

* sink mirror
* The feed is 0.7% narrower than the source because its drain sits about 0.4 V lower than VC in
* mid-span.
xfeed sink_in load_a VDD VDD sg13_lv_pmos w=19.06u l=4u ng=64
* I R of 2 nUT at every corner, as I is PTAT and the Widlar uses the same rppd: a third of the
* mismatch and of the Vds sensitivity for a quarter of the gate area.
xsink_diode sink_in sink_in sink_diode_source VSS sg13_lv_nmos w=9.6u l=5u ng=64      ; 48 um2
xsink_diode_res sink_diode_source VSS VSS rppd w=0.5u l=327u      ; 170 kohm
xsink sink_low sink_in sink_source VSS sg13_lv_nmos w=9.6u l=5u ng=64      ; 64 units, later 1 + 63
xsink_res sink_source VSS VSS rppd w=0.5u l=327u
* The bypass raises the sink path's gain towards 3 between 0.5 and 1.4 MHz, which cancels most
* of its two mirror poles. It is linear and bounded, unlike a zero resistor at the diode.
xsink_lead sink_source VSS cap_cmim w=36.5u l=36.5u      ; 2 pF
* The cascode holds the sink's Vds at the diode's. At ff_hot that is only about 2 UT, so the
* replica width is set against the DIBL of the two cascodes there.
xsink_cascode_top sink_drain cascode cascode_mid VSS sg13_lv_nmos w=1.9u l=5u
xsink_cascode_bottom cascode_mid cascode sink_low VSS sg13_lv_nmos w=1.9u l=5u
* The switch is wider than the source's, so the sink branch, slower through its degeneration and
* cascode, still reaches VC with the source when the tails are boosted at the enable edge.
xsink_on floor enable_slow sink_drain VSS sg13_lv_nmos w=3.2u l=0.13u      ; from VC
xsink_park VDD disable_slow sink_drain VSS sg13_lv_nmos w=2u l=0.13u      ; from VDD in test mode

* floor
* The sink's compliance ends at this device's Vsg above its gate, so above the span VC stops
* there, below the point where the gain is 1 dB over its minimum. The gate sits on the Widlar
* tap (24 mV at -40 C, 36 mV at 105 C), 30 to 40 mV higher than at VSS. More would put the
* output above the span over 1 dB above the minimum gain's at ss_cold. Small gate, because its
* gate current leaks from VC.
xfloor floor floor_bias VC VDD sg13_lv_pmos w=1.5u l=0.25u

* cascode replica
* A quarter of the feed, so the sink's Vds follows the diode's with the signal as well. Fed from
* both loads, it held still and Gm0 fell by 17% at ff_hot.
xreplica cascode load_a VDD VDD sg13_lv_pmos w=4.8u l=4u ng=16
xreplica_cascode_top cascode cascode replica_mid VSS sg13_lv_nmos w=0.43u l=5u
xreplica_cascode_bottom replica_mid cascode replica_low VSS sg13_lv_nmos w=0.43u l=5u
xreplica_bottom replica_low replica_low replica_source VSS sg13_lv_nmos w=2.4u l=5u ng=16      ; 16 sink units
xreplica_res replica_source VSS VSS rppd w=0.5u l=1308u      ; 4 times the sink's

* squarer boost
* Each tail gets x^2 / y, with x the difference of a separate sense pair beyond a 9/8 dead zone
* and y a tenth of IB, so the current grows about as the cube of the error from 10 to 50 mV. An
* adaptive tail held under a loop gain of 0.85 cannot do that. Fed forward, this cannot run away.

* sense pair
xsense_env_p sense_a VENVP sense_tail VSS sg13_lv_nmos w=4u l=4u
xsense_env_n sense_a VENVN sense_tail VSS sg13_lv_nmos w=4u l=4u
xsense_ref_p sense_b VREF sense_tail VSS sg13_lv_nmos w=4u l=4u
xsense_ref_n sense_b VREF sense_tail VSS sg13_lv_nmos w=4u l=4u
xsense_tail sense_tail tail_bias VSS VSS sg13_lv_nmos w=8u l=10u ng=4      ; one tail
xsense_load_a sense_a sense_a VDD VDD sg13_lv_pmos w=8u l=4u ng=4
xsense_load_b sense_b sense_b VDD VDD sg13_lv_pmos w=8u l=4u ng=4
xsense_a_source sense_a_copy sense_a VDD VDD sg13_lv_pmos w=4u l=4u ng=2      ; half of I_a
xsense_a_copy sense_a_copy sense_a_copy VSS VSS sg13_lv_nmos w=4u l=4u ng=8
xsense_b_source sense_b_copy sense_b VDD VDD sg13_lv_pmos w=4u l=4u ng=2
xsense_b_copy sense_b_copy sense_b_copy VSS VSS sg13_lv_nmos w=4u l=4u ng=8

* up side, e > 0
* The top diode gives the 9/8 sink its Vds.
xup_rect_source up_rect sense_a VDD VDD sg13_lv_pmos w=8u l=4u ng=4
xup_rect_sink up_rect sense_b_copy VSS VSS sg13_lv_nmos w=9u l=4u ng=18      ; 9/8 of I_b
xup_rect_top up_rect up_rect up_x VSS sg13_lv_nmos w=0.5u l=10u
xup_x up_x up_x VSS VSS sg13_lv_nmos w=4u l=4u
* The follower forces x through xup_y, whose gate sits at IB's, and the shared source then sets
* xup_p and xup_n to x^2 / y. The feed's dead zone is half of x's, so it conducts when x starts;
* below that the block diode keeps it from drawing on the shared source.
xup_feed_source up_feed sense_a VDD VDD sg13_lv_pmos w=8u l=4u ng=4
xup_feed_sink up_feed sense_b_copy VSS VSS sg13_lv_nmos w=8.5u l=4u ng=17      ; 17/16 of I_b
xup_block up_feed up_feed up_block VSS sg13_lv_nmos w=4u l=1u
xup_y up_block IB up_common VSS sg13_lv_nmos w=1u l=1u      ; y, a tenth of IB
* Small W/L, since a few nA of leakage here at ff_hot would lift Gm0.
xup_follower up_common up_feed VSS VSS sg13_lv_nmos w=1u l=2u
xup_p tail_p up_x up_common VSS sg13_lv_nmos w=24u l=4u ng=6      ; 6 times xup_x
xup_n tail_n up_x up_common VSS sg13_lv_nmos w=24u l=4u ng=6

* down side, e < 0
xdown_rect_source down_rect sense_b VDD VDD sg13_lv_pmos w=8u l=4u ng=4
xdown_rect_sink down_rect sense_a_copy VSS VSS sg13_lv_nmos w=9u l=4u ng=18
xdown_rect_top down_rect down_rect down_x VSS sg13_lv_nmos w=0.5u l=10u
xdown_x down_x down_x VSS VSS sg13_lv_nmos w=4u l=4u
xdown_feed_source down_feed sense_b VDD VDD sg13_lv_pmos w=8u l=4u ng=4
xdown_feed_sink down_feed sense_a_copy VSS VSS sg13_lv_nmos w=8.5u l=4u ng=17
xdown_block down_feed down_feed down_block VSS sg13_lv_nmos w=4u l=1u
xdown_y down_block IB down_common VSS sg13_lv_nmos w=1u l=1u
xdown_follower down_common down_feed VSS VSS sg13_lv_nmos w=1u l=2u
xdown_p tail_p down_x down_common VSS sg13_lv_nmos w=24u l=4u ng=6
xdown_n tail_n down_x down_common VSS sg13_lv_nmos w=24u l=4u ng=6

* enable ramps
* Both output branches are steered by pairs that switch where the two ramps cross, at VDD/2
* and RC ln 2 (1.0 to 1.5 us) after an enable edge at every corner, so the cell stays parked
* while the hold nodes settle and both branches reach VC together.
xenable_res EN enable_slow VSS rppd w=0.5u l=1640u      ; 850 kohm
xenable_cap enable_slow VSS cap_cmim w=36.5u l=36.5u      ; 2 pF
xdisable_res ENB disable_slow VSS rppd w=0.5u l=1640u
xdisable_cap disable_slow VSS cap_cmim w=36.5u l=36.5u

* loop capacitor
xcloop VC VSS cap_cmim w=65u l=65u      ; 6.3 pF

.ends loop_filter
