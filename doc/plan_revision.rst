Plan revision after the first cut
=================================

The first cut met phase, gain error, compression, power, device stress and stability at the typical corner, but lost 11.1 dB between the input pins and the cell bases at tt (12.9 dB at slow_hot), reached a noise figure of 16.4 dB at tt and 21.1 dB at slow_hot, and left a comparator offset of about 3.6 mV sigma against a detector step near 10 mV. This revision changes the signal chain ahead of the cells, the cells' noise paths and the comparator. Everything not named here stays as planned.

Measured on the first cut
-------------------------

Gains from the source EMF at 40 GHz, I-only state, trim 1000, from an .ac of the whole rotator (schematic):

.. list-table::
   :header-rows: 1

   * - Node
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - input pins
     - -1.7 dB
     - -2.3
     - -1.9
     - -1.1
   * - follower emitters
     - -5.3
     - -7.5
     - -5.9
     - -3.5
   * - filter input
     - -7.2
     - -9.2
     - -7.6
     - -5.5
   * - filter outputs (cell bases)
     - -12.9
     - -15.2
     - -13.5
     - -10.8
   * - rotator output
     - -0.9
     - -8.5
     - -5.2
     - +4.5
   * - tank peak
     - 38.75 GHz
     - 37.5
     - 37.75
     - 40.25

Share of the output noise at the highest-gain state at tt (slow_hot): I-cell pairs 21% (19), Q-cell bleed cascodes 16% (18), the two quads 19% (32), Q-cell pairs 8% (6), degeneration 9% (7), filter 8% (5), buffer 6% (3), Q DAC 5% (4), coils 4% (5).

Changes
-------

- **Resonated filter load.** Each of the four filter outputs (the cell bases) gets a lumped shunt coil to the pair-base bias vbl, with a Q of 12 at 40 GHz like the output coils, sized to resonate the node's capacitance (cell bases, neutralising capacitors, wiring, about 60 to 100 fF) at 40 GHz, which takes 150 to 260 pH. The coils carry the base bias and replace the 5 kohm feed resistors. They belong to rot_ppf and stay outside the drawn core.
- **Higher-impedance filter.** With the load's capacitance resonated out, both filter stages move from 40 to 50 ohm to about 100 to 150 ohm, with the capacitors scaled to keep the poles near 34 and 46 GHz. The filter input then loads the followers less, so the coupling divider of the first cut (filter input 10 to 13 ohm a side) goes away.
- **Lighter stability network.** The followers' base stoppers shrink as far as the stability bench allows with the higher load impedance.
- **Quieter cells.** The bleed cascodes are isolated from the DAC's drain capacitance, so their emitters no longer sit at an AC ground, and the quad emitter nodes carry less capacitance (smaller quad devices or shorter wiring). Target: the quad and bleed-cascode noise at least 3 dB lower than in the first cut. The pairs' base and degeneration resistances get a noise budget, each checked against its share of compression at tt.
- **Output tank centred at tt.** The tank capacitor is set for a peak within 0.5 GHz of 40 GHz at tt, and its spread over the capacitor corners (about 10%) is charged to the gain budget.
- **Comparator offset cancelled.** The preamplifier's offset is stored during the zero hold (auto-zero, or offset stored at the preamplifier's output), to 1 mV sigma or less, so the detector step stays at least three offset sigma at every corner.
- **Coarse level step.** Where one tone window for all corners is wanted, the controller sets the squarer's tail or tap from the I-only level before the search.

Budgets
-------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Target tt
     - Target slow_hot
     - Limit
   * - pins to cell bases
     - -7 dB or better
     - -9 dB or better
     - (own target)
   * - average gain
     - +3 dB
     - -3 dB or better
     - -4 dB every corner
   * - noise figure, highest-gain state
     - 11 dB
     - 12 dB
     - 13 dB every corner
   * - input 1-dB compression
     - -13 dBm
     -
     - -15 dBm at tt
   * - supply power
     - 60 mW
     -
     - 65 mW at tt
   * - RMS phase after trim
     - 1.8 deg, with about 1 deg RMS of path phase from the code-dependent base capacitance behind the resonated load
     - 2.2 deg
     - 2.8 deg every corner
   * - comparator offset sigma
     - 1 mV or less
     - 1 mV or less
     - below a third of the detector step
   * - tank peak
     - within 0.5 GHz of 40 GHz
     -
     - (own target)

As built in the signal chain
----------------------------

- The filter is 100 ohm in both stages (47 fF and 35 fF for poles near 34 and 46 GHz). Each of its four outputs has a 140 pH coil (2.93 ohm in series, Q 12 at 40 GHz) to vbl, which resonates the cell bases and carries their bias.
- The followers' base stoppers are 25 ohm, the least that keeps the real part of the input impedance positive at the corners run (3.25 ohm at tt).
- Each bleed cascode has an emitter resistor that drops about 160 mV at its bit's current (64 ohm to 1 kohm), so the DAC's drain capacitance no longer holds its emitter at AC ground. Its base sits on a local node (vbb) about 0.2 V above the tail cascodes' base (vcas), fed with about 22 uA from vdd through a resistor into vcas and decoupled by a capacitor, so the DAC's bleed drains stay level with its tail drains. The bit-4 and bit-3 bleed cascodes shrink to Nx=2 and Nx=1.
- The output coils fall from 55 to 40 pH (Q 12) with a larger tank capacitor. The peak stays at 40.1 GHz at tt, and the lower load keeps the quads' VCE under 1.6 V at 0 dBm input with the higher gain ahead of the cells.

Chain block bench (schematic, I-only state at trim 1000, gains from the source EMF at 40 GHz; noise figure at the highest-gain state):

