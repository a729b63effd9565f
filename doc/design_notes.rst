Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix taken. Figures are schematic simulations at the typical corner unless a corner is named.

Input buffer and filter
-----------------------

- **vbn loaded by the sinks.** Sinks tied straight to vbn drew about 16 uA of base current from the 100 uA reference, so the EF current fell to about 4 mA. A local unity-gain buffer (pair and follower) now drives the sink bases.
- **EF loss.** Pins to filter input lost 6.9 dB with Nx=4 followers, 0.5 pF coupling and a 40/40 ohm filter, because the filter input (10 to 13 ohm a side) is low against the follower's output impedance. Nx=8, 1 pF coupling and a 50 ohm second stage bring it to 5.4 dB. This is only partly fixed and is the main reason for the noise figure below.
- **Negative input resistance.** Without a stability network Re(Zin) reached -30 ohm differential near 25 GHz. A plain 50 ohm base stopper fixed it at every corner for about 1 in noise factor. A stopper with a capacitor across it lost 0.8 to 2 dB of gain in a divider with the follower input, and a base snubber gave a worse noise figure, so the plain stopper stayed.
- **Common-mode input resistance** was only +0.007 ohm at slow_hot with a 40 ohm stopper. 50 ohm gives at least +3.2 ohm.
- **Quadrature at the corners.** Poles at 36 and 44 GHz gave 1.19 deg at fast_cold. A wider stagger (34 and 46 GHz) keeps every corner under 0.83 deg from 37 to 43 GHz.
- **vbn buffer stress.** The buffer pair had its collector on vdd and saw 2.36 V VCE at 2.625 V. A diode and 11 kohm now sit in that collector, 8 kohm in series with the other collector and 3 kohm in the follower's collector. A droop of vbn under 0 dBm drive still let this pair swing to 1.67 V at slow_hot. A base resistor on the sign shifter's sink, which can saturate there and then draws base current from vbn, brought it to 1.57 V in the stress run.

- **Pins-to-bases loss of 12.9 dB** in the first cut. The 40 and 50 ohm filter presented 10 to 13 ohm to the followers. A 100 ohm filter whose outputs are resonated by 140 pH coils to vbl gives -5.6 dB at tt and -6.9 dB at slow_hot (chain block bench, schematic).
- **Re(Zin) of -8.4 ohm with 15 ohm base stoppers** once the filter load was lighter. 25 ohm kept it positive at the locked corners (3.25 ohm at tt, stability bench), but the common mode went to -0.18 ohm at fast transistors with worst-case passives and the differential to +0.05 ohm fast and hot at the low supply. 36 ohm gives at least 12.0 ohm differential and 1.67 ohm common mode at the four corners and five crossings (chain block bench, extracted core) for about 0.1 dB of noise figure.
- **Smaller neutralising capacitors detuned the base resonance** and raised the noise figure. They stay at the kit's 1.86 fF of base-collector capacitance an emitter.

Modulator core
--------------

- **Bleed cascode noise in the quad.** The DAC's drains held the bleed cascodes' emitters at AC ground, so their base and shot noise reached the quad emitters. Emitter resistors that drop about 160 mV, with the bleed bases lifted 0.2 V on a local node, cut the bleed share of the output noise from 16.5% to 3.1% at tt (chain block bench).
- **Quad VCE 1.69 V at fast_cold with 0 dBm input**, once the higher gain ahead of the cells switched the pairs fully. 40 pH output coils (Q 12) with a larger tank capacitor lower the load and give 1.557 V (stress bench at fast_cold).
- **Bleed base sagged under its base currents.** The first bleed bias fed vbb from vdd through 8 kohm into vcas, and the bleed base currents (up to 34 uA at slow_hot with the trim at its top) pulled vbb below vcas, so the bit-4 bleed drain fell to 0.11 V and its bleed carried 2.17 mA against a 3.05 mA tail. A shunt regulator in rot_vm now holds vbb 0.21 to 0.24 V above vcas with about 300 ohm of output impedance and takes no current from vcas (vm block bench).
- **A fixed shift lost tracking over corners** (vbb 105 mV above vcas at fast_cold, 261 mV at slow_hot), because vcas carries an IR term that follows vdd. A device with its base on vcas copies that term into the regulator.
- **Trim ends short at fast_cold** (-1.32 and +1.09 dB, schematic), because gm RE rises cold and the gain then follows a current step less. Degeneration at 0.72 of its first value gives -1.54 and +1.36 dB at fast_cold (trim bench), with the largest step 0.294 dB at slow_hot, close to the 0.3 dB row.
- **Quad VCE 1.72 V at fast_cold with 15% more DAC current**, which lowered the noise figure 0.35 dB at slow_hot. The DAC current was set back.
- **DAC unit current spreads -27% to +12% over corners**, because the first NMOS mirror of the reference runs in weak inversion with 8 um input and 2 um output fingers. Not fixed.
- **Quad size.** Nx of 2, 3 or 6 in place of 4 raised the quad noise share or detuned the tank by 2.3 dB of gain.

