ravagc noise: input-referred noise at 1 MHz and maximum gain
.include benches/fixture.spice

vcm cm 0 0.75
vdiff d 0 dc 0 ac 1
ep sigp cm d 0 0.5
en sign cm d 0 -0.5
vtest test_src 0 {vdd}
vforce vforce_src 0 {vdd}

xdut inp inn outp outn vref ibias test vforce atest vdd 0 channel

* KLU breaks .noise, so the default sparse solver stays.
.control
set num_threads=1
noise v(outp,outn) vdiff lin 3 0.9meg 1.1meg
setplot noise1
let input_nv = inoise_spectrum[1] * 1e9
echo "input_nv = $&input_nv"
.endc
.end
