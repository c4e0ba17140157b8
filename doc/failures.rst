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
- In the closed channel the second cell's output common-mode error moves the setpoint one to one.
  It was 0.4 to 2.5 mV systematic over corners and 2.0 mV sigma, the largest term of a 0.45 dB
  sigma of the regulated amplitude. The symmetrical OTA's output mirrors worked with their drains
  at PG on one side and at a diode voltage on the other. Replaced by a folded amplifier whose pair
  drains sit above PG, with a long self-cascoded bottom mirror, 160 um2 pair devices and 600 um2 fold
  sources: 0.04 mV systematic at worst and 0.40 mV sigma in the block testbench.
- In that folded amplifier the slow mirror's pole sat just below the crossover (46 to 50 deg).
  A capacitor from CT to the tail carries the signal past the slow side above a few hundred kHz.
- Gate leakage from a MOS capacitor on the fold node shifted ff_hot by up to 0.5 mV. No MOS
  capacitor and little gate area on that node.
- At ss_hot the channel regulated 20 mVpp at -0.70 dB. VC settled at 0.99 V, where the loop filter
  has only about 14 dB of gain at 1.08 V, so its input error was 3.5 mV. The last shunt went from
  3 to 6 um, which reaches 20 dB of channel gain at a lower VC: -0.16 dB.

VGA layout
----------

Each failure below was met while layout/vga.tcl was written, in the kit's KLayout DRC deck or in
the LVS match through `signoff extract`.

- With its defaults the kit's MOS generator puts Metal2 on the gate bars as well as on the source
  and drain strips, 0.15 um apart (M2.b, 0.21 um). Gate bars are drawn in Metal1 only
  (viagate 0), and each gate is picked up through a via1 in the middle of a finger, where a
  Metal2 riser clears the strips by 0.24 um.
- Vias drawn as bare 0.2 um boxes left 5 nm of metal around the cut against the kit's 10 nm, and
  the Metal2 pad between a via1 and a via2 was under the 0.144 um2 minimum area. Every via now
  gets pads of its own, and stacked pads are 0.3 x 0.5 um.
- The rsil generator's own guard ring sits 0.2 um from the EXTBlock that it draws (EXTB.c, 0.31
  um). Without the guard and with 'bar 0' the resistor was not extracted as a device at all in a
  cell of its own, but it is in the flat extraction that LVS uses once a substrate ring surrounds
  it. The arrays are drawn bare, with our ring 0.35 um outside the EXTBlock.
- The generator puts Metal2 on every resistor pad, so the first three-pitch hops of the load
  resistor chains, drawn in Metal2, shorted the other chain's pads (LVS: 4 rsil in the layout for
  3 in the schematic). The hops are in Metal3.
- The Metal2 pads that the rsil generator draws on a 0.5 um segment are under the minimum area
  where nothing else joins them. Each pad of the degeneration resistor gets a 0.36 x 0.42 um pad.
- With the kit's own extraction every gate finger is a device and every coupling down to a few
  attofarads a capacitor (205 devices and 615 capacitors), and the function testbench at tt took
  233 s against 57 s on the schematic, which would have put CI far past its time. Merging like
  fingers alone gave 188 s, and leaving out the couplings under 0.5 fF (3% of the wiring
  capacitance) alone gave 100 s; most of the cost is the tiny couplings on the inner nodes of the
  resistor chains. The vga is now simulated from the project's own extraction (ravagc.extraction),
  Magic's flat netlist with like fingers as one instance with m and the couplings under 0.5 fF
  moved to VSS at both ends: 86 s against 68 s on the schematic in the same conditions, with the
  cell's gain and bandwidth within 0.1% of the kit's extraction.
- Merging fingers as one device with ng and summed junction areas took 15% off a drain's
  capacitance, because the model then reads the areas differently, and the cell's bandwidth rose
  from 94 to 121 MHz. Fingers alike in nets, size and junctions are merged with m instead.
- The first placement of the CMFB's second PMOS row overlapped the n-tap ring, which the deck
  reported as some 400 contact, implant and buried-layer errors. The row moved up by 1.5 um.
