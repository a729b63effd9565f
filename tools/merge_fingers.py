"""Merges the parallel MOS fingers of an extracted netlist into one device each, with its fingers as ng.

Magic extracts every finger of a multi-finger MOS as a device of its own, so the DAC's trim mirrors
(80 fingers of 2 um) reach the simulator as 80 PSP instances, which tripled the whole-circuit
transient. Fingers that share gate, bulk, the pair of drain and source nets, model, length and
finger width are one device in the schematic too. Junction areas and perimeters add up, and every
wiring capacitor is kept as extracted.
"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZES = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    """An extracted netlist that cannot be merged."""


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse_mos(line):
    """(drain, gate, source, bulk, model, parameters) of a MOS line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "xX" or len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unexpected word {word!r} in: {line.strip()}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l") + SIZES:
        if key not in params:
            raise NetlistError(f"no {key} in: {line.strip()}")
    if params.get("ng", "1") != "1":
        raise NetlistError(f"a finger with ng already set: {line.strip()}")
    return words[1], words[2], words[3], words[4], words[5], params


def merge(text):
    """The netlist with parallel fingers merged; other lines are kept in their order."""
    groups = {}
    order = []
    out = []
    for line in text.splitlines():
        if line.lstrip().startswith("+"):
            raise NetlistError("continuation lines are not expected in an extracted netlist")
        mos = parse_mos(line)
        if mos is None:
            if line.lower().startswith(".ends") and groups:
                out += [device_line(n, key, group) for n, (key, group) in enumerate(
                    (key, groups[key]) for key in order)]
                groups, order = {}, []
            out.append(line)
            continue
        drain, gate, source, bulk, model, params = mos
        sizes = {key: number(params[key]) for key in SIZES}
        if source < drain:
            drain, source = source, drain
            sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
            sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]
        key = (drain, gate, source, bulk, model, params["l"], params["w"], params.get("pre_layout", "0"))
        if key not in groups:
            groups[key] = {"fingers": 0, **dict.fromkeys(SIZES, 0.0)}
            order.append(key)
        group = groups[key]
        group["fingers"] += 1
        for name in SIZES:
            group[name] += sizes[name]
    if groups:
        raise NetlistError("a subcircuit is not closed by .ends")
    return "\n".join(out) + "\n"


def device_line(n, key, group):
    drain, gate, source, bulk, model, length, width, pre_layout = key
    fingers = group["fingers"]
    total = number(width) * fingers
    return (f"XM{n} {drain} {gate} {source} {bulk} {model} w={total:.6g} l={length} ng={fingers} "
            f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g} "
            f"pre_layout={pre_layout}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args()
    try:
        merged = merge(args.source.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(merged)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
