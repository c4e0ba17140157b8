# ravagc: baseband AGC channel, IHP SG13G2

ravagc is the automatic gain control channel of one baseband path (I) of a direct-conversion OFDM
receiver. It takes the mixer's differential output, 20 to 320 mVpp at 1 MHz, and delivers a
regulated 200 mVpp differential output to a 2 pF load on each side. The loop has no external
components. A continuous-time offset servo removes the DC offset of the two gain cells without
coupling capacitors, and a test mode lets a tester open the loop, force the gain and read the
detector. The IP runs from a single 1.08 to 1.32 V supply between -40 and 105 C and draws
0.83 mA at typical conditions.

## Features

- 200 mVpp differential output held within 1 dB for a 24 dB input span, untrimmed
- at least 36.6 dB of gain range and 27.1 dB of maximum gain over the corners
- 13.5 MHz or more of bandwidth at maximum gain into 2 pF
- settling within 1.5 dB of the target in under 10 us after a 20 dB step within the span, each
  step from an offset servo settled at the level before it: at the five corners, and over the 30
  fixed mismatch seeds at tt, at -40 C (slow and fast corners) and at the fast hot corner (see
  Known limitations for the slow hot corner)
- output offset under 2.6 mV over the mismatch seeds, with a servo corner under 125 kHz
- test mode with a forced gain and an analog readout of the detector, decoded by routed standard
  cells
- vga cell drawn in Magic from the kit's device generators, DRC clean and matched in LVS
- behavioural Python model with parameters from block simulations, within 0.11 dB of the
  transistors on the settled output

## Block diagram

```
 INP/INN --Rin--+--> [vga 1] ----> [vga 2] --+-----------------------------> OUTP/OUTN
                |        ^ VC       ^ VC      |
                +--Rfb-- [servo_amp + servo_net] <-- integrates OUTP - OUTN
                                              +--> [peak_detector] --VENVP/N--> [loop_filter] --+-- VC
                                                                     VREF --^  (off in test)   |
                                                       VFORCE --[S2]-----------------------------+
                                                       VENVP/N -[S3]--> ATEST
 IBIAS, VREF --> [bias] --> bias currents, VCM = 0.947 VREF      TEST --> [test_ctrl] --> S2, S3, enable
```

## Pins

| pin | type | description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | |
| INP, INN | analog input | differential signal, 0.75 V common mode |
| OUTP, OUTN | analog output | regulated differential output, common mode VCM (0.75 V) |
| VREF | analog input | amplitude reference, 0.80 V |
| IBIAS | current input | 10 uA sunk into the IP, sets every bias current |
| TEST | digital input | high selects test mode; a 200 kohm on-chip pull-down selects normal mode when the pin is open |
| VFORCE | analog input | control voltage in test mode, 0 V to VDD |
| ATEST | analog output | the detector's two hold nodes, joined, in test mode; high impedance otherwise |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply voltage VDD | 1.08 | 1.20 | 1.32 | V |
| temperature | -40 | 27 | 105 | C |
| input amplitude, differential, 1 MHz | 20 | | 320 | mVpp |
| input common mode | 0.72 | 0.75 | 0.78 | V |
| differential DC offset at the input | | | 5 | mV |
| source resistance, each input | | 100 | | ohm |
| VREF, through 1 kohm | | 0.80 | | V |
| IBIAS | | 10 | | uA |
| load on each output | | | 2 | pF |
| load on ATEST | | | 10 | pF |

Every figure below was simulated at these conditions: tt (1.2 V, 27 C) and the slow and fast
process corners at -40 and 105 C, with the supply at 1.08 V for slow and 1.32 V for fast and the
resistors and capacitors at their worst-case (slow) or best-case (fast) extremes. Seeded
mismatch runs use 30 fixed seeds: the output offset at tt, and the settling and settled output
after a step at tt and at ss_cold.

## Electrical characteristics

The vga cells are simulated from their extracted layout, with every other cell as a schematic and
estimated wire loads between the cells, because the top level is not drawn. Typical values are
at tt. Minimum and maximum are over the five corners and, where the runs column names seeds, over
the mismatch seeds. A row of one run gives its typical value only. Settled amplitudes are in dB
relative to 200 mVpp.

