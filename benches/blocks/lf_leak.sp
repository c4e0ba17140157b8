loop_filter: current into VC with the outputs parked, and the gate current of the output devices
* EN low and ENB high park both output branches at the rails. VC is swept over the span and
* beyond, with the hold nodes at VREF and far above and below it, and the largest current that
* the cell adds to VC is read. In normal mode the floor device and the two steering devices on VC
* draw gate current from VC, which is read from the devices at the ends of the span.

VDD vdd 0 {vdd}
IB vdd ib 2u
VREF vref 0 0.8
VERR err 0 0
EP venvp vref err 0 1
EN venvn vref err 0 1
VEN en 0 0
VENB enb 0 {vdd}
VVC vc 0 0.6

XLF venvp venvn vref vc en enb ib vdd 0 loop_filter

.control
set num_threads=1
save i(vvc)

* inside the span
dc vvc 0.45 1.0 0.01
let leak_span = vecmax(abs(i(vvc)))
alter verr dc = 0.3
dc vvc 0.45 1.0 0.01
let leak_span_high = vecmax(abs(i(vvc)))
alter verr dc = -0.3
dc vvc 0.45 1.0 0.01
let leak_span_low = vecmax(abs(i(vvc)))
let leak_pa = max(dc1.leak_span, max(dc2.leak_span_high, leak_span_low))*1e12
echo "leak_pa = $&leak_pa"

* the whole VC range
let top = @vdd[dc] - 0.1
set vctop = "$&top"
alter verr dc = 0
dc vvc 0.1 $vctop 0.01
let leak_range_pa = vecmax(abs(i(vvc)))*1e12
echo "leak_range_pa = $&leak_range_pa"

* gate current from VC in normal mode
alter ven dc = $&@vdd[dc]
alter venb dc = 0
alter vvc dc = 0.65
op
let gate_low = abs(@n.xlf.xfloor.nsg13_lv_pmos[ige]) + abs(@n.xlf.xsource_on.nsg13_lv_pmos[ige]) + abs(@n.xlf.xsink_on.nsg13_lv_nmos[ige])
let floor_low = abs(@n.xlf.xfloor.nsg13_lv_pmos[ige])
set gate_low = "$&gate_low"
set floor_low = "$&floor_low"
alter vvc dc = 0.95
op
let gate_high = abs(@n.xlf.xfloor.nsg13_lv_pmos[ige]) + abs(@n.xlf.xsource_on.nsg13_lv_pmos[ige]) + abs(@n.xlf.xsink_on.nsg13_lv_nmos[ige])
let floor_high = abs(@n.xlf.xfloor.nsg13_lv_pmos[ige])
let leak_gate_pa = max($gate_low, gate_high)*1e12
let leak_floor_pa = max($floor_low, floor_high)*1e12
echo "leak_gate_pa = $&leak_gate_pa"
echo "leak_floor_pa = $&leak_floor_pa"
.endc
.end
