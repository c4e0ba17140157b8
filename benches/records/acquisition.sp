ravagc acquisition: every 20 dB step within the span and the full 24 dB step, at tt
.include benches/fixture.spice

* Input levels in mVpp from each step time on (us): 20 at 0, 200 at 25, 20 at 40, 25.18 at 55,
* 251.8 at 65, 25.18 at 80, 31.70 at 95, 317.0 at 105, 31.70 at 120, 20 at 135, 320 at 145 and
* 20 at 160; the record ends at 175 us. Each source adds one step as a sine started at a whole
* period, so every step lands at a zero crossing. ravagc.records reads this table from the sources.
vcm cm 0 0.75
vsp1 sigp sp1 sin(0 5m 1meg)
vsp2 sp1 sp2 sin(0 45m 1meg 25u)
vsp3 sp2 sp3 sin(0 -45m 1meg 40u)
vsp4 sp3 sp4 sin(0 1.29463m 1meg 55u)
vsp5 sp4 sp5 sin(0 56.6516m 1meg 65u)
vsp6 sp5 sp6 sin(0 -56.6516m 1meg 80u)
vsp7 sp6 sp7 sin(0 1.62984m 1meg 95u)
vsp8 sp7 sp8 sin(0 71.3202m 1meg 105u)
vsp9 sp8 sp9 sin(0 -71.3202m 1meg 120u)
vsp10 sp9 sp10 sin(0 -2.92447m 1meg 135u)
vsp11 sp10 sp11 sin(0 75m 1meg 145u)
vsp12 sp11 cm sin(0 -75m 1meg 160u)
vsn1 sign sn1 sin(0 -5m 1meg)
vsn2 sn1 sn2 sin(0 -45m 1meg 25u)
vsn3 sn2 sn3 sin(0 45m 1meg 40u)
vsn4 sn3 sn4 sin(0 -1.29463m 1meg 55u)
vsn5 sn4 sn5 sin(0 -56.6516m 1meg 65u)
vsn6 sn5 sn6 sin(0 56.6516m 1meg 80u)
vsn7 sn6 sn7 sin(0 -1.62984m 1meg 95u)
vsn8 sn7 sn8 sin(0 -71.3202m 1meg 105u)
vsn9 sn8 sn9 sin(0 71.3202m 1meg 120u)
vsn10 sn9 sn10 sin(0 2.92447m 1meg 135u)
vsn11 sn10 sn11 sin(0 -75m 1meg 145u)
vsn12 sn11 cm sin(0 75m 1meg 160u)
vtest test_src 0 0
vforce vforce_src 0 0

xdut inp inn outp outn vref ibias test vforce atest vdd 0 channel

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xcore.vc) v(xdut.envp) v(xdut.envn)
tran 10n 175u 0 10n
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
