import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import detect  # noqa: E402
import p1db_post  # noqa: E402
import rotmeas  # noqa: E402
import states  # noqa: E402


# DETECTOR DECISIONS
UP_FIRST = [1] + detect.ORDERS["up_first"]              # the check, then the four bit tests
DOWN_FIRST = [1] + detect.ORDERS["down_first"]


def comparator_trace(reads, margins_mv, high=1.2):
    """A cmp waveform that holds each read from just after its strobe, and the input difference before it."""
    time = np.arange(0, detect.STOP_NS * 1e-9, 10e-12)
    cmp = np.zeros_like(time)
    difference = np.zeros_like(time)
    for edge, read, margin in zip(detect.STROBE_AT_NS, reads, margins_mv):
        cmp[time >= (edge + 0.3) * 1e-9] = read * high
        difference[(time >= (edge - 1.0) * 1e-9) & (time < edge * 1e-9 + 1e-12)] = margin * 1e-3
    return time, cmp, difference


def test_level_decisions_come_at_the_controllers_bit_tests():
    # Last hold at 24 ns, then four bit tests of 8 cycles of 2 ns, each strobed in its last cycle.
    assert detect.LEVEL_STROBES_NS == [40.0, 56.0, 72.0, 88.0]
    assert detect.STOP_NS > detect.LEVEL_STROBES_NS[-1] + 0.9
    assert sorted(map(tuple, detect.ORDERS.values())) == [(0, 1, 0, 1), (1, 0, 1, 0)]


def test_envelope_steps_at_each_bit_test():
    points = detect.envelope([1, 0, 1, 0])
    level = dict(points)
    up = 10 ** (0.2 / 20)
    assert level[25.02] == pytest.approx(up) and level[41.02] == pytest.approx(1 / up)
    assert level[57.02] == pytest.approx(up) and level[73.02] == pytest.approx(1 / up)
    assert dict(detect.envelope([0, 1, 0, 1]))[25.02] == pytest.approx(1 / up)


def test_decisions_known_answer():
    time, cmp, difference = comparator_trace(UP_FIRST, [60, 7, -3, 5, -4])
    read, margin = detect.decisions(time, cmp, difference, 1.2)
    assert read == UP_FIRST
    correct, margin_mv = detect.judge(read, margin, UP_FIRST)
    assert correct == 1
    assert margin_mv == pytest.approx(3.0, abs=1e-6)


def test_judge_picks_the_smallest_margin_either_way():
    up_small = detect.judge(UP_FIRST, [0.06, 0.002, -0.009, 0.009, -0.009], UP_FIRST)
    down_small = detect.judge(UP_FIRST, [0.06, 0.009, -0.009, 0.009, -0.002], UP_FIRST)
    assert up_small == (1, pytest.approx(2.0))
    assert down_small == (1, pytest.approx(2.0))


def test_judge_leaves_the_check_out_of_the_level_margin():
    assert detect.judge(UP_FIRST, [0.001, 0.009, -0.008, 0.009, -0.009], UP_FIRST) == (1, pytest.approx(8.0))


def test_wrong_decision_and_wrong_sign_margin_fail():
    time, cmp, difference = comparator_trace([1, 1, 0, 1, 1], [60, 7, -3, 5, 4])
    read, margin = detect.decisions(time, cmp, difference, 1.2)
    correct, margin_mv = detect.judge(read, margin, UP_FIRST)
    assert correct == 0
    assert margin_mv == pytest.approx(-4.0, abs=1e-6)


def test_failed_check_is_wrong():
    time, cmp, difference = comparator_trace([0, 1, 0, 1, 0], [-5, 7, -3, 5, -4])
    read, margin = detect.decisions(time, cmp, difference, 1.2)
    assert detect.judge(read, margin, UP_FIRST)[0] == 0


def test_combine_needs_both_orders_right_and_keeps_each_bit_tests_worst():
    up_first = (UP_FIRST, [0.03, 0.005, -0.002, 0.006, -0.001], UP_FIRST)
    down_first = (DOWN_FIRST, [0.02, -0.004, 0.003, -0.0015, 0.007], DOWN_FIRST)
    for results in ({"up_first": up_first, "down_first": down_first},
                    {"down_first": down_first, "up_first": up_first}):
        figures = detect.combine(results)
        assert figures["correct"] == 1
        assert figures["margin_mv"] == pytest.approx(1.0)
        assert figures["check_margin_mv"] == pytest.approx(20.0)
        assert [figures[f"margin_bit{n}_mv"] for n in (1, 2, 3, 4)] == pytest.approx([4.0, 2.0, 1.5, 1.0])
    wrong = (DOWN_FIRST[:4] + [0], [0.02, -0.004, 0.003, -0.0015, -0.001], DOWN_FIRST)
    figures = detect.combine({"up_first": up_first, "down_first": wrong})
    assert figures["correct"] == 0
    assert figures["margin_bit4_mv"] == pytest.approx(-1.0)


