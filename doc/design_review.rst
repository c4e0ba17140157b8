Design review
=============

The plan was reviewed before any circuit was designed, by reading the requirements and the plan and
working concrete cases through them by hand. Nothing was simulated in the review. A second reading
of the plan later added the cases numbered R1 to R4. Each finding is listed with its failing case,
its severity, the fix and the test or run that covers it now.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A five-transistor gm cell lacks the DC gain and output range the loop filter needs
     - The integrator settles where the input error is (VC - V0)/A0. With A0 of 20 to 50 and VC moving
       0.5 V over the span, the setpoint moves 10 to 25 mV of its 50 mV, about 2 dB high at ff_hot
       and 320 mVpp. With its inputs at 0.80 V the cell cannot pull VC down to 0.35 V.
     - blocking
     - First a symmetrical current-mirror OTA with long-L output mirrors; now two input pairs on
       weak-inversion loads with a replica-cascoded, degenerated sink, at least 50 dB over most of
       the span (less near the top of VC at 1.08 V) and an output floor below the span
     - Rows regulation_low and regulation_high at every corner; the loop filter's DC gain over the
       VC range is printed by its block testbench (lf_gain)
   * - 2
     - The hold capacitor keeps the clipped peak after a 20 dB step up
     - At tt, 20 to 200 mVpp: vga 2 clips near VCM + 0.3 V, VENV follows, and a 20 mV/us bleed alone
       needs more than 12 us to come back to VREF while the loop drives VC to its floor.
     - blocking
     - A fast discharge, about 1 uA to each hold node, active only while the mean of the two nodes
       is more than about 23 mV above VREF
     - Row settling_up at every corner
   * - 3
     - An OTA-C follower is a slow lag whose error follows nUT
     - Near the setpoint the follower acts as a 40 to 70 kHz lag with a gain of 0.5, so the AGC loop
       has 32 to 38 deg of margin, and its error moves about 10 mV from -40 to 105 C.
     - blocking
     - Gain stage of at least 30 dB ahead of the one-way mirror; the follower's own stability is a row
     - Rows agc_pm, detector_pm and the regulation rows at ss_cold, ss_hot and ff_hot
   * - 4
     - Two triode shunts leave the slope d(ln G)/dVC spread over more than 4x
     - Two square-law segments cannot hold the spread under about 4.5x over the span, so the loop
       crossover runs from 70 kHz (settling past 10 us) to 300 to 650 kHz (margin under 45 deg).
     - serious
     - Four shunts of graded length per cell, conductance factors about 2x apart
     - gain_range.slope_ratio, and agc_pm measured at the fastest point that the gain sweep finds
   * - 5
     - Settling does not close at the slowest point of the loop
     - At a 70 kHz crossover with 15 mV/us release, 200 to 20 mVpp needs 2.8 us of release and
       7.4 us of loop settling, 10.2 us in all.
     - serious
     - First a boost branch conducting beyond 15 mV of error; now a fed-forward squarer boost of
       the loop filter's tails beyond a few mV, up to 3 to 6 uA
     - Rows settling_up and settling_down at every corner
   * - 6
     - Untrimmed offsets add straight to the 50 mV setpoint
     - The detector pair, the gm pair and the vga 2 CMFB pair each add their offset; at 4 um2 they
       total 4.8 mV sigma, 0.8 dB. The only mismatch row runs open loop in test mode.
     - serious
     - Those pairs at 40 um2 or more each; closed-loop settled amplitude over the 30 fixed seeds
     - Project row regulation_mismatch (the closed-loop settled output after the four steps of the
       settling testbench, 30 seeds at tt and at ss_cold, gated); row offset
   * - 7
     - The clockless test decode has no timed path, so the flow slack rows cannot be printed
     - OpenSTA finds no path from TEST, and both slack rows fail on every run.
     - serious
     - The flow's SDC times TEST to the controls against a 100 ns virtual clock with input and
       output delays and a 5% derate
     - Rows flow_slack_slow and flow_slack_fast (the flow bench reads setup and hold slack at the
       slow and fast corners from that SDC) and flow_violations
   * - 8
     - A transmission gate between the loop filter and VC has a dead band at ss_cold
     - At 1.08 V and -40 C the two thresholds with body effect sum to about 1.28 V, so the gate is
       in subthreshold for VC from 0.43 to 0.64 V, where 160 to 320 mVpp settle.
     - minor
     - No switch between the loop filter and VC; its output branches are steered to the rails in
       test mode, and S2 is minimum size
     - Row agc_pm at ss_cold; testbench test_exit reports the VC and gain step when TEST falls with
       VFORCE at 0.55 VDD
   * - 9
     - One Tian probe cannot measure the servo's differential loop
     - A probe in one output line injects half differential and half common mode, so with the CMFB
       closed it measures neither loop.
     - minor
     - Probes in both output lines, driven in antiphase
     - Row servo_pm (stability testbench, both lines probed)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The detector's phase margin measured at the bleed current hides the charging case
     - In an AC run VENV rises until the mirror carries only the bleed, about 29 nA. After a step up
       the mirror carries some 1.4 uA and its gm, with the loop gain, rises almost in proportion.
     - serious
     - The stability testbench draws DC current from each hold node in steps from 0 to 4 uA and
       reports the lowest margin
     - Row detector_pm
   * - R2
     - The regulation budget leaves one sigma for untrimmed offsets, and no gated run includes them
     - A corner at its 0.75 dB allowance plus a one-sigma setpoint offset of 0.26 dB is outside 1 dB.
     - serious
     - The three largest terms found in the channel (vga 2 CMFB, loop filter offset and detector
       error) were reduced, and the setpoint was recentred: corners within 0.15 dB and a sigma of
       0.16 dB over the 30 seeds, so three sigma stays inside 1 dB at the worst corner
     - Project row regulation_mismatch, 30 fixed seeds at tt and ss_cold, gated
   * - R3
     - The VGA offset changes with gain and the servo is too slow to remove it within the settling
       time
     - A 4% tail mismatch gives about 8 mV of change at the input when the gain moves by 10 dB,
       about 90 mV at the output, of which the servo removes little within 10 us.
     - serious
     - Tails of 640 um2 each in the vga cell, about 1.5 mV sigma of change over the regulated span;
       later PMOS loads 1 um long, the larger share of the change (D1 below)
     - Project row settling_mismatch: both 20 dB steps down, each from a settled servo, over the 30
       fixed seeds at tt and ss_cold, gated
   * - R4
     - No testbench reads ATEST, so a dead detector test output passes
     - A wrong control net on S3 changes nothing in normal mode, and the test-mode benches read only
       OUTP and OUTN.
     - serious
     - Testbench atest: test mode at two output amplitudes, ATEST against the joined hold nodes and
       against the peak
     - Project rows atest_track and atest_peak at every corner

