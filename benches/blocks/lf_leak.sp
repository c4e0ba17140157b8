loop_filter: output leakage into VC in test mode
* EN low and ENB high switch the OTA off; VC is then forced across its range and the
* current that the cell adds to it is read.

VDD vdd 0 {vdd}
IB vdd ib 2u
VREF vref 0 0.8
VENV venv 0 0.8
VEN en 0 0
VENB enb 0 {vdd}
VVC vc 0 0.6

XLF venv vref vc en enb ib vdd 0 loop_filter

.control
set num_threads=1
save i(vvc) v(vdd)
op
let top = v(vdd) - 0.1
set vctop = "$&top"
dc vvc 0.1 $vctop 0.01
let leak = abs(i(vvc))
print i(vvc)
let leak_pa = vecmax(leak)*1e12
echo "leak_pa = $&leak_pa"

* the same with VENV far above and below VREF
alter venv dc=1.1
dc vvc 0.1 $vctop 0.01
let leak_high = vecmax(abs(i(vvc)))*1e12
alter venv dc=0.5
dc vvc 0.1 $vctop 0.01
let leak_low = vecmax(abs(i(vvc)))*1e12
let leak_pa = max(dc1.leak_pa, max(dc2.leak_high, leak_low))
echo "leak_worst_pa = $&leak_pa"
.endc
.end
