* Loop filter: symmetrical current-mirror OTA on C_loop

.subckt loop_filter VENV VREF VC EN ENB IB VDD VSS

* bias, 0.25 uA per unit
xib IB IB VSS VSS sg13_lv_nmos w=2u l=4u m=8            ; takes the 2 uA bias
xbias_on IB EN bias VSS sg13_lv_nmos w=0.3u l=0.13u     ; carries no current
xtail tail bias VSS VSS sg13_lv_nmos w=8.6u l=4u ng=4   ; 1.3 uA, Gm scales with this width

* input pair
xin_env_top env_side VENV env_low VSS sg13_lv_nmos w=20u l=6u ng=2    ; 240 um2 in two lengths for 0.25 mV sigma, weak inversion
xin_env_bottom env_low VENV tail VSS sg13_lv_nmos w=20u l=6u ng=2     ; two lengths, the kit stops at 10 um
xin_ref_top ref_side VREF ref_low VSS sg13_lv_nmos w=20u l=6u ng=2    ; matches xin_env
xin_ref_bottom ref_low VREF tail VSS sg13_lv_nmos w=20u l=6u ng=2     ; own instance for its own mismatch draw

* PMOS mirrors
* Each diode takes its gate through about 2/gm and the copies hang on the drain node, so the
* zero cancels the pole of the large gates that matching needs.
xenv_diode env_side env_gate VDD VDD sg13_lv_pmos w=64u l=5u ng=16     ; 320 um2, weak inversion for headroom near VDD
renv_zero env_side env_gate VSS rppd w=0.5u l=250u                     ; about 2/gm
xenv_copy env_copy_drain env_side VDD VDD sg13_lv_pmos w=64u l=5u ng=16        ; 1:1 copy to the NMOS mirror
xenv_copy_series env_copy_low VSS env_copy_drain VDD sg13_lv_pmos w=0.5u l=0.13u      ; half of xref_out_on, keeps the output conductance positive below VC = 0.6 V
xenv_copy_cas sink_in follow env_copy_low VDD sg13_lv_pmos w=20u l=1u ng=5    ; holds the copy's drain near VC
xref_diode ref_side ref_gate VDD VDD sg13_lv_pmos w=64u l=5u ng=16     ; same as xenv_diode
rref_zero ref_side ref_gate VSS rppd w=0.5u l=250u      ; matches renv_zero
xref_out ref_out_drain ref_side VDD VDD sg13_lv_pmos w=64u l=5u ng=16  ; same as xenv_copy

* NMOS mirror
* The input is a plain diode; the output cascode takes its gate from a replica stack, so both
* bottoms sit at the same Vds over the whole VC range.
xsink_in_top sink_in sink_gate sink_in_1 VSS sg13_lv_nmos w=8u l=10u     ; 240 um2 in three lengths, gm/Id 14 to keep its share of the offset low
xsink_in_mid sink_in_1 sink_gate sink_in_2 VSS sg13_lv_nmos w=8u l=10u     ; stack, the kit stops at 10 um
xsink_in_bottom sink_in_2 sink_gate VSS VSS sg13_lv_nmos w=8u l=10u    ; same as xsink_in_top
xsink_zero sink_in cas sink_gate VSS sg13_lv_nmos w=8u l=4u    ; zero resistor at the Vgs of xcas_top, so it tracks 1/gm
xsink_out_cas sink_out_top cas sink_out_low VSS sg13_lv_nmos w=16u l=4u ng=2   ; long for the output resistance
xsink_out_top sink_out_low sink_in sink_out_1 VSS sg13_lv_nmos w=8u l=10u ; matches xsink_in
xsink_out_mid sink_out_1 sink_in sink_out_2 VSS sg13_lv_nmos w=8u l=10u   ; own instances for their own draws
xsink_out_bottom sink_out_2 sink_in VSS VSS sg13_lv_nmos w=8u l=10u     ; same as xsink_out_top

