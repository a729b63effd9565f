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
     - not built yet: the core is not drawn, and the layout item stands in the pending list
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
