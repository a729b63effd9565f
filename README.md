# 40 GHz 6-bit vector-sum phase rotator

A 6-bit active phase rotator for the receive path of a Q-band phased array, in IHP SG13G2 at transistor level. An emitter-follower buffer drives a two-stage 100 ohm RC polyphase filter, whose quadrature outputs are resonated by coils and feed two Gilbert cells. Each cell is weighted by a 5-bit binary current-steering DAC and signed by switching its quad, and both sum into one LC load. Bits that are off steer their current into the quad through a bleed cascode, so the quad carries full scale in every state. At start-up a SystemVerilog controller balances the Q path against the I path with a 4-bit gain trim, using one squaring detector shared in time and a latched comparator. The detector has two squarer quads, one on smaller taps that give half the detected level, and the controller picks one from the tone's level before the search, so one tone window serves every corner.

```
 inp/inn - rot_inbuf (EF) - rot_ppf -+- I - rot_cell I -+
                                     +- Q - rot_cell Q -+- rot_load (LC) -+- outp/outn
                     rot_dac I, rot_sign I |  rot_dac Q (trim), rot_sign Q |
                                                   rot_det - rot_cmp -----+
 ibias - rot_bias - every block             rot_cal (rtl/rot_cal.sv) <-----+
```

The 64 states are 5.625 degrees apart and the output phase falls by one step a state. The beamformer gives each state as I and Q words of a sign bit (1 is negative) and a 5-bit magnitude, the nearest integers on a circle of radius 31.

## Results

