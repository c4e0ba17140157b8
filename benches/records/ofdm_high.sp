ravagc 52-tone input, 160 mV differential peak (the peak of a 320 mVpp sine), at tt
.include benches/fixture.spice
.include build/records/ofdm_source.spice

* The source is 1 V at its peak; each side takes half the differential peak.
vcm cm 0 0.75
esp sigp cm ofdm 0 80m
esn sign cm ofdm 0 -80m
vtest test_src 0 0
vforce vforce_src 0 0

xdut inp inn outp outn vref ibias test vforce atest vdd 0 channel

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xcore.vc) v(xdut.envp) v(xdut.envn)
tran 5n 80u 0 5n
let vout = v(outp) - v(outn)
let vc = v(xdut.xcore.vc)
let venvp = v(xdut.envp)
let venvn = v(xdut.envn)
let ocm = (v(outp) + v(outn)) / 2
wrdata out.txt vout vc venvp venvn ocm
rusage time
shell cp /proc/loadavg loadavg.txt
.endc
.end
