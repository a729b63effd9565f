"""Whole rotator without a tone: the controller's signal check must fail and leave trim 1000 with cal_fail."""

import rotbench
from rotbench import rotmeas
import states

# The circuit is quiet without a tone, so the step is set by the logic edges alone.
STEP_PS = 5


def check_end_ns():
    """Rising edge after the signal check's strobe, plus one cycle for cal_fail to settle."""
    cycles = states.SETTLE + 2 + 2 + 2 + 2                  # settle, zero hold, range, zero hold, check
    return states.RESET_NS + 1.0 + states.CLOCK_NS * (cycles + 1)


def measure(corner):
    vvp = states.compile_controller(corner.folder)
    stop_ns = check_end_ns()
    (corner.folder / "stimulus.txt").write_text(states.stimulus([], stop_ns)[1])
    deck = states.transient_deck(corner, vvp, "stimulus.txt", tone_dbm=None, stop_ns=stop_ns, step_ps=STEP_PS)
    rotbench.run(deck, "notone", corner.folder)
    _, values = rotmeas.read_table(corner.folder / "transient.txt", 11)
    at_end = values[-1]
    high = corner.vddd / 2
    trim_code = sum(int(at_end[4 + n] > high) << (3 - n) for n in range(4))
    return {
        "cal_fail": int(at_end[9] > high),
        "cal_done": int(at_end[8] > high),
        "trim_code": trim_code,
    }


if __name__ == "__main__":
    raise SystemExit(rotbench.main(measure))
