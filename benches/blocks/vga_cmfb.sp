* vga common-mode feedback loops, Tian probe at CMO/PG
* Two copies of the cascade: copy a probes cell 1 (loaded by cell 2), copy b probes cell 2 (loaded by the output).

.param inj=0
vsup vdd 0 {vdd}
vc vc 0 {vdd}
vcm vcm0 0 0.75
vsrv vsrv 0 0.75
vip inp 0 0.75
vin inn 0 0.75

* copy a
ib1a vdd ib1a 10u
ib2a vdd ib2a 10u
rcma vcm0 vcma 10k
x1a inp inn m1pa m1na vc vcma ib1a cmo1a pg1a vdd 0 vga
vpra pg1a cmo1a dc 0 ac {1-inj}
ipra 0 cmo1a dc 0 ac {inj}
x2a m1pa m1na o2pa o2na vc vcma ib2a pg2a pg2a vdd 0 vga
cla o2pa 0 2p
clb o2na 0 2p
xwa1 o2pa 0 cparasitic c=0.3p
xwa2 o2na 0 cparasitic c=0.3p
xra1 o2pa vsrv 0 rppd w=0.5u l=385u
xra2 o2na vsrv 0 rppd w=0.5u l=385u

* copy b
ib1b vdd ib1b 10u
ib2b vdd ib2b 10u
rcmb vcm0 vcmb 10k
x1b inp inn m1pb m1nb vc vcmb ib1b pg1b pg1b vdd 0 vga
x2b m1pb m1nb o2pb o2nb vc vcmb ib2b cmo2b pg2b vdd 0 vga
vprb pg2b cmo2b dc 0 ac {1-inj}
iprb 0 cmo2b dc 0 ac {inj}
clc o2pb 0 2p
cld o2nb 0 2p
xwb1 o2pb 0 cparasitic c=0.3p
xwb2 o2nb 0 cparasitic c=0.3p
xrb1 o2pb vsrv 0 rppd w=0.5u l=385u
xrb2 o2nb vsrv 0 rppd w=0.5u l=385u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(cmo1a) v(pg1a) i(vpra) v(cmo2b) v(pg2b) i(vprb)
ac dec 40 1e3 2e9
let v1x=v(cmo1a)
let v1y=v(pg1a)
let v2x=v(cmo2b)
let v2y=v(pg2b)
alterparam inj=1
reset
ac dec 40 1e3 2e9

* Middlebrook's double injection: T = (Tv Ti - 1)/(2 + Tv + Ti)
let tv1=-ac1.v1x/ac1.v1y
let ti1=(1+i(vpra))/(-i(vpra))
let t1=(tv1*ti1-1)/(2+tv1+ti1)
let tv2=-ac1.v2x/ac1.v2y
let ti2=(1+i(vprb))/(-i(vprb))
let t2=(tv2*ti2-1)/(2+tv2+ti2)
let t1db=db(t1)
let t2db=db(t2)
let t1ph=180/pi*cph(t1)
let t2ph=180/pi*cph(t2)
* a failed measure leaves its sentinel in place
let vga1_dc_db=1e30
let vga2_dc_db=1e30
let vga1_fu=1e30
let vga2_fu=1e30
let vga1_ph=1e30
let vga2_ph=1e30
meas ac vga1_dc_db find t1db at=1e3
meas ac vga2_dc_db find t2db at=1e3
meas ac vga1_fu when t1db=0
meas ac vga2_fu when t2db=0
meas ac vga1_ph find t1ph when t1db=0
meas ac vga2_ph find t2ph when t2db=0

* every measure must exist, and the loop must cross 0 dB exactly once
let ok=1
if vga1_fu > 1e29 or vga2_fu > 1e29 or vga1_ph > 1e29 or vga2_ph > 1e29 or vga1_dc_db > 1e29 or vga2_dc_db > 1e29
  let ok=0
end
let n1=0
let n2=0
let k=1
while k < length(t1db)
  if (t1db[k-1] > 0 and t1db[k] <= 0) or (t1db[k-1] <= 0 and t1db[k] > 0)
    let n1=n1+1
  end
  if (t2db[k-1] > 0 and t2db[k] <= 0) or (t2db[k-1] <= 0 and t2db[k] > 0)
    let n2=n2+1
  end
  let k=k+1
end
if n1 <> 1 or n2 <> 1
  let ok=0
end
if ok = 1
  let pm1=180+vga1_ph
  let pm2=180+vga2_ph
  let fu1=vga1_fu/1e6
  let fu2=vga2_fu/1e6
  echo "vga1_cmfb_pm_deg = $&pm1"
  echo "vga2_cmfb_pm_deg = $&pm2"
  echo "vga1_cmfb_fu_mhz = $&fu1"
  echo "vga2_cmfb_fu_mhz = $&fu2"
  echo "vga1_cmfb_dc_db = $&vga1_dc_db"
  echo "vga2_cmfb_dc_db = $&vga2_dc_db"
else
  echo "vga_cmfb: a measure failed or the loop gain did not cross 0 dB exactly once, no figures"
  quit 1
end
.endc
.end
