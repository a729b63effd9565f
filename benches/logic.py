"""Reset test of the calibration controller in Icarus; prints the count of unknown output bits."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/rot_cal.sv"),
                            str(ROOT / "tests/rtl/rot_cal_reset_tb.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        print(f"error: iverilog: {build.stderr.strip()}", file=sys.stderr)
        return 1
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=300)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    unknowns = re.search(r"^reset_unknowns = (\d+)$", run.stdout, re.MULTILINE)
    checks = re.search(r"^reset_checks = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or not unknowns or not checks or int(checks.group(1)) == 0:
        print("error: the reset test did not finish or printed no count", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {int(unknowns.group(1))}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
