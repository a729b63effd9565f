"""Calibration detector: level from an .ac of the whole rotator, then 0.2 dB decisions in both orders."""

import math
import os

import numpy as np

import rotbench
from rotbench import rotmeas

TONE_DBM = float(os.environ.get("SIGNOFF_TONE_DBM", "-20"))
STEP_DB = 0.2
CLOCK_NS = 2.0
# Clock of 2 ns with rising edges at odd nanoseconds: words change on rising edges, sample and strobe
# move on falling edges, and the controller reads cmp on the rising edge after each strobe.
# The operating point already has the detector on, on the half-tap quad, and tracking, so the first
# zero hold ends at 4 ns. The range step follows, then the second zero hold on the quad that the range
# chose, the signal check and the two holds of the I-only level, the last ending at 24 ns. The four bit
# tests of the search follow as the controller makes them (8 cycles each), so the level decisions come
# 16, 32, 48 and 64 ns after the hold. Each draw runs the search twice, with the Q-only level 0.2 dB
# above and below the held level in turn, starting once each way, so every bit test sees both orders.
RANGE_STROBE_NS = 8.0
RANGE_READ_NS = 9.0
CHECK_STROBE_NS = 16.0
SEARCH_START_NS = 25.0
BIT_TEST_NS = 16.0
BITS = 4
LEVEL_STROBES_NS = [SEARCH_START_NS - 1 + BIT_TEST_NS * (n + 1) for n in range(BITS)]
STROBE_AT_NS = [CHECK_STROBE_NS] + LEVEL_STROBES_NS
ORDERS = {"up_first": [1, 0, 1, 0], "down_first": [0, 1, 0, 1]}     # 1: Q above the held level
STOP_NS = LEVEL_STROBES_NS[-1] + 1.5


def i_only(corner):
    """The rotator at the I-only state of the calibration, trim 1000, detector on and tracking."""
    levels = rotbench.state_levels(0, 8)
    levels.update({"det_en": 1, "sample": 1, "strobe": 0, "chk": 0, "rng": 1, "rchk": 0})
    return [rotbench.top_instance()] + rotbench.dc_pins(levels, corner)


def output_deck(corner):
    """Output level of the whole rotator for the -20 dBm tone, then its output impedance, in one run.

    The impedance is taken with the tone off, the input terminated and the next stage removed, by a
    differential test current into the output pins.
    """
    emf = math.sqrt(8 * rotbench.SOURCE_OHM * 1e-3 * 10 ** (TONE_DBM / 10))
    lines = rotbench.head(corner, "detect: output level and output impedance of the whole rotator, I-only state")
    lines += rotbench.supplies(corner) + rotbench.load() + rotbench.ac_source(emf)
    lines += [
        "itestp 0 outp dc 0 ac 0",
        "itestn 0 outn dc 0 ac 0",
    ]
    lines += i_only(corner)
    lines += [
        ".control",
        "ac lin 1 40G 40G",
        "let level = mag(v(outp) - v(outn))",
        "print level",
        "alter vin acmag = 0",
        "alter itestp acmag = 0.5",
        "alter itestn acmag = -0.5",
        "alter rnext resistance = 1e15",
        "alter cnextp capacitance = 1e-21",
        "alter cnextn capacitance = 1e-21",
        "ac lin 1 40G 40G",
        "let impedance = v(outp) - v(outn)",
        "let z_re = real(impedance)",
        "let z_im = imag(impedance)",
        "print z_re z_im",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5g}n {v:.6g}" for t, v in points) + ")"


def envelope(order):
    """Tone envelope relative to the I-only level, changing on rising clock edges, for one order of steps."""
    up = 10 ** (STEP_DB / 20)
    steps = [(0, 0), (5, 1), (9, 0), (13, 1)]
    steps += [(SEARCH_START_NS + BIT_TEST_NS * n, up if above else 1 / up) for n, above in enumerate(order)]
    points = []
    previous = 0
    for start, value in steps:
        points += [(start, previous), (start + 0.02, value)]
        previous = value
    return points + [(STOP_NS, previous)]


