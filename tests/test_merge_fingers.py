# ----------------------------------------------------------------------------
# test_merge_fingers.py    joining of extracted MOS fingers
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from merge_fingers import MergeError, main, merge  # noqa: E402

FINGERS = """* extracted
X0 OUT G A VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=5u w=4u l=0.5u pre_layout=0
X1 A G OUT VSS sg13_lv_nmos ad=3p pd=6u as=5p ps=7u w=4u l=0.5u pre_layout=0
X2 OUT G2 A VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=5u w=4u l=0.5u pre_layout=0
X3 A B VSS rppd w=0.5u l=57u
Cw0 OUT A 1.5e-15
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def test_swapped_fingers_join_with_their_areas():
    merged = devices(merge(FINGERS))
    first = parameters(merged[0])
    assert merged[0][:6] == ["X0", "OUT", "G", "A", "VSS", "sg13_lv_nmos"]
    assert float(first["w"]) == pytest.approx(8e-6)
    assert first["ng"] == "2"
    # X1 lists OUT as its source, so its as joins the drain side
    assert float(first["ad"]) == pytest.approx(1e-12 + 5e-12)
    assert float(first["as"]) == pytest.approx(2e-12 + 3e-12)
    assert float(first["pd"]) == pytest.approx(4e-6 + 7e-6)
    assert float(first["ps"]) == pytest.approx(5e-6 + 6e-6)
    assert first["pre_layout"] == "0"


def test_other_gate_resistor_and_capacitor_are_kept():
    text = merge(FINGERS)
    names = [fields[0] for fields in devices(text)]
    assert names == ["X0", "X2", "X3"]
    assert "Cw0 OUT A 1.5e-15" in text
    assert parameters(devices(text)[1])["ng"] == "1"


def test_order_of_unequal_fingers_does_not_matter():
    lines = FINGERS.splitlines()
    reordered = "\n".join([lines[0], lines[2], lines[1]] + lines[3:]) + "\n"
    first = parameters(devices(merge(reordered))[0])
    assert float(first["w"]) == pytest.approx(8e-6)
    assert float(first["ad"]) + float(first["as"]) == pytest.approx(11e-12)


def test_missing_area_fails():
    with pytest.raises(MergeError):
        merge("X0 D G S B sg13_lv_nmos w=4u l=0.5u ad=1p pd=4u ps=5u\n")


def test_multiplier_fails():
    with pytest.raises(MergeError):
        merge("X0 D G S B sg13_lv_nmos w=4u l=0.5u ad=1p as=1p pd=4u ps=5u m=2\n")


def test_garbled_number_fails():
    with pytest.raises(MergeError):
        merge("X0 D G S B sg13_lv_nmos w=4x l=0.5u ad=1p as=1p pd=4u ps=5u\n")


def test_missing_file_fails(tmp_path):
    assert main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
