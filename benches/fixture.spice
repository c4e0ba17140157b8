* ravagc pin conditions shared by the channel benches, supplies at full value from t = 0
.include benches/pins.spice

* supply and bias
vdd vdd 0 {vdd}
vbench bsup 0 {vdd}
ibias bsup ibias 10u

* amplitude reference
vvref vref_src 0 0.8
