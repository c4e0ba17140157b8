ravagc gain table: DC gain of the input network and both vga cells against VC
* Run by the command benches that need a level's VC before a transistor run. Both cells sit in
* the channel's input network and output load with the servo left open, so the DC transfer is the
* channel's gain at 1 MHz within about 0.2 dB (the cascade's pole and the servo's corner).

vsup vdd 0 {vdd}
vbench bsup 0 {vdd}
ibias bsup ibias 10u
vvref vref_src 0 0.8
rvref vref_src vref 1k
xbias ibias vref vcm ib_vga1 ib_vga2 ib_det ib_lf ib_servo vdd 0 bias

* differential drive
vcmin cm 0 0.75
vdiff d 0 dc 0
ep sigp cm d 0 0.5
en sign cm d 0 -0.5
rinp sigp inp 100 noisy=0
rinn sign inn 100 noisy=0

* input network, servo op-amp nodes held
vaip aip 0 0.75
vain ain 0 0.75
vaop aop 0 0.75
vaon aon 0 0.75
xnet inp inn outp outn aip ain aop aon gp gn 0 servo_net

vcs vc 0 dc {vdd}
xvga1 gp gn m1p m1n vc vcm ib_vga1 cm1 cm1 vdd 0 vga
xvga2 m1p m1n outp outn vc vcm ib_vga2 cm2 cm2 vdd 0 vga

* detector inputs as load, hold nodes held at VREF
vholdp venvp 0 0.8
vholdn venvn 0 0.8
xdet outp outn vref venvp venvn venvp venvn ib_det vdd 0 peak_detector

* pins and wire loads
cloadp outp 0 2p
cloadn outn 0 2p
xwgp gp 0 cparasitic c=20f
xwgn gn 0 cparasitic c=20f
xwm1p m1p 0 cparasitic c=40f
xwm1n m1n 0 cparasitic c=40f
xwop outp 0 cparasitic c=300f
xwon outn 0 cparasitic c=300f

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vc) v(sigp) v(sign) v(outp) v(outn)
let vmax = @vsup[dc]
let vstep = vmax / 60
let vstop = vmax + vstep / 2
set vsteps = "$&vstep"
set vstops = "$&vstop"

* differential input at -1 and +1 mV at each of 61 VC levels
dc vdiff -1m 1m 2m vcs 0 $vstops $vsteps
let vc_v = v(vc)
let vin = v(sigp) - v(sign)
let vout = v(outp) - v(outn)
wrdata gain_table.txt vc_v vin vout
.endc
.end
