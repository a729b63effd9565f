Design review
=============

The plan of the rotator was reviewed before any design work by reviewers who had no part in it. They worked cases by hand from the specification and the plan, and reported only faults that they could show. A second reading of the plan added five cases (R1 to R5). The table keeps each failing case, its severity, the fix taken into the design, and the test or run that covers it. Where that run still fails or is not built yet, the last column says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Dummy pairs put 70 to 85 fF on each filter output. The filter then loses 9 to 10 dB, and the noise figure reaches 13.1 to 14.7 dB at tt.
     - fails noise_figure
     - No dummy pairs on the RF nodes. Degeneration bootstraps the base capacitance, so an off pair loads the filter almost as an on pair does.
     - states (noise figure and its contributions by block, every corner). Still fails: 16.4 dB at tt, 21.1 dB at slow_hot
   * - 2
     - Scaled to slow_hot, the plan's own noise terms give 13.25 dB at the highest-gain state.
     - fails noise_figure
     - Filter resistance near 40 ohm, gm RE near 1.3, EF current 5.5 mA a side, noise taken at the highest-gain state.
     - states at slow_hot. Still fails: 21.1 dB
   * - 3
     - With the filter as load the emitter followers show about -130 ohm a side near 20 GHz. A plain base stopper that fixes it adds 3.0 to the noise factor.
     - fails stability
     - A stability network shaped by a capacitor on the follower bases, sized on the stability bench and charged to the noise budget.
     - stability at every corner: met, 30.5 ohm or more. The stopper's noise shows in states
   * - 4
     - Behind degeneration a current trim of 2.33% steps moves the gain by 0.07 dB a step and covers only -0.64 to +0.42 dB.
     - breaks the calibration
     - A trim of 16 steps of 0.2 dB of gain (see R3).
     - vm block bench (trim steps at tt); the trim-step row of every corner is pending with the model bench
   * - 5
     - The quad carries only the code's current, so its emitter pole falls to 7 GHz at code 1, and the pairs feed 13% of full scale to the output through their collector-base capacitance. RMS errors reach 2.85 deg and 0.9 dB at tt.
     - fails rms_phase, rms_gain, function_typical, model_agreement
     - Off bits steer their current through a cascode into the quad, so the quad carries full scale in every state. Cross-coupled cap_cmim cancel the feedthrough. The model takes the measured gain of each path at each code.
     - states (RMS rows, function with states 0, 1, 15, 16, 31, 32, 47 and 63); model_agreement is pending
   * - 6
     - A bipolar squarer at fixed bias loses gain as A\ :sup:`2` R/V\ :sub:`T`\ :sup:`2`. The 8 mV step at tt falls to 3.3 to 4.8 mV at slow_hot, below 4 mV of offset.
     - fails detector
     - PTAT squarer bias, an HBT preamplifier ahead of the latch, and a detect bench that takes its level from an .ac of the whole rotator at the same corner and draw.
     - detect, 20 draws at every corner. Still fails at slow_hot, slow_cold and fast_cold
   * - 7
     - The hold samples on the edge that swaps the words. The held level moves 3.3 mV, and 10 mV with 15 ps of skew.
     - shifts the search
     - Sample falls on a falling clock edge half a cycle before the words change. The trim changes on rising edges only, strobe on falling edges only.
     - controller sequence test (tests/rtl/rot_cal_tb.sv); states (trim code found)
   * - 8
     - The off cascode of the sign shifter has no DC path, so its VBE drifts and either its VCE or the NMOS drain under it passes its limit.
     - fails vce_stress or lv_stress
     - A 25 uA keep-alive in each cascode and a ground-referenced base near 1.85 V.
     - stress with both signs and sign changes, at 2.625 V: the sign-shifter cascode is the worst npn13G2 at 1.57 V; its inverters still overshoot a rail (lv_stress pending)
   * - 9
     - Hot at 2.625 V the EF emitter sits at 1.535 V and the sink's crest reaches 1.72 V at -5 dBm.
     - fails vce_stress
     - EF emitter held near 1.25 V by a VBE-tracking base, sink emitters held 0.25 V up.
     - stress at every corner at 2.625 V: met
   * - 10
     - The EF's VCE keeps growing with the input beyond full output swing (1.64 V at -2 dBm).
     - fails vce_stress in overdrive
     - A bypassed 0.25 V drop in each EF collector, the largest rated input set at 0 dBm, and the stress bench driven there.
     - stress at 0 dBm: met
   * - 11
     - With no tone at start-up every comparison is zero against zero, the offset decides every bit, and cal_done still rises.
     - fails rms_phase and rms_gain silently
     - A settle count, a held no-signal level that the I level must exceed with a threshold offset (see R2), and on failure trim 1000 with cal_fail high.
     - controller sequence test (no tone, both signs of offset); a whole-circuit run without a tone is pending
   * - 12
     - CPU time of the whole-circuit transient (an estimate, not a fault).
     - none
     - Settle count shortened in the bench through the RTL parameter. Bench times are recorded in the README.
     - states CPU time in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The four main RF rows run on a schematic core, so layout coupling could raise the RMS phase error and no row would show it.
     - hides a failing release
     - Once rot_vm is drawn, the states bench simulates the whole rotator with the extracted core, and fails if the extraction is missing.
     - every whole-circuit bench of the .ci/run of commit 273c27d, on the drawn core's extraction with its MOS fingers merged; a run without that netlist measures nothing (power bench at tt with the file removed: "extracted of rot_vm: there is no file", row not measured)
   * - R2
     - With no tone the comparator's offset decides the signal check, so about half the parts pass it and end at trim 0000 with cal_done high.
     - fails rms_phase silently
     - During the signal check (chk high) the comparator adds a deliberate offset of about half the smallest valid I level against the live input.
     - controller sequence test with no tone and both signs of offset; rot_cmp bench with chk; whole-circuit run without a tone pending
   * - R3
     - A linear current trim gives steps from 0.12 to 0.38 dB and does not reach +1.4 dB.
     - breaks the calibration
     - The trim is weighted for equal steps of gain.
     - vm block bench at tt; a row on every step and both ends at every corner is pending with the model bench
   * - R4
     - After a failed signal check the plan does not say whether the pins control the rotator.
     - the beamformer cannot steer the element
     - On failure the detector is switched off, the pins pass with trim 1000, and cal_fail is raised.
     - controller sequence test
   * - R5
     - A user who holds cal_req high until cal_done restarts the calibration on every clock.
     - calibration never ends
     - cal_req is synchronised and acts on its rising edge only. It must stay high for at least two clock cycles.
     - controller sequence test with a request held high