- **Uneven trim steps** (0.12 to 0.46 dB). The first sizing used the ideal gain law, and narrow trim segments suffered width effects. Segments are now whole fingers, with weights fitted to the simulated gain-versus-current curve, so steps are 0.207 to 0.217 dB at tt (vm block bench, rerun on the final DAC).
- **Sign-shifter drain spike** to 1.30 V after a sign change, from the 20 ps gate edge through Cgd. Weak gate drivers and 55 fF on each drain hold it to 1.09 V. The switch drains then kick the weak gate nodes outside the rails (1.31 V across an inverter at 2.625 V). 30 fF on each gate node held them inside, but at slow_hot a sign change then took more than 2 ns and the whole-circuit run lost the sign of every stepped state after one. The capacitors were removed, and the overshoot stays open in the pending list.
- **Sign-shifter driver nodes past a rail** (1.385 V across the second inverter at fast_cold, stress bench). When the sign rises, the switch that turns off releases the common source node before the other switch turns on, and the node's drop pulls the low gate 0.125 V below vss through the gate-source capacitance. The controller's 20 ps edge also kicks the first inverter's output 30 mV above vddd. An RC (rppd and 13 fF) at the sign input, 18 fF on each gate node and drivers two to six times wider hold the gates between -0.024 V and +1.279 V at fast_cold (sign block bench), with a sign change in 0.73 ns at fast_cold and 1.23 ns at slow_hot.
- **DAC switch drivers past a rail** (1.340 V gate to bulk on the I DAC's bit-0 tail switch at fast_cold, stress bench, schematic). It has the sign shifter's two causes. The controller's 20 ps edge kicks the first inverter's output up to 70 mV past a rail through its Miller capacitance, and that fast edge kicks the second inverter's output 80 mV above vddd the same way. When a bit turns on, the bleed switch also lets go one inverter delay before the tail switch takes over, so the unit source node falls to 0.03 to 0.09 V and pulls the low gate below vss. Wider drivers for bits 0 to 2 made it worse (1.370 V), and half-width drivers for bits 0 and 1 moved it to 1.323 V on xi1c. Each bit now has an RC at its input (rppd 0.5 by 4 um and 13 fF), 18 fF on both driver nodes, and a second inverter twice as wide as the first, which holds the gates better against the source node than the first cut's. The DAC block bench (the cell's cascodes as its load, words 31, 0, 31, 22, 9 and 0 held 1.5 ns each, schematic) gives these figures.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Driver nodes past vddd / vss, before
       - After
       - Bit 4 / bit 0 to 90% after 0 to 31, before
       - After
     * - fast_cold
       - 76 / 70 mV
       - 24 / 19 mV
       - 242 / 288 ps
       - 311 / 353 ps
     * - tt
       - 78 / 77 mV
       - 24 / 23 mV
       - 325 / 387 ps
       - 404 / 461 ps
     * - slow_hot
       - 81 / 83 mV
       - 23 / 28 mV
       - 455 / 535 ps
       - 546 / 622 ps

  The stress bench (whole rotator, schematic) now reads 1.296 V at fast_cold, on the detector's xmi2, with the DAC's worst at 1.285 V (xdaci.xst0, gate to bulk). At slow_cold it reads 1.201 V in rot_cmp (DAC 1.195 V, xdaci.xi4c), and at tt 1.236 V on the detector's xmi2 (DAC 1.231 V, xdaci.xi4c). A residue of 2 to 5% of the step, common to every bit and the same with the old drivers, decays slowly after a large word change (3.6% of bit 4 still 1.45 ns after the edge at slow_hot). It likely comes through the master mirror, which was not confirmed, and it was not addressed here. The drawn DAC has the filters and gate capacitors in a row under the NMOS drivers, 31 um taller than before, and the bit inputs keep their Metal4 spines for the assembly. The extracted core gain is unchanged at 11.41 dB at tt, 8.92 dB at slow_hot and 11.37 dB at fast_cold (sign-off run of the drawn core, DRC and LVS clean).
- **Sign-shifter sink saturated** (VCE 0.06 to 0.17 V) behind a narrow switch. The switch is now 10 um wide.
- **DAC unit current 22% high** from the master mirror ratio. The master width was set for 159 uA.
- **DAC headroom at slow_hot** (drain 0.19 V). vcas was raised to one VBE plus 0.39 V. The unit current is still 12% low at slow_hot.
- **Tank peaked at 39.2 GHz.** The tuning capacitor was trimmed.
- **Zero-current devices.** Pairs and cascodes of bits steered away carried no current, and the HBT self-heating model then stalls the operating point. Every DAC output now sinks about 2.5 uA all the time.
- **Trim settling.** The trim moves the master mirror of the DAC, whose gate carries several picofarads, so a trim step settled with a time constant near 20 ns against the 3 ns between a trim change and its strobe. The whole-circuit calibration then kept bits that it should have cleared and ended at 1100 where 1001 was right. Four times the current in the last mirror diode brings the time constant to about 6 ns. The search still landed high with the whole-circuit bench's shortened bit test of 2 cycles, and with the new comparator it landed at 0011 at tt and slow_hot, because the Q level was still moving 3 ns after each trim step (the output fell from 6.50 to 5.30 dB over the 11 ns after the step from 1000 to 0100 at tt, states transient). The bench now runs the silicon bit test of 8 cycles, 15 ns from a trim step to its strobe, which makes the transient 108.5 ns long. At tt the search then ends at 0111, one code from the balance code 1000, with 0.82 deg and 0.12 dB RMS (states bench, schematic, signoff sim at tt).

Detector, comparator and bias
-----------------------------

- **PMOS mirror diode too low.** With 10/1 um PMOS the diode sat at 0.36 V and saturated the npn copy. 40/0.5 um raises it to 0.6 to 0.69 V.
- **A PMOS source cannot feed a VBE plus IR bias near vddd**, so the PTAT bias is a voltage (vptat) on an npn diode that rot_det copies.
- **Slow detector turn-on** (about 10 ns) from the tail's Miller current through a narrow enable gate. A wide transmission gate helped. It still needs about 12 ns, which the controller's settle count covers.
- **Comparator stuck at 1 after every hold** because the kick gate computed "sample or chk". It is now "chk and not delayed sample".
- **Hold nodes unequal at the hold** from a 19 kohm sampling bias. The two plates are shorted while sampling.
- **vdd current with the detector off** through junctions of the sampling bias. vbc is now fed from vddd.
- **Detector step too small** with 13.5 fF taps. 40 fF taps and a larger load doubled it. The step is still 12 mV per 0.2 dB at tt against a 20 mV target.
- **Random decisions at slow_hot** with PMOS-only sampling switches. Full CMOS gates fixed it.
- **Hold nodes floating at DC.** With sample low at the operating point, the hold plates had no DC path, and mismatch draws lost the operating point. The plates are clamped to vss while the block is off, and the controller's hold tracks in reset.
- **Detector rail diode across vdd.** The diode that makes the detector's local rail sat directly on vdd, and in mismatch draws the operating-point search ran its current away until the self-heating model returned NaN. A small resistor in series limits it.
- **Detector tail VCE 1.75 to 1.9 V when off**, from a floating emitter node. A keep-alive resistor holds it near 1 V.
- **Detector follower VCE 1.76 V in overdrive.** At 0 dBm the squarer pulls one load down by twice its normal drop. The followers now hang from a second rail one VBE lower.
- **Comparator offset.** The kit draws the HBT area mismatch once an instance, 10% sigma whatever the size, so the preamplifier pair carries about 3.6 mV of offset. Sixteen separate devices a side cut it, but their Miller capacitance let the latch kick the held nodes, and every down decision failed. Four devices a side with a 240 fF hold settled too slowly through the hold switches. Both were reverted. One draw in twenty at tt still decides wrongly on the detect bench, and the row stays in the pending list.
- **Offset storage behind coupling capacitors** (second attempt at the comparator offset, not kept). The latch inputs behind the storage capacitors float, so the strobe kicked them 0.15 to 0.26 V down and the cross-coupled pair decided instead of the input: 3 of 6 decisions wrong at tt without mismatch. A second gain stage between the capacitors and the latch sat at 0.2 to 0.3 V and stopped the latch.
- **MOS preamplifier for the offset** (third attempt, not kept). A PMOS first stage of 80 by 0.5 um a side, four resistively loaded stages of about 43 in all, hold plates sampled to vss and a PMOS StrongARM latch reached 1.77 mV of offset sigma at the detector outputs (0.98 mV at the pair's gates; comparator offset bench, tt, seeds 1 to 20). One nominal draw decided right at tt, slow_hot and fast_cold and wrong at slow_cold (-1.64 mV), where the hold one cycle after the check kept 4 mV of residue. Its detect draw took 1.9 CPU-minutes against 1 for the present comparator, which CI cannot afford over 80 draws, and its whole-circuit calibration was never run, so the present comparator stays. Failures met on the way: `set rndseed` in .spiceinit does not seed the kit's agauss draws (`.option seed=N` in the deck does); the kit's 2 nm length mismatch is absolute, so matched pairs need L of 0.5 um or more; a one-piece shorting switch injected 0.2 mV of differential charge; an offset store that recovered from the check's saturation with an RC of 2 ns missed the hold window; 1.4 pF plates returned more charge after the check than a 43 uA follower sinks in a cycle.
- **Shorter detect draw.** The detect timeline is now 27 ns: the zero hold ends at 4 ns, because the operating point already has the detector on and tracking, and the check, the hold of the I-only level, one up and one down decision follow on the controller's clock. With the comparator of the time this timeline had read the down decision wrong at tt (margin -3.5 mV). With the offset store and the collector equaliser the nominal draws decide right at tt (7.37 mV), slow_hot, slow_cold (4.33 mV) and fast_cold (2.94 mV). Trapezoidal steps of 5 ps in place of 3 ps moved the level decisions' margins at tt by at most 0.13 mV and cut the transient from 41 to 24 CPU-seconds (nominal draw, before the equaliser). A whole draw now takes 0.56 CPU-minutes at tt (nominal draw) and 0.60 at slow_hot (mean of 20 draws), of which the two .ac of the whole rotator take about 10 s, against a 0.5 CPU-minute target.
- **Comparator offset bench.** Without an offset store the HBT preamplifier gave +4.59, +5.34, -1.41 and +1.03 mV in the first four seeds at tt (comparator offset bench), in line with the 3.6 mV sigma expected from the kit's 10% area mismatch. With the store and the collector equaliser the offset is 0.48 mV sigma over seeds 1 to 20 at tt (worst 0.84 mV).
- **vbn kicked by sign changes.** Sign shifters and other copies hang on vbn with no decoupling, and a sign change dipped vbn far enough to starve the vbn buffer. vbn now carries 2 pF.
- **Detect bench drove twice the measured level.** Each half of the decision deck's source carried the whole EMF found from a differential .ac of 1 V, so the detector saw twice the level (341 mV differential at tt for a level of 171 mV). Its output then sat at 766 mV, the followers were nearly cut off, 0.2 dB moved the output by less than the hold residue, and the plates recovered from the check with a time constant near 1 ns. Each half now carries half the EMF. At the true level the present detector moves its output by about 14 mV per 0.2 dB at tt (163 to 179 mV), 4.7 mV at slow_hot (71 to 79 mV), 9 to 10 mV at slow_cold and 5 to 7.5 mV at fast_cold (216 to 244 mV), from a detector-only transient of the schematic without mismatch, so the taps were left as they were.
- **Offset stored at the preamplifier's output** (fourth attempt at the comparator offset, kept). A PMOS on each collector is diode-connected while the plates are shorted in the zero hold and keeps its current afterwards, which cancels the pair's offset. Without mismatch the offset bench first read -1.03 mV, from the latch below. With 27 kohm loads, 8 um PMOS and the first tail the store's loop gain was only about 3 (the PMOS sat in moderate inversion and carried a quarter of the current), and seeds 1 to 3 read -1.78, -3.09 and +1.03 mV. 50 kohm loads, 24 um PMOS in weak inversion that carry most of the current, and twice the tail current raise the loop gain and the gain ahead of the latch. The offset bench now reads 0.55 mV sigma at the detector outputs (0.35 mV at the pair's gates), mean -0.07 mV and worst 1.41 mV (tt, seeds 1 to 20, schematic).
- **Seeds compare only between equal netlists.** The kit draws the mismatch instance by instance in netlist order, so adding or removing any device changes every later draw. A kick capacitor added on its own moved seed 2 from -3.09 to +1.03 mV. Variants were compared on one seed only where their instance lists were the same.
- **Latch hysteresis.** The set-reset latch loaded oa and ob unequally and by its state, which gave -1.03 mV of offset without mismatch and +0.84 mV with the output buffer copied onto q. Inverters between the dynamic latch and the set-reset latch bring it to -0.09 mV.
- **Offset store upset by the check.** The check drives the preamplifier into saturation, and the 2 ns hold that follows was too short for the store to recover: at slow_hot the first up decision after the check read 0 with 4.5 mV at the plates. A slow ramp on sample now closes the store only after 3.5 to 5.4 ns, which only the zero hold lasts, so the short holds leave it alone. The plates' equaliser was widened from 1 to 2 um, because the base current of the pair recovering from the check dropped about 1 mV across it at the end of that hold, and with 1 um the down decision after the check read 1 at slow_hot.
- **Equaliser charge at fast_cold.** A 4 um equaliser left about 4 mV between the plates after every short hold at fast_cold against 0.05 mV after the zero hold. Its charge moves both plates up together by about 30 mV. The likely path to a difference is the pair's poor common-mode rejection with high-impedance loads and a resistive tail, which was not confirmed. The store cancels the step only in the zero hold. 2 um leaves about 1.9 mV at fast_cold and keeps the slow_hot decision after the check right.
- **lv stress in the comparator.** The enable inverter's output and the kick gate passed 1.3 V when det_en switched (1.31 to 1.37 V). An rppd and cmim filter on sample and det_en, as in the sign shifter, brought tt to 1.299 V, but fast_cold still reached 1.345 V at the kick gate's NMOS. The cause was sd3, the last stage of the kick delay, which the fast sd2 edge kicked 84 mV above vddd through its Miller capacitance because it drives only two small gates. A 38 fF capacitor on the kick node and slower plate clamps (L of 0.5 um) had been tried first on a wrong guess and made it 1.352 V. sd2 and sd3 now carry about 14 fF each, which leaves 1.291 V in rot_cmp at fast_cold. The detector's enable inverter then stood at 1.310 V (den_b kicked below vss) and got the same filter.
- **Down decision after the check at slow_hot.** The detect bench decided right in 15 of 20 draws at slow_hot, and every failure read 1 for the first down decision after the check. The offset store was not the cause. In a failing draw (27 ns timeline, slow_hot sample 7) the store gates moved only by what the collectors' swing couples onto them, within 0.2 mV. The check leaves the collectors up to 0.79 V apart with one transistor of the pair saturated, and through the 47 kohm loads they recover in a few nanoseconds. The 2 ns hold of the I-only level ended with the collectors still 136 mV apart, and their further recovery coupled about 1.5 mV onto the floating plates through the pair's base-collector capacitance, toward an up decision. The plates then read 4.9 mV for the up decision and only 0.7 mV for the down decision, which the comparator's offset can beat. Two diode-connected lv MOS across the collectors hardly limited the swing (the lower collector rose only from 0.18 to 0.23 V) and were not kept. Three PMOS in series now short pa and pb while sample is high and the store ramp is still low, so only in the short holds. In the same draw the plate residue after the hold fell from 1.8 to 0.46 mV and the down decision read right with 2.0 mV. Over 20 draws at slow_hot the detect bench went from 18 right (27 ns timeline at 3 ps steps, samples 7 and 12 wrong) to 20 right (5 ps steps), with margins from 1.06 to 2.97 mV, and the comparator offset bench reads 0.48 mV sigma, mean -0.05 mV and worst 0.84 mV at the detector outputs (tt, seeds 1 to 20). At tt all 20 draws decide right, with margins from 5.60 to 8.91 mV, and at fast_cold all 20 with 1.85 to 4.30 mV. These are schematic figures with the symmetric equaliser below. In rot_cmp the largest lv voltage stays 1.290 V (kick gate) and in rot_det 1.296 V (stress bench, fast_cold, vdd 2.625 V).
- **Equaliser charge on one collector.** The first equaliser was two PMOS in series, the one on pa switched by sample and the one on pb by the store ramp. At the end of the zero hold only the pa switch opened, its charge kicked pa, and the kick reached the plates through the pair's base-collector capacitance: the comparator offset bench read +3.47 mV without mismatch and +3.1 to +4.6 mV in seeds 1, 2, 11 and 12 (tt, schematic). Two outer switches on sample with the ramp's switch between them bring it back to -0.09 mV without mismatch.
- **Detect draw slower.** The decision deck of one detect draw took 102 s against 84 s before the comparator changes (tt, nominal draw, on a loaded machine), and the whole draw 1.9 CPU-minutes against 1.55. The shorter timeline above brings it to 0.56 CPU-minutes.
- **Hold charge not cancelled.** The store first opened one gate after the plates, before its loop could answer their switch charge. It now opens 0.15 to 0.28 ns after them, through a second short RC on the ramp's discharge. A first RC of 1.4 to 2.3 ns would have left the store closed when the check's kick arrives 1 ns after the zero hold.
- **Decision later than the controller reads it.** With 38 kohm loads and 4 um store PMOS the preamplifier's outputs sat near 0.6 V at slow_hot, the latch pair barely conducted, and the check's tone decision came between 0.9 and 1.9 ns after the strobe. 27 kohm loads and 8 um PMOS raise the outputs and fixed it.
- **Tone window at tt.** The detect bench's nominal draw at tt, run with the tone at -32, -29, -26, -23, -20, -17 and -14 dBm (schematic, 27 ns timeline, the comparator with its offset store and collector equaliser), decides every step right from -29 to -17 dBm, a 12 dB window, with margins of 2.0 mV at -29 dBm and 4.3 mV at -17 dBm. At -32 dBm (44 mV of output) the signal check fails, as it should below the threshold, so a calibration there stops with cal_fail. At -14 dBm (346 mV of output) the squarer compresses and the down decision reads wrong (-10.6 mV). With the extracted core (`make tone-window`, nominal draw, 3 dB steps) the windows are -29 to -17 dBm at tt, -23 to -14 dBm or more at slow_hot, -29 to -20 dBm at slow_cold and -35 or less to -20 dBm at fast_cold, so the corners share only -23 to -20 dBm: the chain's gain moves the detector's level by 9 dB between slow_hot and fast_cold. At fast_cold the margin at -20 dBm is 2.4 mV and at slow_hot 2.7 mV. No coarse level step was built.
- **Tone window too narrow for the corners' gain.** With the drawn core the -20 dBm tone gives 83 to 98 mV of I-only output at slow_hot and 212 to 233 mV at fast_cold, and the nominal draw decided wrong at -17 dBm at slow_cold (-5.0 mV) and fast_cold (-0.2 mV). At slow_cold the squarer steered 87% of its tail into x, which fell to 0.86 V and left the vdet follower at 65 mV and about 6 uA. The hold's switch step then settled slowly on that side only and left 8.7 mV toward "up" between the plates. At fast_cold the squarer was saturated (a = A/VT near 5.8 at each base), so its step for 0.2 dB fell to about 1.2 mV a side, below the 1.8 mV that the hold leaves there. At the bottom, slow_hot at -23 dBm passed the signal check by only 1 dB of power. The detector now has a second quad on half-size taps for a high range, which the controller selects before the search (plan revision, "Range step in the calibration").
- **Switched shunt on the squarer bases** (first attempt at the range, not kept). A cmim from each base to an NMOS switch lowered the drive as wanted when on (the slow_cold -17 dBm draw then decided right with 5.8 mV), but the switch's capacitance when off took the slow_hot check at -23 dBm from 8.6 mV above its threshold to 0.7 mV (10 um NMOS) or 3.6 mV (4 um), and a differential switch between the bases did no better. A second quad on its own taps leaves the first quad's bases as they were.
- **Second quad's keep-alive took the headroom.** With the 15 uA keep-alive of the first quad copied onto the second, x sat 50 mV lower at no signal, and in the high range the first quad's keep-alive, steered fully by the large tone, took x another 100 mV down. Both keep-alives are now 300 um of rppd (about 3 uA), enough to hold the emitter nodes near 1 V when the detector is off.
- **Tail bias collapsed at a range change.** The first range select passed vtail to one pair of tails and pulled the other pair's bases to vss. At the switch the new bases had to charge from the PTAT diode's 20 uA, so the tail current was missing for several nanoseconds: 3 ns after the change x and y stood at 1.43 V (1.04 V at no signal) and they were still drifting at the hold of the I-only level, 9 ns later (detect bench's decision deck at slow_hot, -20 dBm). Every tail base now stays on vtail and rng switches the tails' emitters to vss through NMOS. At the same level the up and down decisions then kept 2.5 mV.
- **Tail current short by a quarter.** The emitter switches (20 um, about 60 ohm at slow_hot) and the smaller keep-alive lowered the tail current by about 27%, and the slow_hot check at -23 dBm kept only 2.0 mV. The switches are now 40 um and the tails Nx=10, which gives 8.4 mV (nominal draws).
- **Range read ahead of a late decision.** At slow_cold and -23 dBm the range step is close to its threshold, the comparator decided after the bench had read it at 0.9 ns past the strobe, and the bench's own read disagreed with the register. The bench now takes the range from the register, as the controller does, and fails only if the register ends between levels.
- **Range against the other quad's zero** (found by the reviewer of the range step, never built). Comparing the high-range level with the zero held on the full-tap quad puts the two quads' mismatch (about 5% of full scale a quad with the kit's 10% area sigma) on the range threshold. The sequence now holds the zero on each quad before that quad's level is judged.
- **Emitter switches still starved the quads.** With every tail base on vtail and rng switching the tails' emitters, a change to the full-tap quad still left x and y at 1.35 V a nanosecond later: the tails' emitters fell from about 0.6 V to vss when their switch closed and pulled vtail 80 mV down through the base-emitter capacitance of two Nx=10 devices (detect bench's decision deck at slow_cold, -20 dBm). One tail pair now stays on, and an NMOS pair between its collector node and the two quads' emitter nodes steers its current. vtail then moves by less than 3 mV at a range change.
- **Signal check at the range threshold.** The first comparator raised its threshold whenever chk and rng were both high, so in the high range the signal check repeated the range decision at the same threshold and could fail a tone that had just passed it: at slow_cold with 2.625 V and -23 dBm the check kept -0.38 mV. The range threshold now has its own input rchk, high in the range step only.
- **Range kick divided the held signal.** A 5 um kick capacitor on h alone set the range threshold but added 37 fF to a plate of about 100 fF, and the level margins fell by about 12% (tt, -20 dBm, from 5.50 to 4.88 mV). The kick now moves h up and r down through 1.75 um capacitors, about 5 fF a plate.
- **Range threshold not linear in its capacitor.** Kick capacitors of 2.4, 3.5 and 5 um on h gave 48, 64 and 83 mV at the strobe (no tone, tt), because the preamplifier saturates on the kick and its base current discharges h during the range step. The threshold is therefore set from a no-tone run of the decision deck, which reads 69 mV for the range step and 28.6 mV for the signal check at tt.
- **Slow_cold on the full-tap quad at its top** (not kept). With the range threshold at 113 mV slow_cold took the full-tap quad at -20 dBm, whose follower is then near 90 mV, and 6 of 20 detect draws read the down step wrong (margins down to -2.15 mV). At 69 mV slow_cold takes the half-tap quad in every draw and all 20 decide right (least margin 2.69 mV).
- **Range drivers past vddd.** The steering switches' gates (40 um NMOS) carry the emitter nodes' swing when the tail or the tone starts, and rose to 1.2915 V at fast_cold (stress bench). Larger driver PMOS and 24 fF on each gate bring them under the comparator's own devices.
- **Comparator offset with the range kick.** The plates now carry the two kick capacitors and the comparator offset bench reads 0.60 mV sigma at the detector outputs, worst 1.22 mV and mean 0.04 mV (tt, seeds 1 to 20, schematic), against 0.48 mV before.

Whole circuit and benches
-------------------------

- **Controller clock through an analog bridge.** In the whole-circuit transient the co-simulated controller advanced twice as fast as its clock. The clock, reset and pins now enter as digital events from a d_source file.
- **Controller outputs 1 ns late.** d_cosim delays its outputs by 1 ns unless its delay is set, which is half a clock period. Sample and strobe arrived on the next edge, and the controller read the comparator before it had decided, so calibration failed the signal check. The model now has delay=10p.
- **Bias reference lost in mismatch draws.** Some draws of the whole rotator lost the operating point at the bias reference, where the HBT self-heating model returns NaN on a wild Newton step. The bench current reached the reference diode through a small isolating resistor, which the Newton steps drove far past its ratings. The pin is now the diode node itself, and every bench gives it a start value.
- **Mismatch run too slow.** Walking to the code of least RMS phase error took four 64-state sweeps a draw, 5.7 min at tt with the machine loaded. The trim search is now judged against the code that balances the Q-only gain against the I-only gain, from one 17-point sweep, and the 64 states are simulated at 1000 and at that code only.
- **KLU lost the operating point of the extracted core.** KLU solved each .ac operating point of the schematic in about half the time, with the same gains to ten digits, but with the extracted cells the operating point at the bias reference failed and the .ac stopped. The sweeps are back on the default solver.
- **vbn loop bench singular** with the buffer's AC-coupled outputs left open. The bench loads them with the filter, as in the rotator.
- **Whole-circuit transient past its limit with the new chain.** The states transient ran into its 3600 s limit at every corner of the sign-off run. On its first 4 ns at tt ngspice took 10,908 steps (0.35 ps median, never more than 0.56 ps) against the 1 ps maximum, at about 18 ms a step, so the 60.5 ns run needed about 50 CPU-minutes where the first cut took 13.5. A spectrum of the output over those 4 ns shows only the 40 GHz tone and its harmonic, so no oscillation set the steps. Raising trtol changed nothing (the same step count to the step), and Newton rejections cut a quarter of the steps. The transient now runs trapezoidal at reltol 1e-3, which holds the 1 ps maximum step with 33 rejected steps in 60,601 and takes 14.4 CPU-minutes at tt. Its eight stepped states, at the trim code the calibration found (0011), give phase errors within 0.18 deg of an .ac of the same states, and magnitudes 0.15 to 0.42 dB below the .ac (ngspice runs at tt outside signoff, schematic). Gear at reltol 1e-3 lost 1.8 dB and 25 deg of absolute phase on a fixed state, and trapezoidal at reltol 1e-4 had not finished after about 38 CPU-minutes, when it was stopped. Maximum steps of 1.5 and 2 ps ran no faster, because the truncation-error control then rejected a quarter of the steps, and they moved the phase errors by up to 0.4 deg.
- **A mismatch draw lost its operating point.** The fifth draw at tt (seed 5) failed at the tenth point of the trim sweep, the Q-only state at trim 1000. Plain Newton failed on every point of that sweep, and at the ninth point it failed even when started from that point's own solution, with self-heating on or off, so gmin stepping rescued every point. At that point the Newton run, which starts from the previous point's solution, ran into NaN. ngspice clears a NaN in the HBT temperature limiting only once a run (its message is printed once), and here gmin stepping, source stepping and the transient fallback all failed after it. Started on its own, or straight from gmin stepping after the ninth point, the same point converges. We found no node at fault. Turning self-heating off in any one block, in the zero-current devices of the detector and comparator, or in one of several single devices of the bias and input buffer each let the sequence converge, so the failure follows the Newton path rather than one device. The .ac sweeps now skip plain Newton (`option noopiter`), so every point starts gmin stepping from zero, and a sweep fails if any point falls back to a transient operating point. The first nine points of the draw agree with the old run to eight digits, and its trim sweep takes 32 s instead of 211 s. Draws 1 to 4 give the figures of the sign-off run to the digits it reported.
- **Slow trim settling, a shorter mirror chain tried** (not kept). After a trim step the Q DAC's tail currents take 12.5 to 20 ns at tt, 9.2 to 17 ns at slow_hot and 5.9 to 11.5 ns at fast_cold to come within 0.3% of their final values (benches/blocks/trim_settle.sp, steps 40 ns apart, schematic), which is why the bit test lasts 8 cycles and the states transient is over 100 ns long. The trim moves iref, then pg (120 um2 of PMOS gate at l=1u on an 83 uA diode), then bg (the unit gates, about 10 pF). A helper's branch shortened the trim and reference mirrors to l=0.5u and xmp1 and xmp2 to l=0.2u at the same W/L, and fed about 1 mA into a 215.6 um xmm, leaving the unit sources alone. The required steps then settled in 2.9 to 3.9 ns at fast_cold, 3.5 to 4.7 ns at tt and 4.2 to 5.7 ns at slow_hot (1100 to 0100 over 6 ns), for 1.9 mW more at tt. Neither a 2-cycle (2.5 ns) nor a 3-cycle (4.5 ns) bit test fits, because bg keeps a time constant near 1 ns, and the change shrank the trim ends at fast_cold to -1.24 and +1.12 dB (rows missed, trim bench) and broke the drawn DAC (n-well of the vddd driver row off vddd, two Via3 end-cap errors). It was not merged. A 4-cycle bit test would fit the faster chain once the fast_cold trim ends and the layout are mended, and a damped feedback drive of bg is the way to 2 cycles.
- **Search two codes off at slow_hot** (schematic core; met with the extracted core). In the .ci/run of commit 545ff48 the calibration at slow_hot ended at 0110 where .ac puts the balance at 1000. The Q-only output, read from the states transient, shows the first three bit tests right and settled to within about 0.02 dB at their strobes (Q 0.07 dB above the held I-only level at 1000, 1.01 dB below at 0100, 0.52 dB below at 0110). The last test, at 0111, read "Q stronger" with the Q-only output 0.23 dB below the held level, about 5 mV at the detector, 63 ns after the I-only level was held. The detect bench then decided its levels 4 and 8 ns after the hold, and in 20 of 20 draws at slow_hot right, so it could not show a droop of the held level over the long search. The droop was measured on the detect bench's decision deck at slow_hot (tone held at the I-only level for 63 ns after the hold, ngspice outside signoff): with the nominal draw the plates fall together by 40 mV and their difference moves by only 0.33 to 1.0 mV, but the preamplifier's base currents, unequal in mismatch draws, move it by several millivolts, which makes mismatch draws of the detect bench misread once it decides at the search's bit-test times (see "Held level drifting with mismatch"). With 0.2 pF plates, which cut that drift about 2.5-fold, the nominal search at slow_hot still ended at 0111 (.ci/run of commit 0c66322), so the nominal droop is not the whole cause of its last misread. A loss of the held difference while a large step sits on the plates is suspected: the pair then splits its base current unequally, and the charge that one plate loses carries into the next bit test. It was not measured. With the extracted core the search at slow_hot ended at 0111, one code from the balance code 1000, and the row is met (.ci/run of commit 273c27d).
- **Search with the balance off 1000.** To see the trim settle, a copy of the tree with the Q DAC's reference 12.5% low (xmp2 in rot_bias 35 um wide) was run through the states bench at slow_hot (signoff sim outside CI, schematic). The I/Q imbalance at 1000 was 0.60 dB and the balance code by .ac 1010. The search went 1000, 1100, 1010, 1001 and ended at 1001, one code off, with 1.08 deg and 0.13 dB RMS. The Q-only output rose 0.035 dB in the last 2 ns before the 1100 strobe after a 1.17 dB step, so about 4% of that step was left at the strobe.
- **Extracted core three times as slow as its schematic.** With the drawn core's netlist as Magic writes it, the first 4 ns of the states transient at tt took 173 s against 52 s for the schematic with wire loads (ngspice outside signoff, the same deck and cells). Magic writes every finger of a drawn MOS as its own instance, so the core came out with 502 PSP instances where the schematic has 160, and the model evaluations took three quarters of the time; the 2,582 wiring capacitors tripled the factor time. The benches now take the core from `make extracted`, which writes Magic's netlist through tools/merge_parallel.py: fingers with the same model, nets, w and l become one instance with m, every capacitor stays. The kit's MOS mismatch scales with 1/sqrt(m l w), so a merged group draws the mismatch of the sum of its fingers (only the absolute 4 nm width draw is shared, which overstates a 2 um finger's width mismatch by sqrt(m)). The same 4 ns then took 97 s, and 72 s with KLU, which the states transient now uses. The trim bench at tt gave the same figures to five digits in 48 s instead of 73 s. KLU stays out of the .ac sweeps: it made their operating points (gmin stepping from zero) three times slower, 222 s against 62 s for the 17-point trim sweep. Plain Newton fails at every operating point of the whole rotator, with self-heating on or off and even when given the operating point's own node voltages as a .nodeset, so gmin stepping (about 350 iterations) remains the cost of every operating point.
- **Detector wrong in 4 of 20 draws at slow_cold with the extracted core** (not fixed). In the .ci/run of commit 273c27d the detect bench decided right in 20 of 20 draws at tt, slow_hot and fast_cold and in 16 of 20 at slow_cold. The four wrong draws read the 0.2 dB down step as up. Their detector and comparator draws are the ones that decided right with the schematic core (margins 1.4 to 3.4 mV), but the extracted core has about 0.6 dB more gain at slow_cold (average gain 3.62 against 3.06 dB), so the I-only level rose from 110 to 117 mV to 123 to 130 mV. That puts the -20 dBm tone at the top of the slow_cold tone window, where the down decision's margin falls fast (nominal draw: 4.3 mV at -20 dBm, -5.1 mV at -17 dBm). The held difference before the down strobe was +3.6 to -1.7 mV in the wrong draws against about -5 mV in a right one. A smaller detector tap, or the coarse level step before the search that the window calls for, is the next step.
- **Stepped states settle in about 1 ns** (quad base RC of 1.6 kohm and 0.6 pF), so the whole-circuit bench holds each state 2 ns and measures the last 0.5 ns. With the extracted core the states bench at tt read 4.63 deg on the function row (limit 2.8 deg at tt), while the 64 states by .ac gave 0.68 deg RMS: the states with a sign change or a large magnitude step were still moving in the last 0.5 ns of their 2 ns (signoff sim at tt). A 4 ns transient of the change from state 16 to state 31 shows why: the I sign shifter's output starts to move 0.7 ns after the pin edge instead of 0.2 ns with the schematic, and the output settles 2.2 ns after the edge instead of 1.5 ns (ngspice outside signoff, extracted against schematic with wire loads). The wiring of the sign and bit drivers slows their small inverters. At slow_hot the output starts to move about 1.5 ns after the pins change at the controller's input (the path through the co-simulated controller was not timed apart) and settles within about 3 ns (states bench at slow_hot, 2 ns states, function row 46 deg). The bench now holds each state 4 ns and measures the last 0.5 ns, which makes the transient 124.5 ns long.
- **Noise figure 16 dB at tt** against 13 dB. The cells carry three quarters of the output noise at the highest-gain state: the signal pairs, the quads of both cells, and the bleed cascodes of the weaker cell, whose noise enters the quad emitter node directly. The buffer's 5.4 dB loss ahead of the cells multiplies their share. Not fixed in the first cut; the row is pending.
- **Search 6 codes off at slow_cold in the whole-circuit bench.** The first .ci/run with the two-range detector (commit 4981dd2) met every other row, but at slow_cold the states bench's calibration took the half-tap quad and ended at 0011 against a balance at 1001 (RMS 3.39 deg and 0.515 dB at that code). The detector and comparator are on from reset, and with the bench's settle count of 4 the first zero hold, in which the comparator's offset store is taken, ends 16 ns after det_en. A decision deck with det_en rising at its start showed it at slow_cold, -20 dBm: with the first hold 11.5 or 19.5 ns after det_en the range, check and level decisions read wrong, and with 27.5 or 35.5 ns they read right (+5.3 and -2.8 to -3.0 mV). A PTAT bias three times as strong did not help, and a larger detector keep-alive made it worse. The comparator's sampling bias was the slow part: its 385 fF capacitor behind 16 kohm settles in about 6 ns a time constant. Half the capacitor gives right decisions at 11.5 and 19.5 ns (+6.0 and -2.8 mV, +5.8 and -2.5 mV). A states bench with a settle count of 12 was tried first and stopped on a time step at slow_cold at 45 ns (a NaN of an HBT self-heating node, as in the stress bench), so the bench keeps 4. The smaller capacitor cost margin at slow_hot: the detect bench's least margin over 20 draws there fell from 1.81 to 0.70 mV, every draw still right (.ci/run of commit cdd0396). That was not looked into further.
- **Search 2 codes off at slow_cold.** With the sampling bias capacitor halved, the .ci/run of commit cdd0396 calibrated at every corner, but at slow_cold the search on the half-tap quad ended at 0111 against a balance at 1001, so the trim_search row (at most 1 code) failed there; RMS phase and gain at that code were 1.05 deg and 0.18 dB. The first bit test read Q above I where Q was 0.17 dB below it. A drift of the detector level after the detector is enabled was suspected first and was not the cause. The states run's own rotator output, replayed through the detector and comparator from a file source (ngspice outside signoff, slow_cold, the controller's edges rebuilt from the RTL), repeated the wrong first decision: the plates read -0.2 mV before the first strobe where about +2.5 mV was due. The detect bench's decision deck on the states timeline, with the Q-only level equal to the I-only level, showed the cause without the rotator: the plates held -1.6 mV while tracking and -2.9 mV at the first strobe, toward "Q stronger", and the preamplifier's collectors stood 113 mV apart. When the sample switches turn on they pull the plates back to vbc, and through the 8 um coupling capacitors that kicks the detector outputs apart by about 8 mV; at slow_cold they had not settled when the 2 ns hold ended. The check's kick before it is not the cause: with two idle cycles between the check and the hold the residue was the same.

  - A hold that tracks for 6 ns (not kept) left 0.2 mV at the plates, but then the offset store's ramp, which turns the store on after 3.5 to 5.4 ns of tracking, turned it on in the hold of the I-only level, and it stored the preamplifier's recovery from the check. The states bench at slow_cold then read "Q stronger" at three bit tests, one with 11 mV the other way, and ended at 0001.

  - The controller now holds the I-only level twice, each time after one cycle of tracking (4 cycles in all, 60 cycles for the whole calibration in silicon). The first hold brings the plates near vbc, so the second kicks the detector little. On the same deck the residue at the first strobe fell to -0.5 mV at the plates and 12 mV at the collectors (three holds: -0.14 mV and 1.6 mV). The detect bench's nominal draws on that timeline decide every step right at -23, -20 and -17 dBm at every corner (least margins 3.64, 1.55, 3.52 and 2.39 mV at tt, slow_hot, slow_cold and fast_cold; extracted core through `signoff sim`, outside CI).

  - The states bench at slow_cold with the two holds still ended at 0001: the comparator did not decide at all at the first two bit tests, though the plates read +1.1 and +11 mV the right way, and decided late at the third. Both collectors of the preamplifier sat near 0.15 V, where the latch's NMOS inputs are off. The bench's settle count of 4 takes the offset store 16 ns after det_en, while the sampling bias vbc was still rising (0.896 V then, 0.923 V from about 20 ns). The pair's resistor tail follows the plates' common mode, so 27 mV more on the plates added tail current that the stored PMOS loads did not carry, and the collectors fell by 0.75 V. The commit cdd0396 run had the same fault in part (collectors near 0.27 V). On the decision deck with det_en rising at its start, a store taken at 24 ns (settle count 8) keeps the collectors near 0.59 V, as with 32 ns. The states bench now runs a settle count of 8; silicon's 16 (32 ns) leaves about 12 ns beyond vbc's settling at slow_cold. The comparator's collector common mode still depends on the plates' common mode at the gain of the loads over the tail resistor, which a settled vbc hides but does not remove. With a settle count of 8 the trapezoidal states transient at slow_cold stopped on a time step at 120.5 ns, at the word change from state 1 to state 15 ("trouble with" the bias reference's xq1; the bias nodes saved up to that instant do not move). The same deck with the change 0.5 ns later, with rshunt, with a capacitor on the reference mirror's gate, and with selft=0 in the detector's and comparator's HBTs stopped the same way; with gear at reltol 1e-3 it ran through, and the calibration ended at 1000 (ngspice outside signoff, slow_cold, extracted core). The states bench now runs gear at slow_cold only, at about 2.5 times the CPU time of that corner; the cause of the stop was not found. In the .ci/run of commit 03fe44b the search ended at 1000 against a balance code of 1001 at slow_cold (0.87 deg and 0.15 dB RMS), and at 1000, 0111 and 1000 at tt, slow_hot and fast_cold, one code or none from the balance. The detect bench's 20 draws at every corner on the two-hold timeline all decided right, with least margins of 4.51, 1.30, 2.48 and 4.41 mV at tt, slow_hot, slow_cold and fast_cold (extracted core). The slow_cold states run took 61.5 CPU-minutes against 35 to 37.5 at the other corners.

- **Held level drifting with mismatch** (not fixed). After the hold the plates h and r float and feed the bases of the preamplifier pair, which draw about 70 nA each at slow_hot. The kit's area mismatch makes the two base currents differ by 2 to 10 nA, which on the 0.1 pF plates moves the held difference by 0.02 to 0.1 mV/ns, several millivolts over the 64 ns of the search and as much as a 0.2 dB step. The detect bench, with its level decisions at the search's four bit-test times in both orders, decides wrong in 3 of 20 draws at slow_hot (samples 1, 13 and 14), with least margins of 0.35, -0.18, -1.36 and -1.63 mV at the four bit tests (signoff sim, extracted core). Three attempts were not kept.

  - An NMOS input pair draws no gate current, and its margins stayed the same at all four bit tests. But its gain into the store's PMOS loads was only 6 to 8 against about 19 for the HBT pair, so the residue at the collectors after the store came to more than 2 mV at the plates, and sample 13 read every level as up.

  - Plates of 0.4 pF, with their switches and kick capacitors four times as large, decided all 20 draws right at every corner, but the nominal draw at -17 dBm read every level as up at slow_cold (-3.57 mV) and fast_cold (-7.20 mV). At the top of the window the tone cuts the vdet follower off, and its 10 kohm emitter resistor alone pulls the plate down, with a time constant near 4 ns against the 2 ns track of each hold. With that resistor halved the top of the window was right, but with 0.36 mV at fast_cold.

  - Plates of 0.2 pF, the pair at half its current with loads twice as long (gain about 25 against 22 at fast_cold, -17 dBm) and the follower resistors halved cut the drift to within about 0.04 mV/ns. The detect bench then decided all 20 draws right at every corner (least margins 4.91, 0.68, 2.97 and 5.01 mV at tt, slow_hot, slow_cold and fast_cold; signoff sim, extracted core, the tree of commit 0c66322). But in the .ci/run of commit 0c66322 the search at slow_cold read the same way at every bit test and ended at 0000 against a balance code of 1001 (trim_search 9 codes, 5.36 deg and 0.81 dB RMS). The plates are clamped to vss while the block is off, so at turn-on the larger plates are charged through xrs, the resistor from vddd that feeds vbc, with the vbc diode off. The detect bench's decision deck with det_en rising at its start and the first zero hold ending 24 ns later, as in the states bench (ngspice outside signoff, slow_cold, -23 dBm, nominal draw), showed vbc 45 mV short at the offset store and one preamplifier collector at 0.17 V, where the latch's inputs are off (3 mV and 0.60 V with the 0.1 pF plates). Clamping the plates to vddd, where vbc sits while the block is off, brought that to 7 mV and 0.60 V, but then det_en's fall lifted vdet and kicked the clamped h plate to 1.51 V on the NMOS hold switch at slow_hot (stress bench, .ci/run of commit 52ea7b0) against 1.3 V. The next step keeps the 0.2 pF plates with the vss clamps and makes vbc charge quickly at turn-on.

- **Detector nodes floating when off.** With det_en low the base-bias chain of rot_det carried no current, so vbs rose to the local rail and the switch's drain ebs floated to 1.63 V at slow_hot and 2.625 V, with the squarer emitters at 1.31 V on the range switches (the stress bench's idle operating point). The chain now stays on (about 20 uA from the rail) and its switch is gone. The emitters then sit near 0.71 V with the detector off.

- **Stress transient stopped at a sign change.** With the two-range detector in the netlist, the stress bench at tt stopped on a time step at 3.77 ns, where the Q word changes sign while the sign shifter's sink sits in saturation (0.17 V from collector to emitter at tt and 2.625 V); ngspice reported a NaN from the sink's self-heating node first. The sink's saturation is the core's own and was not changed here. Gear with a maximum order of 2, rshunt and a run without KLU stopped at the same point, and 0.4 ps steps in place of 0.5 ps ran through (stress bench at tt, extracted core). The bench now uses 0.4 ps.

Core layout
-----------

- **RF wiring three to ten times the estimate.** A first layout placed each cell's pairs in one row 190 um wide, which put 49 to 54 fF on the quad emitters, 28 to 32 fF on the cell inputs and 20 fF on the outputs, against 4 to 5 fF estimated, and cost 6 to 7 dB of core gain. A two-dimensional cluster around the quads with inner spines brings them to 22, 17 and 6 fF, and the extracted core gain to within 0.5 dB of the schematic with its wire loads (core gain row).
- **Tank detuned by the outputs.** outp and outn ran side by side across the quads and cost 3.8 dB at slow_hot. The quads are grouped so that each output collects on its own half.
- **No planted layout fault yet.** A helper looked for a slip in the drawing of rot_cell that passes DRC and LVS and takes the core gain row below 6 dB, and found none. The assembly joins the outputs at fixed via stacks, so the slips recorded above (outputs side by side, the pairs in one row) now short outp to outn or open vddd in rot_vm, which LVS catches. Capacitors added to the extracted core's slow_hot deck (8.92 dB) show how little the row sees: 25 fF on each quad emitter cost 0.65 dB, 35 fF on each output 3.3 dB, 10 fF between the outputs 1.7 dB (ngspice outside signoff). The strongest drawn slip, the quad base capacitor xdn moved into the lower quad row, put 38 fF instead of 23 fF on each output and gave 11.94, 7.68 and 12.94 dB (tt, slow_hot, fast_cold; signoff run of rot_vm.toml on the helper's copy), so it would not be caught. The fault stays on the pending list.
- **Substrate of the npn cells untied.** The kit's npn13G2 cell has no contacts in its substrate ring. A contacted ptap strip on vss runs through every cell.
- **rppd shorter than the rule.** The PCell clamps l below 0.5 um without an error, so LVS failed on the 0.466 um bit-4 degeneration. The resistor is now 10.73 by 0.5 um, the same ratio.
- **Off-grid devices.** Netlist lengths of 0.613, 0.781, 1.244 and 0.466 um and some origins were off the 5 nm grid. Sizes and positions are snapped to 5 nm, within the 1% that LVS allows.
- **Latch-up spacing.** 32 um unit-source fingers lay more than 20 um from a tie. A tie column stands beside every NMOS, with a second one on devices over 15 um.
- **Whole-circuit transient too slow with the extracted core.** Magic extracts each MOS finger as a device of its own, so the two DACs reached ngspice as 486 PSP instances instead of 166, and the states transient did not finish in 40 minutes. With the DAC's parallel fingers merged (74 devices, the same trim steps to five digits at tt) a time step still cost about 2.5 times the schematic's (1 ns power bench: 63 s against about 25 s), and the states transient at tt still did not finish in 40 CPU-minutes, nor did a 2 ps trapezoidal run. The whole-circuit benches therefore simulate the core's schematic with the extracted wiring of each RF net lumped to ground as its wire load (quad emitters 23 fF, cell inputs 17 to 18 fF, outputs 7 fF), and the extracted core is judged in its own configuration. The merge was taken out again.
- **Assembly.** The rot_vm level is drawn and wired, with the Q path the mirror image of the I path about the output axis. A channel under the cells takes each cell's ten tail and bleed nets down to its DAC's Metal4 spines. A channel over the cells carries the sign nets from each sign shifter to its cell, the three upper tail nets to verticals between the two cells, and vcas, vbb, vbn, vdd and vss to both paths. The level's own bias devices form one block (rot_vm_bias) on the axis above that channel. Supplies run on 2 um tracks in both channels and on a 3 um ground strap under the DACs. The I DAC's trim inputs hold the word 1000 (t3 on vddd, the others on vss).
- **Outputs joined on TopMetal2.** Each output leaves its quad channel through a via stack at the quad end nearest the axis and crosses to the other cell on a 2 um TopMetal2 line, the layer furthest from the substrate and the cells' wiring. The outn stacks lie 7.5 um nearer the axis than the outp stacks, so outn's bends are longer by that much and both outputs carry the same length of wire. The two lines run 15.5 um apart. outp's line passes outn's stacks at the 2 um TopMetal2 spacing and runs 4 um beside outn's quad track, which brings the coupling between the outputs to 0.70 fF against 0.09 fF in the two cells alone. Moving the line further out would cost more wire to ground on both outputs than it saves in coupling.
- **Output wiring costs 0.9 dB at slow_hot.** The join adds 9.3 fF to each output, which detunes the load. The same slow_hot deck with that wiring cancelled by negative capacitors gave 8.36 dB instead of 7.50 dB (ngspice run outside signoff). The wiring is already close to the shortest that the mirrored cells allow, because each outp stack lies 49 um from the axis. The whole-circuit benches now carry it as a wire load of 9.3 fF on each output in rot_vm, and the tank capacitor went from 8.7 to 8.4 um square, which puts the gain peak of the whole rotator at 40.1 GHz at tt (39.35 GHz before the retune, .ac outside signoff). The extracted core gain is then 11.41 dB at tt, 8.92 dB at slow_hot and 11.37 dB at fast_cold (signoff run of signoff/rot_vm.toml).
- **I DAC's trim on the wrong rail.** The first LVS of the assembly found vddd short of two NMOS gates and one PMOS gate, which vss had instead. All four trim inputs of the I DAC had been tied to vss, but the schematic holds the I path at trim 1000 with t3 on vddd. t3 now goes to the vddd track of the lower channel.
- **Device stress with the extracted core.** The stress bench failed once the drawn core replaced the schematic: the lv row read 1.375 V at fast_cold and 1.328 V at tt, and the vce row 1.625 V and 1.601 V (stress bench, extracted core, vdd 2.625 V). The lv figure came from the DAC's switch drivers. Every driver net ran on its channel tracks and its Metal4 spine at the right edge of the DAC beside the other nets of its bit, so the first inverter's input and output shared 39 fF, and so did the two inverter outputs (58 fF for a trim inverter). Through that Miller capacitance the slowly falling filter node pulled the first inverter's output 0.14 V past a rail. The bit and trim nets of the DAC and the sign shifter's driver nets now have a vss track beside them in every channel and a vss strip between their spines, which brings each of those couplings to 1 to 3 fF. The DAC is 80 um taller. The driver nodes then carry 100 to 200 fF, nearly all of it to vss. They already carried 80 to 160 fF without the shields, so the first cut's 4 um filter resistor and drivers were far too slow in the drawn core. Bit 4 took 1.38 ns to 90% of a 0 to 31 step at slow_hot in the extracted core (ngspice run outside signoff). A 1 um filter resistor and drivers two to four times wider bring it to 0.59 ns, and bit 0 to 0.71 ns. Bit 0 is limited by the tail node settling after the break, not by its drivers. The DAC block bench (schematic, no wiring) no longer stands for the drawn DAC. With the new drivers it shows 53 mV past vddd at slow_hot, because the short filter barely slows the edge there.
- **Sign shifter cascode and quads near 1.62 V VCE** at fast_cold. The cascode base had no capacitor, so when a switch turned on, the base followed the emitter down by 0.3 V through Cbe while the 0.6 pF quad base capacitor still held the collector high. A 0.35 pF capacitor on vcb holds the base within 10 mV. The Q quads also reached 1.62 V while both quad bases crossed at a sign change under full drive. A 185 uA sink instead of 245 uA narrows the sign swing from 0.36 to 0.28 V at fast_cold and keeps the crossing higher. The sign change still takes 1.22 ns at slow_hot (sign block bench) and the power is 58.9 mW at tt.

  .. list-table::
     :header-rows: 1

     * - Corner
       - vce_stress, before
       - After
       - lv_stress, before
       - After
     * - tt
       - 1.601 V (Q sign cascode)
       - 1.545 V (I sign cascode)
       - 1.328 V (Q DAC bit 1 driver)
       - 1.234 V (detector), core 1.217 V
     * - slow_hot
       - 1.518 V (I sign cascode)
       - 1.525 V (I sign cascode)
       - 1.281 V (I DAC bit 1 driver)
       - 1.182 V (comparator), core 1.159 V
     * - slow_cold
       - 1.507 V (I sign cascode)
       - 1.489 V (Q sign cascode)
       - 1.297 V (Q DAC bit 0 driver)
       - 1.201 V (comparator), core 1.170 V
     * - fast_cold
       - 1.625 V (Q sign cascode)
       - 1.555 V (I quad)
       - 1.375 V (Q DAC bit 1 driver)
       - 1.295 V (detector), core 1.276 V

  The worst lv device at fast_cold is now the detector's enable inverter (xmi2), a schematic block, as in the schematic runs. The extracted core gain holds at 11.41 dB at tt, 8.90 dB at slow_hot and 11.38 dB at fast_cold (sign-off run of signoff/rot_vm.toml, DRC and LVS clean).

Extracted assembly (signoff/rot_vm.toml, sign-off run of this tree: DRC without violation, LVS with 305 devices and 29 ports matched):

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted
     - Cells alone
   * - outp / outn
     - 22.75 / 22.68 fF
     - 13.48 / 13.38 fF
   * - ip / in, and qp / qn
     - 18.27 / 16.65 fF
     - 18.11 / 16.62 fF
   * - quad emitters xa / xb, each cell
     - 22.88 / 23.18 fF
     - 22.59 / 22.93 fF

The core gain row now simulates the extracted assembly, bias devices included: 11.92 dB at tt, 7.50 dB at slow_hot and 12.82 dB at fast_cold, against 8.43 to 11.80 dB with the extracted cells and the schematic's bias.

Noise figure at slow_hot
------------------------

The noise figure at the highest-gain state stays above 13 dB at slow_hot after three attempts. The filter (25% of the output noise, its coils 5%), the Q cell's pairs (18%), the two quads (15% each), the input buffer (11%) and the tank (5%) share it, so no single block carries enough to close the gap (chain block bench at slow_hot, schematic with the extracted wire loads).

- **Attempt 1.** The resonated 100 ohm filter, bleed cascodes isolated from the DAC's drains and the tank centred at 40 GHz took it from 21.1 to 13.86 dB (chain block bench, schematic without wire loads).
- **Attempt 2.** The buffered bleed bias, 36 ohm stoppers and less degeneration gave 13.70 dB without wire loads. Follower and DAC current, bleed resistors, filter and coil values each moved it by 0.35 dB or less. With the drawn core's wiring as wire loads it is 14.67 dB (14.53 with the extracted core).
- **Attempt 3.** A noise deck of the whole rotator at state 17 and trim 1000, slow_hot, on the present circuits (14.67 dB) against four changes: the quad emitters at the layout's 11 fF aim instead of 23 fF gave 14.33 dB, half the degeneration 14.18 dB (with 1 dB more gain, at a cost in compression), a 150 ohm filter 14.89 dB and a 70 ohm filter 15.18 dB. None of them reaches 13 dB, nor do the two best together (13.88 dB), so none was kept.

Crossed corners
---------------

Each block bench was run once, outside CI, at the four locked corners and at five crossings of the ranges: fast and hot at the low supply (fast_hot_low), fast and cold at the low supply (fast_cold_low), slow and cold at the high supply (slow_cold_high), fast transistors with worst-case resistors and capacitors (fast_passive_wcs) and slow transistors with best-case ones (slow_passive_bcs). `make crossings` repeats it; benches/blocks/corner.py names the model sections of each. Schematic figures, on the committed circuits.

Input buffer and filter (inbuf_ppf block bench, with a stand-in for the cells):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain to the filter outputs
     - Least Re(Zin) diff / common mode
     - Quadrature error at 40 GHz
     - Noise figure of the buffer and filter
     - Largest VCE, follower / sink
   * - tt
     - -6.15 dB
     - 18.9 / 4.9 ohm
     - -0.62 deg
     - 9.4 dB
     - 1.32 / 1.49 V
   * - slow_hot
     - -6.40
     - 21.5 / 6.7
     - 0.26
     - 10.4
     - 1.33 / 1.40
   * - slow_cold
     - -6.00
     - 24.9 / 6.3
     - 0.53
     - 9.7
     - 1.30 / 1.46
   * - fast_cold
     - -6.28
     - 19.5 / 4.3
     - -0.24
     - 8.6
     - 1.34 / 1.53
   * - fast_hot_low
     - -6.47
     - 15.2 / 3.7
     - 0.00
     - 9.1
     - 1.33 / 1.52
   * - fast_cold_low
     - -6.34
     - 20.0 / 4.4
     - -0.24
     - 8.6
     - 1.34 / 1.53
   * - slow_cold_high
     - -5.94
     - 24.5 / 6.2
     - 0.53
     - 9.6
     - 1.30 / 1.46
   * - fast_passive_wcs
     - -5.84
     - 15.7 / 3.9
     - 0.37
     - 8.7
     - 1.28 / 1.49
   * - slow_passive_bcs
     - -6.55
     - 22.6 / 6.0
     - -0.11
     - 10.1
     - 1.36 / 1.49

Sign shifter (sign block bench, 20 ps sign edges): the gate nodes stay between -0.030 V (slow_cold and slow_cold_high) and +1.28 V (fast_cold and slow_cold_high), so no driver sees more than 1.29 V; the drains stay under 1.15 V; a sign change takes 0.73 ns (fast_cold) to 1.23 ns (slow_hot).

Modulator core (vm block bench: core and load driven in quadrature through 50 ohm a side; state gain average, RMS errors of the 64 states at trim 1000, the trim's ends and steps, the DAC's bit-4 drain, vbb above vcas, and the core's largest VCE and sg13_lv voltage with 0.5 V of drive EMF):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - RMS phase / gain
     - Trim ends
     - Trim steps
     - DAC drain
     - vbb - vcas
     - VCE / sg13_lv
   * - tt
     - 8.27 dB
     - 0.54 deg / 0.10 dB
     - -1.92 / +1.68 dB
     - 0.236 to 0.245 dB
     - 0.296 V
     - 0.227 V
     - 1.49 / 1.28 V
   * - slow_hot
     - 4.14
     - 0.76 / 0.10
     - -2.31 / +1.83
     - 0.239 to 0.296
     - 0.247
     - 0.237
     - 1.48 / 1.27
   * - slow_cold
     - 5.96
     - 0.78 / 0.11
     - -2.15 / +1.85
     - 0.263 to 0.274
     - 0.272
     - 0.195
     - 1.48 / 1.27
   * - fast_cold
     - 8.85
     - 0.44 / 0.09
     - -1.54 / +1.37
     - 0.188 to 0.200
     - 0.336
     - 0.214
     - 1.50 / 1.28
   * - fast_hot_low
     - 6.90
     - 0.47 / 0.09
     - -1.87 / +1.58
     - 0.218 to 0.237
     - 0.274
     - 0.233
     - 1.50 / 1.28
   * - fast_cold_low
     - 8.45
     - 0.45 / 0.09
     - -1.66 / +1.46
     - 0.204 to 0.213
     - 0.282
     - 0.192
     - 1.50 / 1.28
   * - slow_cold_high
     - 6.58
     - 0.73 / 0.11
     - -1.96 / +1.71
     - 0.238 to 0.250
     - 0.324
     - 0.217
     - 1.48 / 1.27
   * - fast_passive_wcs
     - 9.42
     - 0.51 / 0.11
     - -1.74 / +1.51
     - 0.212 to 0.221
     - 0.297
     - 0.224
     - 1.49 / 1.27
   * - slow_passive_bcs
     - 5.24
     - 0.63 / 0.15
     - -2.13 / +1.86
     - 0.261 to 0.270
     - 0.296
     - 0.232
     - 1.48 / 1.28

Nothing stopped working at a crossing. The trim's largest step comes within 4 mdB of the 0.3 dB row at slow_hot, the tightest margin seen. The detector and comparator bench (detcmp) was not run at the crossings, because its timing predates the comparator's offset store. In its place the comparator offset bench ran three fixed seeds (1 to 3) at each crossing with the present comparator (schematic): the comparator decided at every bisection step, with offsets within 1.03 mV and sigmas of 0.47 mV (slow_cold_high), 0.57 (slow_passive_bcs), 0.75 (fast_cold_low), 0.76 (fast_passive_wcs) and 1.03 mV (fast_hot_low, seeds +1.03, -1.03 and +0.09 mV). Three seeds do not make a sigma, so these only show that the store works there. The detect bench, which drives the detector from the whole rotator, runs only at the locked corners through signoff and was not run at the crossings.

With the two-range detector, the detect bench's nominal draw (whole rotator for the level, then the detector and comparator through the whole calibration sequence) ran at the three crossings that `signoff sim` can reach with --at: fast_hot_low, fast_cold_low and slow_cold_high, with the tone at -23, -20 and -17 dBm (commit 43a00d9, extracted core). The passive crossings need their own corner sections and were not run with this bench. Eight of the nine decided every step right, with level margins from 2.41 to 6.60 mV. At fast_cold_low and -17 dBm the down decision read wrong (-15.2 mV). The chain's gain is highest there (312 mV of I-only output) while the low supply leaves the detector rail at about 1.48 V, so the half-tap quad steers so much of its tail into x that x falls to 0.74 V and the vdet follower is left at 5 mV, the failure that the range step mends at the locked corners. The top of the window there asks for fast_cold's drive on the low supply's rail, which the half-tap quad cannot take without a third range or more follower headroom at the low supply, and neither was built. The case stays on the pending list.

With 25 ohm stoppers the chain block bench had found +0.05 ohm of differential Re(Zin) at fast_hot_low and -0.18 ohm common mode at fast_passive_wcs, with the extracted core. 36 ohm stoppers mend both (see the input buffer notes).

CI time
-------

- **CI over its budget.** .ci/run must stay within 150 CPU-minutes. It spent 273 with the first cut, and 234 to 252 after the first attempt (trapezoidal transients at reltol 1e-3, the constellation at the code found only, a 27 ns detect timeline at 5 ps steps). The second attempt came with the extracted core: Magic's netlist cost three times the schematic's per step, and merging its parallel fingers plus KLU in the long transients brought that to 1.4 times, so the .ci/run of commit 273c27d spent 258 CPU-minutes with every bench on the extracted core (states 147, detect 51, mismatch 19, stress 16, p1db 13). The third attempt aimed at the states transient itself, which waits 15 ns for the trim to settle in each of four bit tests: a faster mirror chain settled in 4.2 to 5.7 ns at slow_hot, too slow for a 2- or 3-cycle bit test, and broke the trim ends at fast_cold (see Slow trim settling). The states transient at four corners remains the bulk of the time, and the detect draws (locked at 20 a corner) the next.

