"""Device stress of the whole rotator at 0 dBm input: every npn13G2 VCE and every sg13_lv terminal pair."""

import itertools
from pathlib import Path

import numpy as np

import rotbench
from rotbench import rotmeas
from netlist import devices, parse_subcircuits

INPUT_DBM = 0.0
STEP_NS = 0.75
# state, detector enabled, detector range: both signs of each path, both cells on, all magnitudes zero
SEQUENCE = [(0, 1, 1), (32, 1, 1), (16, 1, 0), (48, 1, 0), (8, 0, 0), (40, 0, 0), (None, 0, 0)]
EDGE_NS = 0.02                               # the controller's output edges, as in the states bench
TRIM_CODE = 15                               # the top trim code gives the largest swing
# After the calibration the detector stays off for the whole of normal operation. Its nodes settle over
# microseconds once det_en falls, far beyond the transient, so that state is read from an operating point.
IDLE = (0, 0, 0)


def kit_devices(corner):
    text = corner.netlist.read_text()
    text += "\n".join(Path(rotbench.ROOT / level).read_text() for level in rotbench.LEVELS)
    top_nets = rotbench.top_instance().split()[1:-1]
    found = devices(parse_subcircuits(text), "rotator", top_nets, "xrot")
    if not any(kind == "npn13g2" for _, kind, _ in found):
        raise rotmeas.MeasurementError("no npn13G2 found in the netlist")
    if not any(kind.startswith("sg13_lv") for _, kind, _ in found):
        raise rotmeas.MeasurementError("no sg13_lv device found in the netlist")
    return found


def levels_at(entry):
    state, detector, detector_range = entry
    if state is None:
        levels = {pin: 0 for pin in rotbench.WORD_PINS}
        levels.update({pin: 1 for pin in rotbench.TRIM_PINS})
    else:
        levels = rotbench.state_levels(state, TRIM_CODE)
    levels["det_en"] = detector
    levels["rng"] = detector_range
    return levels


def pin_sources(corner):
    """Pins of the transient's sequence; their DC values are the idle state of the operating point."""
    lines = []
    # The hold tracks whenever the detector is on, as the controller has it outside its short holds.
    pins = rotbench.WORD_PINS + rotbench.TRIM_PINS + ["det_en", "sample", "rng"]
    for pin in pins:
        key = "det_en" if pin == "sample" else pin
        points = []
        for n, entry in enumerate(SEQUENCE):
            level = levels_at(entry)[key] * corner.vddd
            start = n * STEP_NS
            points += [(start + (EDGE_NS if n else 0.0), level), (start + STEP_NS, level)]
        idle = levels_at(IDLE)[key] * corner.vddd
        lines.append(f"v{pin} {pin} 0 dc {idle:.4g} pwl(" + " ".join(f"{t:.4g}n {v:.4g}" for t, v in points) + ")")
    for pin in ("strobe", "chk", "rchk"):
        lines.append(f"v{pin} {pin} 0 0")
    return lines


def deck(corner, nets):
    amplitude = np.sqrt(8 * rotbench.SOURCE_OHM * 1e-3 * 10 ** (INPUT_DBM / 10)) / 2
    stop_ns = STEP_NS * len(SEQUENCE)
    lines = rotbench.head(corner, "stress: 0 dBm, both signs, extreme codes, sign changes and idle",
                          "method=gear reltol=1e-4 klu")
    lines += rotbench.supplies(corner) + rotbench.load()
    lines += [
        f"vtonep sp 0 sin(0 {amplitude:.6g} {rotbench.FREQUENCY:g})",
        f"vtonen sn 0 sin(0 {-amplitude:.6g} {rotbench.FREQUENCY:g})",
        "rsourcep sp inp 50",
        "rsourcen sn inn 50",
        rotbench.top_instance(),
    ]
    lines += pin_sources(corner)
    saved = " ".join(f"v({net})" for net in nets)
    lines += [
        f".save {saved}",
        ".control",
        "op",
        f"wrdata idle.txt {saved}",
        "destroy",
        # 0.4 ps: with 0.5 ps steps the tt run stopped on a time step at the Q sign change, where the
        # sign sink saturates and its self-heating node ran into a NaN.
        f"tran 0.4p {stop_ns:.4g}n 0 0.4p",
        f"wrdata stress.txt {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def worst(found, waveform):
    """Largest VCE of the npn13G2 and largest terminal-pair voltage of the sg13_lv devices, with their names."""
    def v(net):
        return 0.0 if net == "0" else waveform[net]

    vce = max(((np.max(v(t["c"]) - v(t["e"])), path) for path, kind, t in found if kind == "npn13g2"))
    pairs = []
    for path, kind, terminals in found:
        if not kind.startswith("sg13_lv"):
            continue
        for a, b in itertools.combinations(("d", "g", "s", "b"), 2):
            pairs.append((np.max(np.abs(v(terminals[a]) - v(terminals[b]))), f"{path} {a}{b}"))
    return vce, max(pairs)


def worst_of_runs(found, runs):
    """Worst VCE and lv pair over every run (name -> waveform), each run's own worst, and a line for each."""
    figures, report = {}, []
    for name, waveform in runs.items():
        (vce, vce_device), (lv, lv_device) = worst(found, waveform)
        figures[f"vce_{name}_v"], figures[f"lv_{name}_v"] = vce, lv
        report += [f"{name} vce {vce:.4f} {vce_device}", f"{name} lv {lv:.4f} {lv_device}"]
    figures["vce_max_v"] = max(figures[f"vce_{name}_v"] for name in runs)
    figures["lv_max_v"] = max(figures[f"lv_{name}_v"] for name in runs)
    return figures, report


def measure(corner):
    found = kit_devices(corner)
    nets = sorted({net for _, _, terminals in found for net in terminals.values() if net != "0"})
    log = rotbench.run(deck(corner, nets), "stress", corner.folder)
    if "Transient op started" in log:
        raise rotmeas.MeasurementError("an operating point fell back to a transient one")
    runs = {}
    for name, table in (("idle", "idle.txt"), ("swing", "stress.txt")):
        _, values = rotmeas.read_table(corner.folder / table, len(nets))
        runs[name] = {net: values[:, n] for n, net in enumerate(nets)}
    figures, report = worst_of_runs(found, runs)
    (corner.folder / "worst.txt").write_text("\n".join(report) + "\n")
    return {**figures, "devices": len(found)}


if __name__ == "__main__":
    raise SystemExit(rotbench.main(measure))
