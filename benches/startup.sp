ravagc startup: output 40 us after a 10 us power-up ramp from all nodes at 0 V
.include benches/pins.spice

.param vin_pp=80m
vsp sigp 0 dc 0.75 sin(0.75 {vin_pp/4} 1meg)
vsn sign 0 dc 0.75 sin(0.75 {-vin_pp/4} 1meg)
* TEST left open: the on-chip pull-down selects normal mode
vforce vforce_src 0 0
xdut inp inn outp outn vref ibias test vforce atest vdd_ramp 0 channel

* power-up
* VDD, the bench supply behind IBIAS, IBIAS itself and VREF ramp together, as they would
* when one bench supply comes up.
vramp vdd_ramp 0 pwl(0 0 10u {vdd})
vbench bsup 0 pwl(0 0 10u {vdd})
ibias bsup ibias pwl(0 0 10u 10u)
vvref vref_src 0 pwl(0 0 10u 0.8)
.ic v(vdd_ramp)=0

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 10n 50u 0 10n uic
let vout = v(outp) - v(outn)
wrdata out.txt vout
.endc
.end
