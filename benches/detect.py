"""Calibration detector: level from an .ac of the whole rotator, then 0.2 dB decisions in both orders."""

import math
import os

import numpy as np

import rotbench
from rotbench import rotmeas

TONE_DBM = float(os.environ.get("DETECT_TONE_DBM", "-20"))   # other levels only for make tone-window
STEP_DB = 0.2
CLOCK_NS = 2.0
# Clock of 2 ns with rising edges at odd nanoseconds: words change on rising edges, sample and strobe
# move on falling edges, and the controller reads cmp on the rising edge after each strobe.
# The operating point already has the detector on and tracking, so the zero hold ends at 4 ns.
STROBE_AT_NS = [8.0, 12.0, 20.0, 24.0]
# Signal check without and with a tone, then up and down against the held I-only level.
EXPECTED = [0, 1, 1, 0]
STOP_NS = 27.0


def i_only(corner):
    """The rotator at the I-only state of the calibration, trim 1000, detector on and tracking."""
    levels = rotbench.state_levels(0, 8)
    levels.update({"det_en": 1, "sample": 1, "strobe": 0, "chk": 0})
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


def envelope():
    """Tone envelope relative to the I-only level, changing on rising clock edges."""
    up = 10 ** (STEP_DB / 20)
    down = 1 / up
    steps = [(0, 0), (9, 1), (17, up), (21, down)]
    points = []
    previous = 0
    for start, value in steps:
        points += [(start, previous), (start + 0.02, value)]
        previous = value
    return points + [(STOP_NS, previous)]


def controls(corner):
    high = corner.vddd
    # Zero hold until 4 ns, check from 5 to 13 ns, then the hold of the I-only level 1 ns before the
    # words change.
    sample = [(0, high), (4, high), (4.02, 0), (14, 0), (14.02, high), (16, high), (16.02, 0)]
    strobe = [(0, 0)]
    for edge in STROBE_AT_NS:
        strobe += [(edge, 0), (edge + 0.02, high), (edge + 1.98, high), (edge + 2.0, 0)]
    chk = [(0, 0), (5, 0), (5.02, high), (13, high), (13.02, 0)]
    return [
        f"vdet_en det_en 0 dc {high}",
        f"vsample sample 0 {pwl(sample + [(STOP_NS, 0)])}",
        f"vstrobe strobe 0 {pwl(strobe + [(STOP_NS, 0)])}",
        f"vchk chk 0 {pwl(chk + [(STOP_NS, 0)])}",
    ]


def decision_deck(corner, level, impedance):
    """Detector, hold and comparator driven through the rotator's output impedance at the measured level."""
    if impedance.real < 1.0:
        raise rotmeas.MeasurementError(f"output impedance {impedance:.3g} ohm has no usable real part")
    resistance = impedance.real / 2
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
        f"venvelope envelope 0 {pwl(envelope())}",
        "vscale scale 0 dc 1",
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
        "xdet outp outn det_en vdet vref vdd vddd 0 vptat rot_det",
        "xcmp vdet vref sample strobe chk det_en cmp vdd vddd 0 rot_cmp",
        ".save v(outp) v(outn) v(cmp) v(xcmp.r) v(xcmp.h)",
        ".control",
        "ac lin 1 40G 40G",
        "let transfer = mag(v(outp) - v(outn))",
        f"let drive = {level:.6g} / transfer",
        "alter vscale dc = $&drive",
        f"tran 5p {STOP_NS:g}n 0 5p",
        "wrdata decisions.txt v(cmp) v(xcmp.r) v(xcmp.h) v(outp) v(outn)",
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


def judge(read, margin, expected=EXPECTED):
    """1 when every decision is right; the smallest margin in the right direction of the level decisions, mV."""
    correct = int(read == expected)
    signed = [m if want else -m for m, want in zip(margin[2:], expected[2:])]
    return correct, 1e3 * min(signed)


def measure(corner):
    log = rotbench.run(output_deck(corner), "output", corner.folder)
    figures = rotmeas.read_figures(log, ["level", "z_re", "z_im"])
    level = figures["level"]
    impedance = complex(figures["z_re"], figures["z_im"])
    rotbench.run(decision_deck(corner, level, impedance), "decisions", corner.folder)
    time, values = rotmeas.read_table(corner.folder / "decisions.txt", 5)
    read, margin = decisions(time, values[:, 0], values[:, 1] - values[:, 2], corner.vddd)
    correct, margin_mv = judge(read, margin)
    return {
        "correct": correct,
        "margin_mv": margin_mv,
        "level_mv": 1e3 * level,
        "decisions": int("".join(str(bit) for bit in read), 2),
    }


if __name__ == "__main__":
    raise SystemExit(rotbench.main(measure))
