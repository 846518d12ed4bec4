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
    assert text.count(gen_capdac.UNIT) == 2 * 63
