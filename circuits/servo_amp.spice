* servo_amp: fully differential two-stage Miller op-amp of the offset servo

.subckt servo_amp INP INN OUTP OUTN VCM CMO CMG IB VDD VSS

* bias mirror, 5 uA per 9/4 unit
XBIAS IB IB VSS VSS sg13_lv_nmos w=9u l=4u ng=1 m=2 $ 10 uA diode, long L for ro and matching
XTAIL TAIL IB VSS VSS sg13_lv_nmos w=9u l=4u ng=1 m=3 $ 15 uA, vdsat 0.15 V leaves the pair room at ss_cold
XSENSETAILP SENSEP IB VSS VSS sg13_lv_nmos w=4.5u l=4u ng=1 $ about 2 uA, the CMFB gain does not depend on it
XSENSETAILN SENSEN IB VSS VSS sg13_lv_nmos w=4.5u l=4u ng=1 $ about 2 uA, the CMFB gain does not depend on it

* input pair
XINP DRIVEP INP TAIL VSS sg13_lv_nmos w=30u l=8u ng=3 $ 240 um2 for 0.25 mV sigma, L=8u for ro
XINN DRIVEN INN TAIL VSS sg13_lv_nmos w=30u l=8u ng=3 $ 240 um2 for 0.25 mV sigma, L=8u for ro

* first-stage loads and their common-mode sense
* The loads take their gates from the centre of a resistive sense of the
* first-stage outputs, so that stage has a common-mode gain far below 1 and
* the output common mode cannot come back positive through C_int and the
* input pair. The capacitors carry the sense past the load gate capacitance.
XLOADP DRIVEP LOADG VDD VDD sg13_lv_pmos w=40u l=1u ng=4 $ gm/Id 20, low Vsg keeps the pair out of triode
XLOADN DRIVEN LOADG VDD VDD sg13_lv_pmos w=40u l=1u ng=4 $ gm/Id 20, low Vsg keeps the pair out of triode
XSENSERP DRIVEP LOADG VSS rppd w=0.5u l=97u b=23 $ 1.2 Mohm, costs 1.2 dB of first-stage gain
XSENSERN DRIVEN LOADG VSS rppd w=0.5u l=97u b=23 $ 1.2 Mohm, costs 1.2 dB of first-stage gain
XSENSECP DRIVEP LOADG cap_cmim w=10u l=10u $ 150 fF, local loop phase margin above 70 deg
XSENSECN DRIVEN LOADG cap_cmim w=10u l=10u $ 150 fF, local loop phase margin above 70 deg

* second stage
XDRIVEP OUTP DRIVEP VDD VDD sg13_lv_pmos w=100u l=1u ng=10 $ 2.5 x the load, 19 uA tracks the first stage
XDRIVEN OUTN DRIVEN VDD VDD sg13_lv_pmos w=100u l=1u ng=10 $ 2.5 x the load, 19 uA tracks the first stage
XSINKP OUTP CMG VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=7 $ 7 x the CMFB diode, small gate keeps CMG fast
XSINKN OUTN CMG VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=7 $ 7 x the CMFB diode, small gate keeps CMG fast

* Miller compensation
* The bottom plates (MINUS) sit on the low-impedance outputs so that their
* substrate capacitance does not load the first stage.
XZEROP DRIVEP MILLERP VSS rppd w=1u l=19.5u b=0 $ 5 kohm, above 1/gm2 so the zero is in the left half plane
XZERON DRIVEN MILLERN VSS rppd w=1u l=19.5u b=0 $ 5 kohm, above 1/gm2 so the zero is in the left half plane
XMILLERP MILLERP OUTP cap_cmim w=31.6u l=31.6u $ 1.5 pF, about 7.5 MHz with the integrator
XMILLERN MILLERN OUTN cap_cmim w=31.6u l=31.6u $ 1.5 pF, about 7.5 MHz with the integrator

* output common mode against VCM, onto the sinks
XSENSEP CMSENSE OUTP SENSEP VSS sg13_lv_nmos w=2u l=1u ng=1 $ weak inversion for the most gm per uA
XREFP CMREF VCM SENSEP VSS sg13_lv_nmos w=2u l=1u ng=1 $ matches XSENSEP
XSENSEN CMSENSE OUTN SENSEN VSS sg13_lv_nmos w=2u l=1u ng=1 $ weak inversion for the most gm per uA
XREFN CMREF VCM SENSEN VSS sg13_lv_nmos w=2u l=1u ng=1 $ matches XSENSEN
XCMDIODE CMSENSE CMSENSE VDD VDD sg13_lv_pmos w=10u l=1u ng=1 $ low Vsg keeps the sense pairs in saturation
XREFDIODE CMREF CMREF VDD VDD sg13_lv_pmos w=10u l=1u ng=1 $ balances the sense pairs' drain voltages
XCMMIRROR CMO CMSENSE VDD VDD sg13_lv_pmos w=10u l=1u ng=1 $ 1:1 copy of the sense current into CMO
XCMDRIVE CMO CMO VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ unit of the sinks

.ends servo_amp
