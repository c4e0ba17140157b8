ravagc settling step: one input step from a settled servo
* Run by the settling command bench, which sets vbefore, vafter, vforce, release, step and stop.
* The operating point is taken in test mode with VC forced to the level's value, so the servo
* has nulled the offset at that gain; TEST falls at release and the input steps at step.
.include benches/pins.spice

vdd vdd 0 {vdd}
vbench bsup 0 {vdd}
ibias bsup ibias 10u
vvref vref_src 0 0.8

* each step is a sine started at a whole period, so it lands at a zero crossing
vcm cm 0 0.75
vsp1 sigp sp1 sin(0 {vbefore/4} 1meg)
vsp2 sp1 cm sin(0 {(vafter-vbefore)/4} 1meg {step})
vsn1 sign sn1 sin(0 {-vbefore/4} 1meg)
vsn2 sn1 cm sin(0 {(vbefore-vafter)/4} 1meg {step})
vtest test_src 0 pwl(0 {vdd} {release} {vdd} {release+20n} 0)
vforce vforce_src 0 {vforce}

xdut inp inn outp outn vref ibias test vforce atest vdd 0 channel
.csparam stop_time={stop}

* A 1 Tohm shunt on every node carries the test-mode operating point through gmin stepping at
* ss_cold, where ngspice otherwise falls back to a transient operating point that is not settled.
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xcore.vc) v(xdut.envp) v(xdut.envn)
tran 10n $&stop_time 0 10n
let vout = v(outp) - v(outn)
let vc = v(xdut.xcore.vc)
let venv = (v(xdut.envp) + v(xdut.envn)) / 2
wrdata out.txt vout vc venv
.endc
.end
