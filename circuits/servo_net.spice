* servo_net: integrator and input summing network of the offset servo

.subckt servo_net INP INN OUTP OUTN AIP AIN AOP AON GP GN VSS

* integrator, R_int C_int = 3.5 us
* The bottom plates (MINUS) of C_int go to the op-amp outputs to keep their
* substrate capacitance off the summing nodes.
XRINTP OUTP AIN VSS rppd w=0.5u l=170.8u b=7 $ 700 kohm, keeps the corner under 150 kHz at the ff_cold maximum gain of 31 dB
XRINTN OUTN AIP VSS rppd w=0.5u l=170.8u b=7 $ 700 kohm, keeps the corner under 150 kHz at the ff_cold maximum gain of 31 dB
XCINTP AIN AOP cap_cmim w=57.7u l=57.7u $ 5 pF, an order above the op-amp input capacitance
XCINTN AIP AON cap_cmim w=57.7u l=57.7u $ 5 pF, an order above the op-amp input capacitance

* summing at the first VGA gates
XRINP INP GP VSS rppd w=2u l=7.47u b=0 $ 1 kohm, same width as Rfb for the ratio
XRINN INN GN VSS rppd w=2u l=7.47u b=0 $ 1 kohm, same width as Rfb for the ratio
XRFBP AOP GP VSS rppd w=2u l=154.5u b=0 $ 20 kohm, servo weight 0.052 with Rin and the 100 ohm source
XRFBN AON GN VSS rppd w=2u l=154.5u b=0 $ 20 kohm, servo weight 0.052 with Rin and the 100 ohm source

.ends servo_net
