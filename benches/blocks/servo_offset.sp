servo_amp offset: output offset of the channel with the servo closed around a linear VGA
* The two VGA cells are replaced by a bench VCVS of gain 18 from GP-GN into the
* 2.5 kohm output resistance, so that the servo loop is closed at dc as in the channel.

VDD vdd 0 {vdd}
IB vdd ib 10u
VCMS vcms 0 0.75
RVCM vcms vcm 10k

* channel input, 100 ohm per side
VINP sp 0 0.75
VINN sn 0 0.75
RSP sp inp 100
RSN sn inn 100

* VGA model
EOP op_s 0 value={0.75 + 9*(v(gp) - v(gn))}
EON on_s 0 value={0.75 - 9*(v(gp) - v(gn))}
ROP op_s outp 2.5k
RON on_s outn 2.5k
COP outp 0 2.3p
CON outn 0 2.3p
CGP gp 0 0.1p
CGN gn 0 0.1p

XA aip ain aop aon vcm cm cm ib vdd 0 servo_amp
XN inp inn outp outn aip ain aop aon gp gn 0 servo_net

.control
set num_threads=1
save v(outp) v(outn) v(aop) v(aon)
tran 20n 30u
let out_diff = v(outp) - v(outn)
let out_cm = (v(aop) + v(aon))/2
let servo_diff = v(aop) - v(aon)
let offset_v = 1e30
let cm_v = 1e30
let servo_v = 1e30
meas tran offset_v avg out_diff from=25u to=30u
meas tran cm_v avg out_cm from=25u to=30u
meas tran servo_v avg servo_diff from=25u to=30u
if offset_v = 1e30 | cm_v = 1e30 | servo_v = 1e30
  echo "offset measure failed"
  quit 1
end
let offset_mv = abs(offset_v)*1e3
let offset_signed_mv = offset_v*1e3
let servo_out_mv = servo_v*1e3
let servo_cm_mv = (cm_v - 0.75)*1e3
echo "offset_mv = $&offset_mv"
echo "offset_signed_mv = $&offset_signed_mv"
echo "servo_out_mv = $&servo_out_mv"
echo "servo_cm_mv = $&servo_cm_mv"
.endc
.end
