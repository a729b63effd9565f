"""Shared parts of the rotator's command benches: the corner, the deck head, the top instance and ngspice."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import rotmeas  # noqa: E402

FREQUENCY = 40e9
SOURCE_OHM = 100.0
LEVELS = ["circuits/rotator.sp"]               # rot_vm comes extracted, with the cells
# A start for the bias reference, added when mismatch draws lost the operating point there to the HBT
# self-heating model; the bias pin has since become the reference diode node itself.
NODESET = ".nodeset v(ibias)=1.05"

# Pins of the analog top, in its port order after the supplies and bias
WORD_PINS = ["isgn", "im4", "im3", "im2", "im1", "im0", "qsgn", "qm4", "qm3", "qm2", "qm1", "qm0"]
TRIM_PINS = ["trim3", "trim2", "trim1", "trim0"]
CONTROL_PINS = ["det_en", "sample", "strobe", "chk", "rng", "rchk"]


class Corner:
    """The corner that signoff sets in the environment."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddd = float(os.environ["SIGNOFF_VDDD"])
        except KeyError as missing:
            raise rotmeas.MeasurementError(f"not run by signoff: {missing} is not set") from missing
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise rotmeas.MeasurementError(f"missing {path}")


def head(corner, title, options="method=gear reltol=1e-4"):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += [f".option {options}", NODESET, ""]
    return lines


def top_instance():
    pins = ["inp", "inn", "outp", "outn", "vdd", "vddd", "0", "ibias"] + WORD_PINS + TRIM_PINS
    pins += CONTROL_PINS + ["cmp"]
    return "xrot " + " ".join(pins) + " rotator"


def supplies(corner):
    return [
        f"vsupply vdd 0 {corner.vdd}",
        f"vdigital vddd 0 {corner.vddd}",
        "ibench vdd ibias 100u",
    ]


def load():
    # Next stage: its own noise is its own, so the resistor is noiseless.
    return [
        "rnext outp outn 1k noisy=0",
        "cnextp outp 0 100f",
        "cnextn outn 0 100f",
    ]


def ac_source(magnitude=1.0, noisy=True):
    """100 ohm differential source for .ac and .noise, one independent source split by ideal halves."""
    lines = [
        f"vin d 0 dc 0 ac {magnitude:.6g}",
        "esourcep sp 0 d 0 0.5",
        "esourcen sn 0 d 0 -0.5",
    ]
    if noisy:
        return lines + ["rsourcep sp inp 50", "rsourcen sn inn 50"]
    return lines + [
        "* The source's own noise is added at 290 K by the bench, so its resistors are noiseless here.",
        "rsourcep sp inp 50 noisy=0",
        "rsourcen sn inn 50 noisy=0",
    ]


def dc_pins(levels, corner):
    """DC sources for the digital pins, from a mapping pin -> 0/1."""
    return [f"v{pin} {pin} 0 dc {corner.vddd if level else 0}" for pin, level in levels.items()]


def state_levels(k, trim_code):
    i_sign, i_mag, q_sign, q_mag = rotmeas.state_word(k)
    bits = rotmeas.word_bits(i_sign, i_mag) + rotmeas.word_bits(q_sign, q_mag)
    levels = dict(zip(WORD_PINS, bits))
    levels.update({pin: (trim_code >> (3 - n)) & 1 for n, pin in enumerate(TRIM_PINS)})
    return levels


def ac_gains(corner, points, name="ac", title="64 states by .ac"):
    """Gain from the source EMF to the output pins at 40 GHz for each (state, trim code) in points."""
    lines = head(corner, f"{name}: {title}")
    lines += supplies(corner) + load() + ac_source() + [top_instance()]
    lines += dc_pins(state_levels(*points[0]), corner)
    lines += dc_pins({pin: 0 for pin in CONTROL_PINS}, corner)
    # Every operating point goes straight to gmin stepping from zero. Plain Newton from the previous
    # point's solution failed on every point, and in one mismatch draw it ran into a NaN that ngspice's
    # thermal limiting clears only once a run, after which every fallback failed.
    lines += [".control", "option noopiter"]
    for n, (k, code) in enumerate(points):
        for pin, level in state_levels(k, code).items():
            lines.append(f"alter v{pin} dc={corner.vddd if level else 0}")
        lines += [
            "ac lin 1 40G 40G",
            "let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))",
            f"let re_{n} = real(gain)",
            f"let im_{n} = imag(gain)",
            f"print re_{n} im_{n}",
            "destroy",
        ]
    lines += [".endc", ".end"]
    log = run("\n".join(lines) + "\n", name, corner.folder)
    if "Transient op started" in log:
        raise rotmeas.MeasurementError(f"{name}: an operating point fell back to a transient one")
    values = rotmeas.read_figures(log, [f"{part}_{n}" for n in range(len(points)) for part in ("re", "im")])
    return {point: complex(values[f"re_{n}"], values[f"im_{n}"]) for n, point in enumerate(points)}


def constellation_gains(corner, code, name):
    """The 64 state gains at one trim code."""
    gains = ac_gains(corner, [(k, code) for k in range(rotmeas.STATES)], name)
    return [gains[(k, code)] for k in range(rotmeas.STATES)]


I_ONLY, Q_ONLY = 0, 16                        # state 0: I +31, Q 0; state 16: I 0, Q +31


def trim_gains(corner):
    """I-only gain at trim 1000 and the Q-only gain at each trim code."""
    points = [(I_ONLY, rotmeas.TRIM_MID)] + [(Q_ONLY, code) for code in range(rotmeas.TRIM_CODES)]
    gains = ac_gains(corner, points, "trim", "I-only state and the Q-only state at every trim code")
    return gains[points[0]], [gains[point] for point in points[1:]]


def run(deck_text, name, folder, timeout_s=3600):
    """Runs one ngspice deck in the bench's folder; fails on any sign that the simulation went wrong."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=timeout_s)
    except subprocess.TimeoutExpired as error:
        raise rotmeas.MeasurementError(f"{name}: ngspice did not finish in {timeout_s} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise rotmeas.MeasurementError(f"{name}: ngspice exited {result.returncode}")
    rotmeas.check_log(log)
    return log


def main(measure):
    """Runs a bench's measure(corner) and prints its figures; any failure exits non-zero."""
    try:
        figures = measure(Corner())
    except rotmeas.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
