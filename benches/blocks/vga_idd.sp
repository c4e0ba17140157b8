* vga idle supply current and output common mode, settled values from a short transient

vsup1 vdd1 0 {vdd}
vsup2 vdd2 0 {vdd}
vbias vddb 0 {vdd}
vc vc 0 {vdd}
vcm vcm0 0 0.75
rcm vcm0 vcm 10k
vsrv vsrv 0 0.75
ib1 vddb ib1 10u
ib2 vddb ib2 10u

vip sp 0 0.75
vin sn 0 0.75
rsp sp gp 1k
rsn sn gn 1k

x1 gp gn m1p m1n vc vcm ib1 pg1 pg1 vdd1 0 vga
x2 m1p m1n o2p o2n vc vcm ib2 pg2 pg2 vdd2 0 vga

clp o2p 0 2p
cln o2n 0 2p
xwp o2p 0 cparasitic c=0.3p
xwn o2n 0 cparasitic c=0.3p
xrp o2p vsrv 0 rppd w=0.5u l=385u
xrn o2n vsrv 0 rppd w=0.5u l=385u

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vsup1) i(vsup2) m1p m1n o2p o2n vcm
tran 5n 3u
let cm1=(v(m1p)+v(m1n))/2-v(vcm)
let cm2=(v(o2p)+v(o2n))/2-v(vcm)

* a failed measure leaves its sentinel in place
let i1=1e30
let i2=1e30
let c1=1e30
let c2=1e30
meas tran i1 avg i(vsup1) from=2u to=3u
meas tran i2 avg i(vsup2) from=2u to=3u
meas tran c1 avg cm1 from=2u to=3u
meas tran c2 avg cm2 from=2u to=3u
if i1 > 1e29 or i2 > 1e29 or c1 > 1e29 or c2 > 1e29
  echo "vga_idd: a measure failed, no figures"
  quit 1
end
let i1ua=-i1*1e6
let i2ua=-i2*1e6
let idd=max(i1ua,i2ua)
let c1mv=c1*1e3
let c2mv=c2*1e3
echo "vga1_idd_ua = $&i1ua"
echo "vga2_idd_ua = $&i2ua"
echo "idd_ua = $&idd"
echo "vga1_cm_mv = $&c1mv"
echo "vga2_cm_mv = $&c2mv"
.endc
.end