def pulses(spans, high):
    """Levels that are high over each (start, stop) span, with 20 ps edges, cut off at the end of the run."""
    points = [(0, high if spans[0][0] == 0 else 0)]
    for start, stop in spans:
        if start > 0:
            points += [(start, 0), (start + 0.02, high)]
        points += [(stop, high), (stop + 0.02, 0)]
    kept = [(time, level) for time, level in points if time < STOP_NS]
    return kept + [(STOP_NS, float(np.interp(STOP_NS, *zip(*points))))]


def controls(corner):
    high = corner.vddd
    sample = pulses([(0, 4), (10, 12), (18, 20), (22, 24)], high)
    strobe = pulses([(edge, edge + 1.98) for edge in [RANGE_STROBE_NS] + STROBE_AT_NS], high)
    chk = pulses([(13, 17)], high)
    rchk = pulses([(5, 9)], high)
    return [
        f"vdet_en det_en 0 dc {high}",
        f"vsample sample 0 {pwl(sample)}",
        f"vstrobe strobe 0 {pwl(strobe)}",
        f"vchk chk 0 {pwl(chk)}",
        f"vrchk rchk 0 {pwl(rchk)}",
        "* RANGE REGISTER",
        "* The controller's register: high from reset, it takes cmp on the rising edge after the range strobe.",
        f"vrangeclock rangeclock 0 {pwl([(0, 0), (RANGE_READ_NS, 0), (RANGE_READ_NS + 0.02, high), (STOP_NS, high)])}",
        "arangein [cmp rangeclock] [dcmp drangeclock] tologic",
        f".model tologic adc_bridge in_low={high * 0.4:.4g} in_high={high * 0.6:.4g} rise_delay=5p fall_delay=5p",
        "arange dcmp drangeclock NULL NULL drng NULL rangeflop",
        ".model rangeflop d_dff ic=1 clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p",
        "arangeout [drng] [rng] tosupply",
        f".model tosupply dac_bridge out_low=0 out_high={high} t_rise=20p t_fall=20p",
    ]