<!-- characteristics begin -->
Printed by `python3 -m ravagc.datasheet` from the CI run of commit 1208c5a (.ci/run on a clean clone, SIGNOFF PASS).

| parameter | conditions | min | typ | max | limit | unit | runs | source |
|---|---|---|---|---|---|---|---|---|
| Settled output, re 200 mVpp | 80 mVpp in at 1 MHz | -0.133 | -0.00626 | 0.127 | -1 to 1 | dB | 5 corners | transistors, vga extracted |
| Settled output, re 200 mVpp | 20 mVpp in | -0.221 | -0.0483 | 0.0854 | -1 to 1 | dB | 5 corners | transistors, vga extracted |
| Settled output, re 200 mVpp | 320 mVpp in | -0.0494 | 0.0434 | 0.174 | -1 to 1 | dB | 5 corners | transistors, vga extracted |
| Settled output after power-up, re 200 mVpp | 40 us after a 10 us supply ramp, 80 mVpp in | -0.0634 | -0.00394 | 0.128 | -1 to 1 | dB | 5 corners | transistors, vga extracted |
| Gain range | VFORCE 0 to VDD in test mode, 1 MHz | 36.6 | 38.5 | 39 | at least 26 | dB | 5 corners | transistors, vga extracted |
| Maximum gain | VFORCE = VDD, 1 MHz | 27.2 | 31.2 | 31.8 | at least 20 | dB | 5 corners | transistors, vga extracted |
| Gain-control slope, largest over smallest | over the regulated span | 1.34 | 1.81 | 1.81 | at most 2 |  | 5 corners | transistors, vga extracted |
| Bandwidth, -3 dB | maximum gain, 2 pF on each output | 13.6 | 16.2 | 21.1 | at least 12 | MHz | 5 corners | transistors, vga extracted |
| Passband droop | gain at 2 MHz less gain at 312.5 kHz, maximum gain | -0.00956 | 0.269 | 0.564 | -1 to 1 | dB | 5 corners | transistors, vga extracted |
| Servo high-pass corner | maximum gain | 44.7 | 89.3 | 122 | at most 150 | kHz | 5 corners | transistors, vga extracted |
| Settling time, 20 dB step up | 20 to 200 and 32 to 320 mVpp, each from a servo settled at the level before it, to within 1.5 dB of 200 mVpp | 2.39 | 3.19 | 5.34 | at most 10 | us | 5 corners, 30 seeds at ss_cold and tt | transistors, vga extracted |
| Settling time, 20 dB step down | 200 to 20 and 320 to 32 mVpp, each from a servo settled at the level before it, to within 1.5 dB of 200 mVpp | 2.6 | 3.75 | 9.25 | at most 10 | us | 5 corners, 30 seeds at ss_cold and tt | transistors, vga extracted |
| Settled output after a 20 dB step, re 200 mVpp | 20, 200, 32 and 320 mVpp, 11 to 14 us after the steps above | -0.564 |  | 0.474 | -1 to 1 | dB | 30 seeds at ss_cold and tt | transistors, vga extracted |
| Output above the span, less the minimum gain's | 640 mVpp in, held until VC stops | -0.438 | 0.277 | 0.727 | at most 1 | dB | 5 corners | transistors, vga extracted |
| Return from above the span | 640 to 20 mVpp, to within 1.5 dB of 200 mVpp | 4.69 | 6.44 | 9.12 | at most 10 | us | 5 corners | transistors, vga extracted |
| Output offset | maximum gain, servo on, no signal, untrimmed | 0.0357 |  | 2.52 | at most 10 | mV | 30 seeds at tt | transistors, vga extracted |
| Offset change after a DC step | 5 mV differential at the input, 18 to 20 us after | 0.385 | 0.518 | 1.22 | at most 2 | mV | 5 corners | transistors, vga extracted |
| Supply current | 80 mVpp in, test mode off, IBIAS not included |  | 0.836 |  | at most 1.5 | mA | 1 corner | transistors, vga extracted |
| Input noise density | 1 MHz, maximum gain | 7.11 | 9.08 | 12.6 | at most 15 | nV/rtHz | 5 corners | .noise, vga extracted |
| AGC loop phase margin | at the steepest point of the gain curve | 62.8 | 69.1 | 77.8 | at least 45 | deg | 5 corners | transistors, vga extracted |
| Servo phase margin | differential loop | 66.8 | 70 | 74.6 | at least 60 | deg | 5 corners | transistors, vga extracted |
| Servo CMFB phase margin |  | 117 | 118 | 119 | at least 60 | deg | 5 corners | transistors, vga extracted |
| VGA 1 CMFB phase margin | loaded by VGA 2 | 71.8 | 75.1 | 75.6 | at least 60 | deg | 5 corners | transistors, vga extracted |
| VGA 2 CMFB phase margin | loaded by 2 pF, detector and servo | 65.5 | 70.2 | 72.2 | at least 60 | deg | 5 corners | transistors, vga extracted |
| Detector follower phase margin |  | 64.6 | 70 | 75.2 | at least 60 | deg | 5 corners | transistors, vga extracted |
| ATEST less VENV | test mode, settled | 2.43e-05 | 0.000119 | 0.000264 | at most 2 | mV | 5 corners | transistors, vga extracted |
| ATEST below the output peak | test mode, two output amplitudes | 3.39 | 4.31 | 4.31 | at most 5 | mV | 5 corners | transistors, vga extracted |
| Gain step at test-mode exit | VFORCE at 0.55 VDD | -0.119 | -0.0866 | 0.176 | -0.5 to 0.5 | dB | 5 corners | transistors, vga extracted |
| Model against transistors, settled output | 20 to 320 mVpp in | 0.0225 | 0.0264 | 0.109 | at most 0.5 | dB | 5 corners | model and transistors |
| Gain-control slope of the model, largest over smallest | model gain curve from the block testbenches | 1.34 | 1.8 | 1.83 | at most 2 |  | 5 corners | model |
| Test logic, bench mismatches | every TEST level |  | 0 |  | at most 0 |  | one run | Icarus, RTL |
| Test logic, unknown outputs after power-up | TEST open |  | 0 |  | at most 0 |  | one run | Icarus, RTL |
| Test logic, worst slack | slow corner, 5% derate, 100 ns virtual clock |  | 40.4 |  | at least 0 | ns | one run | OpenROAD, routed logic |
| Test logic, worst slack | fast corner, 5% derate, 100 ns virtual clock |  | 40.2 |  | at least 0 | ns | one run | OpenROAD, routed logic |
| Test logic, routing violations |  |  | 0 |  | at most 0 |  | one run | OpenROAD, routed logic |
<!-- characteristics end -->