- Magic gives each resistor's body a node of its own that carries the body's capacitance (about
  4 fF to the substrate for each load segment, and 2.8 fF between neighbours) but touches no
  device in the SPICE netlist. In the project's extraction those 52 nodes floated: the body
  capacitance loaded nothing, and the DC matrix was singular ("check node
  xvga1.a_n1398_10387_"), so no operating point of the channel converged without the transient
  fallback. The extraction now reads each resistor's body from Magic's .ext file and splits its
  capacitance in halves onto the resistor's two ends, and fails on any node that touches only
  capacitors. The channel's operating point converges by gmin stepping again, in about 3 s.
- The planted fault that lengthens the last shunt to 1.3 um had been written against shunts placed
  at fixed centres. In the patched layout the longer shunt reached into its substrate ring, so its
  S2 strip met VSS and missed the S2 rail, and the channel could not be simulated on a layout that
  no longer matched its schematic: CI reported the fault as not caught. The shunts are now placed
  right to left from shunt_1 by their drawn width, 1 um apart, and their rails and ring follow
  the leftmost one. Patched, the cell is DRC clean and matches LVS, and gain_range at tt reads a
  slope ratio of 2.18 (limit 2) against 1.39 unpatched.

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

- The follower's error e moved 3 mV with temperature (0.3 to 3.3 mV in the channel), which made
  the hot corners regulate 0.3 to 0.6 dB below the cold ones. Near a peak the charge diode held the
  drive node 0.1 to 0.15 V above the feedback drain, so the two pair drains and the two load drains
  sat at different voltages and the charging current flowed 2 to 5 mV early. A 160 kohm rppd with a
  0.54 uA sink now sets the load gate about 85 mV below the feedback drain, with a matched sink on
  the drive node: e is 4.3 to 4.7 mV over the five corners in the channel.
- That shift resistor cost about 5 deg of the follower's margin. A 0.38 pF bypass across it gives
  it back.
- A weak diode matched to the loads removed the drift but could not charge after a step at ss, and
  equal resistors in both pair drains starved the input device after a step. Neither was kept.
- The bleed diode at 167 nA on 2/4 um units sat at a Vgs of 0.07 V at ff_hot, so the bleed ran 30%
  high. Rebuilt from 1/16 um units in cascoded arrays on VREF, so it no longer follows VDD or VENV.
- At ff_hot the charge mirrors conduct slightly when off, which moved e by 0.5 mV. An off PMOS
  replica leaks the same current into the bleed reference.
- The larger loop filter input added 0.47 pF on VENV and took the release slope down to 16 mV/us.
  The hold capacitor went from 33 to 28 um square.
- The bleed diode (two 1/16 um devices) and the bleed mirror (two 1/18.8 um in series) were
  longer than the 10 um that the kit draws, and its models are not known to hold beyond that.
  A stack carries 20% less than one device of the same length at the same gate voltage at tt,
  8% less at ff_hot and 44% less at ss_cold, because every segment brings its own halo. Both
  sides are now stacks of segments of about the same length (two stacks of 2 x 8 um for the
  diode, 4 x 9.3 um for the bleed), so the ratio is kept. The bleed is within 0.8% of the long
  devices' at every corner, and e moves by 0.032 mV at most. The diode's two halves are now
  separate instances rather than one with m = 2, which shared one mismatch draw.
- Five bleed segments of 7.0 to 7.4 um moved the bleed by 6 to 8% between ss_cold and ff_hot,
  and a bleed narrowed to 0.86 um on 9.3 um segments by 7%. Neither was kept.

Loop filter
-----------

- The boost copy's drain-induced barrier lowering put the up comparator at balance at zero error,
  adding 4.5 uS to Gm. Fixed with a cascoded copy.
- The boost outputs leaked 220 nA at ff_hot. Fixed with stacked minimum-length NMOS, long PMOS and
  short sense copies.
- The input cascode of the sink mirror sat in triode at ff_hot and gave -2.9 mV of offset. Fixed with
  2/8 um bottoms and L = 4 um cascodes.
- Gain was 48 dB at VC = 1.0 V and tt with 32/6 um PMOS outputs. Fixed with 80/4 um outputs.
- The OTA's input offset moves the setpoint one to one: -1.4 mV systematic at ff_hot and 1.27 mV
  sigma in the channel. The sink bottoms sat at the edge of saturation behind cascodes of different
  drain-induced barrier lowering, and the env copy ran at a Vsd up to 0.5 V from the output's. Fixed
  with a 240 um2 pair, a plain diode input and a replica-biased output cascode on 240 um2 bottoms,
  and the copy's drain held near VC by a follower: within 0.3 mV over corners, 0.59 mV sigma.
- The larger mirror gates put poles near 1 MHz. Zero resistors of about 2/gm in the diode
  connections bring the lag at 200 kHz down to 1 to 10 deg.
- With the larger devices, leaving test mode kicked VC by 40 to 80 mV while the large gates
  recharged. Keepers hold every mirror node at its operating point in test mode, and the outputs
  park at a rail behind rail-driven switches.
- After the last shunt was widened, the AGC crossover at ff_cold rose above the highest tone of the
  agc_loop testbench (290 kHz), so no margin could be read. C_loop went from 5 to 6.3 pF, and the
  testbench uses four tones from 40 to 350 kHz: 64 deg at 283 kHz at ff_cold.
- The 12 um input pair and the 30 um mirror and replica bottoms were longer than the kit's 10 um,
  and became stacks of two 6 um and three 10 um devices. The stacks have less output conductance
  than one long device, and at ff_cold the cell's output conductance went negative near VC = 0.45 V
  (-0.43 nS), where xref_out_on has become a cascode but the env copy still follows VC. The copy's
  series switch was halved so that the copy stops following VC first: 0.8 nS or more from 0.35 to
  1.0 V. The stacked replica bottoms went from 4.8 to 5.2 um to recentre the offset: within 0.21 mV
  over the corners.
- After the 32 to 320 mVpp step the output took 7.5 us at tt to come within 1.5 dB, and 4.4 to
  10.3 us over the 30 seeds. The down boost and the OTA carried VC from 0.89 V to 0.40 V, far below
  the bottom of the span at 0.68 V. There the output sits at the gain floor, its 18 mV of error is
  barely past the boost onset, and VC climbs back at the bare OTA rate of about 55 mV/us.
- Stopping only the down boost at the floor (an ideal switch) gained 0.6 us. The sink mirror itself
  overshoots to 3.6 uA at tt and 5.5 uA at ss_cold for about 1 us, up to four times the tail:
  xsink_zero saturates near the cascode bias current, so the large diode gate slews slowly while the
  output copy runs ahead on sink_in. A floor hold now sources up to about 6 uA into VC below about
  0.67 V (5/6 of VREF) while the error is large: that step settles in 0.7 to 1.2 us over the
  corners, and the 20 to 200 mVpp step is now the slower one.
- Cutting the sink output and the boost below the floor, instead of sourcing current, only postponed
  the overshoot. When the cut opened, the mirror dumped 4.8 uA into VC and VC still fell to 0.55 V.
- A floor from a replica of the VGA pair and the l = 8 um shunt at 0.1 to 0.25 uA moved by 60 to
  80 mV over the corners, while the bottom of the span moves by 21 mV, because the VGA's source node
  falls as the shunt threshold rises. The floor is an rppd ratio of VREF instead.
- A hold driven by a plain pair fades out over about 0.1 V, so as the overshoot decayed it lifted VC
  up to 60 mV above the floor at ss_hot, and the output settled from above. A bleed of a third of
  the pair's tail now takes the first part of its current, and the hold stops about 25 mV above the
  floor reference.
- Without a capacitor on the arm node the hold let go 0.75 us after the step, while the sink still
  overshot by 2.9 uA, and VC then fell by 85 mV. A 2/2 um gate now holds it until about 1.4 us at
  tt. A larger one also delayed the arming and let VC fall further before the hold caught it.
- The hold's output PMOS leaked 5 nA into VC at ff_hot with its gate at VDD, 0.4 mV of setpoint. A
  series switch that opens only while armed leaves 0.9 nA.

- The loop filter's DC gain at VC = 1.0 V is 14 to 29 dB wherever VDD is 1.08 V: at ss_cold and
  ss_hot and at the six low-supply crossings of the crossed-corner record, against the plan's
  50 dB over the VC range. 80 mV from the rail the output mirror leaves saturation. Over VC = 0.5
  to 0.9 V it keeps 46 to 56 dB at those corners. This is a miss of the plan's budget, not of a
  specification row: the regulation testbench at ff_lovdd_hot_wcs and fs_lovdd_hot, the two
  crossings with the lowest gain, reads -0.08 to +0.17 dB, and the locked ss corners -0.06 to
  +0.13 dB. It is not mended.
- The mismatch record at ss_cold (Mismatch at the slow and fast corners) reads the settling after
  a step down beyond 10 us in 3 of the 30 seeds: 14.0, 13.2 and 10.3 us (seeds 16, 23, 25),
  against 2.7 to 8.3 us at ff_hot. Seed 16, rerun with VC and VENV saved, falls into a relaxation
  cycle of about 3 us after the 200 to 20 mVpp step: VENV - VREF swings between about -20 and
  +25 mV, past both boost onsets. The up boost lifts VC by about 80 mV in 0.8 us, the output
  overshoots and the detector charges within a cycle, so the down boost pulls VC back down; the
  detector then releases at only about 16 mV/us, the down boost stays on after the output is
  already too small, and VENV falls until the up boost starts again. The seed's output offset,
  which changes with the gain until the servo removes it, makes one polarity's peaks the larger and
  feeds the cycle, which dies out with the offset after about 12 us. The nominal ss_cold run shows
  one such bounce. The specification's mismatch rows are made at tt, where settling_mismatch
  reads 2.71 to 9.26 us (worst seed 19) in the CI run of commit 12d0903, within its 10 us but
  with little to spare. That seed shows no such cycle: after the 320 to 32 mVpp step the peaks of
  one polarity sit at -0.2 dB while the other's climb from -1.6 to -0.4 dB, an output offset that
  the servo removes slowly. The ss_cold cycle is not mended yet. A cure has to stop the down boost
  short of the detector's slow release (for example only while the fast discharge is active) or
  give the boosts hysteresis, and must keep the step-up recovery of the floor hold.

Servo
-----

- The first cut drew 78.6 uA with 42 dB of gain, because its L = 2 um mirrors lost current to
  channel-length modulation. Fixed with 9/4 um mirror units: 66.5 uA and 45 dB.
- The output common mode couples through C_int to the input common mode, and through the first
  stage's common-mode gain this is a positive loop of gain about 20. Broken at CMO/CMG, the CMFB
  loop then has a right-half-plane pole and its phase rises through +180 deg, so no phase margin can
  be read there (the channel's stability testbench read 439 deg at tt). Probing both output lines
  in phase instead measures nothing useful, because the CMFB senses the outputs inside the cell.
  The op-amp was redesigned: the first-stage loads take their gates from a 1.2 Mohm resistive sense
  of the first-stage outputs, so that stage's common-mode gain is far below 1, and the output CMFB
  acts on the second-stage sinks through CMO/CMG. The loop at CMO/CMG now starts at 0 deg and only
  falls: 117 to 119 deg of margin.
- Sink mirrors at a 3:1 ratio with their drains 0.37 V apart put the output common mode 17 mV low.
  A 7:1 CMFB ratio holds it within -5 to +8 mV.
- With the channel's maximum gain at 29 dB instead of the planned 24.5 dB, R_int = 400 kohm put the
  servo corner at 158 kHz at ff_cold. R_int went to 600 kohm, then to 700 kohm when the last shunt
  was widened: 111 kHz at ff_cold.

Bias
----

- The first IBIAS mirror copied 11.5 uA for 10 uA at tt and 12.2 uA at ff_hot, because its output
  NMOS worked at 0.68 V of Vds against 0.4 V on the diode. Fixed with a stacked cascode mirror:
  within 2% at tt, ss_cold and ff_hot.

Channel
-------

- With the detector's error now about 5 mV by design, the channel regulated 0.6 to 0.8 dB high at
  every corner. The top unit of the VCM divider was shortened to 0.915 of a unit, which moves VCM
  to 0.943 VREF: -0.09 to +0.08 dB over the five corners at 80 mVpp.

- The regulated amplitude had a sigma of 0.45 dB over the 30 fixed mismatch seeds at tt (-0.85 to
  +1.01 dB), against a plan that assumed 0.26 dB. Recording VENV - VREF, VCM, the output common mode,
  the output offset and the detector error in each seed showed the vga 2 CMFB (2.0 mV sigma), the
  loop filter (1.3 mV) and the detector (1.1 mV) as the terms. With the CMFB and loop filter fixes
  above the sigma is 0.19 dB (-0.38 to +0.43 dB).

Test-mode logic
---------------

The decode itself met no failure in the logic testbench, the reset test or the flow. These were
met while its bench and flow were set up.

- The flow bench first asked OpenSTA for report_worst_slack at each corner. The OpenSTA in this
  OpenROAD times corners as scenes and refused -corner (STA-0562), so no slack was read. It now
  prints report_checks -scenes CORNER -format slack_only for setup and for hold at each corner.
- The flow's own 6_final.v leaves out the physical-only cells (fill and decap cells among them)
  and has no power pins, so a decap that the flow placed would have vanished from the channel's
  netlist unseen. flow/run.sh now writes build/flow/test_ctrl.v from 6_final.odb with
  write_verilog -include_pwr_gnd, and ravagc.netlist leaves out only cells whose kit subcircuit
  is empty (the fill cells) and says so in the file.
- The route's DRC report is an empty file when the route is clean, which cannot be told from a
  report that was never filled in. The flow bench counts the report's entries and fails unless
  the last violation count in the detailed router's log agrees.
- With the flow's netlist in the channel, the first whole run met every row, but at ss_cold 4 of
  the 41 test-mode operating points of gain_range, 2 of test_exit's and 4 of agc_loop's sweep
  failed gmin and source stepping (singular matrix at the vga's load resistor nodes) and fell back
  to ngspice's transient operating point. The hand-placed inverters had converged there, so the
  new cells only tipped a matrix that was already near singular. The fallback left the state
  unsettled: test_exit's slope came out with the wrong sign (step_db -0.067 dB for +0.048), and
  slope_ratio read 1.411 for 1.398. Under the planted shunt fault the same sweep did not converge
  at all at ss_cold, so signoff counted the fault as not caught. gain_range and test_exit now put
  a 1 Tohm shunt on every node (rshunt). Every operating point then converges by gmin stepping,
  ss_cold reads 1.398 and +0.048 dB again, the faulted copy reads slope_ratio 2.02 at ss_cold, and
  the tt figures moved by under 1e-5 dB.

Model
-----

- The first model bench run failed at once. ngspice echoes each deck's title line into its log,
  and the detector deck's title named the detector's error, which the scan of the log for errors
  took as a failed run. The titles in benches/model no longer use the word.
- In the waveform model the hold node climbed up to 12 mV above the output peak. With a charging
  law that saturates within a fraction of a millivolt, one explicit 10 ns step moved VENV by 20
  mV. A charging step now stops where the DC charging current turns on, in the waveform and the
  envelope model alike.
- settle() found no detector balance at 20 mVpp and VC = VDD, because the linear gain table gives
  several volts of output there. The output is now held at the limit of the cells' DC transfer at
  maximum gain (0.80 V differential peak at tt), which also keeps VENV from charging to a level
  the channel cannot reach after a step up.
- Below the floor the loop filter's table crosses zero a second time far above the balance, where
  the armed hold sources current again. The balance is the falling crossing nearest zero error.
- The waveform model first took 1.75 s for a 1 ms record at 20 ns steps, most of it in table
  lookups. Evenly sampled curves are now read by index, the detector is substepped only while an
  output is near the hold node, and the loop filter and the gain follow VC every 100 ns on the
  interval's mean VENV: about 0.3 s on an idle machine.
- The model's steps settled faster than the transistors' and one failed to settle at all. In the
  acquisition record at tt the model took 0.82 us after 20 to 200 mVpp against 3.06 us, 2.72
  against 4.46 us after 200 to 20 mVpp, with the envelope up to 8 dB apart. (The record first
  read the step from 317 to 31.7 mVpp as never settled. That was a slip of the record's window,
  described under Long records; the model had settled in 2.72 us.) Run against the transistors' own VENV the loop filter model gave
  no undershoot of VC after a step up, and run against the transistors' outputs the detector
  model matched their VENV, so the loop filter was the block to fix. A testbench with VC held
  and the error stepped showed why: the sink mirror's output reaches 3.9 uA, three times the
  tail, for about 0.5 us after a 0.4 us step of 200 mV, and the arm node holds the floor hold on
  for about 0.4 us after the error falls. The model now carries the lagged error, the mirrored
  current, the two gates of the sink mirror and the arm node (Model), with the DC table taken
  with the arm node held low, the hold's own current against VC and its share against the arm
  node's voltage.
- A linear lead-lag on the sink current (overshoot times the difference of two lags) could not
  fit the stepped record: its best fit gave 2.6 uA for the 3.9 uA peak and too much for the 30 mV
  step, because the real overshoot grows faster than the step. The exponential law of the
  mirror's gate difference gives 3.74 uA at the same time as the transistors' 3.96 uA (tt), but
  1.48 for 1.91 uA after the 100 mV step, 1.71 for 1.24 uA during the 30 mV step, and a dip to
  0.38 uA where the transistors fall to 0.52 uA. Without a lag on the mirrored current its peak
  came about 0.15 us early.
- The loop filter's DC table at large errors held the armed floor hold, so arming the hold again
  through the arm node would have counted it twice. The table is now taken with the arm node
  held low, and the hold is added by the arm node's state.
- The hand-set parameters of the tests first put the floor at 0.7 V, above the settled VC of
  0.50 V, and the loop stayed armed and held at the floor for good. The real hold sits under the
  span at every corner, and the hand set now does too.
- The waveform model took 1.06 s for a 1 ms record with the loop filter's 10 ns substeps, over the
  1 s aim. The substeps now run on local variables and the compression rows are taken from a
  2.5 mV grid of VC: 0.43 to 0.75 s in the model bench runs with other simulations running.
- The loop filter's fitted time constants were large-signal ones, and applied to small signals
  they put the model's loop filter peaking at 160 kHz (+6.8 dB) where the transistors' peaks at
  630 kHz (+2.1 dB) at tt, with 29 deg of lag at 200 kHz against 4 deg (AC run of the loop filter
  at VC = 0.65 V against the model's linearized current). At ff_cold the model's loop rang after a
  step down and three of the four settling steps missed their aim, and at ss_cold it cycled
  after the steps at high gain (VC between 0.83 and 0.88 V with the output between -4.9 and +1.4
  dB at 32 mVpp), where the transistors settle in 3.5 to 5.4 us. Two fixes were tried first on
  the tt and ss_cold tables and reverted. Fitting the step and the AC run together followed the
  AC response closely up to 2 MHz, but the large-signal undershoot and the ringing after a step
  down were lost, and every step at tt missed its aim. A slew limit on the mirrored current in
  place of its lag missed seven of the eight acquisition steps. The stepped testbench with the
  mirror's nodes saved (VC held at 0.7 V, tt) showed the cause: after a 200 mV step sink_in
  rises 200 mV in 0.45 us, charged by the mirrored current, while sink_gate moves only 24 mV
  through the saturated zero device, and the output current compresses to 3.9 uA at 170 mV of gate difference. The five
  small-signal parameters are now fitted to an AC run added to loop_filter_step.sp, and three
  large-signal ones that leave the linearized current alone (a slew limit on the mirrored
  current, the zero device's saturation and the largest gate difference) to the stepped output.
  The model's loop filter then follows the AC run within 10% rms from 20 kHz to 5 MHz (Model),
  and the loop settles after every step at the five corners.
- Three more large-signal forms were tried on the same record and not kept. The zero device's
  saturation alone fitted best with no saturation at all, and its overshoot came 0.3 us early
  (5.9 uA at 0.2 us after the step where the transistors carry 1.2 uA). A compressive output law
  in place of the hard limit on the gate difference, and a gate charge that grows with the
  output current (the inversion charge of the output stack), lowered the fit's residual by at most
  a quarter, and neither changed the fast fall of the model's sink current between 0.8 and 1.0 us
  after the step, where the transistors' current decays over 0.9 us from its peak.
- With the new dynamics the model's loop at ss_cold stopped after 32 to 320 mVpp at VC = 0.694 V
  and +2.3 dB, with the error held at 14.4 mV. The arm comparator's current had been read at one
  arm node voltage (0.6 V), where it trips at 14 mV of error, so the arm node rose to the rail and
  the armed hold balanced the OTA above the floor. In the transistors the trip point rises with
  the arm node's voltage, from 4 mV at 0.2 V to 22 mV at 1.0 V at ss_cold (18 to 26 mV from 0.6
  to 1.0 V at tt), so the arm falls back and releases the hold. loop_filter.sp now sweeps the
  error at 11 arm node voltages, and the model reads the arm current from that table.
- Choosing the small-signal set among those with a similar AC fit by the residual of the step
  fit moved the settling figures both ways (two steps of four within the aim at tt and one at
  ss_cold, against one and two), so the AC fit alone sets them.
- Left open when the loop filter was rebuilt (section Acquisition over mismatch): the model settles
  faster than the transistors after the steps down at tt (2.316 us after 200 to 20 mVpp against
  4.458 us). There the transistors' VC overshoots by about 15 mV after the up boost, VENV jumps back
  15 mV over VREF and the output dips to -1.9 dB about 1.2 us later, where the model's dips to -0.8
  dB. After 20 to 200 mVpp the model's VC climbs back from the floor faster than the transistors',
  because its sink current falls 0.3 us early.
- Left open when the loop filter was rebuilt (section Acquisition over mismatch): the margin at
  ss_cold is small. Fitting the large-signal parameters on the 200 mV step of the record alone gave
  a lower knee there (0.38 against 0.55), and the model's loop then took 9.4 us after 320 to 32
  mVpp, with VC swinging down by 150 and then 100 mV when the error came back above VREF and the
  sink mirror overshot again. The committed fit settles in 4.5 us there.
- Left open when the loop filter was rebuilt (section Acquisition over mismatch): the up boost's
  output mirror (xup_diode, xup_out) has large gates and a small diode current, so it releases
  slowly after a step down, which is likely the cause of the transistors' VC overshoot above. The
  model gives every branch the same input lag, and a table of the up boost's own current would be
  needed to model it.
- Left open when the loop filter was rebuilt (section Acquisition over mismatch): the first output
  peak after 20 to 200 mVpp is 1.31 Vpp in the model, from the cells' DC transfer at VC = 0.92 V,
  and 1.19 Vpp in the transistors at tt, which clip near VCM + 0.3 V per side at 1 MHz. The hold
  node then peaks at 0.93 V in the model and 1.00 V in the transistors, and VC falls to 0.666 V in
  the model and 0.635 V in the transistors.

Long records
------------

The acquisition and 52-tone records (doc/records) compare the transistors at tt, with the vga
extracted, with the model on the parameters of its own bench at tt. The transistors met the
settling limit after every step (0.91 to 5.36 us), so what follows are the model's misses and the
records' own slips.

- With the loop filter as a static table of current against error and VC, the model settled 1.2
  to 2.4 us sooner than the transistors after every 20 dB step except those up to 317 and 320
  mVpp (0.82 against 3.06 us from 20 to 200 mVpp). After a step up the transistors' sink mirror
  and down boost carry VC 50 to 95 mV below its settled value (0.634 V against 0.729 V after 20 to
  200 mVpp), from where it climbs back at the bare OTA rate, and after a step down VC overshoots
  by 11 to 16 mV. The table model did neither. With the sink mirror, arm node and floor hold
  states that the model now takes from block testbenches, its settling times are within -0.81 to
  +1.44 us of the transistors' and the undershoot is there (0.616 to 0.666 V against 0.612 to
  0.634 V). Its VENV still overshoots less after a step up (136 to 181 mV against 203 to 228 mV
  above VREF), its VC runs 26 to 28 mV ahead 1.5 us after a step down, and the settled amplitudes
  at the end of each 15 us window agree within 0.19 dB.
- The first 52-tone record read the model's output RMS 0.81 dB above the transistors' at the top
  of the span, with the peaks equal. The PWL source started at 0.28 of its peak, and the operating
  point took that as a DC input of 44 mV, which the offset servo held. At the low gain of that
  record the servo's corner is a few kHz, so the output still carried -23 to -12 mV of offset in
  the measured window, the detector followed the larger polarity, and the loop settled 9 mV lower
  in VC. The model, which starts with its servo empty, had no such offset. The source now starts
  at zero, and the table model then agreed within 0.10 dB on RMS at both ends of the span. Its
  output peak at the top of the span was 0.59 dB below the transistors' (200.9 against 215.1 mV),
  a single sample where VC was 2.2 mV higher on transistors, with the channel lagging the model by
  about 5 ns at the upper subcarriers (25 against 14 deg at 6.25 MHz), because the model's cascade
  has one pole.
- With the loop filter states the 52-tone record is further off: at the top of the span the
  model's output RMS is 0.71 dB and its peak 2.01 dB above the transistors', and at the bottom
  -0.08 and +0.32 dB. Its VC swings with 48 mV RMS in the measured window against 15 mV on
  transistors (30 against 17 mV at the bottom), its strongest VC tone sits at 250 kHz against 187
  kHz, near the AGC loop's crossover, and after the start at the top of the span its VC falls to 0
  V where the transistors' stops at 0.620 V. This fits the small-signal peaking of the model's
  loop filter near 160 kHz (Model, the first open item), and has not been traced further.
- With the loop filter fitted to its AC run as well (commit 36076bd), both records were rerun on
  the simulations of commit 3d27dc2. Acquisition: the model's settling times are within -2.17 to
  +0.80 us of the transistors' (within 30% or 0.7 us on 4 of the 8 steps), the settled amplitudes
  within 0.07 dB, and the envelope up to 4.04 dB apart during the steps. 52-tone input: at the
  bottom of the span the model's RMS and peak are within 0.03 dB; at the top its RMS is 0.24 dB
  low and its peak 1.03 dB high (242.1 against 215.1 mV, one sample), with VC swinging from 0.667
  V where the transistors' stays above 0.722 V. That peak stays a recorded miss of the record,
  against the 0.5 dB that the specification sets for a sine input. Its cause has not been traced
  beyond the wider VC swing, which the model's remaining step errors point to.
- ngspice takes a `>` in a `shell` command as the redirection of its own output, so
  `shell cat /proc/loadavg > loadavg.txt` wrote an empty file and the load into the log. The
  decks copy the file with `shell cp` instead.
- The model's envelope is interpolated from its 50 ns grid, so the last samples before a step
  already carry part of the next level. The window from 317 to 31.7 mVpp, which a 4 dB step down
  ends, read as not settled (3.0 dB off at its last sample), although the model had settled 2.72
  us after the step. The model's envelope is now read up to a quarter cycle before the next step,
  where the transistors' last half-cycle peak falls.

Testbenches and measurements
----------------------------

- The planted fault that crosses the servo's integrator resistors was not caught by the flatness
  testbench, because the AC magnitude of a high-pass whose pole is mirrored into the right half
  plane is the same. The offset testbench missed it too, because its transient starts at the
  operating point, which is the unstable equilibrium, and nothing disturbs it. The dc_step
  testbench steps a 5 mV DC offset at the input, which the faulty servo turns into 0.67 V.
- Kit trap: MOS fingers wider than 10 um give wrong currents (w = 60 um, ng = 2 gave 2.9 uA for
  about 22 uA). Every finger in the project is 10 um or less.

- The first ATEST testbench compared ATEST with a 400 mVpp output peak and read 27 mV of error. Above
  VREF + 20 mV the fast-discharge pair pulls the hold node down by design, so the testbench now uses
  outputs of about 100 and 200 mVpp, where the hold node follows the peak (1.5 mV at tt).
- The first test-exit testbench reported the output amplitude 2 us after TEST fell, which is mostly
  the loop's own correction (-0.66 dB at tt). It now reports the jump of VC across the edge,
  converted to dB by the gain slope at the forced point.
- ngspice writes a one-point AC table with one data row, which the first table reader refused.
- The settling figure was the end of the last whole 1 us cycle outside the band, and a cycle's
  peak-to-peak leads a rising envelope, so an envelope entering the band at 10.4 us read 10.0. The
  envelope is now read peak by peak on the full-wave output, and the band entry is interpolated
  between the last peak outside and the first inside (known-answer test at 10.4 us).
- At 8 mVpp the second level of the atest testbench drove the output to about 281 mVpp at ff_cold,
  31 dB, where VENV sits 19.7 mV over VREF and the fast discharge clamps it (6.3 mV of error). The
  levels are now 3 and 6 mVpp, which keep the output under about 215 mVpp at every corner.
- The startup testbench drove VREF and IBIAS at full value from t = 0 while VDD ramped. All three
  now ramp together over 10 us, with TEST open.
- The row atest_peak (ATEST within 5 mV of the output peak in test mode) read 1.0 to 2.3 mV with
  the first detector. The present detector's error of about 4.5 mV is deliberate and taken off the
  setpoint by the VCM divider. With it the row read 4.2 to 4.9 mV at ss_cold, ss_hot and ff_hot,
  and 5.07 and 6.34 mV at tt and ff_cold, the two corners of highest gain, where the second
  testbench level ran into the fast discharge (see the atest levels above). The bound stays 5 mV.
- The first CI run with the extracted vga took 3208 s on 8 cores, against an aim of 30 minutes and
  150 CPU-minutes. Most of it is the transient testbenches, whose 5 ns maximum step held the
  simulator to 200 points per 1 MHz cycle, and the 30 mismatch seeds of the function, settling
  and offset testbenches at tt. At 10 ns, runs at tt (extracted vga) read: function out_db
  0.0048 against 0.0007 dB, settling up 3.047 against 3.058 us and down 4.516 against 4.521 us,
  regulation 0.0127 against 0.0090 dB at 80 mVpp, in 58% of the time. The transient testbenches
  now step at most 10 ns. Every operating point of the channel then converged only by ngspice's
  transient fallback, after failed gmin and source stepping, which cost about 5 s for each of the
  41 points of gain_range (391 s at tt); the cause was a floating node of the extraction (see VGA
  layout). With both changes the CI run of commit 12d0903 took 1775 s on 8 cores and 205
  CPU-minutes, still over the aim of 150; the longest single ngspice run was gain_range at
  ff_cold, 287 s. The rest is the 90 mismatch runs at tt (function, settling and offset), which the
  specification's offset row and the project's regulation and settling mismatch rows need.
  The model bench at five corners and its shunt fault, again at five corners, add about 35
  CPU-minutes, and the flow about 75 s before signoff starts. The CI run of commit 9ec0fa4 took
  2648 s (44.1 minutes, with four tt simulations of `make main` beside it for about six minutes)
  and about 280 CPU-minutes; the longest single command was agc_loop at ss_cold, 426 s. The aims
  of 30 minutes and 150 CPU-minutes are missed, and no row or fault was dropped to meet them.

Acquisition over mismatch
-------------------------

The channel as first signed off held its acquisition only from the states that its testbenches
started in. The failures below led to a detector with a hold node per output and a loop filter
with one smoothly rising transconductor, and to settling testbenches that start each step from a
settled servo. Figures are from schematic runs of those blocks with the vga extracted, at the
corner named, unless a block testbench is named.

Failing cases of the first design
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

- After a 320 to 32 mVpp step from a level where the servo had settled (its time constant at 320
  mVpp is about 0.1 ms), 7 of the 30 seeds at tt settled in 10.7 to 20.7 us and 13 of 30 at ss_cold
  missed, three of them cycling between -9 and -1 dB with a period of about 3.5 us. The part of the
  vga offset that does not scale with gain jumps about nine times at such a step, the full-wave
  detector followed the larger output and lost twice the offset from the amplitude, and the boost
  and floor-hold side loops of the loop filter, with time constants near the loop's own, turned
  the error into a cycle. The old settling testbench dwelt only 15 us before each step down and saw
  about a ninth of the jump.
- With 640 mVpp at the input the armed floor hold latched the gain near the bottom of the span
  (+8.7 dB at tt, +9.0 dB at ss_cold, where the minimum gain gives about +2 dB).

Plan of the rebuilt blocks
^^^^^^^^^^^^^^^^^^^^^^^^^^

The plan of the rebuilt detector and loop filter was read against the kit's figures, with three
short ngspice checks of its devices, before any of it was built. What that reading found and what
the netlists now do:

- Small output mirrors with no cascode give about 36 dB of DC gain (the kit's NMOS Early voltage
  in weak inversion is 2 to 3 V), which moves the setpoint about 10 mV at the top of the span: the
  sink has a replica-biased NMOS cascode.
- A 2u/2u PMOS diode load leaves the input pairs 83 mV of headroom at ss_cold: the loads are
  weak-inversion devices of 77 um2 in 64 units, with their poles near 2 MHz.
- Mirror devices of a few um2 add 0.8 to 1.5 mV of offset each (1.9 mV in all, against 0.36 mV
  from the pairs): every device that carries the quiescent current is 30 um2 or more.
- The planned current law needed an adaptive-tail factor of 0.82 to 0.95, and a 5% copy error
  then takes it to 1, a latch: the boost is fed forward instead (see Loop filter).
- The settling budget was worked at the fastest point of the span; at ss_hot the slowest point
  sits near 47 kHz of crossover and a step down would take about 11 us. The tails are PTAT-like,
  from a Widlar cell.
- Each hold node carries about 1.55 pF, not 1.9 pF, once the loop filter's input is a real pair;
  the release would be 25 mV/us. Each node's capacitor is 31.2 um square.

Peak detector
^^^^^^^^^^^^^

- A fast-discharge comparator on each hold node sees that node's peak, about 10 mV above its mean,
  so it would trip once the output offset passed 12 to 20 mV, and offsets of 30 to 100 mV occur for
  several microseconds after a step down. One comparator now senses the mean of the two nodes
  through two input pairs with summed currents and pulls both nodes with equal currents. With a
  50 mV output offset the mean moves by 0.004 dB or less (det_offset) and the comparator stays
  idle.
- Its first version had tails of 0.5 and 1 uA with 64 kohm between them, 8 um2 devices and a 4 um2
  load: the onset spread with a sigma of 2.45 mV and its lowest seed at ff_cold was 14.6 mV. With
  the whole tail on the VREF side, a tail error only scales the drop across the resistor; with 32
  um2 pairs and load the sigma is 1.2 mV.
- 8u/2u comparator pairs with an 8u/4u load put the VREF-side device at 0.06 V of Vds at ss_hot,
  and the onset rose to 48 to 52 mV. Long, narrow pairs (4u/8u) and a wide, short load fixed it.
- The wide load left the comparator output only 0.27 V of swing at ff_hot, and with the idle
  steering device 16 times the pull stack the pull reached 0.97 uA and the two nodes' currents
  differed by 18% at a 50 mV offset. At 4 times the stack: 1.20 uA, 5%, and 1.5 nA idle leakage at
  ss_hot.
- A loop filter input modelled as one gate with its source held at 0.3 V sat in strong inversion
  and loaded each node with 0.94 pF. The block testbenches now load each node with a real input
  pair and its tail, 0.34 pF at every corner, and each node's capacitor is 31.2 um square for about
  1.9 pF in all.
- The detector error e rose from about 4.5 to about 7.9 mV at tt (model testbench), because each
  node now droops for a whole period before its next peak. The top unit of the VCM divider went from 87.8 to 80.3 um.
- In test mode the joined nodes and the tester's 10 pF read 7.6 mV under the output peak at tt
  (atest_peak, at most 5 mV): the 0.5 um S3 gates let ATEST share charge with each node after its
  peak, and with the charge mirrors at 1:2 the follower could not refill 14 pF in the short window
  near the peak. With 2 um S3 gates the error was 6.6 mV; with 1:1 charge mirrors as well it is 3.3
  to 4.2 mV over the corners. A 3:4 mirror read 5.003 mV at tt. The 1:1 mirrors lower the
  follower's phase margin to 62.3 deg at ff_cold (detector_pm, at least 60 deg).

Loop filter
^^^^^^^^^^^

- The first cut used adaptive tails (A of about 0.6). In the channel a step up took 5.1 us at tt
  and 6.1 us at ss_cold, and the return from 640 mVpp 9.3 us at tt: the fast discharge pulls the
  hold nodes down between their refreshes, so during the whole slew the loop filter saw only +20
  to +50 mV of mean error, and a step down cannot make the error larger than about -40 mV. The
  weak-inversion pair's tanh cancels most of an adaptive tail there, and its loop gain must stay
  under 0.85 over the seeds. The tails now get a fed-forward boost instead: a small sense pair,
  rectified beyond a 9/8 dead zone (about 4 mV), sets an extra tail current of x^2/y in each pair,
  which grows about as the cube of the error from 10 to 50 mV and cannot run away. Step up 2.9 us
  at tt and 3.1 us at ss_cold, step down 3.7 and 4.0 us, return 6.3 us at tt.
- The first squarer formed (a+b)/4 - ab/(a+b), a small difference of large currents, and mismatch
  moved Gm0 by about 10%. It now squares the rectified difference, which is zero inside the dead
  zone.
- The boost mirror into the tails at L = 0.5 um gave about three times its ratio (drain-induced
  barrier lowering); L = 4 um with matched drain voltages fixed it.
- At ff_hot the 9/8 rectifier sink went into triode, a standing boost of 18% appeared and Gm0 rose
  10%. A stacked diode gives the sink its headroom.
- Injecting the boost into the loads let leakage near balance change Gm0 by up to 20% at the hot
  corners; it now goes into the tails, where a standing current only scales the tail.
- Reverse current through the squarer's y device when its feed was off gave a negative Gm at
  balance; a blocking diode and a feed with half of x's dead zone fixed it.
- One 11.2 um output finger carried about twice the current of the same width in fingers of 10 um
  or less (the kit trap), so the first channel runs used a stronger law than intended.
- A 20 to 40 nA keep-alive current into the squarer's x node made the parked cell's operating
  point fail in 1 of 30 seeds at ss_cold, leaving VC at 24 mV; it was removed.
- A replica cascode at another current density left the sink's Vds 70 mV under the diode's (1 mV
  of offset at tt); the NMOS sink mirror at 2 to 3 UT of Vds at ff_hot turned 1 mV of cascode DIBL
  into 0.45% of current (up to 2.5 mV of offset). The replica now runs at the mirror's density and
  the sink is degenerated with I R of about 2 nUT.
- Unit arrays written with m shared one width draw, which is 0.7 to 2.7% on 0.15 to 0.6 um units
  (1.02 mV of offset sigma); they are written as fingers of one device.
- Zero resistors between the diode drains and gates gave a good small-signal lag, but after a
  +250 mV step the drain node ran to the rail, the copies overshot several times and VC cycled near
  the floor, the mechanism of the old floor-hold failure. The loads are plain diodes, and a bounded
  2 pF capacitor across the sink's degeneration resistor cancels most of the mirror lag.
- Switching the tails off in test mode made both mirrors dip at the exit and kicked VC by 5 to 8
  mV; the tails stay on and only the output branches are steered, each by a pair on slow RC ramps,
  so the cell stays parked for 1.0 to 1.8 us after TEST falls while the hold nodes settle (review
  A8), and the edge moves no node fast.
- A merged output node switched to VC by one transmission gate railed in test mode and dumped 2 to
  6 mV at connection; a source steering PMOS with its body on its own source forward-biased in test
  mode (21 nA into VC at ff_hot); sink steering below the cascode let the source reach VC first
  (+70 mV at ff_hot); and a cascode replica shared with the input branch starved the diode at
  ss_cold (5 mV kick). Each was rebuilt as the netlist now has it.
- A Widlar reference alone rises slower than T (its log term), which left Gm0 15% higher cold than
  hot; a density ratio of 128 and a fixed share of IB taken off bring the temperature spread to 5
  to 7%.
- Left alone above the span, VC fell to about 0.1 V and the return took more than 10 us. The sink
  now ends its compliance at the Vsg of a PMOS whose gate sits on a tap of the Widlar resistor:
  0.46 to 0.56 V with a small positive error. A tap at 45% lifted it 64 mV at ss_cold and put the
  output at 640 mVpp 1.5 dB over the minimum gain's level (at most 1 dB); the tap is at 20%.
- The loop filter's DC gain stays under 50 dB near the top of VC where VDD is 1.08 V: 43 dB at
  0.9 V and ss_hot, 14 to 30 dB at 1.0 V, because the source branch leaves saturation. This is a
  miss of the plan's budget, not of a specification row: regulation_low and regulation_high hold
  at every locked corner (see the whole run).

Channel and testbenches
^^^^^^^^^^^^^^^^^^^^^^^

- With Gm0 set for 148 kHz of crossover at ff_cold (0.60 of the first design's), every step took 5
  to 8 us at tt, ss_cold and ss_hot. The Widlar resistor went from 320 to 256 kohm: 174 kHz at
  ff_cold with 62 deg of margin, and steps 20% faster.
- The settled start first compared the output's DC over the test-mode cycle with the operating
  point's within 1 mV, and failed every run: the signal itself shifts the output DC by about 2 mV
  (the vga's even-order distortion and the detector's charging pulses). The bound is now 10 mV, a
  check for a start far from settled only; a start that ngspice reached through its transient
  fallback fails on its own, from the log.
- The level after each step was first read 9 to 12 us after it, and the drift check (0.2 dB over
  three cycles) failed at tt: the loop's linear tail (about 1.3 us) had not passed. The windows
  are 14 us, and the level is read 11 to 14 us after the step.
- With the loop filter parked for about 1.5 us after TEST falls, test_exit read VC 2.5 to 3 us
  after the edge, and found -0.43 dB at tt: near the bottom of the span the shunts expand the
  gain by 0.65 dB at 200 mVpp, so the small-signal gain's amplitude regulated 0.65 dB high in test
  mode and the loop then corrected it. That is the loop's own regulation, not a step of the exit.
  The testbench now corrects the amplitude on a short test-mode transient first: -0.01 dB at tt,
  +0.09 dB at ff_cold.
- The overload testbench read its minimum-gain AC table as complex, and ngspice writes the
  magnitude as one real column.
- The model testbench took about 6 minutes a corner, 192 s of it in the 90 us regulation staircase
  that agreement compares with, and its planted fault reran all of it at every corner. Agreement
  now compares three levels (20, 80 and 320 mVpp), each from a settled start and read 9 to 12 us
  later (4.5 minutes a corner), and the model's slope ratio, which the shunt fault moves, has a
  testbench of its own that runs only the forward path's two decks (about 1 minute a corner).
- With the four steps over 30 seeds at tt and ss_cold (240 transients of 18 us, each from its own
  operating point) the CI run of commit 1208c5a took 2490 s on 8 cores with nothing else running,
  281 CPU-minutes of user time; the specification rows took 2027 s of it and the planted faults
  298 s. The aims of 30 minutes and 150 CPU-minutes are still missed, and no row or fault was
  dropped to meet them.

Offset left behind by a gain step
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

- With the rebuilt detector and loop filter, all four steps from a settled servo over the 30 seeds
  (`signoff sim` of the settling testbench with 30 samples, commit cf925a1) settled at tt in at
  most 9.45 us (seed 19, 200 to 20 mVpp), and at ss_cold seed 19 took 10.28 us after 320 to 32
  mVpp. The amplitude itself was within 1 dB by about 8 us (one-cycle peak-to-peak windows); what
  was left was the output offset that the step leaves behind, 30 to 70 mV in the worst seeds,
  which the servo removes with a time constant of 6 to 10 us at the new gain. Read peak by peak
  about the DC of the window's last cycle, as the settling figure is, the half cycles alternate by
  twice the drift still to come, about 1.5 dB at 9 to 10 us.
- Stepping 1 mV into one device at a time in the nominal channel (test mode, VC stepped from the
  320 to the 32 mVpp level with the servo holding its state) gave the jump per mV of threshold:
  24 and 41 mV for the PMOS loads of the first and second cell, 29 and 45 mV for the tails, 4 mV
  for the second cell's pair, none for the first cell's pair or the CMFB. With the kit's mismatch
  the loads carry about 80% of the variance. The loads are now 1 um long (twice the area, lower
  gm/Id, still saturated with 0.33 V at ss): the output offset per mV of load threshold falls from
  5.9 to 4.6 mV in the cell alone, and over eight seeds the rms jump fell from 16 to 13 mV. Over
  the 30 seeds the worst step then took 9.25 us at tt and 9.12 us at ss_cold. Tails of 5 um by 8
  um fingers would cut their share by 0.6, but the tail array would no longer fit its ring.

- The 1 um loads raised the cells' gain by 0.7 dB at the bottom of VC and by 0.5 dB at the top
  (whole run of commit f4f9039 against that of cf925a1, tt), which brings the bottom of the span
  nearer the point where the first shunt turns on: the gain-control slope ratio at tt rose from
  1.41 to 1.81 (at most 2), the other corners moving by under 0.01. Their doubled gate area on PG
  lowered the second cell's CMFB margin at ff_cold from about 70 to 65.5 deg (at least 60).
- In the same run the stability testbench's operating point with the detector loaded by 1 uA
  failed at ff_cold: gmin stepping met a singular matrix among the extracted resistor segments
  and the transient fallback stopped. A 1 Tohm shunt on every node (rshunt) carries it through,
  as in the settled-start decks.
- Open: in the mismatch record at ss_hot (commit f78582a), 4 of the 30 seeds were still moving by
  0.20 to 0.27 dB over the last three cycles of the 14 us window after a step (200 to 20 mVpp for
  seeds 19, 25 and 26, 32 to 320 mVpp for seed 15), so the testbench gives them no figure; read with
  the same settling measurement on their saved waveforms, seed 26 settles 200 to 20 mVpp in 9.97 us.
  The other 26 seeds settle within 9.33 us. After 200 to 20 mVpp VC is still creeping near 0.95 V,
  where the loop filter's DC gain at ss_hot is about 27 dB; that this sets the slow tail is not
  shown. The CI mismatch rows judge tt and ss_cold only, so ss_hot under mismatch is not gated.

Model of the rebuilt blocks
^^^^^^^^^^^^^^^^^^^^^^^^^^^

- The first loop filter deck's title contained a word that the log scan takes for a failed run,
  the trap met before; the titles avoid it.
- With the tracking copy and the loop filter in one deck with the grid of both hold nodes, every
  outer sweep step needed gmin stepping and the deck took about 8 minutes. It is split into
  detector.sp (about 25 s) and detector_track.sp, and the loop filter's input capacitance (0.30 pF
  a node) is measured in loop_filter.sp and added to each node.
- Sub-nanoampere creep in the charge sweep put the charging onset at -20 mV, so the waveform model
  took its charging path on 46% of samples. Charging under 1% of the bleed is dropped: onset -5.5
  mV, 23% of samples.
- Two real poles and a zero fitted the loop filter's AC run at 28% RMS, with coincident poles,
  because the response peaks +2.35 dB near 1 MHz. The shape is now (1 + s n1 + s^2 n2) / (1 + 2 zeta
  s/w0 + (s/w0)^2) and fits within 3 to 10% RMS; its least-squares refinement is regularised.
- A loop filter table of the mean error alone settled 1.8 to 2.9 us too fast after steps up: there
  each hold node swings about 150 mV (refreshed at its own peak, pulled down between by the mean's
  fast discharge), and the two saturating pairs then deliver about a tenth of what the mean would
  give. A table over both nodes' own errors at VC = 0.65 V, mapped to an equivalent mean error,
  brought the steps to -0.95 to +0.11 us of the transistors with the first loop filter.
- The stepped record shows the current held near a fast limit and then rising as the tails'
  boost builds up. A slew limit did not describe it; a fitted fast limit with a lag on the boost
  does (step RMS at tt from 0.155 to 0.080 uA).
- The settled VC's root finder stopped inside the output floor's zero-current range and returned 0
  or 0.196 V; it now halves the interval and finds the top of that range. The DC-gain print skips
  levels below the floor, where the current never crosses zero.
- At ss_hot one node solved with the other held high found no detector balance, because the mean's
  fast discharge beats one half's charge; the two nodes are solved tied together first. At ff_hot
  negative release is allowed off the diagonal, where the fast discharge pushes current into the
  low node.
- Two hold nodes made the waveform model take 1.4 s for 1 ms; the release alone every 20 ns while
  the fast discharge is idle, the grid of both nodes read inline and no charging substeps when no
  output is near its node bring it to about 1.1 s under load.
- Open: on the acquisition record of commit f78582a the model settles 0.10 to 0.45 us sooner than
  the transistors after the steps down and 0.60 to 1.48 us sooner after the steps up; the aim is
  within 30% or 0.7 us, whichever is larger, and the steps up from 31.7 and from 20 mVpp to the
  top of the span (1.08 and 1.48 us) miss it. Its envelope is up to 3.6 dB apart during the steps.
