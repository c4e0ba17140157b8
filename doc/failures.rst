Design failures
===============

Each failure met while the first cut was built, with its cause and fix. Figures are from schematic
runs at the corner named. Attempts on a limit that is still missed are listed at the end.

VGA cell
--------

- Maximum gain was only 10.8 dB per cell with 2.47 kohm loads. The pair (gm/gds about 18) and the
  PMOS loads shunt the output. Fixed with 4.2 kohm rsil loads (about 2.6 kohm at the output with the
  device ro) and a 128 um pair.
- With the maximum gain held near 12.5 dB at tt, slope_ratio reached 2.2 to 2.6 at the fast corners,
  because the top of the span sat too close to the gain ceiling. Fixed by letting the tt maximum
  rise to about 14 dB per cell.
- CMFB phase margin was 41 to 52 deg, from a slow PMOS mirror pole and too much amplifier gm. Fixed
  with half-ratio mirrors at lower current and Miller capacitors from PG to each output.
- A five-transistor CMFB amplifier could not pull PG down to the 0.485 to 0.525 V the loads need, so
  the output common mode sat at 0.711 V at ss_hot. Replaced by a symmetrical OTA.
- That OTA with a plain L = 8 um NMOS mirror left 3 to 5.6 mV of systematic common-mode error,
  because the mirror current moves 7 to 9% over the 0.3 to 0.9 V swing of CMO. Fixed with a
  self-cascode sink (0.4 to 2.6 mV left).
- 1/4 um PMOS mirrors put the CMFB input pair into triode at ss_hot. Changed to 4/2 um.
- CMFB random offset was 2.8 mV sigma with 0.5/4 um NMOS mirrors; 1/8 um gives 2.0 mV.

Peak detector
-------------

- With both inputs on one side of one pair, the lower output still carried 6 to 18% of the current
  100 mV below a peak, so the detector error e ran from -2 to -24 mV over corners. Fixed with one
  pair for each channel output, both against VENV.
- A plain NMOS input gave about 28 dB of stage gain at the Vds available, and a real cascode does
  not fit at 1.08 V. Self-cascoded inputs raise gm ro from 30 to 80.
- Wide single-finger PMOS has a higher threshold in this kit (0.55 V against 0.40 V in 10 um
  fingers), which ate the ss_cold headroom. Fixed with 4 to 6 um fingers.
- At ff_hot the charge diode sat 0.12 V below VDD, the load went into triode and VENV rose 28 mV
  above the input. Fixed with 1 um fingers on the charge devices.
- The follower's phase margin was 43 to 57 deg. Fixed with a 2:1 charge mirror, narrower top devices
  and a 1.9 pF hold with 39 nA of bleed.
- Drain-induced barrier lowering doubled the bleed mirror's current (0.8 V on its output against
  0.2 V on its diode). Fixed with a self-cascoded bleed.
- A fast-discharge threshold set by a 2:1 width ratio moved from 22 to 49 mV with temperature.
  Replaced by a resistor-set offset.
- At ff_hot the idle side of the steering pair took 0.5 uA of the 1 uA. Fixed with a minimum-length
  steering pair.

Loop filter
-----------

- The boost copy's drain-induced barrier lowering put the up comparator at balance at zero error,
  adding 4.5 uS to Gm. Fixed with a cascoded copy.
- The boost outputs leaked 220 nA at ff_hot. Fixed with stacked minimum-length NMOS, long PMOS and
  short sense copies.
- The input cascode of the sink mirror sat in triode at ff_hot and gave -2.9 mV of offset. Fixed with
  2/8 um bottoms and L = 4 um cascodes.
- Gain was 48 dB at VC = 1.0 V and tt with 32/6 um PMOS outputs. Fixed with 80/4 um outputs.

Servo
-----

- The first cut drew 78.6 uA with 42 dB of gain, because its L = 2 um mirrors lost current to
  channel-length modulation. Fixed with 9/4 um mirror units: 66.5 uA and 45 dB.
- The output common mode couples through C_int to the input common mode, and through the first
  stage's common-mode gain this is a positive loop of gain about 20. Broken at CMO/CMG, the CMFB
  loop then has a right-half-plane pole and its phase rises through +180 deg, so no phase margin can
  be read there (the channel's stability testbench read 439 deg at tt).

Bias
----

- The first IBIAS mirror copied 11.5 uA for 10 uA at tt and 12.2 uA at ff_hot, because its output
  NMOS worked at 0.68 V of Vds against 0.4 V on the diode. Fixed with a stacked cascode mirror:
  within 2% at tt, ss_cold and ff_hot.

Testbenches and measurements
----------------------------

- The first ATEST testbench compared ATEST with a 400 mVpp output peak and read 27 mV of error. Above
  VREF + 20 mV the fast-discharge pair pulls the hold node down by design, so the testbench now uses
  outputs of about 100 and 200 mVpp, where the hold node follows the peak (1.5 mV at tt).
- The first test-exit testbench reported the output amplitude 2 us after TEST fell, which is mostly
  the loop's own correction (-0.66 dB at tt). It now reports the jump of VC across the edge,
  converted to dB by the gain slope at the forced point.
- ngspice writes a one-point AC table with one data row, which the first table reader refused.
