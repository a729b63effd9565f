import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import merge_parallel  # noqa: E402

CASE = (ROOT / "tests/cases/merge_fingers.spice").read_text()


def mos_lines(text):
    return [line.split() for line in text.splitlines() if "sg13_lv_nmos" in line]


def params(fields):
    return dict(field.split("=") for field in fields[6:])


def test_fingers_become_one_instance_with_their_count():
    text, fingers, instances = merge_parallel.merge(CASE)
    assert (fingers, instances) == (4, 2)
    merged, single = mos_lines(text)
    assert merged[:6] == ["X0", "d", "g", "s", "vss", "sg13_lv_nmos"]
    assert params(merged)["m"] == "3"
    assert params(single)["m"] == "1" and params(single)["w"] == "4u"


def test_areas_are_means_with_the_turned_finger_exchanged():
    merged = params(mos_lines(merge_parallel.merge(CASE)[0])[0])
    # X1 is drawn source first: its as (1p) is the drain's and its ad (3p) the source's
    assert float(merged["ad"]) == pytest.approx(1e-12)
    assert float(merged["as"]) == pytest.approx(7e-12 / 3)
    assert float(merged["pd"]) == pytest.approx(4e-6)
    assert float(merged["ps"]) == pytest.approx(20e-6 / 3)


def test_other_lines_are_kept_in_place():
    text = merge_parallel.merge(CASE)[0]
    assert "Xq1 d g s vss npn13g2 nx=2" in text and "C0 d g 1.5f" in text
    assert text.index("X0 ") < text.index("X3 ") < text.index("Xq1 ")


def test_different_widths_or_nets_stay_apart():
    swapped_gate = CASE.replace("X2 d g s vss", "X2 d s g vss")
    assert merge_parallel.merge(swapped_gate)[2] == 3


@pytest.mark.parametrize("garbled", [
    "X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p w=2u l=1u",            # no ps
    "X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u m=2",  # already merged
    "X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u w=3u l=1u",  # w twice
    "X0 d g s vss sg13_lv_nmos ad=1q pd=4u as=2p ps=6u w=2u l=1u",      # not a number
    "X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u stray",
])
def test_garbled_mos_line_fails(garbled):
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(".subckt cell d g s vss\n" + garbled + "\n.ends\n")


def test_netlist_without_subckt_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge("X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u\n")


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools/merge_parallel.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and not (tmp_path / "out.spice").exists()