## Typical performance curves

All curves are at tt with the extracted vga, from `make main` and the record targets named below.

![gain against VC](plots/gain_curve.png)

The channel gain at 1 MHz with VC forced through test mode. The four gain shunts of each cell
turn on one after another, so the slope in dB per volt stays within a factor of two over the
regulated span (horizontal lines).

![frequency response](plots/frequency_response.png)

Frequency response at maximum gain with 2 pF on each output. The low corner is the offset
servo's high-pass, which moves with the gain.

![settled output](plots/settled_output.png)

Settled output against input level. Left: the output waveform at 80 mVpp in. Right: the output
envelope while the input steps through 20, 40, 80, 160 and 320 mVpp.

![acquisition](plots/acquisition.png)

Acquisition after every 20 dB step within the span and the full 24 dB step, transistors against
the behavioural model (`make acquisition-record`, doc/records/acquisition.md). After a step up
the output clips for a few cycles while the fast discharge holds the hold nodes' mean 20 to 50 mV
above VREF and the loop filter, its tails boosted, pulls VC down. After a step down the hold nodes
release at about 20 mV/us and the boost raises VC.

![52-tone input](plots/ofdm.png)

A 52-tone OFDM input (subcarriers -26 to 26 on the 312.5 kHz grid, new QPSK data every 3.2 us),
transistors against the model (`make ofdm-record`, doc/records/ofdm.md). The detector follows the
output's peaks, so the loop regulates the peak of the output, about 12 dB above its RMS.