Review of the first cut
-----------------------

The landed first cut was read as at a design review, and CI's own records were measured again at
fine resolution: the settling waveforms of the 30 fixed mismatch seeds at tt, each sample's figures,
and a few short runs of single steps and operating points at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A step up drives VC far into the gain floor, and the climb back misses 10 us under mismatch
     - After the 32 to 320 mVpp step four of the 30 seeds at tt settled in 10.2 to 10.7 us. The down
       boost and an overshoot of the sink mirror carried VC from 0.89 V to about 0.41 V, far below
       the bottom of the span (about 0.68 V). The output then sat near -4 dB with about 18 mV of
       error, just over the 15 mV boost onset, and VC climbed back at the bare OTA rate.
     - blocking
     - First an armed floor hold in the loop filter, which latched above the span (D2 below); now
       the sink's compliance ends at an output floor below the span, and a fed-forward boost of the
       tails, which has no positive feedback, pulls VC down after a step up
     - Project row settling_up_mismatch over the 30 seeds at tt and ss_cold; row settling_up at
       every corner. In the CI run of commit 1208c5a the seeds settle up in 2.63 to 4.76 us and the
       nominal tt in 3.19 us.
   * - C2
     - The settling figure was quantised to whole cycles and read early
     - A cycle's peak-to-peak leads a rising envelope, and the figure was the end of the last whole
       cycle outside the band, so an envelope entering the band at 10.4 us read 10.0.
     - serious
     - The envelope is read peak by peak on the full-wave output and the band entry is interpolated
     - Known-answer tests in tests/test_measure.py (entry at 10.4 us from above and from below must
       read 10.3 to 10.5 us)
   * - C3
     - The second level of the atest testbench ran the detector into its fast-discharge threshold
     - At 8 mVpp and 31 dB (ff_cold) the output was about 281 mVpp and VENV sat 19.7 mV over VREF,
       where the discharge clamps it, so atest_peak read 6.3 mV.
     - minor
     - Levels of 3 and 6 mVpp keep the output under about 215 mVpp at every corner; the bound
       stays 5 mV
     - Row atest_peak at every corner: 3.39 to 4.31 mV in the CI run of commit 1208c5a
   * - C4
     - Channel lengths over 10 um
     - The loop filter used L = 12 and 30 um and the peak detector 16 and 18.8 um, beyond the kit's
       generators and the models' known range.
     - minor
     - Series stacks of at most 10 um, sized as stacks
     - Regulation rows at every corner; block testbenches det_release, det_track, lf_gain and
       lf_offset
   * - C5
     - The startup testbench powered VREF and IBIAS before VDD
     - The fixture drove both at full value from t = 0 while the testbench said that they ramp
       with the supply.
     - minor
     - VDD, the bench supply behind IBIAS, IBIAS and VREF ramp together over 10 us, with TEST open
     - Row startup at every corner

