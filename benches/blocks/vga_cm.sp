* vga output common mode with a 1 MHz signal, settled means over whole cycles

vsup vdd 0 {vdd}
vc vc 0 {vdd}
vcm vcm0 0 0.75
rcm vcm0 vcm 10k
vsrv vsrv 0 0.75
ib1 vdd ib1 10u
ib2 vdd ib2 10u

* 8 mVpp differential, about 200 mVpp at the output at maximum gain
vip sp 0 dc 0.75 sin(0.75 2m 1meg)
vin sn 0 dc 0.75 sin(0.75 -2m 1meg)
rsp sp gp 1k
rsn sn gn 1k

x1 gp gn m1p m1n vc vcm ib1 pg1 pg1 vdd 0 vga
x2 m1p m1n o2p o2n vc vcm ib2 pg2 pg2 vdd 0 vga

* pin load, wire and the servo integrator resistors
clp o2p 0 2p
cln o2n 0 2p
xwp o2p 0 cparasitic c=0.3p
xwn o2n 0 cparasitic c=0.3p
xrp o2p vsrv 0 rppd w=0.5u l=385u
xrn o2n vsrv 0 rppd w=0.5u l=385u

.option method=gear reltol=1e-4
.control
set num_threads=1
save m1p m1n o2p o2n vcm
tran 2n 8u
let cm1=(v(m1p)+v(m1n))/2-v(vcm)
let cm2=(v(o2p)+v(o2n))/2-v(vcm)
let out=v(o2p)-v(o2n)

* a failed measure leaves its sentinel in place
let c1=1e30
let c2=1e30
let omax=1e30
let omin=1e30
meas tran c1 avg cm1 from=4u to=8u
meas tran c2 avg cm2 from=4u to=8u
meas tran omax max out from=4u to=8u
meas tran omin min out from=4u to=8u
if c1 > 1e29 or c2 > 1e29 or omax > 1e29 or omin > 1e29
  echo "vga_cm: a measure failed, no figures"
  quit 1
end
let c1mv=c1*1e3
let c2mv=c2*1e3
let opp=(omax-omin)*1e3
echo "vga1_cm_signal_mv = $&c1mv"
echo "vga2_cm_signal_mv = $&c2mv"
echo "vga2_out_mvpp = $&opp"
.endc
.end
