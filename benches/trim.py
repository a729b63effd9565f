"""Q-path gain trim: gain of the Q-only state at each of the 16 trim codes, by .ac of the whole rotator."""

import rotbench
from rotbench import rotmeas

Q_ONLY = 16                                   # I word 0, Q word +31


def measure(corner):
    points = [(Q_ONLY, code) for code in range(rotmeas.TRIM_CODES)]
    gains = rotbench.ac_gains(corner, points, "trim", "Q-only state at every trim code")
    return rotmeas.trim_steps([gains[point] for point in points])


if __name__ == "__main__":
    raise SystemExit(rotbench.main(measure))
