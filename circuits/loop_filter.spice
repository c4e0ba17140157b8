* Loop filter: symmetrical current-mirror OTA on C_loop

.subckt loop_filter VENV VREF VC EN ENB IB VDD VSS

* bias, 0.25 uA per unit
xib IB IB VSS VSS sg13_lv_nmos w=2u l=4u m=8            ; takes the 2 uA bias
xbias_on IB EN bias VSS sg13_lv_nmos w=0.3u l=0.13u     ; carries no current
xtail tail bias VSS VSS sg13_lv_nmos w=8.6u l=4u ng=4   ; 1.3 uA, Gm scales with this width

* input pair
xin_env env_side VENV tail VSS sg13_lv_nmos w=20u l=12u ng=2    ; 240 um2 for 0.25 mV sigma, weak inversion
xin_ref ref_side VREF tail VSS sg13_lv_nmos w=20u l=12u ng=2    ; matches xin_env

* PMOS mirrors
* Each diode takes its gate through about 2/gm and the copies hang on the drain node, so the
* zero cancels the pole of the large gates that matching needs.
xenv_diode env_side env_gate VDD VDD sg13_lv_pmos w=64u l=5u ng=16     ; 320 um2, weak inversion for headroom near VDD
renv_zero env_side env_gate VSS rppd w=0.5u l=250u                     ; about 2/gm
xenv_copy env_copy_drain env_side VDD VDD sg13_lv_pmos w=64u l=5u ng=16        ; 1:1 copy to the NMOS mirror
xenv_copy_series env_copy_low VSS env_copy_drain VDD sg13_lv_pmos w=1u l=0.13u      ; same as xref_out_on
xenv_copy_cas sink_in follow env_copy_low VDD sg13_lv_pmos w=20u l=1u ng=5    ; holds the copy's drain near VC
xref_diode ref_side ref_gate VDD VDD sg13_lv_pmos w=64u l=5u ng=16     ; same as xenv_diode
rref_zero ref_side ref_gate VSS rppd w=0.5u l=250u      ; matches renv_zero
xref_out ref_out_drain ref_side VDD VDD sg13_lv_pmos w=64u l=5u ng=16  ; same as xenv_copy

* NMOS mirror
* The input is a plain diode; the output cascode takes its gate from a replica stack, so both
* bottoms sit at the same Vds over the whole VC range.
xsink_in sink_in sink_gate VSS VSS sg13_lv_nmos w=8u l=30u     ; 240 um2, gm/Id 14 to keep its share of the offset low
xsink_zero sink_in cas sink_gate VSS sg13_lv_nmos w=8u l=4u    ; zero resistor at the Vgs of xcas_top, so it tracks 1/gm
xsink_out_cas sink_out_top cas sink_out_low VSS sg13_lv_nmos w=16u l=4u ng=2   ; long for the output resistance
xsink_out sink_out_low sink_in VSS VSS sg13_lv_nmos w=8u l=30u ; matches xsink_in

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
xcas_bottom cas_mid cas_mid VSS VSS sg13_lv_nmos w=4.8u l=30u  ; mirror density, with the DIBL of the cascodes taken up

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

.ends loop_filter
