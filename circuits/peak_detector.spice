* Peak detector: full-wave peak follower with one-way charge mirrors

.subckt peak_detector INP INN VREF VENV CHG IB VDD VSS

* bias, 1 uA per unit
xib IB IB VSS VSS sg13_lv_nmos w=2u l=2u m=10           ; takes the 10 uA bias
xtail_p tail_p IB VSS VSS sg13_lv_nmos w=2u l=2u m=16   ; 16 uA per half
xtail_n tail_n IB VSS VSS sg13_lv_nmos w=2u l=2u m=16   ; same as tail_p

* gain stages, one per channel output, each against VENV
* Each output has its own pair, so the low output near a peak adds no current to the
* balance. Sharing one side let that current move the error by 20 mV over corners.
* The inputs are self-cascoded (wide top, narrow bottom on one gate) for gain, because a
* plain NMOS gives under 30 dB here and a real cascode does not fit at 1.08 V.
xinp_top drive_p INP inp_mid VSS sg13_lv_nmos w=24u l=1u ng=12  ; 40 um2 with the bottom, about 1 mV sigma
xinp_bottom inp_mid INP tail_p VSS sg13_lv_nmos w=16u l=1u ng=8 ; weaker half of the self-cascode
xfbp_top mirror_p VENV fbp_mid VSS sg13_lv_nmos w=24u l=1u ng=12        ; matches the input
xfbp_bottom fbp_mid VENV tail_p VSS sg13_lv_nmos w=16u l=1u ng=8        ; matches the input
xloadp_in mirror_p mirror_p VDD VDD sg13_lv_pmos w=24u l=1u ng=4        ; 6 um fingers keep Vsg low at ss_cold
xloadp_out drive_p mirror_p VDD VDD sg13_lv_pmos w=24u l=1u ng=4        ; matches the diode

xinn_top drive_n INN inn_mid VSS sg13_lv_nmos w=24u l=1u ng=12  ; same as the INP half
xinn_bottom inn_mid INN tail_n VSS sg13_lv_nmos w=16u l=1u ng=8
xfbn_top mirror_n VENV fbn_mid VSS sg13_lv_nmos w=24u l=1u ng=12
xfbn_bottom fbn_mid VENV tail_n VSS sg13_lv_nmos w=16u l=1u ng=8
xloadn_in mirror_n mirror_n VDD VDD sg13_lv_pmos w=24u l=1u ng=4
xloadn_out drive_n mirror_n VDD VDD sg13_lv_pmos w=24u l=1u ng=4

* one-way charge mirrors
* The 1 um fingers give the diodes a high threshold, so drive stays far enough below VDD
* for the load at ff_hot.
xchargep_in drive_p drive_p VDD VDD sg13_lv_pmos w=4u l=1u ng=4 ; twice the output, for phase margin
xchargep_out CHG drive_p VDD VDD sg13_lv_pmos w=2u l=1u ng=2    ; sources into the hold node only
xchargen_in drive_n drive_n VDD VDD sg13_lv_pmos w=4u l=1u ng=4 ; same as the INP half
xchargen_out CHG drive_n VDD VDD sg13_lv_pmos w=2u l=1u ng=2

* hold capacitor
xhold VENV VSS cap_cmim w=33u l=33u                     ; 1.6 pF, the gates on VENV add 0.3 pF

* bleed, IB / 10 / 6 / 6
xref_sink pref IB VSS VSS sg13_lv_nmos w=2u l=2u        ; 1 uA
xref_pin pref pref VDD VDD sg13_lv_pmos w=2u l=2u m=6   ; divides by 6
xref_pout nref pref VDD VDD sg13_lv_pmos w=2u l=2u      ; 167 nA
xref_nin nref nref nref_mid VSS sg13_lv_nmos w=4u l=2u m=6      ; divides by 6 again
xref_nin_low nref_mid nref VSS VSS sg13_lv_nmos w=1u l=2u m=6
xbleed VENV nref bleed_mid VSS sg13_lv_nmos w=4u l=2u   ; self-cascoded against the 0.6 V it sees above the diode
xbleed_low bleed_mid nref VSS VSS sg13_lv_nmos w=1u l=2u        ; 39 nA, 20 mV/us on 1.9 pF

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
* even though the common source follows VENV when the discharge is on.
xfast_on VENV fast_out fast_src VSS sg13_lv_nmos w=1u l=0.13u           ; pulls on VENV when tripped
xfast_off VDD fast_ref fast_src VSS sg13_lv_nmos w=1u l=0.13u m=16      ; much wider, so little reaches VENV when idle

.ends peak_detector