Figures from the `signoff run` of both configurations in the .ci/run of commit 03fe44b on a clean clone with an empty HOME. Every whole-circuit bench simulates the drawn core extracted (Magic's netlist of rot_vm with its parallel MOS fingers merged) and the other blocks as schematic transistors; signoff labels that mix "schematic". Nothing comes from a model yet. The drawn core's configuration ended SIGNOFF PASS with its layout fault caught. The rotator's ended SIGNOFF OPEN: every row that failed stands on the pending list (noise figure at slow_hot, and the model, logic bench and flow rows not built yet). Only comments, documents and the pending list changed after it.

| row | limit | tt | slow_hot | slow_cold | fast_cold | bench |
|---|---|---|---|---|---|---|
| calibration completes | 1 | 1 | 1 | 1 | 1 | states |
| detector range in the calibration (1 half tap) | | 1 | 0 | 1 | 1 | states |
| trim code found / balance code by .ac | within 1 code | 1000 / 1000 | 0111 / 1000 | 1000 / 1001 | 1000 / 1000 | states |
| average gain of the 64 states after trim | at least -4 dB | 6.58 | 0.39 | 3.15 | 8.85 | states |
| RMS phase error after trim | at most 2.8 deg | 0.65 | 0.95 | 0.87 | 0.98 | states |
| RMS gain error after trim | at most 0.5 dB | 0.13 | 0.13 | 0.15 | 0.10 | states |
| noise figure, highest-gain state | at most 13 dB | 11.34 | 14.57 (missed) | 11.36 | 8.91 | states (.noise) |
| largest phase error of eight stepped states, transient | at most 5.625 deg (2.8 at tt) | 0.43 | 0.79 | 0.55 | 0.85 | states |
| detector decisions right at -20 dBm, of 20 draws | every draw | 20 | 20 | 20 | 20 | detect |
| detector margin at -20 dBm, least to greatest | | 4.51 to 6.93 mV | 1.30 to 3.69 mV | 2.48 to 4.06 mV | 4.41 to 7.07 mV | detect |
| detector range at -20 dBm | | 1 | 0 | 1 | 1 | detect |
| I-only output for the -20 dBm tone | | 170 to 188 mV | 79 to 94 mV | 113 to 130 mV | 219 to 241 mV | detect |
| nominal draw right at -23 / -17 dBm (margin, range) | 1 | 1 / 1 (3.64, 1 / 7.15, 1) | 1 / 1 (1.55, 0 / 4.94, 0) | 1 / 1 (3.78, 0 / 4.83, 1) | 1 / 1 (5.55, 1 / 2.39, 1) | detect |
| input 1-dB compression | at least -15 dBm | -12.76 | | | | p1db |
| supply power | at most 65 mW | 58.8 | | | | power |
| largest npn13G2 VCE at 2.625 V | at most 1.6 V | 1.545 | 1.524 | 1.489 | 1.555 | stress |
| largest sg13_lv terminal pair at 2.625 V | at most 1.3 V | 1.222 | 1.163 | 1.175 | 1.283 | stress |
| least Re(Zin), 1 to 100 GHz | at least 0 ohm | 17.1 | 19.6 | 23.4 | 17.5 | stability |
| trim steps, least to largest | 0.1 to 0.3 dB | 0.238 to 0.247 | 0.240 to 0.295 | 0.264 to 0.275 | 0.189 to 0.198 | trim |
| trim ends against 1000 | at most -1.4 / at least +1.2 dB | -1.94 / +1.69 | -2.30 / +1.83 | -2.16 / +1.88 | -1.54 / +1.36 | trim |
| no tone: cal_fail | 1 | 1 | | | | notone |
| vbn loop: peaking / step overshoot | at most 1 dB / 10% | 0 / 1.2 | 0 / 2.7 | 0 / 2.0 | 0 / 0.4 | vbn_loop |
| controller outputs unknown after reset | 0 | 0 | | | | logic (Icarus) |

After that run two benches changed, and rot_det's base bias now stays on with the detector off. The detect bench now makes its level decisions at the search's four bit-test times, 16 to 64 ns after the hold, in both orders. At slow_hot it then decides wrong in 3 of 20 draws (least margins 0.35, -0.18, -1.36 and -1.63 mV at the four bit tests), which the pending list holds. Its nominal draw is right at -23 / -17 dBm at every corner, with 3.19 / 6.13 mV at tt, 1.30 / 4.11 mV at slow_hot, 3.55 / 4.37 mV at slow_cold and 5.16 / 2.45 mV at fast_cold. The stress bench also takes an operating point with the detector off. It reads 1.222, 1.208, 1.176 and 1.283 V on sg13_lv pairs and 1.545, 1.524, 1.489 and 1.555 V VCE at tt, slow_hot, slow_cold and fast_cold. These figures come from `signoff sim` on the extracted core, outside CI. The 20 draws at the other three corners were not rerun outside CI.

Mismatch at tt (mismatch bench, five draws, same run): the trim covers each draw's I/Q imbalance with 1.50 to 1.73 dB to spare, and the 64 states at each draw's balance code give 0.81 to 1.22 deg and 0.15 to 0.18 dB RMS. The detector margin is the smallest live-minus-held difference, taken in the right direction, ahead of the level decisions. The largest sg13_lv voltage at fast_cold (1.283 V) is on the comparator's first sample delay stage (node sd1), which sample's 20 ps edge kicks 23 mV above vddd; a load there would move the hold switches' timing, so it was left 17 mV under the limit. The comparator's offset is 0.60 mV sigma at the detector outputs (comparator offset bench, tt, seeds 1 to 20, schematic, before the sampling bias capacitor was halved).

The calibration's tone window, from `make tone-window` (the detect bench's nominal draw with the tone stepped in 3 dB steps from -35 to -14 dBm, extracted core, outside sign-off, on commit 4981dd2), is the range over which the signal check passes and every 0.2 dB decision is right. The range column gives the quad that the range step chose (0 full tap, 1 half tap).

| corner | window | signal check fails at | first wrong decision | range over the window |
|---|---|---|---|---|
| tt | -29 to -17 dBm | -32 dBm | -14 dBm | 0 up to -26, 1 from -23 dBm |
| slow_hot | -23 to -14 dBm (top not reached) | -26 dBm | none up to -14 dBm | 0 up to -17, 1 at -14 dBm |
| slow_cold | -29 to -17 dBm | -32 dBm | -14 dBm | 0 up to -23, 1 from -20 dBm |
| fast_cold | -35 to -17 dBm (bottom not reached) | none down to -35 dBm | -14 dBm | 0 up to -29, 1 from -26 dBm |

The window common to the four corners is -23 to -17 dBm, 3 dB either side of the benches' -20 dBm tone, and the detector_window row holds its ends at every corner. Below a window the signal check fails and the calibration stops with cal_fail. Above it the half-tap quad steers so much of its tail that the detector's follower runs out of headroom, and a down decision reads wrong. At one crossing outside the locked corners, fast transistors at -40 C and 2.375 V, the top of the window is -20 dBm (pending list).

## Blocks

