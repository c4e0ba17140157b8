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
XMS4 S1 VC S2 VSS sg13_lv_nmos w=3u l=0.13u

* current-source loads
* 160 uA at gm/Id near 10, still saturated with 0.33 V at ss
XML1 OUTN PG VDD VDD sg13_lv_pmos w=64u l=0.5u ng=8
XML2 OUTP PG VDD VDD sg13_lv_pmos w=64u l=0.5u ng=8

* differential load with centre tap
* 4.2 kohm per side, about 2.6 kohm at the output with the device ro
XRL1 OUTP CT VSS rsil w=1u l=610u
XRL2 OUTN CT VSS rsil w=1u l=610u

* common-mode feedback amplifier
* A symmetrical OTA, because PG must reach down to 0.48 V at ss_cold.
* tail of about 2 uA
XMC0 CS IB VSS VSS sg13_lv_nmos w=2.5u l=4u
* 40 um2 each for offset
XMC1 CA CT CS VSS sg13_lv_nmos w=8u l=5u
XMC2 CB VCM CS VSS sg13_lv_nmos w=8u l=5u
* half-ratio mirrors halve the transconductance; small, so their poles stay above the crossover
XMC3 CA CA VDD VDD sg13_lv_pmos w=4u l=2u
XMC4 CMO CA VDD VDD sg13_lv_pmos w=2u l=2u
XMC5 CB CB VDD VDD sg13_lv_pmos w=4u l=2u
XMC6 CN CB VDD VDD sg13_lv_pmos w=2u l=2u
* The sink is a self-cascode. CMO moves by 0.4 V between corners, and a plain long NMOS
* mirror changes its current by several percent over that, which is mV of CM error.
XMC7 CN CN CM VSS sg13_lv_nmos w=4u l=1u
XMC7B CM CN VSS VSS sg13_lv_nmos w=1u l=8u
XMC8 CMO CN CK VSS sg13_lv_nmos w=4u l=1u
XMC8B CK CN VSS VSS sg13_lv_nmos w=1u l=8u

* Miller capacitors from PG to each output split the CM poles.
* PG is quiet for differential signals, so each adds 0.25 pF to the differential load.
XCC1 PG OUTP cap_cmim w=13u l=13u
XCC2 PG OUTN cap_cmim w=13u l=13u

.ends vga
