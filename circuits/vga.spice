* vga: degenerated NMOS pair with triode-shunt gain control, rsil loads and CMFB

.subckt vga INP INN OUTP OUTN VC VCM IB CMO PG VDD VSS

* bias mirror
* reference diode, one 10 um finger of the tail devices
XMB IB IB VSS VSS sg13_lv_nmos w=10u l=4u ng=1

* input pair
* gm/Id near 20 for noise and a low Vgs, which leaves the tails 0.3 V at ss_cold
XM1 OUTN INP S1 VSS sg13_lv_nmos w=128u l=0.5u ng=16
XM2 OUTP INN S2 VSS sg13_lv_nmos w=128u l=0.5u ng=16

* tails, 16 x IB each
* 640 um2 each, so tail mismatch moves the input offset by little over the gain range
XMT1 S1 IB VSS VSS sg13_lv_nmos w=160u l=4u ng=16
XMT2 S2 IB VSS VSS sg13_lv_nmos w=160u l=4u ng=16

* degeneration
* 11.8 kohm sets the minimum gain with every shunt off
XRD S1 S2 VSS rsil w=0.5u l=860u

* gain control shunts
* The halo gives the long devices the lower thresholds, so they turn on first.
XMS1 S1 VC S2 VSS sg13_lv_nmos w=12u l=8u ng=2
XMS2 S1 VC S2 VSS sg13_lv_nmos w=2u l=1u
XMS3 S1 VC S2 VSS sg13_lv_nmos w=1u l=0.35u
* last and largest, it sets the top of the span and the maximum gain
* 6 um brings 20 dB of channel gain below VC = 0.95 V at ss_hot, where the loop filter keeps its gain
XMS4 S1 VC S2 VSS sg13_lv_nmos w=6u l=0.13u

* current-source loads
* Their current mismatch is the largest part of the output offset that does not scale with
* gain. 1 um long for twice the area and a lower gm/Id than at 0.5 um, which halves it; still
* saturated with 0.33 V at ss (Vdsat 0.27 V at 105 C).
XML1 OUTN PG VDD VDD sg13_lv_pmos w=64u l=1u ng=8
XML2 OUTP PG VDD VDD sg13_lv_pmos w=64u l=1u ng=8

* differential load with centre tap
* 4.2 kohm per side, about 2.6 kohm at the output with the device ro
XRL1 OUTP CT VSS rsil w=1u l=610u
XRL2 OUTN CT VSS rsil w=1u l=610u

* common-mode feedback amplifier
* Folded, because PG sits at 0.48 V at ss_cold, below the pair's drains. Every current
* comes from IB through 1.2 um fingers, so the fold current tracks the tail.

* tail, about 1.7 uA
XMC0 CS IB VSS VSS sg13_lv_nmos w=2.4u l=4u ng=2

* input pair, 160 um2 each for offset, weak inversion for gm
XMC1 FA CT CS VSS sg13_lv_nmos w=20u l=8u ng=2
XMC2 FB VCM CS VSS sg13_lv_nmos w=20u l=8u ng=2

* fold sources, 1.5 x the pair current at low gm/Id, 600 um2 each
XMC3A FA PB SA VDD sg13_lv_pmos w=30u l=10u ng=3
XMC3B SA PB VDD VDD sg13_lv_pmos w=30u l=10u ng=3
XMC4A FB PB SB VDD sg13_lv_pmos w=30u l=10u ng=3
XMC4B SB PB VDD VDD sg13_lv_pmos w=30u l=10u ng=3

* fold cascodes
* Wide and short, so their Vsg stays below the sources' threshold and the sources stay
* saturated on a shared gate.
XMC5 DA PB FA VDD sg13_lv_pmos w=40u l=0.5u ng=4
XMC6 CMO PB FB VDD sg13_lv_pmos w=40u l=0.5u ng=4

* source bias
XMC11A PB PB SR VDD sg13_lv_pmos w=20u l=10u ng=2
XMC11B SR PB VDD VDD sg13_lv_pmos w=20u l=10u ng=2
XMC12 PB IB VSS VSS sg13_lv_nmos w=1.2u l=4u

* output mirror, self-cascoded so that DA and CMO may differ by 0.5 V
* The 40 um long bottoms give matching and put the mirror pole well below the loop crossover.
* Gate leakage out of DA has no partner on the output side, so keep the gate area on DA
* small: a 100 um2 MOS capacitor there moves the common mode by 0.1 mV at ff_hot.
XMC7 DA DA MA VSS sg13_lv_nmos w=20u l=2u ng=2
XMC9A MA DA NA1 VSS sg13_lv_nmos w=2u l=10u
XMC9B NA1 DA NA2 VSS sg13_lv_nmos w=2u l=10u
XMC9C NA2 DA NA3 VSS sg13_lv_nmos w=2u l=10u
XMC9D NA3 DA VSS VSS sg13_lv_nmos w=2u l=10u
XMC8 CMO DA MB VSS sg13_lv_nmos w=20u l=2u ng=2
XMC10A MB DA NB1 VSS sg13_lv_nmos w=2u l=10u
XMC10B NB1 DA NB2 VSS sg13_lv_nmos w=2u l=10u
XMC10C NB2 DA NB3 VSS sg13_lv_nmos w=2u l=10u
XMC10D NB3 DA VSS VSS sg13_lv_nmos w=2u l=10u

* feed-forward around the mirror
* Above a few hundred kHz the tail follows CT through this capacitor, and the whole signal
* current then reaches CMO through FB instead of half of it waiting for the mirror.
XCF CT CS cap_cmim w=20u l=20u

* Miller capacitors from PG to the centre tap
* CT carries no differential signal, so unlike a capacitor to each output they leave the
* differential load alone.
XCC1 PG CT cap_cmim w=13u l=13u
XCC2 PG CT cap_cmim w=13u l=13u

.ends vga