## Functional description

### Signal path

The input reaches the first vga's gates through 1 kohm rppd resistors, where the servo's feedback
is summed through 20 kohm. Each vga cell is an NMOS pair degenerated by an rsil resistor. Four
triode NMOS shunts of graded length sit across the degeneration with their gates on VC, so the
gain rises with VC. The loads are PMOS current sources in parallel with an rsil differential
load, whose centre tap senses the output common mode for the cell's CMFB. Both cells are alike
and share VC, so the channel's gain in dB is twice that of one cell, less the 0.47 dB lost in the
input network.

### AGC loop

The peak detector has one half-wave follower per output. Each follows its output onto a hold
node of its own (VENVP for OUTP, VENVN for OUTN, about 2 pF each) through a one-way current mirror,
closed with a gain stage, and a bleed of about 39 nA lets each node fall at about 20 mV/us. Each
node is refreshed once a period, so it droops about 20 mV before its next peak, and the mean of
the two sits about 7.9 mV under the output peak at tt (the detector error, 7.3 to 8.8 mV over
the corners). One fast-discharge comparator senses that mean and, while it is more than about 23 mV
above VREF, pulls each node with about 1 uA, so the detector follows a fall of the output after a
step up.

The loop filter integrates the mean of the two nodes less VREF onto the 6.3 pF C_loop. It has two
NMOS input pairs of equal tails, VENVP against VREF and VENVN against VREF, whose currents are
summed, so it balances only where VENVP + VENVN = 2 VREF, and a differential output offset, which
raises one node and lowers the other, leaves the regulated amplitude alone. The tails come from a
Widlar cell on IBIAS, so the transconductance (about 12 uS at tt) stays within 7% from -40 to
105 C. Beyond a few millivolts of error a small sense pair adds current to both tails as the
square of the error, so the output current grows about as the cube of the error from 10 to 50
mV, up to 3 to 6 uA, with no dead band, latch or feedback path that could run away. Above the span
the sink's compliance ends at an output floor of 0.46 to 0.56 V, below the point where the gain is
1 dB above its minimum.

The loop settles where the mean of VENVP and VENVN equals VREF. Because each node sits at VCM plus
its output's single-ended peak less the detector error, and VCM is 0.947 of VREF from an rppd
divider, the regulated amplitude is set by a resistor ratio: VREF - VCM + 7.9 mV = 50 mV
single-ended, 200 mVpp differential.

After a 20 dB step up the output clips, both nodes jump, and the fast discharge and the charge
mirrors hold their mean 20 to 50 mV above VREF while the loop filter pulls VC down. After a 20 dB
step down the nodes release at 20 mV/us, the error reaches about -40 mV, and the loop filter raises
VC. Either step settles within 1.5 dB of 200 mVpp in 2.4 to 5.9 us over the corners (Electrical
characteristics).

### Offset servo

A fully differential two-stage op-amp integrates OUTP - OUTN through 700 kohm and 5 pF and feeds
the result back to the first vga's gates. This makes the channel a high-pass with a corner of
about 89 kHz at tt and maximum gain, which falls with the gain, and leaves the op-amp's own offset
at the output. The 312.5 kHz subcarrier is passed with under 0.6 dB of droop.

### Start-up

Every bias comes from IBIAS, and no block is self-biased (the loop filter's Widlar cell is fed
from it). At power-up C_loop is empty, which is minimum gain, and the loop ramps VC up until the
output reaches its target. The output is settled 40 us after a 10 us supply ramp.

## Test mode

TEST high opens the AGC loop: the loop filter's output branches are steered to the rails, S2
connects VFORCE to VC, and S3 joins both hold nodes to ATEST. VC then follows VFORCE, so a tester
can sweep the gain, and ATEST reads the joined nodes, a full-wave peak of the outputs about 4 mV
below the output peak. When TEST falls S2 and S3 open at once, and the loop filter stays parked
for another 1.0 to 1.8 us, on slow RC ramps inside it, while the two hold nodes settle back to
their own sawtooth; it then takes over from the forced VC, with a gain step of at most 0.18 dB over the corners.

