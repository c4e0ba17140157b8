ravagc flatness: passband droop and servo corner at maximum gain
.include benches/fixture.spice

vcm cm 0 0.75
vdiff d 0 dc 0 ac 1
ep sigp cm d 0 0.5
en sign cm d 0 -0.5
vtest test_src 0 {vdd}
vforce vforce_src 0 {vdd}

xdut inp inn outp outn vref ibias test vforce atest vdd 0 channel

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 20meg
let vout = v(outp) - v(outn)
wrdata ac.txt vout
.endc
.end
