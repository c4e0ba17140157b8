* vga cascade gain, range, bandwidth and gain-control slope at 1 MHz

vsup vdd 0 {vdd}
vc vc 0 {vdd}
vcm vcm0 0 0.75
rcm vcm0 vcm 10k
vsrv vsrv 0 0.75
ib1 vdd ib1 10u
ib2 vdd ib2 10u

* input at 0.75 V common mode through about the channel's 1 kohm source impedance
vip sp 0 dc 0.75 ac 0.5
vin sn 0 dc 0.75 ac -0.5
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
save gp gn m1p m1n o2p o2n
set fail=0

* maximum gain and bandwidth
let vmax=@vsup[dc]
set vmaxs="$&vmax"
alter vc dc=$vmaxs
ac dec 40 1e5 1e9
let a1=db((v(m1p)-v(m1n))/(v(gp)-v(gn)))
let a2=db((v(o2p)-v(o2n))/(v(m1p)-v(m1n)))
let at=db((v(o2p)-v(o2n))/(v(gp)-v(gn)))
* a failed measure leaves its sentinel in place
let g1max=1e30
let g2max=1e30
let gtmax=1e30
let f3=1e30
meas ac g1max find a1 at=1e6
meas ac g2max find a2 at=1e6
meas ac gtmax find at at=1e6
let edge=at-gtmax+3
meas ac f3 when edge=0 fall=1
if g1max > 1e29 or g2max > 1e29 or gtmax > 1e29 or f3 > 1e29
  set fail=1
end
set g1max="$&g1max"
set g2max="$&g2max"
set gtmax="$&gtmax"
let f3mhz=f3/1e6
set f3mhz="$&f3mhz"

* minimum gain
alter vc dc=0
ac lin 1 1e6 1e6
let g1min=db((v(m1p)-v(m1n))/(v(gp)-v(gn)))
let g2min=db((v(o2p)-v(o2n))/(v(m1p)-v(m1n)))
let gtmin=db((v(o2p)-v(o2n))/(v(gp)-v(gn)))
let range=$gtmax - gtmin
set g1min="$&g1min"
set g2min="$&g2min"
set gtmin="$&gtmin"
set range="$&range"

* control sweep at 1 MHz in 10 mV steps, kept in the const plot
setplot const
let step=0.01
let n=floor(vmax/step+1e-6)+1
let gsweep=vector(n)
let k=0
while k < n
  let vnow=k*step
  set vnows="$&vnow"
  alter vc dc=$vnows
  ac lin 1 1e6 1e6
  let gnow=db((v(o2p)-v(o2n))/(v(gp)-v(gn)))
  set gnows="$&gnow"
  destroy
  setplot const
  let gsweep[k]=$gnows
  let k=k+1
end

* span: per-cell gain (half the cascade's, in dB) from -2 to +10.5 dB
* slope d(ln G)/dVC of one cell from central differences
let smax=0
let smin=1e9
let vlo=-1
let vhi=-1
let k=1
while k < n-1
  let gk=gsweep[k]/2
  if gk >= -2 and gk <= 10.5
    let sk=(gsweep[k+1]-gsweep[k-1])/(4*step)/8.6859
    if sk > smax
      let smax=sk
    end
    if sk < smin
      let smin=sk
    end
    if vlo < 0
      let vlo=k*step
    end
    let vhi=k*step
  end
  let k=k+1
end
if vlo < 0 or smin <= 0 or vhi-vlo < 0.1
  set fail=1
end

if $fail = 0
  let ratio=smax/smin
  echo "vga1_gain_max_db = $g1max"
  echo "vga2_gain_max_db = $g2max"
  echo "vga1_gain_min_db = $g1min"
  echo "vga2_gain_min_db = $g2min"
  echo "gain_max_db = $gtmax"
  echo "gain_min_db = $gtmin"
  echo "range_db = $range"
  echo "f3db_mhz = $f3mhz"
  echo "slope_ratio = $&ratio"
  echo "slope_max_per_v = $&smax"
  echo "slope_min_per_v = $&smin"
  echo "vc_span_lo = $&vlo"
  echo "vc_span_hi = $&vhi"
else
  echo "vga_ac: a measure failed, no figures"
  quit 1
end
.endc
.end
