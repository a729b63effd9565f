"""Whole rotator: start-up calibration and eight stepped states in transient, then 64 states by .ac and .noise."""

import math
import subprocess

import numpy as np

import rotbench
from rotbench import rotmeas

# Shortened settle count (16 in silicon). The offset store is taken in the first zero hold, so it must wait for
# the sampling bias vbc, which settles about 20 ns after det_en at slow_cold. Taken at 16 ns (settle count 4)
# it left the preamplifier's collectors near 0.15 V, where the latch cannot decide, and at 24 ns near 0.59 V.
SETTLE = 8
BIT_CYCLES = 8                               # as in silicon: 15 ns from a trim step to its strobe
HOLD_CYCLES = 4                              # as in the RTL: two holds of the I-only level, 4 and 8 ns after the check strobe
CLOCK_NS = 2.0
RESET_NS = 6.5                                 # the detector and comparator are on from reset, 24 ns before the first hold
STEPPED = [0, 1, 15, 16, 31, 32, 47, 63]
STATE_NS = 4.0                               # the extracted core settles about 3 ns after a pin change at slow_hot
WINDOW_NS = 0.5
TRANSIENT_OPTIONS = "method=trap reltol=1e-3 klu"
# At slow_cold the trapezoidal run stops on a time step at the word change 1 -> 15 of the stepped states
# (120.5 ns, "trouble with" the bias reference's xq1, whose saved nodes do not move there); moving the
# change by 0.5 ns, a capacitor on the mirror gate, rshunt and selft=0 in the detector and comparator did
# not help, and gear runs through it at about 2.5 times the CPU time.
SLOW_COLD_TRANSIENT_OPTIONS = "method=gear reltol=1e-3 klu"
TONE_DBM = -20.0
K_BOLTZMANN = 1.380649e-23
T0 = 290.0


def emf_peak(power_dbm):
    """Differential EMF of the 100 ohm source that delivers power_dbm into a matched load."""
    power = 1e-3 * 10 ** (power_dbm / 10)
    return math.sqrt(8 * rotbench.SOURCE_OHM * power)


def calibration_cycles():
    # settle, zero hold, range, zero hold, check, hold of the I-only level, four bit tests
    return SETTLE + 2 + 2 + 2 + 2 + HOLD_CYCLES + 4 * BIT_CYCLES


def timeline():
    done_ns = RESET_NS + 1.0 + CLOCK_NS * (calibration_cycles() - 1) + CLOCK_NS
    starts = [done_ns + 1.0 + STATE_NS * n for n in range(len(STEPPED))]
    return done_ns, starts, starts[-1] + STATE_NS


def stimulus(starts, stop_ns):
    """Digital bench inputs of the controller: clock, reset, request and the beamformer's pins.

    They are fed as digital events: in the whole-circuit run a clock through an analog bridge advanced
    the co-simulated controller twice as fast as it should.
    """
    events = {}
    for n in range(int(stop_ns / (CLOCK_NS / 2)) + 1):
        events.setdefault(n * CLOCK_NS / 2, {})["clock"] = int(n % 2 == 1)
    events.setdefault(RESET_NS, {})["reset"] = 1
    for start, k in zip(starts, STEPPED):
        i_sign, i_mag, q_sign, q_mag = rotmeas.state_word(k)
        bits = rotmeas.word_bits(i_sign, i_mag) + rotmeas.word_bits(q_sign, q_mag)
        events.setdefault(start, {}).update({f"pin{bit}": level for bit, level in enumerate(bits)})
    names = ["clock", "reset", "request"] + [f"pin{bit}" for bit in range(12)]
    state = dict.fromkeys(names, 0)
    lines = []
    for time in sorted(events):
        state.update(events[time])
        lines.append(f"{time * 1e-9:.6e} " + " ".join(f"{state[name]}s" for name in names))
    return names, "\n".join(lines) + "\n"


