ravagc records test case: the two sides of the 52-tone input differ
.include build/records/ofdm_source.spice
esp sigp cm ofdm 0 5m
esn sign cm ofdm 0 -4m
.control
tran 5n 80u 0 5n
.endc
.end
