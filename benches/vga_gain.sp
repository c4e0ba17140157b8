ravagc vga alone: one cell's gain at 1 MHz, loaded by the next cell
* Cell 1 is driven at 0.75 V common mode through the channel's 1 kohm input network; cell 2
* loads it as in the channel and drives the pin load and the servo's integrator resistors.

vsup vdd 0 {vdd}
vc vc 0 {vdd}
vcm vcm0 0 0.754
rcm vcm0 vcm 10k
vsrv vsrv 0 0.75
ib1 vdd ib1 10u
ib2 vdd ib2 10u

vip sp 0 dc 0.75 ac 0.5
vin sn 0 dc 0.75 ac -0.5
rsp sp gp 1k
rsn sn gn 1k

x1 gp gn m1p m1n vc vcm ib1 pg1 pg1 vdd 0 vga
x2 m1p m1n o2p o2n vc vcm ib2 pg2 pg2 vdd 0 vga

clp o2p 0 2p
cln o2n 0 2p
xwp o2p 0 cparasitic c=0.3p
xwn o2n 0 cparasitic c=0.3p
xrp o2p vsrv 0 rppd w=0.5u l=385u
xrn o2n vsrv 0 rppd w=0.5u l=385u

.option method=gear reltol=1e-4
.control
set num_threads=1
save gp gn m1p m1n
let vmax = @vsup[dc]
alter vc dc = $&vmax
ac dec 20 1e5 1e9
let cell = db((v(m1p) - v(m1n)) / (v(gp) - v(gn)))
let gain = 1e30
let f3 = 1e30
meas ac gain find cell at=1e6
let edge = cell - gain + 3
meas ac f3 when edge=0 fall=1
if gain > 1e29 or f3 > 1e29
  echo "vga_gain: a measure failed"
  quit 1
end
let f3db_mhz = f3 / 1e6

alter vc dc = 0
ac lin 1 1e6 1e6
let gain_min = db((v(m1p) - v(m1n)) / (v(gp) - v(gn)))
echo "gain_db = $&ac1.gain"
echo "f3db_mhz = $&ac1.f3db_mhz"
echo "gain_min_db = $&gain_min"
.endc
.end
