"""Q-path gain trim: every step and both ends, and the code that balances Q against I, by .ac of the whole rotator."""

import rotbench
from rotbench import rotmeas


def measure(corner):
    i_gain, q_gains = rotbench.trim_gains(corner)
    figures = rotmeas.trim_steps(q_gains)
    figures["balance_code"], figures["cover_db"] = rotmeas.balance_code(i_gain, q_gains)
    return figures


if __name__ == "__main__":
    raise SystemExit(rotbench.main(measure))