Third review
------------

The first cut was measured at every corner and its findings (F1 to F6) taken into a revised plan, whose budgets were read by hand against the netlists (findings 13 to 15). The revised plan, with a resonated filter load, a higher-impedance filter and comparator offset cancellation, was then read by one reviewer who had only the specification and the plan (T1 to T6). The reviewer computed the follower input impedance, the pair compression and the filter from the kit's model cards with small simulations of its own, and scaled the first cut's measured noise shares for the noise estimates.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The follower and its coupling lose 5.5 dB from the pins to the filter input at tt (6.9 dB at slow_hot), and the filter 5.7 dB, so 11.1 dB are lost between the pins and the cell bases (12.9 dB at slow_hot).
     - fails noise_figure, gain_avg
     - 100 ohm filter with its outputs resonated by 140 pH coils to vbl.
     - chain block bench: pins to cell bases -5.7 dB at tt and -7.3 dB at slow_hot (extracted core). states
   * - F2
     - The output tank peaks 1.25 GHz low at tt and 2.5 GHz low at slow_hot.
     - fails gain_avg at slow_hot
     - 40 pH coils and a larger tank capacitor, set for a peak at 40 GHz at tt.
     - chain block bench: 40.0 GHz at tt, 38.5 at slow_hot, 41.5 at fast_cold (extracted core)
   * - F3
     - The quads and the bleed cascodes work as common-base stages whose emitters are held at 40 GHz by capacitance, and carry half the output noise at slow_hot.
     - fails noise_figure
     - Emitter resistors on the bleed cascodes with a buffered base bias. The quad emitters keep about 70 fF.
     - chain block bench: bleed share of the output noise 16.5% to 3.1% at tt; quad and bleed noise 2.3 dB lower at the cell bases at tt, short of the 3 dB aimed at; states .noise. noise_figure still fails at slow_hot (pending)
   * - F4
     - The search ended at 0111 at tt, where the constellation is worse than at 1000.
     - shifts the trim
     - The controller's bit test length is a parameter, eight cycles in silicon (15 ns from a trim step to its strobe against a 6 ns time constant). The whole-circuit bench now runs the 8 cycles too: with 2 cycles the Q DAC was still settling at each strobe and the search ended at 0011.
     - trim_search row: 1 code at tt, slow_cold and fast_cold, 2 at slow_hot (.ci/run of commit 545ff48; pending)
   * - F5
     - With the tone 6 dB below -20 dBm the calibration stops with cal_fail at tt.
     - calibration window too narrow
     - Offset stored at the preamplifier's output and a collector equaliser (0.48 mV sigma at tt).
     - tone window at tt: -29 to -17 dBm on the detect bench's nominal draw. Other corners pending (tone-window)
   * - F6
     - One draw of the detect bench at tt stopped on a time step.
     - a stopped draw is a miss
     - The decision transient runs trapezoidal at 5 ps over a 27 ns timeline.
     - detector row: 80 draws over the four corners, none stopped, all right (.ci/run of commit 545ff48)
   * - 13
     - Loss alone cannot bring the noise figure to 13 dB: 117 of the noise factor's 129 at slow_hot comes from the cell bases onward.
     - fails noise_figure
     - Noise budgeted block by block at slow_hot in the chain block bench. Degeneration at 0.72 of its first value, checked against compression (-13.0 dBm at tt on the p1db bench of the sign-off run).
     - chain block bench (noise shares at slow_hot); states .noise at every corner. Still 13.7 dB at slow_hot (schematic), pending
   * - 14
     - The squarer's step for 0.2 dB peaks near 10 mV at tt while the HBT preamplifier pair carries 3 to 4 mV of offset sigma.
     - fails detector
     - Offset stored at the preamplifier's output in the zero hold, with a collector equaliser in the short holds (an earlier MOS preamplifier reached 1.77 mV and was not kept).
     - comparator offset block bench: 0.48 mV sigma at tt, seeds 1 to 20; detector row 20 of 20 at every corner (.ci/run of commit 545ff48)
   * - 15
     - A 12 dB tone range conflicts with the fixed signal-check threshold and the squarer's curve.
     - calibration window too narrow
     - No coarse level step was built.
     - tone window at tt, -29 to -17 dBm (detect bench, nominal draw); other corners pending (tone-window)
   * - T1
     - With the revised targets (-9 dB pins to bases at slow_hot, quads and bleed 3 dB quieter) the first cut's noise shares scale to about 16 dB at slow_hot; 13 dB needs about -4.3 dB pins to bases at slow_hot, and the Q 12 base coils add 0.16 to 0.59 source units.
     - fails noise_figure
     - Pins to bases -7.3 dB at slow_hot (extracted core); the remaining options (follower and DAC current, degeneration, bleed resistors, filter and coil values) were each measured and none closes the gap.
     - chain block bench at slow_hot; states .noise at every corner. noise_figure pending
   * - T2
     - A higher-impedance filter makes the follower's input more negative: about -208 ohm differential at 40 GHz at fast_cold against -133 ohm before, so the stability network must grow, not shrink, and its noise is not budgeted.
     - fails stability, threatens noise_figure
     - Plain stoppers, 25 ohm at first and 36 ohm after the as-built review (U3).
     - stability at every corner; chain block bench at the crossings (differential and common mode)
   * - T3
     - With 2 to 2.5 dB of pins-to-bases loss the bit-4 pair compresses first, near -12.8 to -14.1 dBm at tt.
     - misses the -13 dBm target, threatens compression
     - Compression checked after each change of degeneration.
     - p1db at tt: -13.0 dBm in the sign-off run, with the degeneration at 0.72 of its first value
   * - T4
     - A trim that switches degeneration moves the Q path's base capacitance by about 6.5 fF, which behind a resonated load is about 4.9 deg of path phase across the trim range.
     - threatens rms_phase
     - The trim stays a current trim.
     - trim rows (every step and both ends, every corner); states
   * - T5
     - Auto-zero has no control and no place in the sequence, and a hold-switch pedestal of 1 to 3 mV is left if it releases with the sample switch.
     - fails detector
     - The store closes on a ramp of sample after 3.5 to 5.4 ns of tracking, so only the zero hold stores, and opens 0.15 to 0.28 ns after the plates, so it cancels their pedestal.
     - comparator offset bench (0.48 mV sigma at tt); detector row, 20 of 20 at every corner (.ci/run of commit 545ff48)
   * - T6
     - 0.2 dB is 4.7% of the detector level, and the level spreads over about 21 dB across corners and a 12 dB tone window, more than one squarer setting covers.
     - fails detector at fast_cold, narrows the window
     - No coarse level step was built.
     - detector row at every corner (20 of 20); tone window at tt only (pending, tone-window)