* outputs
* Both output currents keep flowing in test mode and are parked at a rail, so no mirror node
* has to recharge when the loop restarts and VC takes no kick.
xref_out_on VC ENB ref_out_drain VDD sg13_lv_pmos w=1u l=0.13u ; acts as a cascode below VC = 0.6 V
xref_out_park VSS EN ref_out_drain VDD sg13_lv_pmos w=1u l=0.13u       ; keeps xref_out saturated in test mode
xsink_out_on VC EN sink_out_top VSS sg13_lv_nmos w=1u l=0.13u  ; a second cascode near VDD
xsink_out_park VDD ENB sink_out_top VSS sg13_lv_nmos w=0.3u l=0.13u    ; parks the sink in test mode, small for leakage

* cascode bias
xcas_sink cas_ref IB VSS VSS sg13_lv_nmos w=2u l=4u     ; 0.25 uA, also in test mode
xcas_pdiode cas_ref cas_ref VDD VDD sg13_lv_pmos w=4u l=2u     ; turns the sink into a source
xcas_pout cas cas_ref VDD VDD sg13_lv_pmos w=4u l=2u   ; about 0.33 uA into the replica
xcas_top cas cas cas_mid VSS sg13_lv_nmos w=14u l=4u ng=2      ; cascode density
xcas_bottom_top cas_mid cas_mid cas_1 VSS sg13_lv_nmos w=5.2u l=10u  ; mirror density, with the DIBL of the cascodes taken up
xcas_bottom_mid cas_1 cas_mid cas_2 VSS sg13_lv_nmos w=5.2u l=10u    ; width set on the stack, which needs more Vgs than one device
xcas_bottom_bottom cas_2 cas_mid VSS VSS sg13_lv_nmos w=5.2u l=10u    ; same as xcas_bottom_top

* follower
* The PMOS cascode sits one Vgs below VC, so the copy sees about the Vsd of xref_out.
xfollow VDD VC follow VSS sg13_lv_nmos w=0.15u l=6u     ; Vgs a little above the Vsg of xenv_copy_cas
xfollow_sink follow IB VSS VSS sg13_lv_nmos w=2u l=4u   ; 0.25 uA

* boost
* Each side compares a copy of its current with a 1.2 to 1.55 times larger copy of the other
* side's, and only the excess is mirrored onto VC, so nothing flows inside about 15 mV of error.
xboost_env down env_side VDD VDD sg13_lv_pmos w=6.7u l=1u ng=10        ; short copies keep the mirror nodes fast
xboost_env_wide up env_side VDD VDD sg13_lv_pmos w=6.2u l=1u ng=9      ; 1.55 of xboost_ref
xboost_ref boost_ref ref_side VDD VDD sg13_lv_pmos w=4u l=1u ng=6      ; same finger width as xboost_env
xboost_ref_diode boost_ref boost_ref VSS VSS sg13_lv_nmos w=4u l=4u ng=2       ; ref copy into the NMOS side
xboost_ref_wide down boost_ref VSS VSS sg13_lv_nmos w=8u l=4u ng=4     ; 1.2 of xboost_env, DIBL adds the rest
xboost_ref_copy_cas up cas up_low VSS sg13_lv_nmos w=4u l=1u    ; holds off DIBL while up idles near VDD
xboost_ref_copy up_low boost_ref VSS VSS sg13_lv_nmos w=4u l=4u ng=2   ; 1:1 ref copy

* boost outputs
* Narrow minimum-length devices leak least at the 60 mV where the idle side rests.
xdown_diode down down down_mid VSS sg13_lv_nmos w=0.25u l=0.13u        ; takes the down excess
xdown_diode_low down_mid down VSS VSS sg13_lv_nmos w=0.25u l=0.13u    ; stacked, halves the idle leakage
xdown_out VC down down_out_mid VSS sg13_lv_nmos w=1.3u l=0.13u ng=5    ; 5.2 times the diode
xdown_out_low down_out_mid down VSS VSS sg13_lv_nmos w=1.3u l=0.13u ng=5      ; stacked like the diode
xup_diode up up VDD VDD sg13_lv_pmos w=0.5u l=4u       ; takes the up excess, long for low leakage
xup_out VC up VDD VDD sg13_lv_pmos w=5.2u l=4u ng=10   ; 10.4 times the diode

* loop capacitor
xcloop VC VSS cap_cmim w=65u l=65u                      ; 6.3 pF, AGC crossover 180 kHz at tt and 270 kHz at ff_cold

