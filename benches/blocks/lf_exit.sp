loop_filter: release from test mode, and the test-mode current
* In test mode the mux forces VC to 0.7 V through 1 kohm and S2. At 5 us S2 opens and EN rises
* with a 100 ps edge. The hold nodes follow VC as the AGC loop would make them, at about 100 kHz
* of crossover, so VC should stay put while the cell is parked and settle without a kick after it.
* A second cell with 20 mV of error and VC on its own C_loop shows how long the cell stays parked.

VDD vdd 0 {vdd}
VLF vdd vddlf 0
IB vdd ib 2u
VREF vref 0 0.8
VSET vset 0 0.7
EP venvp vref vc vset 0.4
EN venvn vref vc vset 0.4
VEN en 0 pwl(0 0 5u 0 5.0001u {vdd})
VENB enb 0 pwl(0 {vdd} 5u {vdd} 5.0001u 0)
VFORCE force_src 0 0.7
RFORCE force_src force 1k
VS2 s2 0 pwl(0 {vdd} 5u {vdd} 5.0001u 0)
VS2B s2b 0 pwl(0 0 5u 0 5.0001u {vdd})
VS3 s3 0 pwl(0 {vdd} 5u {vdd} 5.0001u 0)
VS3B s3b 0 pwl(0 0 5u 0 5.0001u {vdd})
VTEST test_src 0 pwl(0 {vdd} 5u {vdd} 5.0001u 0)
RTEST test_src test 1k
CATEST atest 0 10p

XMUX test force vc venvp venvn atest s2 s2b s3 s3b vdd 0 test_mux
XLF venvp venvn vref vc en enb ib vddlf 0 loop_filter

* second cell, fixed error, VC free from 0.7 V
IB2 vdd ib2 2u
VERR2 err2 0 20m
EP2 venvp2 vref err2 0 1
EN2 venvn2 vref err2 0 1
XPARK venvp2 venvn2 vref vc2 en enb ib2 vdd 0 loop_filter
.ic v(vc2)=0.7

.control
set num_threads=1
save v(vc) v(vc2) i(vlf)
tran 5n 16u
let idd_test = 1e30
let vc_before = 1e30
let vc_parked = 1e30
let vc_late = 1e30
let vc_high = 1e30
let vc_low = 1e30
let vc2_before = 1e30
let release = 1e30
meas tran idd_test avg i(vlf) from=3u to=4.9u
meas tran vc_before avg v(vc) from=4.5u to=4.99u
meas tran vc_parked avg v(vc) from=5.5u to=5.9u
meas tran vc_late avg v(vc) from=15u to=16u
meas tran vc_high max v(vc) from=5u to=16u
meas tran vc_low min v(vc) from=5u to=16u
meas tran vc2_before find v(vc2) at=4.99u
let vc2_moved = v(vc2) - vc2_before
meas tran release when vc2_moved=-5m cross=1
if idd_test = 1e30 | vc_before = 1e30 | vc_parked = 1e30 | vc_late = 1e30 | vc_high = 1e30 | vc_low = 1e30 | release = 1e30
  echo "exit measure failed"
  quit 1
end
let idd_test_ua = idd_test*1e6 + 2
let exit_parked_mv = (vc_parked - vc_before)*1e3
let exit_step_mv = (vc_late - vc_before)*1e3
let exit_peak_mv = max(vc_high - vc_before, vc_before - vc_low)*1e3
let exit_release_us = (release - 5u)*1e6
echo "idd_test_ua = $&idd_test_ua"
echo "exit_parked_mv = $&exit_parked_mv"
echo "exit_step_mv = $&exit_step_mv"
echo "exit_peak_mv = $&exit_peak_mv"
echo "exit_release_us = $&exit_release_us"
.endc
.end
