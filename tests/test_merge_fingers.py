import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def params(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_parallel_fingers_become_one_device():
    merged = merge_fingers.merge((CASES / "extracted_fingers.spice").read_text())
    mirror, switch = devices(merged)
    assert mirror[1:6] == ["out", "bias", "vss", "vss", "sg13_lv_nmos"]
    values = params(mirror)
    assert values["ng"] == "3"
    assert float(values["w"]) == pytest.approx(6e-6)
    # the exchanged finger's drain area belongs to the source side
    assert float(values["ad"]) == pytest.approx(3e-12)
    assert float(values["as"]) == pytest.approx(6e-12)
    assert float(values["pd"]) == pytest.approx(12e-6)
    assert params(switch)["ng"] == "1"
    assert params(switch)["l"] == "0.13u"


def test_other_lines_are_kept():
    merged = merge_fingers.merge((CASES / "extracted_fingers.spice").read_text())
    assert "X4 out bias vss vss npn13G2 Nx=1" in merged
    assert "Cw0 out vss 1.5e-15" in merged
    assert merged.index("XM1") < merged.index(".ends dac")


@pytest.mark.parametrize("broken", [
    "X0 out bias vss vss sg13_lv_nmos pd=4u as=2p ps=6u w=2u l=1u\n.ends\n",
    "X0 out bias vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u ng=4\n.ends\n",
    "X0 out bias vss vss sg13_lv_nmos ad=1q pd=4u as=2p ps=6u w=2u l=1u\n.ends\n",
    "X0 out bias vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u\n",
])
def test_an_unusable_netlist_fails(broken):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(broken)