* test mode
* The tail is off and two keepers draw the pair's current from the diodes instead. Their sources
* sit on the tail's gate, so they hand over to the pair as that gate rises.
xoff_bias bias ENB VSS VSS sg13_lv_nmos w=1u l=0.13u    ; carries the keepers' 1.2 uA
xkeep_env env_side IB bias VSS sg13_lv_nmos w=3u l=4u ; sized on the exit step, about the pair share
xkeep_ref ref_side IB bias VSS sg13_lv_nmos w=3u l=4u   ; matches xkeep_env
xoff_down down ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; boost outputs to their rails
xoff_up up EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* floor hold
* After a step up the sink mirror overshoots to three or four times the tail for about a
* microsecond, because xsink_zero saturates and the large diode gate slews slowly. With the down
* boost this carried VC far below the span. While the error is large the arm node rises, and a
* pair then sources current into VC below about 0.67 V. The arm capacitor keeps the hold on for
* about 0.8 us after the error has fallen back, until the overshoot has decayed. In regulation
* the arm stays low and the hold carries no current.

* arm comparator
xarm_env arm env_side VDD VDD sg13_lv_pmos w=2u l=1u ng=3      ; 0.1 uA, finger width of xboost_env
xarm_ref arm boost_ref VSS VSS sg13_lv_nmos w=2.3u l=4u        ; 1.15 of xarm_env, trips at 13 to 28 mV of error
xarm_cap VSS arm VSS VSS sg13_lv_nmos w=2u l=2u        ; release delay, not more: it also slows the arming
xarm_inv_p armb arm VDD VDD sg13_lv_pmos w=0.3u l=0.13u        ; minimum size, drives one gate
xarm_inv_n armb arm VSS VSS sg13_lv_nmos w=0.3u l=0.13u        ; minimum size

* floor reference, 5/6 of VREF
* The bottom of the span sits 55 to 75 mV below VCM at every corner, because the VGA's source
* node falls as its shunt threshold rises. A replica of the pair and the l = 8 um shunt at a
* fraction of a microampere moved by 60 to 80 mV over the corners, so the floor is a ratio of VREF.
xfloor_top VREF floor_ref VSS rppd w=0.5u l=250u       ; unit segments keep the ratio, 1 uA from VREF
xfloor_bottom1 floor_ref floor_1 VSS rppd w=0.5u l=250u        ; five units below the top
xfloor_bottom2 floor_1 floor_2 VSS rppd w=0.5u l=250u
xfloor_bottom3 floor_2 floor_3 VSS rppd w=0.5u l=250u
xfloor_bottom4 floor_3 floor_4 VSS rppd w=0.5u l=250u
xfloor_bottom5 floor_4 VSS VSS rppd w=0.5u l=250u

* floor pair, tail only while armed
xfloor_vc VDD VC floor_tail VSS sg13_lv_nmos w=2u l=2u         ; small gate on VC
xfloor_ref hold floor_ref floor_tail VSS sg13_lv_nmos w=2u l=2u        ; matches xfloor_vc
xfloor_arm floor_tail arm floor_src VSS sg13_lv_nmos w=0.3u l=0.13u    ; short for a high threshold above the idle arm level
xfloor_tail floor_src bias VSS VSS sg13_lv_nmos w=5.3u l=4u    ; 0.8 uA, off in test mode with the OTA tail

* hold output
* The bleed takes the first third of the pair's current, so the hold stops about 25 mV above
* floor_ref instead of fading out over 0.1 V and lifting VC while the overshoot decays.
xhold_bleed hold cas_ref VDD VDD sg13_lv_pmos w=3.2u l=2u      ; 0.26 uA, a third of the tail
xhold_diode hold hold VDD VDD sg13_lv_pmos w=0.5u l=0.5u       ; short, so the hold gate slews in 0.1 us
xhold_out VC hold hold_src VDD sg13_lv_pmos w=8u l=0.5u ng=2   ; 16 times the excess, 6 uA at 0.1 V below the floor
xhold_on hold_src armb VDD VDD sg13_lv_pmos w=2u l=0.5u        ; open only while armed, for the idle leakage into VC
xoff_hold hold EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; hold off in test mode
xoff_arm arm ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; arm low in test mode

.ends loop_filter
