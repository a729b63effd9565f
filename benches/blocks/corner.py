"""Runs a block bench at a named corner: the locked four and the crossings that the supply and temperature ranges allow."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# name: MOS, HBT, resistor and capacitor corners, temperature, vdd, vddd
CORNERS = {
    "tt": ("tt", "typ", "typ", "typ", 27, 2.5, 1.2),
    "slow_hot": ("ss", "wcs", "wcs", "wcs", 85, 2.375, 1.14),
    "slow_cold": ("ss", "wcs", "wcs", "wcs", -40, 2.375, 1.14),
    "fast_cold": ("ff", "bcs", "bcs", "bcs", -40, 2.625, 1.26),
    # CROSSINGS
    "fast_hot_low": ("ff", "bcs", "bcs", "bcs", 85, 2.375, 1.14),
    "fast_cold_low": ("ff", "bcs", "bcs", "bcs", -40, 2.375, 1.14),
    "slow_cold_high": ("ss", "wcs", "wcs", "wcs", -40, 2.625, 1.26),
    "fast_passive_wcs": ("ff", "bcs", "wcs", "wcs", 27, 2.5, 1.2),
    "slow_passive_bcs": ("ss", "wcs", "bcs", "bcs", 27, 2.5, 1.2),
}
CROSSINGS = ["fast_hot_low", "fast_cold_low", "slow_cold_high", "fast_passive_wcs", "slow_passive_bcs"]

LIB_LINE = re.compile(r"^\.lib\s+corner(MOSlv|HBT|RES|CAP)\.lib\s+\S+\s*$", re.IGNORECASE)
TEMP_LINE = re.compile(r"^\.temp\s+\S+\s*$", re.IGNORECASE)
SUPPLY_LINE = re.compile(r"^\.param\s+vsup\s*=.*$", re.IGNORECASE)


def corner_deck(text, name):
    """The deck with its model sections, temperature and supplies set for the corner; fails on a deck without them."""
    mos, hbt, res, cap, temp, vdd, vddd = CORNERS[name]
    sections = {"moslv": f"mos_{mos}", "hbt": f"hbt_{hbt}", "res": f"res_{res}", "cap": f"cap_{cap}"}
    seen = set()
    lines = []
    for line in text.splitlines():
        match = LIB_LINE.match(line)
        if match:
            kind = match.group(1).lower()
            seen.add(kind)
            line = f".lib corner{match.group(1)}.lib {sections[kind]}"
        elif TEMP_LINE.match(line):
            seen.add("temp")
            line = f".temp {temp}"
        elif SUPPLY_LINE.match(line):
            seen.add("supply")
            line = f".param vsup={vdd} vlogic={vddd}"
        lines.append(line)
    missing = {"moslv", "hbt", "res", "cap", "temp", "supply"} - seen
    if missing:
        raise ValueError("the deck has no line for " + ", ".join(sorted(missing)))
    return "\n".join(lines) + "\n"


def run(deck, name, build):
    folder = build / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches/spiceinit", folder / ".spiceinit")
    text = corner_deck(deck.read_text(), name).replace("../../circuits/", f"{ROOT}/circuits/")
    target = folder / deck.name
    target.write_text(text)
    result = subprocess.run(["ngspice", "-b", target.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    return result.returncode, log


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", type=Path)
    parser.add_argument("corners", nargs="+", help="corner names, or 'crossings'")
    parser.add_argument("--build", type=Path, default=ROOT / "build/blocks")
    args = parser.parse_args()
    names = []
    for name in args.corners:
        names += CROSSINGS if name == "crossings" else [name]
    failed = 0
    for name in names:
        if name not in CORNERS:
            print(f"unknown corner {name}", file=sys.stderr)
            return 2
        code, log = run(args.deck, name, args.build)
        lines = [line for line in log.splitlines() if " = " not in line]
        errors = [line for line in lines if re.search(r"^error|too small|aborted|interrupted", line, re.I)]
        # The HBT model's NaN message at the first operating-point iteration and singular-matrix
        # warnings during gmin stepping are printed as notes; the run itself decides.
        notes = [line for line in lines if re.search(r"received nan|singular matrix", line, re.I)]
        status = "ran" if code == 0 and not errors else "FAILED"
        failed += status == "FAILED"
        print(f"=== {args.deck.stem} at {name}: {status}")
        for line in log.splitlines():
            if " = " in line and not line.startswith(("Reference", "No. of", "Doing analysis")):
                print("  " + line.strip())
        for line in errors[:5]:
            print("  ! " + line.strip())
        for line in sorted(set(notes))[:3]:
            print("  note: " + line.strip())
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