Review of the as-built chain
----------------------------

The as-built changes of the chain (bleed emitter resistors with a lifted base, resonated 100 ohm filter, 25 ohm stoppers, 40 pH tank) were read by one reviewer with only the specification and the plan, who ran small simulations of single npn13G2 devices and followers on the kit's model cards.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The chain's own table gives 13.9 dB at slow_hot, and the bit-4 bleed resistor isolates little against the DAC's drain capacitance.
     - fails noise_figure
     - Measured options in the chain block bench; none closes the gap (see T1).
     - states .noise; noise_figure pending
   * - U2
     - The bleed base node had about 8 kohm of source impedance. The bleed base currents (up to 34 uA at slow_hot with the trim at its top) pulled it below vcas, so the bleed drains sat up to 0.41 V below the tail drains and the quad lost full-scale current.
     - threatens rms_phase and rms_gain at slow_hot
     - A shunt regulator in rot_vm that copies the IR part of vcas and holds vbb 0.21 to 0.24 V above it with about 300 ohm of output impedance. It takes no current from vcas.
     - vm block bench operating point: vbb moves 5 mV from trim 0000 to 1111 at slow_hot, bleed drains within 0.1 V of the tail drains
   * - U3
     - 25 ohm stoppers left 3.25 ohm of Re(Zin) at tt, less than the resistor and transistor spread; a fast-transistor crossing lands near zero or below.
     - fails stability at a crossing
     - 36 ohm stoppers.
     - chain block bench at the four corners and five crossings: at least 12.0 ohm differential and 1.67 ohm common mode (extracted core); stability row
   * - U4
     - The bleed bias feed pushed about 53 uA into vcas at fast_cold.
     - threatens DAC headroom
     - The regulator of U2 feeds nothing into vcas, and the vcas divider was resized.
     - vm block bench operating point

