"""Measurements of the phase rotator: state words, constellation errors, tone phasors, compression and ngspice output."""

import math
import re

import numpy as np

STATES = 64
STEP_DEG = 360.0 / STATES
FULL_SCALE = 31


class MeasurementError(RuntimeError):
    """A measurement that cannot be made from what the simulator wrote."""


# STATE WORDS
def nearest(x):
    return int(math.floor(x + 0.5))


def state_word(k):
    """Sign and magnitude of the I and Q words of state k, on a circle of radius 31."""
    angle = math.radians(k * STEP_DEG)
    i_value = nearest(FULL_SCALE * math.cos(angle))
    q_value = nearest(FULL_SCALE * math.sin(angle))
    return (int(i_value < 0), abs(i_value), int(q_value < 0), abs(q_value))


def word_bits(sign, magnitude):
    """Pin levels, most significant first: sign, m4 .. m0."""
    return [sign] + [(magnitude >> bit) & 1 for bit in range(4, -1, -1)]


# CONSTELLATION ERRORS
def wrap_deg(x):
    return (np.asarray(x, dtype=float) + 180.0) % 360.0 - 180.0


def phase_errors(gains, states=None):
    """Phase error of each state against a progression that falls by one step a state, reference removed."""
    gains = np.asarray(gains, dtype=complex)
    if states is None:
        states = np.arange(len(gains))
    states = np.asarray(states, dtype=float)
    if gains.size == 0 or gains.size != states.size:
        raise MeasurementError("phase errors need one gain for each state")
    if not np.all(np.isfinite(gains)) or np.any(gains == 0):
        raise MeasurementError("a state gain is zero or not finite")
    deviation = np.angle(gains, deg=True) + states * STEP_DEG
    reference = np.angle(np.mean(np.exp(1j * np.radians(deviation))), deg=True)
    error = wrap_deg(deviation - reference)
    return error - np.mean(error)


def constellation(gains):
    """Average gain, RMS phase error and RMS gain error of the 64 states."""
    gains = np.asarray(gains, dtype=complex)
    if gains.size != STATES:
        raise MeasurementError(f"expected {STATES} state gains, got {gains.size}")
    phase = phase_errors(gains)
    gain_db = 20.0 * np.log10(np.abs(gains))
    gain_error = gain_db - np.mean(gain_db)
    return {
        "gain_avg_db": float(np.mean(gain_db)),
        "rms_phase_deg": float(np.sqrt(np.mean(phase ** 2))),
        "rms_gain_db": float(np.sqrt(np.mean(gain_error ** 2))),
        "gain_max_db": float(np.max(gain_db)),
    }


def rotation_error_max(gains, states):
    """Largest phase error of a set of stepped states, reference removed."""
    return float(np.max(np.abs(phase_errors(gains, states))))


# TRIM
TRIM_CODES = 16
TRIM_MID = 8


def trim_gains_db(i_gain, q_gains):
    """I-only gain and the Q-only gain at each trim code, in dB, checked."""
    q_gains = np.abs(np.asarray(q_gains, dtype=complex))
    i_gain = abs(complex(i_gain))
    if q_gains.size != TRIM_CODES:
        raise MeasurementError(f"expected {TRIM_CODES} trim gains, got {q_gains.size}")
    if not (math.isfinite(i_gain) and i_gain > 0) or not np.all(np.isfinite(q_gains)) or np.any(q_gains == 0):
        raise MeasurementError("a gain is zero or not finite")
    return 20.0 * math.log10(i_gain), 20.0 * np.log10(q_gains)


def balance_code(i_gain, q_gains):
    """Trim code whose Q-only gain lies nearest the I-only gain, and the dB by which the trim range
    reaches past the balance at the nearer end (negative when the imbalance is out of reach)."""
    i_db, q_db = trim_gains_db(i_gain, q_gains)
    code = int(np.argmin(np.abs(q_db - i_db)))
    cover = min(q_db[-1] - i_db, i_db - q_db[0])
    return code, float(cover)


def trim_steps(gains):
    """Steps between neighbouring trim codes and both ends against 1000, in dB of gain."""
    _, gain_db = trim_gains_db(1.0, gains)
    steps = np.diff(gain_db)
    return {
        "step_min_db": float(np.min(steps)),
        "step_max_db": float(np.max(steps)),
        "low_end_db": float(gain_db[0] - gain_db[TRIM_MID]),
        "high_end_db": float(gain_db[-1] - gain_db[TRIM_MID]),
    }


# TONE PHASOR
def tone_phasor(time, value, frequency, start, stop):
    """Complex amplitude A of value = Re(A exp(j 2 pi f t)) + offset over [start, stop], by least squares."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 8:
        raise MeasurementError(f"too few samples between {start:g} and {stop:g} s")
    t = time[window]
    periods = (t[-1] - t[0]) * frequency
    if periods < 2.0:
        raise MeasurementError(f"the window holds {periods:.2f} periods, at least 2 are needed")
    omega = 2.0 * math.pi * frequency
    basis = np.column_stack([np.cos(omega * t), -np.sin(omega * t), np.ones_like(t)])
    (a, b, _), *_ = np.linalg.lstsq(basis, value[window], rcond=None)
    return complex(a, b)


# COMPRESSION
def input_p1db(input_dbm, gain_db):
    """Input power at which the gain has fallen 1 dB below its small-signal value (the lowest-power point)."""
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if input_dbm.size < 3 or input_dbm.size != gain_db.size:
        raise MeasurementError("compression needs at least three power points with a gain each")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasurementError("input powers must rise")
    if not np.all(np.isfinite(gain_db)):
        raise MeasurementError("a gain is not finite")
    drop = gain_db[0] - gain_db
    above = np.nonzero(drop >= 1.0)[0]
    if above.size == 0:
        raise MeasurementError(f"the gain fell only {np.max(drop):.2f} dB up to {input_dbm[-1]:g} dBm")
    k = above[0]
    if k == 0:
        raise MeasurementError("the first point is already compressed")
    fraction = (1.0 - drop[k - 1]) / (drop[k] - drop[k - 1])
    return float(input_dbm[k - 1] + fraction * (input_dbm[k] - input_dbm[k - 1]))


# NGSPICE OUTPUT
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(text, names):
    """Values printed as 'name = number'; every name must appear, and the last print of it counts."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise MeasurementError(f"unreadable value in line: {line.strip()}") from error
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasurementError("ngspice printed no value for " + ", ".join(missing))
    values = {name: found[name.lower()] for name in names}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise MeasurementError("not finite: " + ", ".join(bad))
    return values


def read_table(path, columns):
    """A wrdata file: pairs of scale and value columns; returns the scale and the values."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[0] == 0 or data.shape[1] != 2 * columns:
        raise MeasurementError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    return data[:, 0], data[:, 1::2]


def check_log(text):
    """ngspice's own failures, which it does not always turn into an exit code."""
    for pattern in ("Error", "error:", "Timestep too small", "simulation(s) aborted", "no such vector",
                    "could not find", "Unknown model", "singular matrix"):
        for line in text.splitlines():
            if pattern.lower() in line.lower() and "warning" not in line.lower():
                raise MeasurementError(f"ngspice: {line.strip()}")
