# 40 GHz 6-bit vector-sum phase rotator

A 6-bit active phase rotator for the receive path of a Q-band phased array, in IHP SG13G2 at transistor level. An emitter-follower buffer drives a two-stage RC polyphase filter, whose quadrature outputs feed two Gilbert cells. Each cell is weighted by a 5-bit binary current-steering DAC and signed by switching its quad, and both sum into one LC load. Bits that are off steer their current into the quad through a bleed cascode, so the quad carries full scale in every state. At start-up a SystemVerilog controller balances the Q path against the I path with a 4-bit gain trim, using one squaring detector shared in time and a latched comparator.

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

RESULTS_TABLE

## Blocks

| block | file | contents |
|---|---|---|
| rotator | circuits/rotator.sp | top level of the analog part |
| rot_inbuf | circuits/rot_inbuf.sp | input coupling, EF pair with base stoppers, vbn buffer, degenerated sinks |
| rot_ppf | circuits/rot_ppf.sp | two-stage RC polyphase filter, base-bias feed |
| rot_vm | circuits/rot_vm.sp | two cells, two DACs, two sign shifters, cascode and pair-base bias |
| rot_cell | circuits/rot_cell.sp | five degenerated bit pairs, tail and bleed cascodes, neutralising capacitors, quad |
| rot_dac | circuits/rot_dac.sp | unit sources, steering pairs, switch drivers, 4-bit gain trim, keep-alive sinks |
| rot_sign | circuits/rot_sign.sp | current-switched loads under cascodes with keep-alive, quad bases |
| rot_load | circuits/rot_load.sp | two coils (55 pH, Q 12 at 40 GHz) and the tank capacitor |
| rot_det | circuits/rot_det.sp | tapped squaring detector on a PTAT tail, level shift |
| rot_cmp | circuits/rot_cmp.sp | hold, HBT preamplifier, latched comparator, output latch |
| rot_bias | circuits/rot_bias.sp | npn reference from ibias, DAC references, PTAT branch |
| rot_cal | rtl/rot_cal.sv | calibration controller and word mux |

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

The controller (rtl/rot_cal.sv) runs from a 500 MHz clock. After reset, or on a rising edge of cal_req held for at least two clock cycles, it holds the no-signal level, checks that the I-only level lies above it by a threshold (chk), holds the I-only level and tests the four trim bits from the top with the Q-only level. It then passes the pins to the DACs without a register and raises cal_done. With no tone it stops with trim 1000, switches the detector off, passes the pins and raises cal_fail.

## Tools and commands

The project needs `signoff`, the sign-off command installed on this machine: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. It also needs ngspice 45 with d_cosim, Icarus Verilog 13, the IHP SG13G2 kit under $PDK_ROOT, and Python 3 with numpy, pytest and matplotlib from PyPI. All packages asked for were served.

On a fresh machine:

- `make sim` simulates the whole rotator at the typical corner (calibration and stepped states in transient, 64 states by .ac, .noise) and prints its table.
- `make check` is the test command: unit tests of the measurements, the controller's sequence test in Icarus, then `signoff run signoff/rotator.toml` on the whole configuration, and the pending list. `.ci/run` installs what it needs and calls it.
- `make blocks` runs the block benches of benches/blocks at the typical corner. They are design benches, not part of sign-off.

## Bench cost

BENCH_COST

## Documents

- doc/design_review.rst: the faults found in the plan, their fixes and the runs that cover them.
- doc/design_notes.rst: design failures met while building, with cause and fix.
