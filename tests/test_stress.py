import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import netlist  # noqa: E402
import rotmeas  # noqa: E402
import stress  # noqa: E402

TEXT = (ROOT / "tests/cases/stress_netlist.sp").read_text()


def found():
    return netlist.devices(netlist.parse_subcircuits(TEXT), "rotator", ["a1", "a2", "vdd", "0"], "xrot")


def test_flattening_finds_every_device_and_its_nets():
    devices = found()
    assert [(path, kind) for path, kind, _ in devices] == [
        ("xrot.xmid.x1.xq1", "npn13g2"), ("xrot.xmid.x1.xm1", "sg13_lv_nmos"),
        ("xrot.xmid.x2.xq1", "npn13g2"), ("xrot.xmid.x2.xm1", "sg13_lv_nmos")]
    assert devices[0][2] == {"c": "vdd", "b": "a1", "e": "xrot.xmid.inner", "bn": "0"}
    assert devices[3][2] == {"d": "xrot.xmid.inner", "g": "a1", "s": "0", "b": "0"}


def test_port_count_mismatch_fails():
    with pytest.raises(rotmeas.MeasurementError):
        netlist.devices(netlist.parse_subcircuits(TEXT), "rotator", ["a1", "a2", "vdd"], "xrot")
    with pytest.raises(rotmeas.MeasurementError):
        netlist.parse_subcircuits(".subckt open a b\nx1 a b leaf\n")


def waveforms(vdd, a1, a2, inner):
    return {"vdd": np.array(vdd), "a1": np.array(a1), "a2": np.array(a2), "xrot.xmid.inner": np.array(inner)}


def test_worst_picks_the_largest_either_way():
    devices = found()
    # First transistor (collector vdd) sees 1.5 V, second (collector a2) 1.2 V; then the other way round.
    vce, lv = stress.worst(devices, waveforms([2.5, 2.5], [1.0, 1.0], [1.2, 1.3], [1.0, 0.1]))
    assert vce[0] == pytest.approx(2.4) and vce[1] == "xrot.xmid.x1.xq1"
    vce, lv = stress.worst(devices, waveforms([1.1, 1.2], [1.0, 1.0], [2.5, 2.6], [1.0, 0.9]))
    assert vce[0] == pytest.approx(1.7) and vce[1] == "xrot.xmid.x2.xq1"
    # MOS: largest of |d-g|, |g-s| and the rest, whatever its sign.
    _, lv = stress.worst(devices, waveforms([2.5], [-1.25], [1.0], [0.25]))
    assert lv[0] == pytest.approx(1.5) and lv[1].endswith("dg")


def test_worst_of_runs_takes_the_larger_run_either_way():
    devices = found()
    # The idle operating point puts 1.5 V on the MOS (d-g), the swing 1.2 V; then the other way round.
    idle = waveforms([2.5], [-0.25], [1.0], [1.25])
    swing = waveforms([2.5, 2.5], [1.0, 1.0], [1.2, 1.2], [1.2, 0.9])
    figures, report = stress.worst_of_runs(devices, {"idle": idle, "swing": swing})
    assert figures["lv_max_v"] == pytest.approx(1.5) and figures["lv_idle_v"] == pytest.approx(1.5)
    assert figures["lv_swing_v"] == pytest.approx(1.2)
    assert figures["vce_max_v"] == pytest.approx(1.6) and figures["vce_idle_v"] == pytest.approx(1.25)
    assert report[1].startswith("idle lv 1.5000 xrot.xmid.x")
    figures, _ = stress.worst_of_runs(devices, {"idle": swing, "swing": idle})
    assert figures["lv_max_v"] == pytest.approx(1.5) and figures["lv_swing_v"] == pytest.approx(1.5)