.. list-table::
   :header-rows: 1

   * - Node
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - cell bases
     - -5.6 dB
     - -6.9
     - -5.7
     - -5.0
   * - rotator output
     - +5.3 dB
     - -0.4
     - +2.3
     - +6.5
   * - tank peak
     - 40.1 GHz
     - 38.7
     - 38.7
     - 41.7
   * - noise figure
     - 11.5 dB
     - 13.9
     - 10.9
     - 9.3

As built in the calibration
---------------------------

- The comparator stores its preamplifier's offset at the preamplifier's output. A PMOS on each collector is diode-connected while the hold plates are shorted and keeps its current afterwards. A slow ramp on sample closes the store only after 3.5 to 5.4 ns of tracking, which the zero hold lasts and the 2 ns holds of the search do not, so the short holds and the overdrive of the signal check leave the stored offset alone. The offset bench gives 0.55 mV sigma at the detector outputs over seeds 1 to 20 at tt (schematic).
- Inverters between the dynamic latch and the set-reset latch remove the latch's state-dependent load, and RC filters on sample and det_en keep the comparator's MOS devices inside 1.3 V.
- The detector is unchanged apart from an RC on its enable. At the chain's present level its step for 0.2 dB is about 14 mV at tt and 4.7 mV at slow_hot (detector alone, schematic, no mismatch).
- The whole-circuit bench runs the controller with the silicon bit test of 8 cycles. With 2 cycles the Q DAC was still settling from each trim step at its strobe, and the search ended at 0011 at tt and slow_hot where .ac puts the balance at 1000. With 8 cycles it ends at 0111 at tt.

Range step in the calibration
-----------------------------

The detector's tone window does not follow the chain's gain. With the drawn core the I-only output for the -20 dBm tone is about 90 mV at slow_hot and 220 mV at fast_cold, and the window of each corner (nominal draw, `make tone-window`) is -29 to -17 dBm at tt, -23 to -14 dBm at slow_hot, -29 to -20 dBm at slow_cold and -35 to -20 dBm at fast_cold. The calibration must decide the 0.2 dB step right from 3 dB below to 3 dB above the -20 dBm tone at every corner.

We measured why the window ends where it does (detect bench's decision deck with the detector's nodes saved, nominal draw, extracted core):

- At slow_cold and -17 dBm (176 mV of output) the squarer steers 87% of its tail into x, x falls to 0.86 V, and the follower that shifts x down to vdet is left with 65 mV and about 6 uA. The hold's switch step then settles slowly on the vdet side only and leaves 8.7 mV toward "up" between the plates. The down decision reads wrong (-5.0 mV).
- At fast_cold and -17 dBm (320 mV) the squarer is saturated. Its step for 0.2 dB falls to 1.1 to 1.3 mV a side, less than the 1.8 mV that the hold leaves between the plates at that corner, and the down decision reads wrong (-0.2 mV).
- At slow_hot and -23 dBm (62 mV) the I-only level exceeds the signal check's threshold by only 1 dB of power, and the level decisions keep 1.3 mV.

With the drive at each squarer base written as a = A/VT, the window spans a = 0.74 (slow_hot, -23 dBm) to 5.8 (fast_cold, -17 dBm). The step for 0.2 dB goes as a I1(a)/(I0(a)+1)², which is 0.064 at the bottom, peaks near 0.34 at a = 2.5 and is 0.093 at the top. A shunt capacitor switched onto the squarer's bases was tried to lower a at high levels: its switch adds enough capacitance when off to take the slow_hot check at -23 dBm from 8.6 mV above its threshold to 0.7 to 3.6 mV (NMOS of 4 to 10 um).

Change, as read by a reviewer with only the specification and this plan, and then built:

- **Second squarer quad.** rot_det gets a second quad on the same loads, with taps that give about 0.7 of the drive and half the detected level (2.4 um tap capacitors, no switch on any RF node). The first quad and its taps stay as they are, so the bottom of the window keeps its sensitivity. One tail current (two Nx=10 devices on the PTAT bias) is steered to the quad that the range input rng selects, through a pair of 40 um NMOS between the tail and the quads' emitter nodes. The tail and its bias never switch. Each quad's emitter node has a keep-alive of a few uA, which holds the quad that is not selected, and both when the detector is off.
- **Two thresholds.** The comparator's signal check keeps its kick on the held plate, now about 28 mV at the plates at tt (T1, 34 mV in the first cut). A second kick, driven by a new input rchk, moves h up and r down by about 70 mV in all at the strobe (T2). Kicking both plates halves the capacitance that the threshold adds to each, because that capacitance divides the held signal.
- **Sequence.** The two quads' no-signal outputs differ by tens of mV of mismatch, so a level is only ever judged against a zero held on the same quad. The controller runs a fixed sequence: settle and the first zero hold with rng high, a range step of 2 cycles (words I +31, rchk and rng high, strobe on the falling edge of its second cycle) whose cmp the range register takes, a second zero hold and the signal check (chk high) on the quad that the range chose, then the hold of the I-only level and the search as before. No tone reads low in the range step and fails the check on the full-tap quad. The hold of the I-only level lasts 4 cycles and holds twice, each time after one cycle of tracking: turning the sample switches on kicks the detector output through the plates, and the second hold, which starts with the plates near vbc, kicks it little. The calibration is 60 cycles (120 ns) with the silicon bit test of 8 cycles.
- **Pins.** The analog top and the controller get rng (high from reset) and rchk.

T2 was placed from runs of the detect bench's decision deck with the range held at either value: the full-tap quad holds its margin up to about -20 dBm at slow_cold and fast_cold, where its follower runs out of headroom, and the half-tap quad is the better one above that. At slow_hot the range step stays low across the window.