Review of the signed-off channel and of the acquisition plan
------------------------------------------------------------

The signed-off channel was read again as at a design review, with a few steps simulated from other
starting states over the 30 fixed seeds at tt, ss_cold and ff_hot (D1 to D5). The plan for the
acquisition and track modes was then read with the specification, the plan and the netlists,
working cases by hand, with nothing simulated (P1 to P5). The track-mode findings have no rows
yet: the track mode is not built.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A step down from a settled servo missed 10 us under mismatch
     - 320 to 32 mVpp: 7 of 30 seeds at tt took 10.7 to 20.7 us
     - blocking
     - A hold node per output, their mean regulated; settled-start testbenches
     - Rows settling_mismatch, settling_up_mismatch
   * - D2
     - Above the span the floor hold latched the gain at the span's bottom
     - 640 mVpp for 20 us: +8.7 dB at tt and +9.0 dB at ss_cold, where the minimum gain gives
       about +2 dB.
     - serious
     - No positive feedback in the loop filter; the sink's compliance ends at an output floor
       below the point where the gain is 1 dB over its minimum
     - Project rows overload_level and overload_return at every corner
   * - D3
     - In acquisition the loop modulates the gain within an OFDM symbol
     - 26 tones at the top of the span: the per-tone gain errs by -13.7 dB RMS against a frozen
       gain.
     - serious
     - A track mode with the loop filter at about 1/64 of its transconductance
     - Not covered: the track mode is not built
   * - D4
     - The review table called finding 7 uncovered
     - The flow's slack rows were met in CI while the table still said pending.
     - minor
     - The table names the rows
     - The first table above
   * - D5
     - The drawn vga's corners and row were the project's own
     - signoff/vga.toml held its own corners and limit.
     - minor
     - signoff/vga.toml includes the locked signoff/vga.limits.toml
     - The lock check in both configurations
   * - P1
     - Two hold nodes add a quarter period of delay to the AGC loop
     - At the 270 kHz crossover of ff_cold that is 24 deg: agc_pm would fall to about 40 deg.
     - blocking
     - Gm0 set for about 175 kHz at ff_cold, its temperature spread narrowed by a PTAT-like tail
       bias, the incremental gm kept near Gm0 close to balance
     - Row agc_pm at every corner
   * - P2
     - Scaling the transconductance by its bias puts charge on VC
     - Cutting the bias by 64 moves the mirror gates by about 140 mV, 38 mV on VC.
     - blocking
     - Track-mode division by steering 63 of 64 output units into a node held at VC; the output
       branches are already built from 64 units
     - Not covered: the track mode is not built
   * - P3
     - The TRACK edge freezes a random point of the acquisition wander
     - VC wanders about 5.5 dB with 52 tones at the top of the span.
     - serious
     - The transconductance falls in steps over some 70 us
     - Not covered: the track mode is not built
   * - P4
     - A mean formed inside one input stage is not a mean
     - Two devices on one side of one pair regulate 2.3 to 8.6 mV above the mean with the post-step
       offset.
     - serious
     - Two complete pairs of equal tails, VENVP and VENVN each against VREF, outputs summed
     - Block testbench lf_offset (balance with the nodes 30 mV apart); rows settling_mismatch and
       regulation_mismatch over the seeds
   * - P5
     - Track mode has no way out of a step
     - A step up with TRACK high leaves the output clipped for some 35 us.
     - serious
     - An overload flag restores the full current
     - Not covered: the track mode is not built