def test_decisions_need_the_whole_sequence():
    time, cmp, difference = comparator_trace(UP_FIRST, [0] * 5)
    short = time < 80e-9
    with pytest.raises(rotmeas.MeasurementError):
        detect.decisions(time[short], cmp[short], difference[short], 1.2)


# COMPRESSION FROM THE APPENDED SWEEP
def sweep_file(path, gains_db, runs=None):
    rows = []
    powers = p1db_post.POWERS_DBM if runs is None else p1db_post.POWERS_DBM[:runs]
    time = np.arange(0, 0.75e-9, 0.5e-12)
    for power, gain_db in zip(powers, gains_db):
        emf = np.sqrt(8 * 100 * 1e-3 * 10 ** (power / 10))
        source = emf / 2 * np.sin(2 * np.pi * 40e9 * time)
        output = emf * 10 ** (gain_db / 20) / 2 * np.sin(2 * np.pi * 40e9 * time + 1.0)
        rows.append(np.column_stack([time, output, time, -output, time, source, time, -source]))
    np.savetxt(path, np.vstack(rows))


def test_compression_known_answer(tmp_path):
    # 3 dB of gain, falling 0.25 dB a point from -20 dBm: 1 dB down at -12 dBm.
    gains = [3.0 - max(0.0, (power + 20.0) / 2 * 0.25) for power in p1db_post.POWERS_DBM]
    sweep_file(tmp_path / "sweep.txt", gains)
    p1db, small_signal = p1db_post.compression(tmp_path / "sweep.txt")
    assert p1db == pytest.approx(-12.0, abs=0.01)
    assert small_signal == pytest.approx(3.0, abs=0.01)


def test_compression_missing_runs_fail(tmp_path):
    sweep_file(tmp_path / "sweep.txt", [3.0] * 10, runs=10)
    with pytest.raises(rotmeas.MeasurementError):
        p1db_post.compression(tmp_path / "sweep.txt")
    with pytest.raises(rotmeas.MeasurementError):
        p1db_post.compression(tmp_path / "absent.txt")


# WHOLE-CIRCUIT STIMULUS
def test_stimulus_clock_and_states():
    done_ns, starts, stop_ns = states.timeline()
    names, text = states.stimulus(starts, stop_ns)
    lines = [line.split() for line in text.splitlines()]
    clock = {float(line[0]): line[1] for line in lines}
    assert clock[1e-9] == "1s" and clock[2e-9] == "0s"
    reset = [float(line[0]) for line in lines if line[2] == "1s"]
    assert min(reset) == pytest.approx(states.RESET_NS * 1e-9)
    # State 16 drives Q at +31 and I at zero: pin0 (I sign) to pin11 (Q bit 0).
    row = next(line for line in lines if float(line[0]) == pytest.approx(starts[3] * 1e-9))
    assert "".join(value[0] for value in row[4:]) == "000000011111"
    assert starts[0] > done_ns


def test_emf_of_the_source():
    # -20 dBm available from 100 ohm: 31.6 mV RMS across a matched load, 89.4 mV peak EMF.
    assert states.emf_peak(-20.0) == pytest.approx(0.08944, rel=1e-3)


# NOISE SHARES
NOISE_TEXT = """frequency = 4.0e+10
onoise_q.xrot.xvm.xcelli.xq4p.qnpn13g2 = 3.0e-09
onoise_q.xrot.xvm.xcelli.xq4p.qnpn13g2_rb = 2.0e-09
onoise_n.xrot.xppf.xr2a.nr1 = 4.0e-09
onoise_n.xrot.xppf.xr2a.nr1_body thermal noise = 4.0e-09
onoise_n.xrot.xbias.xmp0.nsg13_lv_pmos = 0.0
onoise_n.xrot.xbias.xmp0.nsg13_lv_pmos_idid = 1.0e-09
onoise_r.xrot.xload.rp = 0.0
onoise_spectrum = 5.0e-09
"""


def test_noise_shares_count_device_totals_once():
    shares = states.noise_shares(NOISE_TEXT)
    # 3 and 4 nV against 5 nV in power: 36% and 64%, parts of a device not counted again.
    assert shares["xvm"] == pytest.approx(36.0)
    assert shares["xppf"] == pytest.approx(64.0)
    assert shares["xbias"] == pytest.approx(0.0)


def test_noise_shares_need_a_total():
    with pytest.raises(rotmeas.MeasurementError):
        states.noise_shares(NOISE_TEXT.replace("onoise_spectrum = 5.0e-09\n", ""))
    with pytest.raises(rotmeas.MeasurementError):
        states.noise_shares("onoise_spectrum = 5.0e-09\n")
