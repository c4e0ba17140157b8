* Loop filter: symmetrical current-mirror OTA on C_loop

.subckt loop_filter VENV VREF VC EN ENB IB VDD VSS

* bias, 0.25 uA per unit
xib IB IB VSS VSS sg13_lv_nmos w=2u l=4u m=8            ; takes the 2 uA bias
xbias_on IB EN bias VSS sg13_lv_nmos w=0.3u l=0.13u     ; carries no current
xtail tail bias VSS VSS sg13_lv_nmos w=8.6u l=4u ng=4   ; 1.1 uA, Gm scales with this width

* input pair
xin_env env_side VENV tail VSS sg13_lv_nmos w=8u l=5u ng=4      ; 40 um2 for about 1 mV sigma, weak inversion
xin_ref ref_side VREF tail VSS sg13_lv_nmos w=8u l=5u ng=4      ; matches xin_env

* output mirrors
* Long, wide PMOS for the output resistance near VDD, in 4 um fingers for a low Vsg at ss_cold.
xenv_diode env_side env_side VDD VDD sg13_lv_pmos w=80u l=4u ng=20     ; same as xref_out
xenv_copy env_copy_drain env_side VDD VDD sg13_lv_pmos w=80u l=4u ng=20        ; 1:1 copy to the sink mirror
xenv_copy_cas sink_in cas env_copy_drain VDD sg13_lv_pmos w=20u l=1u ng=5     ; holds the copy near the Vsd of xref_out at mid-range
xref_diode ref_side ref_side VDD VDD sg13_lv_pmos w=80u l=4u ng=20     ; same as xref_out
xref_out VC ref_side VDD VDD sg13_lv_pmos w=80u l=4u ng=20     ; V_A about 19 V at 0.2 V Vsd
xsink_in_cas sink_in cas sink_in_low VSS sg13_lv_nmos w=16u l=4u ng=2  ; matches the output cascode
xsink_in sink_in_low sink_in VSS VSS sg13_lv_nmos w=2u l=8u    ; narrow, so Vgs clears the cascode bias at ff_hot
xsink_out_cas VC cas sink_out_low VSS sg13_lv_nmos w=16u l=4u ng=2    ; cascode for the DC gain near 0.35 V
xsink_out sink_out_low sink_in VSS VSS sg13_lv_nmos w=2u l=8u  ; matches xsink_in

* cascode bias
xcas_sink cas_ref bias VSS VSS sg13_lv_nmos w=2u l=4u   ; 0.25 uA
xcas_pdiode cas_ref cas_ref VDD VDD sg13_lv_pmos w=4u l=2u     ; turns the sink into a source
xcas_pout cas cas_ref VDD VDD sg13_lv_pmos w=4u l=2u   ; 0.25 uA into the bias stack
xcas_top cas cas cas_mid VSS sg13_lv_nmos w=8u l=4u    ; about the cascodes' current density
xcas_bottom cas_mid cas VSS VSS sg13_lv_nmos w=0.5u l=4u       ; sets about 0.13 V across the mirror bottoms

* boost
* Each side compares a copy of its current with a 1.3 to 1.5 times larger copy of the other
* side's, and only the excess is mirrored onto VC, so nothing flows inside about 15 mV of error.
xboost_env down env_side VDD VDD sg13_lv_pmos w=10u l=1u ng=10  ; short copies keep the mirror nodes fast
xboost_env_wide up env_side VDD VDD sg13_lv_pmos w=8u l=1u ng=8        ; 4/3 of xboost_ref
xboost_ref boost_ref ref_side VDD VDD sg13_lv_pmos w=6u l=1u ng=6      ; same finger width as the env copies
xboost_ref_diode boost_ref boost_ref VSS VSS sg13_lv_nmos w=4u l=4u ng=2       ; ref copy into the NMOS side
xboost_ref_wide down boost_ref VSS VSS sg13_lv_nmos w=8u l=4u ng=4     ; 1.2 of xboost_env, DIBL adds the rest
xboost_ref_copy_cas up cas up_low VSS sg13_lv_nmos w=4u l=1u    ; holds off DIBL while up idles near VDD
xboost_ref_copy up_low boost_ref VSS VSS sg13_lv_nmos w=4u l=4u ng=2   ; 1:1 ref copy

* boost outputs
* The NMOS side is a stack of minimum-length devices because those leak least when off.
xdown_diode down down down_mid VSS sg13_lv_nmos w=1u l=0.13u   ; takes the down excess
xdown_diode_low down_mid down VSS VSS sg13_lv_nmos w=1u l=0.13u
xdown_out VC down down_out_mid VSS sg13_lv_nmos w=5u l=0.13u ng=5      ; five times the diode
xdown_out_low down_out_mid down VSS VSS sg13_lv_nmos w=5u l=0.13u ng=5
xup_diode up up VDD VDD sg13_lv_pmos w=2u l=4u ; takes the up excess, long for low leakage
xup_out VC up VDD VDD sg13_lv_pmos w=20u l=4u ng=10     ; ten times the diode

* loop capacitor
xcloop VC VSS cap_cmim w=58u l=58u                      ; 5 pF

* test mode: every mirror gate to its rail
xoff_bias bias ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; switches carry no current, so minimum size
xoff_env env_side EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xoff_ref ref_side EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xoff_sink sink_in ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xoff_cas cas ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xoff_cas_ref cas_ref EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xoff_boost_ref boost_ref ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xoff_down down ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xoff_up up EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u

.ends loop_filter
