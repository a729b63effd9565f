# 40 GHz 6-bit vector-sum phase rotator

A 6-bit active phase rotator for the receive path of a Q-band phased array, in IHP SG13G2 at transistor level. An emitter-follower buffer drives a two-stage 100 ohm RC polyphase filter, whose quadrature outputs are resonated by coils and feed two Gilbert cells. Each cell is weighted by a 5-bit binary current-steering DAC and signed by switching its quad, and both sum into one LC load. Bits that are off steer their current into the quad through a bleed cascode, so the quad carries full scale in every state. At start-up a SystemVerilog controller balances the Q path against the I path with a 4-bit gain trim, using one squaring detector shared in time and a latched comparator.

```
 inp/inn - rot_inbuf (EF) - rot_ppf -+- I - rot_cell I -+
                                     +- Q - rot_cell Q -+- rot_load (LC) -+- outp/outn
                     rot_dac I, rot_sign I |  rot_dac Q (trim), rot_sign Q |
                                                   rot_det - rot_cmp -----+
 ibias - rot_bias - every block             rot_cal (rtl/rot_cal.sv) <-----+
```

The 64 states are 5.625 degrees apart and the output phase falls by one step a state. The beamformer gives each state as I and Q words of a sign bit (1 is negative) and a 5-bit magnitude, the nearest integers on a circle of radius 31.

## Results

Schematic figures at the typical corner (tt, 2.5 V, 27 C) unless a corner is named. Each comes from the bench named in the first column, run by `signoff run signoff/rotator.toml` on this tree. Nothing here is extracted yet and the model is not built yet. Rows that are not met stand in `signoff/pending`.

| row | limit | tt | slow_hot | slow_cold | fast_cold | bench |
|---|---|---|---|---|---|---|
| average gain, after trim | at least -4 dB | 0.66 | -6.32 | -3.43 | 5.53 | states |
| RMS phase error, after trim | at most 2.8 deg | 0.86 | 0.85 | 0.80 | 0.61 | states |
| RMS gain error, after trim | at most 0.5 dB | 0.15 | 0.12 | 0.12 | 0.11 | states |
| RMS phase / gain error at trim 1000 | | 0.60 / 0.12 | | | 0.46 / 0.09 | states |
| trim code found | | 0111 | none (cal_fail) | none (cal_fail) | 0111 | states |
| noise figure, highest-gain state | at most 13 dB | 16.4 | 21.1 | 17.1 | 12.3 | states (.noise) |
| largest stepped-state phase error | at most 5.625 deg (2.8 at tt) | 1.11 | 0.89 | 0.59 | 0.47 | states (transient) |
| detector decisions right, of 20 draws | every draw | 19 | 0 | 18 | 3 | detect |
| detector margin, least to greatest | | 7.0 to 10.5 mV | 0.7 to 2.1 mV | 4.3 to 6.0 mV | -1.3 to 1.5 mV | detect |
| input 1-dB compression | at least -15 dBm | -9.1 | | | | p1db |
| supply power | at most 65 mW | 58.4 | | | | power |
| largest npn13G2 VCE at 2.625 V | at most 1.6 V | 1.56 | 1.57 | 1.52 | 1.54 | stress |
| largest sg13_lv terminal pair at 2.625 V | at most 1.3 V | 1.34 | 1.31 | 1.33 | 1.39 | stress |
| least Re(Zin), 1 to 100 GHz | at least 0 ohm | 31.4 | 38.8 | 41.8 | 30.5 | stability |
| controller outputs unknown after reset | 0 | 0 | | | | logic (Icarus) |

The figures come from the `signoff run signoff/rotator.toml` that CI ran on a clean clone of this tree (schematic, every block as transistors). Compression and power are held at the typical corner only, and the reset test runs once. The detector margin is the smallest live-minus-held difference, taken in the right direction, ahead of the level decisions. At slow_hot and slow_cold the controller's signal check fails, so it stops with trim 1000 and cal_fail high, and the RF rows there are taken at trim 1000.

## Blocks

| block | file | contents |
|---|---|---|
| rotator | circuits/rotator.sp | top level of the analog part |
| rot_inbuf | circuits/rot_inbuf.sp | input coupling, EF pair with 36 ohm base stoppers, vbn buffer, degenerated sinks |
| rot_ppf | circuits/rot_ppf.sp | two-stage 100 ohm RC polyphase filter, 140 pH coils (Q 12) that resonate the cell bases and carry their bias |
| rot_vm | circuits/rot_vm.sp | two cells, two DACs, two sign shifters, cascode, bleed-base and pair-base bias |
| rot_cell | circuits/rot_cell.sp | five degenerated bit pairs, tail cascodes, bleed cascodes behind emitter resistors, neutralising capacitors, quad; drawn |
| rot_dac | circuits/rot_dac.sp | unit sources, steering pairs, switch drivers, 4-bit gain trim, keep-alive sinks; drawn |
| rot_sign | circuits/rot_sign.sp | current-switched loads under cascodes with keep-alive, filtered gate drivers, quad bases; drawn |
| rot_load | circuits/rot_load.sp | two coils (40 pH, Q 12 at 40 GHz) and the tank capacitor |
| rot_det | circuits/rot_det.sp | tapped squaring detector on a PTAT tail, level shift |
| rot_cmp | circuits/rot_cmp.sp | hold, HBT preamplifier, latched comparator, output latch |
| rot_bias | circuits/rot_bias.sp | npn reference from ibias, DAC references, PTAT branch |
| rot_cal | rtl/rot_cal.sv | calibration controller and word mux |