| TEST | S2 (VFORCE to VC) | S3 (hold nodes to ATEST) | loop filter |
|---|---|---|---|
| 0 or open | off | off | running |
| 1 | on | on | parked |

The decode (test_ctrl) is written in SystemVerilog, rtl/test_ctrl.sv, and built from the kit's
standard cells by the kit's OpenROAD flow. The channel simulates the netlist that the flow
routes.

## Behavioural model

ravagc/model.py models the closed channel block by block, for records too long for transistors.
Its parameters come from block testbenches at the corner being judged: each vga cell's gain and
large-signal transfer against VC, each hold node's charging, bleed and the fast discharge on
their mean and the detector's error, the loop filter's current against the mean error and VC and
against both nodes' own errors, with its boost, output floor and internal dynamics, the servo's
corner and the output offset, and the input noise from .noise. The model
steps the envelope of a 1 MHz input, or any sampled input waveform. A 1 ms record of the 52-tone
input took 0.59 s of CPU time on a loaded machine, where ngspice would take about 2.8 hours
(about 17000 times longer, doc/records/ofdm.md). The model command bench compares its settled
output with transistor runs at every corner (the model agreement row above). Its step responses
are looser: at tt its settling times are 0.10 to 1.48 us shorter than the transistors' on the
acquisition record, and its envelope is up to 3.6 dB apart during the steps. The README's Model
section gives its equations and fits.

## Layout

Only the vga cell is drawn. It measures about 151 x 208 um and is placed twice. Its matched
groups are common-centroid or interdigitated with dummies, the resistors are arrays of equal
segments, and every group sits in its own tap ring.

![vga layout](plots/vga_layout.png)

## Known limitations

- The top level is not drawn. The routing between cells is an estimate, and the channel is judged
  with only the vga extracted.
- Noise is a .noise estimate. ngspice devices are silent in transient, so no transient shows
  noise.
- Settling under mismatch has little margin. Each 20 dB step, started from a servo settled at
  the level before it, leaves an output offset of up to about 60 mV in the worst seeds (the part
  of the vga offset that does not scale with gain comes back larger at the higher gain), which
  the servo removes over 6 to 10 us. Read peak by peak about the final DC, as the settling figure
  is, the drift still to come makes alternate half cycles read low. Over the 30 fixed seeds the
  slowest step took 9.25 us at tt and 9.12 us at ss_cold (CI), 7.75 us at ff_cold and 9.13 us at
  ff_hot (doc/records/mismatch_corners.md). At ss_hot 4 of the 30 seeds were still moving by 0.20
  to 0.27 dB over the last three cycles of the 14 us window after a step, so the testbench gives
  them no figure, and the other 26 settle within 9.33 us. At -40 C no seed takes longer than
  10 us at the slow or the fast corner, but the worst seed at ss_cold is within 0.9 us of the
  limit, so mismatch samples other than these 30 can take longer, there and at the other
  corners. The crossings of
  process, supply and temperature outside the locked corners were run without mismatch only
  (doc/records/crossed_corners.md).
- The behavioural model's step responses are looser than its settled levels (see Behavioural
  model), and on the 52-tone record at the top of the span its output peak reads 0.39 dB above the
  transistors' (a single-sample figure), while its RMS is within 0.12 dB.
- The loop filter's DC gain falls towards the top of VC when VDD is 1.08 V, because its output
  source leaves saturation: at ss_hot 54 dB at VC = 0.8 V and 27 dB at 0.95 V (model testbench),
  and 12 to 28 dB at VC = 1.0 V at the 1.08 V crossings. At ss with 1.32 V and -40 C it is 11 dB
  at VC = 0.6 V, below the span, against 62 dB at 0.7 V. The plan's budget is 50 dB over the span.
  The regulation rows are met at every corner, and regulation and settling at the two crossings
  that came nearest a block need (doc/records/crossed_corners.md).
