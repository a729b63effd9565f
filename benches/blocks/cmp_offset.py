"""Offset of the calibration comparator over fixed-seed mismatch draws: cmp_offset.sp once a seed."""

import argparse
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from corner import CORNERS, ROOT, corner_deck  # noqa: E402

DECK = ROOT / "benches/blocks/cmp_offset.sp"
SPAN_MV = 12.0
LIB_SECTION = re.compile(r"^(\.lib\s+corner(?:MOSlv|HBT|RES|CAP)\.lib\s+)(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def mismatch_deck(text, corner):
    """The bench at the corner, with every model section swapped for its mismatch section."""
    text = corner_deck(text, corner)
    text, count = LIB_SECTION.subn(lambda match: match.group(1) + match.group(2) + "_mismatch", text)
    if count != 4:
        raise ValueError(f"expected four model sections, found {count}")
    return text.replace("../../circuits/", f"{ROOT}/circuits/")


def offset_mv(log):
    """The bisection's result and the share of a step that reaches the gates; fails on a missing figure
    or an offset stuck at an end of the span."""
    found = re.findall(r"^offset_mv\s*=\s*(\S+)", log, re.MULTILINE)
    share = re.findall(r"^hold_share\s*=\s*(\S+)", log, re.MULTILINE)
    decisions = re.findall(r"^decision\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1 or len(share) != 1 or len(decisions) != 7:
        raise RuntimeError("the bisection did not finish")
    value = float(found[0])
    if abs(value) > SPAN_MV - 0.5:
        raise RuntimeError(f"offset {value:+.2f} mV at the end of the span")
    return value, float(share[0])


def draw(seed, corner, build):
    folder = build / f"{corner}_seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches/spiceinit", folder / ".spiceinit")
    # rndseed set in .spiceinit does not reach the kit's agauss draws; the seed option does.
    text = mismatch_deck(DECK.read_text(), corner).replace("\n.temp", f"\n.option seed={seed}\n.temp", 1)
    (folder / DECK.name).write_text(text)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "offset.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"seed {seed}: ngspice failed, see {folder / 'offset.log'}")
    return offset_mv(log)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--draws", type=int, default=20)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--build", type=Path, default=ROOT / "build/blocks/cmp_offset")
    args = parser.parse_args()
    if args.build.exists():
        shutil.rmtree(args.build)
    offsets, shares = [], []
    for seed in range(args.first_seed, args.first_seed + args.draws):
        offset, share = draw(seed, args.corner, args.build)
        offsets.append(offset)
        shares.append(share)
        print(f"seed {seed}: offset {offset:+.2f} mV", flush=True)
    # Offsets are referred to the detector outputs; the share refers them to the pair's gates.
    sigma = statistics.stdev(offsets)
    print(f"draws = {len(offsets)}")
    print(f"mean_mv = {statistics.mean(offsets):.3f}")
    print(f"sigma_mv = {sigma:.3f}")
    print(f"worst_mv = {max(abs(value) for value in offsets):.3f}")
    print(f"hold_share = {statistics.mean(shares):.3f}")
    print(f"sigma_gates_mv = {sigma * statistics.mean(shares):.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