| block | file | contents |
|---|---|---|
| rotator | circuits/rotator.sp | top level of the analog part |
| rot_inbuf | circuits/rot_inbuf.sp | input coupling, EF pair with 36 ohm base stoppers, vbn buffer, degenerated sinks |
| rot_ppf | circuits/rot_ppf.sp | two-stage 100 ohm RC polyphase filter, 140 pH coils (Q 12) that resonate the cell bases and carry their bias |
| rot_vm | circuits/rot_vm.sp | two cells, two DACs, two sign shifters, cascode, bleed-base and pair-base bias, output join; drawn |
| rot_cell | circuits/rot_cell.sp | five degenerated bit pairs, tail cascodes, bleed cascodes behind emitter resistors, neutralising capacitors, quad; drawn |
| rot_dac | circuits/rot_dac.sp | unit sources, steering pairs, filtered switch drivers, 4-bit gain trim, keep-alive sinks; drawn |
| rot_sign | circuits/rot_sign.sp | current-switched loads under cascodes with keep-alive, filtered gate drivers, quad bases; drawn |
| rot_load | circuits/rot_load.sp | two coils (40 pH, Q 12 at 40 GHz) and the tank capacitor |
| rot_det | circuits/rot_det.sp | two squarer quads (full taps, and smaller taps for half the detected level), one PTAT tail steered between them by rng, level shift |
| rot_cmp | circuits/rot_cmp.sp | hold, signal-check and range thresholds, HBT preamplifier with its offset stored at the collectors, collector equaliser, latched comparator, output latch |
| rot_bias | circuits/rot_bias.sp | npn reference from ibias, DAC references, PTAT branch |
| rot_cal | rtl/rot_cal.sv | calibration controller and word mux |

The core is drawn by layout/rot_vm.py, one klayout.db script that reads the device sizes from the netlists and draws the leaf cells rot_cell, rot_dac and rot_sign and the wired rot_vm level with its bias devices (doc/rot_vm_layout.png). signoff/rot_vm.toml checks all four with the kit's DRC, netgen LVS and a capacitance-only extraction, and holds the extracted core's gain at 40 GHz to a row of its own. Every whole-circuit bench of signoff/rotator.toml simulates the core extracted. `make extracted` has signoff extract the drawn rot_vm with Magic and writes that netlist through tools/merge_parallel.py, which joins the parallel fingers of each drawn MOS into one instance with m and keeps every device and capacitor; the configuration names the result as the core's extraction. Magic writes each finger as an instance (502 PSP instances where the schematic has 160), which made the whole-circuit transient three times as slow as the schematic's; merged, and with KLU in the states transient, it is 1.4 times (first 4 ns of the states transient at tt). The block design benches under benches/blocks still use the schematics, now without wire loads.

## Pins

| pin | direction | meaning |
|---|---|---|
| inp, inn | in | RF input, AC-coupled on chip, unterminated |
| outp, outn | out | RF output into 1 kohm differential and 100 fF a side |
| vdd, vddd, vss | supply | 2.5 V analog, 1.2 V MOS and logic, ground |
| ibias | in | 100 uA from the bench into the pin |
| isgn, im4..im0, qsgn, qm4..qm0 | in | words from rot_cal, CMOS levels on vddd |
| trim3..trim0 | in | Q gain trim, 0.2 dB a step, 1000 is nominal |
| det_en, sample, strobe | in | detector enable, hold (1 tracks), comparator strobe |
| chk, rchk | in | signal-check threshold (about 28 mV at the hold plates), range threshold (about 70 mV) |
| rng | in | detector range: 1 selects the half-tap quad |
| cmp | out | 1 when the live detector level is above the held one |

The controller (rtl/rot_cal.sv) runs from a 500 MHz clock. After reset, or on a rising edge of cal_req held for at least two clock cycles, it runs a fixed sequence of SETTLE + 12 + 4 BIT_CYCLES cycles (60 cycles, 120 ns, in silicon):

| step | cycles | words | rng | action |
|---|---|---|---|---|
| settle | SETTLE (16) | I 0, Q 0 | 1 | detector on, hold tracks |
| zero hold | 2 | I 0, Q 0 | 1 | no-signal level of the half-tap quad held |
| range | 2 | I +31, Q 0 | 1 | strobe with rchk; cmp high keeps the half-tap quad |
| zero hold | 2 | I 0, Q 0 | range | no-signal level of the chosen quad held |
| signal check | 2 | I +31, Q 0 | range | strobe with chk; cmp low stops with cal_fail |
| hold I | 4 | I +31, Q 0 | range | I-only level held twice, each after one cycle of tracking |
| bit tests | 4 x BIT_CYCLES (8) | I 0, Q +31 | range | trim bits from the top; cmp high (Q above I) clears the bit |

