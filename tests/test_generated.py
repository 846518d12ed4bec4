# ----------------------------------------------------------------------------
# test_generated.py    committed netlists equal their generators' output
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_capdac  # noqa: E402


def test_capdac_is_generated():
    assert (ROOT / "spice" / "capdac.spice").read_text() == gen_capdac.netlist()


def test_capdac_unit_count():
    text = gen_capdac.netlist()
    for name in ("capdac", "capdac_split"):
        body = text[text.index(f".subckt {name} "):text.index(f".ends {name}\n")]
        assert body.count(gen_capdac.UNIT) == 2 * 63


def test_capdac_split_drives_each_side_from_its_own_code():
    text = gen_capdac.netlist()
    body = text[text.index(".subckt capdac_split "):text.index(".ends capdac_split\n")]
    for bit in range(6):
        assert f"XSPB{bit}  PLATEP{bit}  EXCB  DP{bit}  DP{bit}B" in body
        assert f"XSNA{bit}  PLATEN{bit}  EXC   DN{bit}  DN{bit}B" in body