The core's leaf cells rot_cell, rot_dac and rot_sign are drawn by layout/rot_vm.py, one klayout.db script that reads their device sizes from the netlists (doc/rot_vm_layout.png). signoff/rot_vm.toml checks them with the kit's DRC, netgen LVS and a capacitance-only extraction, and holds the extracted core's gain at 40 GHz to a row of its own. The whole-circuit benches of signoff/rotator.toml still simulate the core's schematic, with each RF net's extracted wiring lumped to ground as its wire load, because the whole-circuit transient with the extracted cells did not finish in 40 CPU-minutes.

## Pins

| pin | direction | meaning |
|---|---|---|
| inp, inn | in | RF input, AC-coupled on chip, unterminated |
| outp, outn | out | RF output into 1 kohm differential and 100 fF a side |
| vdd, vddd, vss | supply | 2.5 V analog, 1.2 V MOS and logic, ground |
| ibias | in | 100 uA from the bench into the pin |
| isgn, im4..im0, qsgn, qm4..qm0 | in | words from rot_cal, CMOS levels on vddd |
| trim3..trim0 | in | Q gain trim, 0.2 dB a step, 1000 is nominal |
| det_en, sample, strobe, chk | in | detector enable, hold (1 tracks), comparator strobe, signal-check offset |
| cmp | out | 1 when the live detector level is above the held one |

The controller (rtl/rot_cal.sv) runs from a 500 MHz clock. Each trim bit test lasts BIT_CYCLES cycles (8 in silicon, so the strobe comes 15 ns after a trim step); the whole-circuit bench runs it with 2 and a settle count of 4, which is harder. After reset, or on a rising edge of cal_req held for at least two clock cycles, it holds the no-signal level, checks that the I-only level lies above it by a threshold (chk), holds the I-only level and tests the four trim bits from the top with the Q-only level. It then passes the pins to the DACs without a register and raises cal_done. With no tone it stops with trim 1000, switches the detector off, passes the pins and raises cal_fail.

## Tools and commands

The project needs `signoff`, the sign-off command installed on this machine: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. It also needs ngspice 45 with d_cosim, Icarus Verilog 13, the IHP SG13G2 kit under $PDK_ROOT, KLayout's Python module in $PYTHON_EXE, Magic and netgen (which signoff runs), and Python 3 with numpy, pytest and matplotlib from PyPI. All packages asked for were served.

On a fresh machine:

- `make sim` simulates the whole rotator at the typical corner (calibration and stepped states in transient, 64 states by .ac, .noise) and prints its table.
- `make check` is the test command: unit tests of the measurements, the controller's sequence test in Icarus, the core's layout (`make layout`), then `signoff run signoff/rot_vm.toml` (the drawn core) and `signoff run signoff/rotator.toml` (every locked row), and the pending list. `.ci/run` installs what it needs and calls it.
- `make layout` draws the core's leaf cells into build/layout/ (`make layout-picture` also renews doc/rot_vm_layout.png).
- `make blocks` runs the block benches of benches/blocks at the typical corner, and `make crossings` at the crossings of the ranges that the locked corners leave out (fast and hot at the low supply, fast and cold at the low supply, slow and cold at the high supply, fast transistors with worst-case passives, slow transistors with best-case passives). They are design benches, not part of sign-off; benches/blocks/corner.py runs any of them at any named corner.

## Bench cost

CPU time of each bench at the typical corner, one ngspice thread each (`signoff sim`, schematic):

| bench | what runs | CPU time |
|---|---|---|
| states | 60.5 ns transient with the controller in d_cosim, 128 .ac points, .noise | 13.5 min |
| detect | two .ac of the whole rotator and a 55 ns transient of detector and comparator, per draw | about 1 min |
| p1db | 16 transients of 0.75 ns | 1.9 min |
| stress | 5.25 ns transient at 0 dBm, 314 devices scanned | 1.7 min |
| power | 1 ns transient | 0.3 min |
| stability | two .ac sweeps, 1 to 100 GHz | 0.1 min |
| logic | reset test in Icarus | under 0.1 min |

The states bench is over the plan's 10 minutes a corner. Most of it is the transient, 60 ns at a 1 ps step, of which 41 ns are reset and calibration. The detector needs about 12 ns from det_en before the first hold, which sets the bench's reset time and its settle count of four cycles, so the transient cannot be shortened much without a faster detector turn-on.

In CI on 8 cores the rows took 16 minutes and the planted fault, which reruns the detect bench at every corner, 9 minutes. The whole of .ci/run, with its installs and the unit tests, took 26 minutes (1538 s), within the plan's aim of 30.

## Documents

- doc/design_review.rst: the faults found in the plan, their fixes and the runs that cover them.
- doc/plan_revision.rst: the plan as revised after the first cut, and the chain as built.
- doc/design_notes.rst: design failures met while building, with cause and fix.
