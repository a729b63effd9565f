"""One mismatch draw of the whole rotator: 64 states at trim 1000 and at the code of least RMS phase error."""

import math

import rotbench
from rotbench import rotmeas

I_ONLY, Q_ONLY = 0, 16


def measure(corner):
    untrimmed = rotbench.constellation_gains(corner, rotmeas.TRIM_MID, "ac_1000")
    start = rotmeas.trim_start(untrimmed[I_ONLY], untrimmed[Q_ONLY])
    gains, best = rotbench.search_by_ac(corner, start, first=(start,), measured={rotmeas.TRIM_MID: untrimmed})

    # Reach of the trim: the Q-only gain at both ends against the I-only gain
    ends = rotbench.ac_gains(corner, [(Q_ONLY, 0), (Q_ONLY, rotmeas.TRIM_CODES - 1)], "ends", "trim ends")
    i_gain = abs(untrimmed[I_ONLY])
    reach_up = 20 * math.log10(abs(ends[(Q_ONLY, rotmeas.TRIM_CODES - 1)]) / i_gain)
    reach_down = 20 * math.log10(i_gain / abs(ends[(Q_ONLY, 0)]))

    before = rotmeas.constellation(untrimmed)
    after = rotmeas.constellation(gains[best])
    return {
        "imbalance_db": 20 * math.log10(i_gain / abs(untrimmed[Q_ONLY])),
        "trim_cover_db": min(reach_up, reach_down),
        "best_code": best,
        "untrimmed_rms_phase_deg": before["rms_phase_deg"],
        "untrimmed_rms_gain_db": before["rms_gain_db"],
        "rms_phase_deg": after["rms_phase_deg"],
        "rms_gain_db": after["rms_gain_db"],
    }


if __name__ == "__main__":
    raise SystemExit(rotbench.main(measure))
