* ravagc test-mode analog mux
.subckt test_mux TEST VFORCE VC VENVP VENVN ATEST S2 S2B S3 S3B VDD VSS
* TEST pull-down, a floating pin reads as normal mode
xrpd TEST pdm VSS rppd w=0.5u l=190u    ; about 100 kohm, 12 uA when the tester drives 1.2 V
xrpd2 pdm VSS VSS rppd w=0.5u l=190u    ; second half, 200 kohm in all

* S2, VFORCE to VC
* Minimum size keeps the off leakage into VC far below the loop filter's current in normal mode.
xs2n VFORCE S2 VC VSS sg13_lv_nmos w=0.15u l=0.13u
xs2p VFORCE S2B VC VDD sg13_lv_pmos w=0.15u l=0.13u

* S3, both hold nodes to ATEST
* In test mode the two hold nodes are joined here and read as one full-wave node. The tester's
* 10 pF then sits on them, and with 0.5 um gates it shared charge with each node after its peak,
* which left ATEST 7.6 mV under the peak; 2 um gates make the three one node.
xs3pn VENVP S3 ATEST VSS sg13_lv_nmos w=2u l=0.13u
xs3pp VENVP S3B ATEST VDD sg13_lv_pmos w=2u l=0.13u
xs3nn VENVN S3 ATEST VSS sg13_lv_nmos w=2u l=0.13u
xs3np VENVN S3B ATEST VDD sg13_lv_pmos w=2u l=0.13u
.ends test_mux
