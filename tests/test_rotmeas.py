import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import rotmeas  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def ideal_gains(gain=2.0, reference_deg=37.0):
    k = np.arange(64)
    return gain * np.exp(1j * np.radians(reference_deg - k * rotmeas.STEP_DEG))


# STATE WORDS
def test_state_words_on_the_axes():
    assert rotmeas.state_word(0) == (0, 31, 0, 0)
    assert rotmeas.state_word(16) == (0, 0, 0, 31)
    assert rotmeas.state_word(32) == (1, 31, 0, 0)
    assert rotmeas.state_word(48) == (0, 0, 1, 31)


def test_state_word_between_axes():
    # 31 cos(5.625 deg) = 30.85, 31 sin(5.625 deg) = 3.04
    assert rotmeas.state_word(1) == (0, 31, 0, 3)
    assert rotmeas.state_word(63) == (0, 31, 1, 3)
    assert rotmeas.word_bits(1, 0b10110) == [1, 1, 0, 1, 1, 0]


# CONSTELLATION
def test_ideal_constellation_has_no_error():
    result = rotmeas.constellation(ideal_gains(gain=2.0))
    assert result["gain_avg_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-9)
    assert result["rms_phase_deg"] == pytest.approx(0.0, abs=1e-9)
    assert result["rms_gain_db"] == pytest.approx(0.0, abs=1e-9)


def test_known_phase_and_gain_error():
    # Alternate +1 and -1 deg, +0.5 and -0.5 dB: RMS 1 deg and 0.5 dB exactly.
    signs = np.where(np.arange(64) % 2 == 0, 1.0, -1.0)
    gains = ideal_gains() * np.exp(1j * np.radians(signs)) * 10 ** (0.5 * signs / 20)
    result = rotmeas.constellation(gains)
    assert result["rms_phase_deg"] == pytest.approx(1.0, abs=1e-6)
    assert result["rms_gain_db"] == pytest.approx(0.5, abs=1e-6)
    assert result["gain_avg_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-6)


def test_reversed_rotation_is_an_error():
    k = np.arange(64)
    backwards = np.exp(1j * np.radians(k * rotmeas.STEP_DEG))
    assert rotmeas.constellation(backwards)["rms_phase_deg"] > 50.0


def test_quadrature_error_shows_in_the_constellation():
    # Q path lags 3 deg too much: the Q-only state falls 3 deg behind the I-only one.
    k = np.arange(64)
    angle = np.radians(k * rotmeas.STEP_DEG)
    skew = np.radians(3.0)
    gains = np.cos(angle) + np.sin(angle) * np.exp(-1j * (math.pi / 2 + skew))
    error = rotmeas.phase_errors(gains)
    assert error[16] - error[0] == pytest.approx(-3.0, abs=1e-6)
    assert 1.0 < rotmeas.constellation(gains)["rms_phase_deg"] < 1.6


def test_constellation_needs_64_states():
    with pytest.raises(rotmeas.MeasurementError):
        rotmeas.constellation(ideal_gains()[:63])
    gains = ideal_gains()
    gains[5] = 0
    with pytest.raises(rotmeas.MeasurementError):
        rotmeas.constellation(gains)


def test_rotation_error_max_picks_the_worst_either_way():
    states = np.array([0, 1, 15, 16])
    base = ideal_gains()[states]
    first = base * np.exp(1j * np.radians([0.0, 4.0, 0.0, 0.0]))
    second = base * np.exp(1j * np.radians([0.0, 0.0, 0.0, 4.0]))
    # Mean removal takes 1 deg off every state: worst is 3 deg in both orders.
    assert rotmeas.rotation_error_max(first, states) == pytest.approx(3.0, abs=1e-9)
    assert rotmeas.rotation_error_max(second, states) == pytest.approx(3.0, abs=1e-9)
    negative = base * np.exp(1j * np.radians([0.0, -4.0, 0.0, 0.0]))
    assert rotmeas.rotation_error_max(negative, states) == pytest.approx(3.0, abs=1e-9)


# TONE PHASOR
def test_tone_phasor_known_answer():
    frequency = 40e9
    time = np.sort(np.random.default_rng(1).uniform(0, 200e-12, 4000))
    value = 0.3 * np.cos(2 * np.pi * frequency * time + np.radians(-60.0)) + 1.7
    phasor = rotmeas.tone_phasor(time, value, frequency, 50e-12, 200e-12)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-6)
    assert np.angle(phasor, deg=True) == pytest.approx(-60.0, abs=1e-4)


def test_tone_phasor_needs_a_window():
    time = np.linspace(0, 100e-12, 50)
    with pytest.raises(rotmeas.MeasurementError):
        rotmeas.tone_phasor(time, np.cos(time), 40e9, 0, 30e-12)
    with pytest.raises(rotmeas.MeasurementError):
        rotmeas.tone_phasor(time, np.cos(time), 40e9, 200e-12, 300e-12)


# COMPRESSION
def test_input_p1db_known_answer():
    power = np.arange(-30.0, 1.0, 1.0)
    # Gain 5 dB, falling by 0.1 dB for each dB above -20 dBm: 1 dB down at -10 dBm.
    gain = 5.0 - np.clip(power + 20.0, 0, None) * 0.1
    assert rotmeas.input_p1db(power, gain) == pytest.approx(-10.0, abs=1e-9)


def test_input_p1db_not_reached_fails():
    power = np.arange(-30.0, 0.0, 1.0)
    with pytest.raises(rotmeas.MeasurementError):
        rotmeas.input_p1db(power, np.full(power.size, 5.0))
    with pytest.raises(rotmeas.MeasurementError):
        rotmeas.input_p1db(power[::-1], np.full(power.size, 5.0))


# NGSPICE OUTPUT
def test_read_figures_takes_the_last_print():
    text = "x = 1\nnoise = junk\ngain_db = -3.5e+00\ngain_db = 2.0\n"
    assert rotmeas.read_figures(text, ["gain_db", "x"]) == {"gain_db": 2.0, "x": 1.0}


def test_read_figures_missing_or_garbled_fails():
    with pytest.raises(rotmeas.MeasurementError):
        rotmeas.read_figures("gain_db = 1\n", ["gain_db", "phase_deg"])
    with pytest.raises(rotmeas.MeasurementError):
        rotmeas.read_figures("gain_db = 1.2.3\n", ["gain_db"])
    with pytest.raises(rotmeas.MeasurementError):
        rotmeas.read_figures("gain_db = nan\n", ["gain_db"])


def test_read_table_known_file_and_garbled_file():
    scale, values = rotmeas.read_table(CASES / "wrdata_two_columns.txt", 2)
    assert scale.tolist() == [0.0, 1e-12, 2e-12]
    assert values[:, 1].tolist() == [0.5, 0.25, -0.25]
    with pytest.raises(rotmeas.MeasurementError):
        rotmeas.read_table(CASES / "wrdata_garbled.txt", 2)
    with pytest.raises(rotmeas.MeasurementError):
        rotmeas.read_table(CASES / "no_such_file.txt", 2)


def test_check_log_finds_failures():
    rotmeas.check_log("Circuit: states\nNote: Simulation executed from .control section\n")
    with pytest.raises(rotmeas.MeasurementError):
        rotmeas.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    with pytest.raises(rotmeas.MeasurementError):
        rotmeas.check_log("Error: no such vector v(out)\n")


# TRIM
def test_balance_code_known_answer():
    # Q 0.49 dB weak at 1000 with 0.2 dB steps: 1010 leaves it 0.09 dB under, 1011 0.11 dB over
    q_db = -0.5 - 1.6 + 0.2 * np.arange(16) + 0.01
    code, cover = rotmeas.balance_code(1.0, 10 ** (q_db / 20))
    assert code == 10
    assert cover == pytest.approx(0.91)


def test_balance_code_either_side():
    q_db = -1.6 + 0.2 * np.arange(16)
    assert rotmeas.balance_code(10 ** (0.62 / 20), 10 ** (q_db / 20))[0] == 11
    assert rotmeas.balance_code(10 ** (-0.62 / 20), 10 ** (q_db / 20))[0] == 5
    code, cover = rotmeas.balance_code(10 ** (-1.9 / 20), 10 ** (q_db / 20))
    assert code == 0
    assert cover == pytest.approx(-0.3)


def test_balance_code_needs_sixteen_finite_gains():
    with pytest.raises(rotmeas.MeasurementError):
        rotmeas.balance_code(1.0, np.ones(15))
    with pytest.raises(rotmeas.MeasurementError):
        rotmeas.balance_code(0.0, np.ones(16))
    gains = np.ones(16)
    gains[2] = np.nan
    with pytest.raises(rotmeas.MeasurementError):
        rotmeas.balance_code(1.0, gains)


def test_trim_steps_known_answer():
    gain_db = -1.6 + 0.2 * np.arange(16)
    gain_db[5] += 0.05
    result = rotmeas.trim_steps(10 ** (gain_db / 20))
    assert result["step_min_db"] == pytest.approx(0.15)
    assert result["step_max_db"] == pytest.approx(0.25)
    assert result["low_end_db"] == pytest.approx(-1.6)
    assert result["high_end_db"] == pytest.approx(1.4)


def test_trim_steps_sees_a_reversed_trim():
    result = rotmeas.trim_steps(10 ** ((1.4 - 0.2 * np.arange(16)) / 20))
    assert result["step_min_db"] == pytest.approx(-0.2)
    assert result["low_end_db"] == pytest.approx(1.6)


def test_trim_steps_needs_sixteen_finite_gains():
    with pytest.raises(rotmeas.MeasurementError):
        rotmeas.trim_steps(np.ones(15))
    gains = np.ones(16)
    gains[3] = 0.0
    with pytest.raises(rotmeas.MeasurementError):
        rotmeas.trim_steps(gains)
