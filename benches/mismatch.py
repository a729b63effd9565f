"""One mismatch draw of the whole rotator: 64 states at trim 1000 and at the code that balances Q against I."""

import rotbench
from rotbench import rotmeas


def measure(corner):
    i_gain, q_gains = rotbench.trim_gains(corner)
    code, cover = rotmeas.balance_code(i_gain, q_gains)
    before = rotmeas.constellation(rotbench.constellation_gains(corner, rotmeas.TRIM_MID, "ac_1000"))
    after = before
    if code != rotmeas.TRIM_MID:
        after = rotmeas.constellation(rotbench.constellation_gains(corner, code, f"ac_{code:04b}"))
    i_db, q_db = rotmeas.trim_gains_db(i_gain, q_gains)
    return {
        "imbalance_db": i_db - q_db[rotmeas.TRIM_MID],
        "trim_cover_db": cover,
        "balance_code": code,
        "untrimmed_rms_phase_deg": before["rms_phase_deg"],
        "untrimmed_rms_gain_db": before["rms_gain_db"],
        "rms_phase_deg": after["rms_phase_deg"],
        "rms_gain_db": after["rms_gain_db"],
    }


if __name__ == "__main__":
    raise SystemExit(rotbench.main(measure))