def decision_deck(corner, level, impedance):
    """Detector, hold and comparator driven through the rotator's output impedance at the measured level."""
    if impedance.real < 1.0:
        raise rotmeas.MeasurementError(f"output impedance {impedance:.3g} ohm has no usable real part")
    resistance = impedance.real / 2
    first_name, second_name = ORDERS
    lines = [
        "detect: detector, hold and comparator at the rotator's output level",
        f".include {corner.header}",
        f".include {corner.netlist}",
        # Trapezoidal 5 ps steps: the level decisions' margins at tt stay within 0.13 mV of 3 ps steps,
        # which were within 0.2 mV of gear at 2 ps, for 60% of the CPU time.
        ".option method=trap reltol=1e-3",
        ".nodeset v(ibias)=1.05",
        "",
    ]
    lines += rotbench.supplies(corner)
    lines += [
        "xbias ibias iref_i iref_q vptat vdd vddd 0 rot_bias",
        "vloadi iref_i 0 0.4",
        "vloadq iref_q 0 0.4",
        "",
        "* OUTPUT OF THE ROTATOR: its real output impedance, a side each, to vdd as the coils are",
        "* The first run takes the first order's envelope, the second run the other's.",
    ]
    first, second = ORDERS.values()
    lines += [
        f"venvelope1 envelope1 0 {pwl(envelope(first))}",
        f"venvelope2 envelope2 0 {pwl(envelope(second))}",
        "vorder order 0 dc 1",
        "vscale scale 0 dc 1",
        "benvelope envelope 0 v = v(order) * v(envelope1) + (1 - v(order)) * v(envelope2)",
        "* Each half carries half of the differential EMF, as the .ac sources below do.",
        "bdrivep ap vdd v = 0.5 * v(scale) * v(envelope) * sin(2 * pi * 40e9 * time)",
        "bdriven an vdd v = -0.5 * v(scale) * v(envelope) * sin(2 * pi * 40e9 * time)",
        "vacp sp ap dc 0 ac 0.5",
        "vacn sn an dc 0 ac -0.5",
        f"routp sp outp {resistance:.6g}",
        f"routn sn outn {resistance:.6g}",
    ]
    lines += rotbench.load()
    lines += controls(corner)
    lines += [
        "xdet outp outn det_en rng vdet vref vdd vddd 0 vptat rot_det",
        "xcmp vdet vref sample strobe chk rchk det_en cmp vdd vddd 0 rot_cmp",
        ".save v(outp) v(outn) v(cmp) v(xcmp.r) v(xcmp.h) v(rng)",
        ".control",
        "ac lin 1 40G 40G",
        "let transfer = mag(v(outp) - v(outn))",
        f"let drive = {level:.6g} / transfer",
        "alter vscale dc = $&drive",
        f"tran 5p {STOP_NS:g}n 0 5p",
        f"wrdata decisions_{first_name}.txt v(cmp) v(xcmp.r) v(xcmp.h) v(outp) v(outn) v(rng)",
        "alter vorder dc = 0",
        f"tran 5p {STOP_NS:g}n 0 5p",
        f"wrdata decisions_{second_name}.txt v(cmp) v(xcmp.r) v(xcmp.h) v(outp) v(outn) v(rng)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def decisions(time, cmp, difference, high, strobes_ns=STROBE_AT_NS):
    """Comparator output near the end of each strobe's cycle, and the input difference just before it."""
    read, margin = [], []
    for edge in strobes_ns:
        after = (edge + 0.9) * 1e-9
        before = (edge - 0.01) * 1e-9
        if time[-1] < after or time[0] > before:
            raise rotmeas.MeasurementError(f"the transient does not cover the strobe at {edge} ns")
        read.append(int(np.interp(after, time, cmp) > high / 2))
        margin.append(float(np.interp(before, time, difference)))
    return read, margin


def signed_margins(margin, expected):
    """Each level decision's margin in mV, positive in the right direction; the check is left out."""
    return [1e3 * (m if want else -m) for m, want in zip(margin[1:], expected[1:])]


def judge(read, margin, expected):
    """1 when every decision is right; the smallest margin in the right direction of the level decisions, mV."""
    return int(read == expected), min(signed_margins(margin, expected))


def combine(results):
    """Figures of both orders: every decision right, least margins overall and at each bit test."""
    figures = {"correct": 1, "margin_mv": math.inf, "check_margin_mv": math.inf}
    bits = [math.inf] * BITS
    for name, (read, margin, expected) in results.items():
        correct, least = judge(read, margin, expected)
        figures["correct"] &= correct
        figures["margin_mv"] = min(figures["margin_mv"], least)
        figures["check_margin_mv"] = min(figures["check_margin_mv"], 1e3 * margin[0])
        bits = [min(old, new) for old, new in zip(bits, signed_margins(margin, expected))]
        figures[f"decisions_{name}"] = int("".join(str(bit) for bit in read), 2)
    figures.update({f"margin_bit{n + 1}_mv": value for n, value in enumerate(bits)})
    return figures


def measure(corner):
    log = rotbench.run(output_deck(corner), "output", corner.folder)
    figures = rotmeas.read_figures(log, ["level", "z_re", "z_im"])
    level = figures["level"]
    impedance = complex(figures["z_re"], figures["z_im"])
    rotbench.run(decision_deck(corner, level, impedance), "decisions", corner.folder)
    results, ranges = {}, set()
    for name, order in ORDERS.items():
        time, values = rotmeas.read_table(corner.folder / f"decisions_{name}.txt", 6)
        read, margin = decisions(time, values[:, 0], values[:, 1] - values[:, 2], corner.vddd,
                                 [RANGE_STROBE_NS] + STROBE_AT_NS)
        # The range is what the register took on its clock edge, which a late decision can still reach.
        range_level = float(np.interp(STOP_NS * 1e-9, time, values[:, 5])) / corner.vddd
        if 0.2 < range_level < 0.8:
            raise rotmeas.MeasurementError(f"the range register ends at {range_level:.2f} of vddd ({name})")
        ranges.add(int(range_level > 0.5))
        results[name] = (read[1:], margin[1:], [1] + order)
    if len(ranges) != 1:
        raise rotmeas.MeasurementError("the two runs took different ranges before their searches")
    figures = combine(results)
    figures.update({"range": ranges.pop(), "level_mv": 1e3 * level})
    return figures


if __name__ == "__main__":
    raise SystemExit(rotbench.main(measure))