Review of the calibration as built
----------------------------------

The calibration as built (offset stored at the preamplifier's output, the store's timing on a ramp of sample, the unchanged detector, the silicon bit test of 8 cycles in the whole-circuit bench) was read by one reviewer who had only the specification and the revised plan. The reviewer ran no simulation and derived every estimate by hand from the figures in those two documents, so some findings rest on parts of the plan that had changed since (R10, R12).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The noise figure at slow_hot is over 13 dB before extraction, and tt misses the plan's own 11 dB target.
     - fails noise_figure
     - Three attempts recorded (design notes, "Noise figure at slow_hot"); none closes the gap.
     - states .noise at every corner, at the code found: 11.70 dB tt, 14.68 slow_hot, 11.43 slow_cold, 9.26 fast_cold (.ci/run of commit 545ff48). noise_figure pending at slow_hot
   * - R2
     - With the balance at 1000 and a tie at the first test, the search ends at 0111 whatever the trim's settling, so the result at tt does not show that the Q path settles within a bit test. The search stays within one code only if less than 0.16 of a 4-code step is left at the strobe (a time constant of 7 ns or less).
     - threatens trim_search, rms_phase
     - Not changed. The trim's time constant was about 6 ns when the last mirror diode was resized (design notes, "Trim settling"), which leaves about 0.11 of a step after 13 ns.
     - trim_search row at every corner (1 code at tt, slow_cold and fast_cold, 2 at slow_hot, .ci/run of commit 545ff48; the slow_hot miss is a wrong last decision, not settling (design notes, "Search two codes off at slow_hot")); a calibration at slow_hot with the balance moved to 1010 ended one code off, with about 4% of a 1.17 dB trim step left at its strobe (design notes, "Search with the balance off 1000"). Settling shown at slow_hot only
   * - R3
     - The store's ramp may open late after the zero hold or conduct in the short holds, and it depends on the clock.
     - threatens detector
     - The controller's clock is 500 MHz, so the short holds last 2 ns and the zero hold lasts through the settle count. The ramp closes the store after 3.5 to 5.4 ns of tracking and opens it 0.15 to 0.28 ns after the plates.
     - detector row, 20 draws at every corner on the controller's sequence (20 of 20 right at each corner, least margins 5.60, 0.92, 1.43 and 1.92 mV at tt, slow_hot, slow_cold and fast_cold, .ci/run of commit 545ff48); states calibration at every corner
   * - R4
     - The check's overdrive switches the preamplifier pair fully, which can stress the store devices and leave the stored offset moved.
     - threatens lv_stress, detector
     - A collector equaliser in the short holds recovers the collectors after the check (design notes, "Down decision after the check at slow_hot").
     - detector row (first down decision after the check, every corner). Not covered: the stress bench holds chk low, so no stress figure is taken during the check; open
   * - R5
     - The offset bench runs at tt only, with shorted plates, and leaves out common-mode shift, droop and noise.
     - threatens detector
     - None beyond the runs listed.
     - comparator offset bench at tt (0.48 mV sigma, seeds 1 to 20) and at the five crossings (three seeds each); detector row with the real sequence and the tone at every corner. Not covered: the comparator's noise (no .noise of the preamplifier and store was run); open
   * - R6
     - One bench tone serves every corner, and the usable tone window is unstated.
     - narrows the window
     - No coarse level step was built.
     - tone window at tt on the detect bench's nominal draw: right from -29 to -17 dBm. Other corners not measured (pending, tone-window)
   * - R7
     - The signal check's threshold is unstated; a low threshold lets a weak tone through to random decisions.
     - threatens rms_phase, rms_gain
     - The check's kick sets the threshold at the plates.
     - no_tone_check at tt (cal_fail without a tone); tone window at tt (the check fails at -32 dBm, 44 mV of output, and passes at -29 dBm with every decision right). Other corners not run; open
   * - R8
     - The I-only level is held after 2 ns of tracking while the Q-only level is judged live, which biases every decision one way unless the hold tracks with 0.53 ns or less.
     - threatens detector
     - The I-only level is held twice, each time after one cycle of tracking. With one hold right after the check the plates held 2.9 mV toward "Q stronger" at slow_cold, because the sample switches' own kick on the detector output had not settled in 2 ns, and the search ended 2 codes off there; the second hold starts with the plates near vbc and kicks little (design notes, "Search 2 codes off at slow_cold").
     - detector row on the two-hold timeline, 20 draws at every corner (20 of 20 right at each corner, least margins 4.51, 1.30, 2.48 and 4.41 mV at tt, slow_hot, slow_cold and fast_cold); states calibration at every corner (codes found 1000, 0111, 1000 and 1000 against balance codes 1000, 1000, 1001 and 1000); both from the .ci/run of commit 03fe44b, extracted core
   * - R9
     - The chain's figures were taken at trim 1000, not at the code found.
     - threatens gain_avg, rms_phase
     - The states bench takes gain, RMS errors and noise at the code found.
     - states at every corner (gain 6.49, 0.30, 3.06 and 8.18 dB, RMS 0.82 to 1.52 deg and 0.11 to 0.19 dB at the codes found, .ci/run of commit 545ff48); trim rows (every step and both ends)
   * - R10
     - The bleed base node fed with 22 uA cannot carry the bleed base currents.
     - threatens rms_gain
     - Already changed before this review: a shunt regulator holds vbb (as-built review, U2).
     - vm block bench: vbb moves 5 mV from trim 0000 to 1111 at slow_hot
   * - R11
     - Compression was not rerun after the gain ahead of the cells rose by 7.3 dB.
     - threatens compression
     - None needed.
     - p1db at tt: -13.0 dBm in the .ci/run of commit 545ff48
   * - R12
     - The 25 ohm stoppers leave no margin on Re(Zin).
     - threatens stability
     - Already 36 ohm (as-built review, U3).
     - stability row at every corner (16.8 to 23.4 ohm, .ci/run of commit 545ff48); chain block bench at the five crossings

