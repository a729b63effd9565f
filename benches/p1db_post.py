"""Input 1-dB compression from the power sweep that p1db.sp appends to sweep.txt."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import rotmeas  # noqa: E402

FREQUENCY = 40e9
POWERS_DBM = np.arange(-30.0, 0.1, 2.0)
WINDOW_S = (0.5e-9, 0.75e-9)


def split_runs(time):
    """Start index of each transient in an appended wrdata file: the time axis restarts at zero."""
    starts = [0] + [int(i) + 1 for i in np.nonzero(np.diff(time) < 0)[0]]
    return starts + [len(time)]


def compression(path):
    time, values = rotmeas.read_table(path, 4)
    bounds = split_runs(time)
    if len(bounds) - 1 != POWERS_DBM.size:
        raise rotmeas.MeasurementError(f"expected {POWERS_DBM.size} runs in {path}, found {len(bounds) - 1}")
    gains = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        t = time[first:last]
        output = values[first:last, 0] - values[first:last, 1]
        source = values[first:last, 2] - values[first:last, 3]
        out = rotmeas.tone_phasor(t, output, FREQUENCY, *WINDOW_S)
        emf = rotmeas.tone_phasor(t, source, FREQUENCY, *WINDOW_S)
        gains.append(20 * np.log10(abs(out) / abs(emf)))
    return rotmeas.input_p1db(POWERS_DBM, np.array(gains)), gains[0]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        p1db, small_signal = compression(folder / "sweep.txt")
    except rotmeas.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"ip1db_dbm = {p1db:.4g}")
    print(f"small_signal_emf_gain_db = {small_signal:.4g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