A level is only ever judged against a zero held on the same quad, because the two quads' no-signal outputs differ by their mismatch. Each trim bit test lasts BIT_CYCLES cycles, so the strobe comes 15 ns after a trim step; the whole-circuit bench runs it with 8 as well and with a settle count of 8, which the comparator's offset store needs at slow_cold (16 in silicon). When done the controller passes the pins to the DACs without a register, switches the detector off and raises cal_done. With no tone it stops with trim 1000, switches the detector off, passes the pins and raises cal_fail.

## Tools and commands

The project needs `signoff`, the sign-off command installed on this machine: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. It also needs ngspice 45 with d_cosim, Icarus Verilog 13, the IHP SG13G2 kit under $PDK_ROOT, KLayout's Python module in $PYTHON_EXE, Magic and netgen (which signoff runs), and Python 3 with numpy, pytest and matplotlib from PyPI. All packages asked for were served.

On a fresh machine:

- `make sim` simulates the whole rotator at the typical corner (calibration and stepped states in transient, 64 states by .ac, .noise) and prints its table.
- `make check` is the test command: unit tests of the measurements, the controller's sequence test in Icarus, the core's layout and its merged extraction (`make extracted`), then `signoff run signoff/rot_vm.toml` (the drawn core) and `signoff run signoff/rotator.toml` (every locked row), and the pending list. `.ci/run` installs what it needs and calls it.
- `make layout` draws the core into build/layout/ (`make layout-picture` also renews doc/rot_vm_layout.png).
- `make tone-window` runs the detect bench's nominal draw at every corner with the tone from -35 to -14 dBm in 3 dB steps (32 runs of about 0.8 CPU-minutes, outside sign-off) and writes build/tone-window.txt.
- `make detect-crossings` runs the detect bench's nominal draw at -23, -20 and -17 dBm at the three supply and temperature crossings that `signoff sim --at` reaches (fast and hot at 2.375 V, fast and cold at 2.375 V, slow and cold at 2.625 V), outside sign-off, and writes build/detect-crossings.txt.
- `make blocks` runs the block benches of benches/blocks at the typical corner, and `make crossings` at the crossings of the ranges that the locked corners leave out (fast and hot at the low supply, fast and cold at the low supply, slow and cold at the high supply, fast transistors with worst-case passives, slow transistors with best-case passives). They are design benches, not part of sign-off; benches/blocks/corner.py runs any of them at any named corner.

## Bench cost

Wall time of each bench in the .ci/run of commit 03fe44b, on 8 cores with the benches side by side (one ngspice thread each, so wall time is close to CPU time on a loaded machine), from the times of the files each run wrote. The benches took 285 minutes in all, and the whole .ci/run 290 CPU-minutes and 66 minutes of wall time, over the 150 CPU-minutes that CI may spend (pending list). The slow_cold states run, with gear, sets the wall time.

| bench | what runs | time |
|---|---|---|
| states | 144.5 ns transient with the controller in d_cosim (1 ps steps, KLU; trapezoidal, gear at slow_cold), then 81 .ac points and .noise | 35.0 to 37.5 min a corner with trapezoidal steps, 61.5 at slow_cold, 173 in all |
| detect | one .ac run for the whole rotator's output level and impedance, then a 33.5 ns transient of detector and comparator through the whole calibration sequence, per draw | 0.5 to 1.1 min a run, 60 for 80 draws and the 8 nominal window runs |
| mismatch | 17 .ac points and one or two 64-state .ac sweeps, per draw | 2.2 to 4.4 min a draw, 16 for 5 draws |
| stress | 5.25 ns transient at 0 dBm (gear, 0.4 ps steps, KLU) | 3.3 to 4.7 min a corner, 16 in all |
| p1db | 16 transients of 0.75 ns | 12 min |
| notone | 41.5 ns transient without a tone, 5 ps steps | 2.5 min, and again for the planted fault |
| trim, power, stability, vbn_loop, logic | .ac, short transients, Icarus | about 1 min or less each |
| rot_vm.toml | DRC, LVS, extraction, core gain, and LVS again for the layout fault | about 3 min |

## Documents

- doc/design_review.rst: the faults found in the plan, their fixes and the runs that cover them.
- doc/plan_revision.rst: the plan as revised after the first cut, and the chain as built.
- doc/design_notes.rst: design failures met while building, with cause and fix.
