ravagc model: vga cell gains against VC, VC capacitance, the cascade's bandwidth and its large-signal transfer
* Both cells sit in the channel's input network and output load: 100 ohm source, servo_net with its
* op-amp nodes held, the detector's inputs, 2 pF pins and the channel's wire loads. The servo is
* left open, so the DC transfer at each VC is the cell gain that the model interpolates.

vsup vdd 0 {vdd}
vbench bsup 0 {vdd}
ibias bsup ibias 10u
vvref vref_src 0 0.8
rvref vref_src vref 1k
xbias ibias vref vcm ib_vga1 ib_vga2 ib_det ib_lf ib_servo vdd 0 bias

* differential drive
vcmin cm 0 0.75
vdiff d 0 dc 0 ac 1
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

vcs vc 0 dc {vdd} ac 0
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
save v(vc) v(sigp) v(sign) v(gp) v(gn) v(m1p) v(m1n) v(outp) v(outn) v(vcm) i(vcs)
let vmax = @vsup[dc]
let vstep = vmax / 40
let vstop = vmax + vstep / 2
set vsteps = "$&vstep"
set vstops = "$&vstop"

* gain table, differential input at -1 and +1 mV at each of 41 VC levels
dc vdiff -1m 1m 2m vcs 0 $vstops $vsteps
let vc_v = v(vc)
let vin = v(sigp) - v(sign)
let vgate = v(gp) - v(gn)
let vmid = v(m1p) - v(m1n)
let vout = v(outp) - v(outn)
let cm_out = (v(outp) + v(outn)) / 2 - v(vcm)
wrdata gain.txt vc_v vin vgate vmid vout cm_out

* capacitance of both cells' gates on VC
alter vdiff acmag = 0
alter vcs acmag = 1
foreach level 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alter vcs dc = $level
  ac lin 1 100k 100k
  let vc_level = $level
  let cvc = -imag(i(vcs)) / (2 * pi * 100k)
  wrdata cvc_{$level}.txt vc_level cvc
end

* cascade bandwidth at maximum gain
alter vcs acmag = 0
alter vdiff acmag = 1
alter vcs dc = $&vmax
ac dec 20 100k 1g
let cascade = (v(outp) - v(outn)) / (v(gp) - v(gn))
wrdata cascade.txt cascade

* large-signal transfer at 7 VC levels, for the compression and the output's limit
let vstep = vmax / 6
set vsteps = "$&vstep"
dc vdiff -0.3 0.3 5m vcs 0 $vstops $vsteps
let vc_v = v(vc)
let vin = v(sigp) - v(sign)
let vout = v(outp) - v(outn)
wrdata transfer.txt vc_v vin vout
.endc
.end
