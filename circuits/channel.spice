* ravagc channel top level

* Core with every stability loop left open at its loop-break pair
.subckt channel_open INP INN OUTP OUTN VREF IBIAS TEST VFORCE ATEST VDD VSS
+ CMO1 PG1 CMO2 PG2 CHGP VENVP CHGN VENVN SAP SAN SNP SNN SCMO SCMG

* bias and VCM
xbias IBIAS VREF VCM ib_vga1 ib_vga2 ib_det ib_lf ib_servo VDD VSS bias

* signal path
xnet INP INN OUTP OUTN aip ain SNP SNN gp gn VSS servo_net
xvga1 gp gn m1p m1n VC VCM ib_vga1 CMO1 PG1 VDD VSS vga
xvga2 m1p m1n OUTP OUTN VC VCM ib_vga2 CMO2 PG2 VDD VSS vga

* offset servo
xservo aip ain SAP SAN VCM SCMO SCMG ib_servo VDD VSS servo_amp

* AGC loop
xdet OUTP OUTN VREF VENVP VENVN CHGP CHGN ib_det VDD VSS peak_detector
xlf VENVP VENVN VREF VC en enb ib_lf VDD VSS loop_filter

* test mode
xctrl TEST s2 s2b s3 s3b en enb VDD VSS test_ctrl
xmux TEST VFORCE VC VENVP VENVN ATEST s2 s2b s3 s3b VDD VSS test_mux

* estimated wire loads
xwgp gp VSS cparasitic c=20f
xwgn gn VSS cparasitic c=20f
xwm1p m1p VSS cparasitic c=40f
xwm1n m1n VSS cparasitic c=40f
xwop OUTP VSS cparasitic c=300f     ; output routing to detector, servo and pins
xwon OUTN VSS cparasitic c=300f
xwvc VC VSS cparasitic c=100f       ; runs to both vga cells and the mux
xwenvp VENVP VSS cparasitic c=20f
xwenvn VENVN VSS cparasitic c=20f
xwaip aip VSS cparasitic c=20f
xwain ain VSS cparasitic c=20f
xwsp SNP VSS cparasitic c=30f
xwsn SNN VSS cparasitic c=30f
xwvcm VCM VSS cparasitic c=60f
xwat ATEST VSS cparasitic c=50f
.ends channel_open

* Closed channel: each loop-break pair joined
.subckt channel INP INN OUTP OUTN VREF IBIAS TEST VFORCE ATEST VDD VSS
xcore INP INN OUTP OUTN VREF IBIAS TEST VFORCE ATEST VDD VSS
+ cm1 cm1 cm2 cm2 envp envp envn envn sp sn sp sn scm scm channel_open
.ends channel