Review of the drawn core
------------------------

The landed tree with the core drawn and extracted under every bench was read on a clean clone, with its .ci/run and runs of the reviewer's own (another fixed seed of the detect bench, a calibration at -26 dBm, stage gains at every corner). The findings W1 to W4 follow, with the runs that cover them now. Detector and stress figures are from the .ci/run of commit cdd0396 (extracted core, schematic detector and comparator).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The tone window does not follow the chain's gain. The -20 dBm tone sits at the top of the window at slow_cold and fast_cold and 3 dB above its bottom at slow_hot; the corners share only -23 to -20 dBm. 16 of 20 draws right at slow_cold in CI, 17 and 19 of 20 at slow_cold and fast_cold with another seed.
     - fails detector
     - A second squarer quad on half taps and a range step before the search, which picks the quad from the I-only level against its own held zero (plan revision, "Range step in the calibration").
     - detector_window row, nominal draw at -23 and -17 dBm at every corner: all right, least level margins 1.25 mV (slow_hot, -23 dBm) and 1.69 mV (fast_cold, -17 dBm). detector row, 20 draws at -20 dBm: 80 of 80 right, least margins 4.41, 0.70, 1.45 and 4.03 mV at tt, slow_hot, slow_cold and fast_cold. `make tone-window` for each corner's whole window (README, on commit 4981dd2)
   * - W2
     - The largest sg13_lv terminal voltage is 1.295 V at fast_cold (rot_det xmi2), 5 mV under the limit; the largest VCE is 1.555 V.
     - margin on lv_stress
     - RC filters of 16 um rppd on det_en and rng in the detector and comparator, loads of about 14 fF on the lightly loaded inverter outputs, a larger load on the kick delay's last stage, and wider range drivers.
     - stress rows at every corner at 2.625 V, with the detector on in both ranges: VCE at most 1.555 V, sg13_lv at most 1.283 V (fast_cold, the comparator's first sample delay node sd1, 17 mV under the limit; README results)
   * - W3
     - No planted layout fault.
     - a layout check without a fault that it must catch
     - The I DAC's trim rails swapped in the assembly (trim code 0111 drawn where the schematic ties 1000), a slip that happened while the core was drawn, as a patch applied to a copy.
     - [[fault]] i_trim_rails_swapped in the drawn core's configuration, caught by lvs:rot_vm
   * - W4
     - `make sim` in a fresh clone stops at once because the drawn core and its extraction are not built.
     - the first command of the README fails
     - `make sim` depends on `make extracted`.
     - `make sim` in a fresh clone with an empty HOME: layout, extraction and the states bench at tt ran (README)

Review of the range step
------------------------

The range step was read before it was built by one reviewer who had only the specification and the plan with its revision. The reviewer ran no simulation and computed each case by hand from the step law of the squarer, the kit's npn13G2 mismatch and the figures in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The range decision compares the half-tap quad's level with the zero held on the full-tap quad, so the two quads' offsets (about 0.07 of full scale, 46 to 65 mV) land on the range threshold. 7 to 14% of draws would take the wrong range at slow_hot and slow_cold.
     - breaks the calibration
     - The zero is held on each quad before its level is judged: settle and the first zero hold run with rng high, and a second zero hold follows the range step on the quad that it chose.
     - controller sequence test (each strobe's held level taken with the same rng); detect bench, which runs the whole sequence on every draw with the range register's decision
   * - S2
     - Both thresholds are fixed voltages while the squarer's level scales with temperature, so the switch-over moves with the corner, and at slow_cold it lies above the top of the full-tap quad's range.
     - margin, fails with S1 at cold
     - The range threshold was placed from the decision deck with the range held at either value at every corner: the full-tap quad keeps its margin to about -20 dBm at the cold corners, the half-tap quad is better above. With T2 near 70 mV, slow_cold and fast_cold take the half-tap quad at -20 dBm in every draw, slow_hot the full-tap quad. A PTAT-driven kick was not needed.
     - detector row (range 1 in all 20 draws at tt, slow_cold and fast_cold, range 0 at slow_hot); detector_window row
   * - S3
     - After rng changes the detector has at most 3 ns to settle before a hold opens.
     - breaks the calibration unless shown
     - The tail and its PTAT bias no longer switch: one tail is steered between the quads by an NMOS pair. Switching the tails' bias or emitters had starved the quads for several nanoseconds (design notes). The second zero hold follows the range change.
     - detect bench (range change at 9 ns, then zero hold, check, hold and decisions on every draw); states bench at every corner
   * - S4
     - Lowering the check's threshold by 30% puts its edge where the step for 0.2 dB is under three offset sigma.
     - margin
     - T1 went from 34 to about 28 mV (16%). At slow_hot and -23 dBm the check passes by 7.1 mV and the level decisions keep 1.25 mV, against a comparator offset of 0.60 mV sigma (offset bench, tt, before the sampling bias capacitor was halved).
     - detector_window row at slow_hot
   * - S5
     - The stress bench does not cover either range with the detector on.
     - note
     - The stress bench steps through both ranges with the detector on.
     - stress rows at every corner

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With the detector off, rot_det's unbiased base chain floated to 1.63 V on its switch at slow_hot and 2.625 V.
     - fails lv_stress
     - The base bias stays on, without a switch.
     - stress bench's idle operating point, every corner
   * - L2
     - Mismatched preamplifier base currents move the held level over the 64 ns search; 3 of 20 draws wrong at slow_hot.
     - fails detector
     - None kept yet (design notes, "Held level drifting with mismatch").
     - detect bench at the bit-test times, both orders. Still fails at slow_hot

Crossed corners
---------------

Every block bench ran once, outside CI, at the five crossings of the supply, temperature and process ranges that the locked corners leave out (design notes, "Crossed corners"), and nothing stopped working there. After the range step, the detect bench's nominal draw ran at the three crossings that `signoff sim` reaches with --at (fast_hot_low, fast_cold_low, slow_cold_high) with the tone at -23, -20 and -17 dBm. One case failed: at fast_cold_low and -17 dBm the down decision reads wrong (-15.2 mV), because the half-tap quad's follower runs out of headroom at the low supply. It stands on the pending list with its fix (a third range or more follower headroom), not built. The passive crossings were not run with the detect bench.
