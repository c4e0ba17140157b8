loop_filter: step on VC when test mode ends, and the test-mode current
* VC is forced to 0.7 V through the test mux's S2 and 1 kohm in test mode. S2 opens and EN rises
* at 5 us, and VC averaged from 0.2 to 0.7 us later is the jump that the loop sees when it takes over.

VDD vdd 0 {vdd}
VLF vdd vddlf 0
IB vdd ib 2u
VREF vref 0 0.8
VENV venv 0 0.8
VEN en 0 pwl(0 0 5u 0 5.01u {vdd})
VENB enb 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
VFORCE force_src 0 0.7
RFORCE force_src force 1k
VS2 s2 0 pwl(0 {vdd} 4.99u {vdd} 5u 0)
VS2B s2b 0 pwl(0 0 4.99u 0 5u {vdd})
VS3 s3 0 0
VS3B s3b 0 {vdd}
VTEST test_src 0 0
RTEST test_src test 1k
CATEST atest 0 10p

XMUX test force vc venv atest s2 s2b s3 s3b vddlf 0 test_mux

XLF venv vref vc en enb ib vddlf 0 loop_filter

.control
set num_threads=1
save v(vc) i(vlf)
tran 10n 10u
let idd_test = 1e30
let vc_window = 1e30
let vc_late = 1e30
meas tran idd_test avg i(vlf) from=3u to=4.9u
meas tran vc_window avg v(vc) from=5.2u to=5.7u
meas tran vc_late find v(vc) at=8u
if idd_test = 1e30 | vc_window = 1e30 | vc_late = 1e30
  echo "exit measure failed"
  quit 1
end
let exit_step_mv = (vc_window - 0.7)*1e3
let exit_late_mv = (vc_late - 0.7)*1e3
let idd_test_ua = idd_test*1e6
echo "exit_step_mv = $&exit_step_mv"
echo "exit_late_mv = $&exit_late_mv"
echo "idd_test_ua = $&idd_test_ua"
.endc
.end