def transient_deck(corner, vvp, stimulus_file, tone_dbm=TONE_DBM, stop_ns=None, step_ps=1):
    if stop_ns is None:
        stop_ns = timeline()[2]
    amplitude = emf_peak(tone_dbm) / 2 if tone_dbm is not None else 0.0
    vddd = corner.vddd
    controls = rotbench.WORD_PINS + rotbench.TRIM_PINS + rotbench.CONTROL_PINS + ["cal_done", "cal_fail"]
    # Trapezoidal steps of the maximum length: with gear at reltol 1e-4 the higher-gain chain held
    # the steps near 0.35 ps (50 CPU-minutes a corner). The stepped states' phase errors stay within
    # 0.2 deg of the .ac figures. Gear at slow_cold was not compared with the .ac figures.
    options = SLOW_COLD_TRANSIENT_OPTIONS if corner.name == "slow_cold" else TRANSIENT_OPTIONS
    lines = rotbench.head(corner, "states: calibration and stepped states in transient", options)
    lines += rotbench.supplies(corner) + rotbench.load()
    lines += [
        "* SOURCE",
        f"vtonep sp 0 sin(0 {amplitude:.6g} {rotbench.FREQUENCY:g})",
        f"vtonen sn 0 sin(0 {-amplitude:.6g} {rotbench.FREQUENCY:g})",
        "rsourcep sp inp 50",
        "rsourcen sn inn 50",
        "",
        "* ROTATOR",
        rotbench.top_instance(),
        "",
        "* CONTROLLER",
    ]
    names, _ = stimulus([], stop_ns)
    digital_in = ["d_" + name for name in names + ["cmp"]]
    digital_out = ["d_" + name for name in controls]
    lines += [
        f"abench [{' '.join(digital_in[:-1])}] bench",
        f".model bench d_source input_file=\"{stimulus_file}\"",
        "ain [cmp] [d_cmp] tocontroller",
        f".model tocontroller adc_bridge in_low={vddd * 0.4:.4g} in_high={vddd * 0.6:.4g} rise_delay=5p fall_delay=5p",
        f"acontroller [{' '.join(digital_in)}] [{' '.join(digital_out)}] controller",
        "* The co-simulated logic's outputs take 1 ns unless told otherwise, half of the clock period.",
        f".model controller d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=10p",
        f"aout [{' '.join(digital_out)}] [{' '.join(controls)}] fromcontroller",
        f".model fromcontroller dac_bridge out_low=0 out_high={vddd} t_rise=20p t_fall=20p",
        "",
        ".save v(outp) v(outn) v(inp) v(inn) " + " ".join(f"v({pin})" for pin in rotbench.TRIM_PINS)
        + " v(cal_done) v(cal_fail) v(rng)",
        ".control",
        f"tran {step_ps}p {stop_ns:.4g}n 0 {step_ps}p",
        "wrdata transient.txt v(outp) v(outn) v(inp) v(inn) "
        + " ".join(f"v({pin})" for pin in rotbench.TRIM_PINS) + " v(cal_done) v(cal_fail) v(rng)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_deck(corner, k, trim_code):
    lines = rotbench.head(corner, "states: noise at the highest-gain state")
    lines += rotbench.supplies(corner) + rotbench.load()
    lines += rotbench.ac_source(noisy=False) + [rotbench.top_instance()]
    lines += rotbench.dc_pins(rotbench.state_levels(k, trim_code), corner)
    lines += rotbench.dc_pins({pin: 0 for pin in rotbench.CONTROL_PINS}, corner)
    lines += [
        ".control",
        "noise v(outp,outn) vin lin 1 40G 40G 1",
        "setplot noise1",
        "let input_noise = inoise_spectrum",
        "print input_noise",
        "print all > contributions.txt",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def compile_controller(folder):
    vvp = folder / "rot_cal_cosim"
    command = ["iverilog", "-g2012", f"-Prot_cal_cosim.SETTLE={SETTLE}",
               f"-Prot_cal_cosim.BIT_CYCLES={BIT_CYCLES}", "-o", str(vvp),
               str(rotbench.ROOT / "rtl/rot_cal.sv"), str(rotbench.ROOT / "benches/cosim/rot_cal_cosim.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise rotmeas.MeasurementError("iverilog: " + result.stderr.strip())
    return vvp.name


def measure_transient(corner):
    vvp = compile_controller(corner.folder)
    done_ns, starts, stop_ns = timeline()
    (corner.folder / "stimulus.txt").write_text(stimulus(starts, stop_ns)[1])
    # About 28 CPU-minutes at tt; the limit leaves room for a loaded machine inside the bench's 120 minutes.
    rotbench.run(transient_deck(corner, vvp, "stimulus.txt"), "transient", corner.folder, timeout_s=6000)
    time, values = rotmeas.read_table(corner.folder / "transient.txt", 11)
    output = values[:, 0] - values[:, 1]
    source = values[:, 2] - values[:, 3]
    at_end = values[-1]
    trim_code = sum(int(at_end[4 + n] > corner.vddd / 2) << (3 - n) for n in range(4))
    done = at_end[8] > corner.vddd / 2
    failed = at_end[9] > corner.vddd / 2
    gains = []
    for start in starts:
        window = ((start + STATE_NS - WINDOW_NS) * 1e-9, (start + STATE_NS) * 1e-9)
        out = rotmeas.tone_phasor(time, output, rotbench.FREQUENCY, *window)
        ref = rotmeas.tone_phasor(time, source, rotbench.FREQUENCY, *window)
        gains.append(out / ref)
    figures = {
        "calibrated": int(done and not failed),
        "trim_code": trim_code,
        "rotation_error_max_deg": rotmeas.rotation_error_max(np.array(gains), STEPPED),
    }
    if done:
        done_at = np.argmax(values[:, 8] > corner.vddd / 2)
        figures["calibration_ns"] = 1e9 * time[done_at] - RESET_NS
        # rng falls with cal_done, so the range of the search is read one cycle earlier
        search_end = np.searchsorted(time, time[done_at] - CLOCK_NS * 1e-9)
        figures["range"] = int(values[search_end, 10] > corner.vddd / 2)
    return figures, trim_code


DEVICE_TOTALS = ("qnpn13g2", "nr1", "nsg13_lv_nmos", "nsg13_lv_pmos")


def noise_shares(text):
    """Share of the output noise power of each block below the top level, from ngspice's device totals.

    ngspice prints each device's total output noise density and then its parts (flicker, thermal, shot
    of each terminal); only the totals are summed, so that nothing counts twice.
    """
    power = {}
    total = None
    for line in text.splitlines():
        if " = " not in line:
            continue
        name, value = (part.strip() for part in line.rsplit(" = ", 1))
        if name == "onoise_spectrum":
            total = float(value) ** 2
            continue
        if not name.startswith("onoise_") or " " in name:
            continue
        parts = name[len("onoise_"):].split(".")
        kind, last = parts[0], parts[-1]
        device_total = (kind in ("q", "n") and last in DEVICE_TOTALS) or (kind == "r" and "_" not in last)
        if not device_total or len(parts) < 3 or parts[1] != "xrot":
            continue
        block = parts[2]
        power[block] = power.get(block, 0.0) + float(value) ** 2
    if not total:
        raise rotmeas.MeasurementError("no output noise total in the noise contributions")
    if not power:
        raise rotmeas.MeasurementError("no device of the rotator in the noise contributions")
    return {block: 100 * value / total for block, value in power.items()}


def noise_figure(corner, k, trim_code):
    log = rotbench.run(noise_deck(corner, k, trim_code), "noise", corner.folder)
    input_noise = rotmeas.read_figures(log, ["input_noise"])["input_noise"]
    source = 4 * K_BOLTZMANN * T0 * rotbench.SOURCE_OHM
    shares = noise_shares((corner.folder / "contributions.txt").read_text())
    return 10 * math.log10(1 + input_noise ** 2 / source), shares


def measure(corner):
    figures, trim_code = measure_transient(corner)
    # The constellation at 1000 is left to the mismatch bench and the design benches, to keep CI's time.
    gains = rotbench.constellation_gains(corner, trim_code, f"ac_{trim_code:04b}")
    i_gain, q_gains = rotbench.trim_gains(corner)
    balance, _ = rotmeas.balance_code(i_gain, q_gains)
    i_db, q_db = rotmeas.trim_gains_db(i_gain, q_gains)
    trimmed = rotmeas.constellation(gains)
    highest = int(np.argmax(np.abs(gains)))
    figures.update({
        "gain_avg_db": trimmed["gain_avg_db"],
        "rms_phase_deg": trimmed["rms_phase_deg"],
        "rms_gain_db": trimmed["rms_gain_db"],
        "imbalance_1000_db": i_db - q_db[rotmeas.TRIM_MID],
        "highest_gain_state": highest,
        "balance_code": balance,
        "trim_distance": abs(balance - trim_code),
    })
    figures["nf_db"], shares = noise_figure(corner, highest, trim_code)
    for block, share in sorted(shares.items(), key=lambda item: -item[1])[:6]:
        figures[f"noise_share_{block}_pct"] = share
    return figures


if __name__ == "__main__":
    raise SystemExit(rotbench.main(measure))
