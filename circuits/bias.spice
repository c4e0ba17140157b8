* ravagc bias: IBIAS distribution and VCM divider
.subckt bias IBIAS VREF VCM IB_VGA1 IB_VGA2 IB_DET IB_LF IB_SERVO VDD VSS
* IBIAS input, stacked cascode mirror
* The cascode holds xmn1's drain at the diode's Vgs, so the 1:1 copy is exact at every supply.
xmn0 nb nb VSS VSS sg13_lv_nmos w=8u l=2u ng=2     ; long L for matching
xmc0 IBIAS IBIAS nb VSS sg13_lv_nmos w=8u l=2u ng=2   ; diode cascode, pin near 2 Vgs
xmn1 nc nb VSS VSS sg13_lv_nmos w=8u l=2u ng=2     ; 1:1 into the PMOS reference
xmc1 pd IBIAS nc VSS sg13_lv_nmos w=8u l=2u ng=2      ; cascode, drain at VDD - Vsg

* PMOS reference and outputs, 10 uA unit
xmp0 pd pd VDD VDD sg13_lv_pmos w=16u l=2u ng=2         ; Vsg about 0.52 V leaves headroom at 1.08 V
xmp1 IB_VGA1 pd VDD VDD sg13_lv_pmos w=16u l=2u ng=2    ; 10 uA
xmp2 IB_VGA2 pd VDD VDD sg13_lv_pmos w=16u l=2u ng=2    ; 10 uA
xmp3 IB_DET pd VDD VDD sg13_lv_pmos w=16u l=2u ng=2     ; 10 uA
xmp4 IB_SERVO pd VDD VDD sg13_lv_pmos w=16u l=2u ng=2   ; 10 uA
xmp5 IB_LF pd VDD VDD sg13_lv_pmos w=3.2u l=2u          ; 2 uA, one fifth of the unit

* VCM = 0.947 VREF
* Unit rppd segments keep the ratio, which sets the regulation setpoint VREF - VCM. The
* shortened top unit takes the detector's error (about 7.9 mV at tt) off the setpoint, so that tt
* regulates at 200 mVpp. Each um of its length moves the regulated output by 0.09 dB.
xrt VREF VCM VSS rppd w=1u l=80.3u      ; top, 0.84 of a unit
xrb1 VCM vb1 VSS rppd w=1u l=96u        ; bottom, 15 units
xrb2 vb1 vb2 VSS rppd w=1u l=96u
xrb3 vb2 vb3 VSS rppd w=1u l=96u
xrb4 vb3 vb4 VSS rppd w=1u l=96u
xrb5 vb4 vb5 VSS rppd w=1u l=96u
xrb6 vb5 vb6 VSS rppd w=1u l=96u
xrb7 vb6 vb7 VSS rppd w=1u l=96u
xrb8 vb7 vb8 VSS rppd w=1u l=96u
xrb9 vb8 vb9 VSS rppd w=1u l=96u
xrb10 vb9 vb10 VSS rppd w=1u l=96u
xrb11 vb10 vb11 VSS rppd w=1u l=96u
xrb12 vb11 vb12 VSS rppd w=1u l=96u
xrb13 vb12 vb13 VSS rppd w=1u l=96u
xrb14 vb13 vb14 VSS rppd w=1u l=96u
xrb15 vb14 VSS VSS rppd w=1u l=96u
xcvcm VCM VSS cap_cmim w=40u l=40u      ; 2.4 pF bypass, corner near 3 MHz
.ends bias
