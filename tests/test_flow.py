# ----------------------------------------------------------------------------
# test_flow.py    report readers of the logic flow
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "scripts"))

from flow import (FlowError, antenna_violations, drc_violations,  # noqa: E402
                  read_report, worst_slack)


def case(name):
    return read_report(CASES / name)


def slack_report(setup, hold):
    text = case("sta_slow.log")
    text = text.replace("worst slack max 3.4875", f"worst slack max {setup}")
    return text.replace("worst slack min 0.2930", f"worst slack min {hold}")


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
def test_drc_counts_entries():
    assert drc_violations(case("drc_three.rpt"), case("final_check.log")) == 3


def test_drc_clean_report():
    assert drc_violations(case("drc_clean.rpt"), case("final_check.log")) == 0


def test_drc_missing_report():
    with pytest.raises(FlowError):
        case("drc_missing.rpt")


def test_drc_garbled_report():
    with pytest.raises(FlowError):
        drc_violations(case("drc_garbled.rpt"), case("final_check.log"))


def test_drc_unfinished_check():
    with pytest.raises(FlowError):
        drc_violations(case("drc_clean.rpt"), case("final_check_cut.log"))


# ----------------------------------------------------------------------------
# Antennas
# ----------------------------------------------------------------------------
def test_antenna_count():
    assert antenna_violations(case("final_check.log")) == 0
    assert antenna_violations(case("final_check_antennas.log")) == 2


def test_antenna_count_missing():
    with pytest.raises(FlowError):
        antenna_violations(case("final_check_cut.log"))


def test_antenna_count_garbled():
    text = case("final_check_antennas.log").replace("Found 2 net", "Found two net")
    with pytest.raises(FlowError):
        antenna_violations(text)


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
def test_slack_known_report():
    assert worst_slack(case("sta_slow.log")) == pytest.approx(0.293)


@pytest.mark.parametrize("setup, hold, worst", [
    ("3.4875", "0.2930", 0.293),
    ("-0.0420", "0.1240", -0.042),
    ("0.1240", "-0.0420", -0.042),
])
def test_slack_worst_of_both(setup, hold, worst):
    assert worst_slack(slack_report(setup, hold)) == pytest.approx(worst)


def test_slack_missing_report():
    with pytest.raises(FlowError):
        case("sta_missing.log")


def test_slack_cut_report():
    with pytest.raises(FlowError):
        worst_slack(case("sta_cut.log"))


@pytest.mark.parametrize("setup, hold", [("3.4875", "n/a"), ("INF", "0.2930")])
def test_slack_garbled_value(setup, hold):
    with pytest.raises(FlowError):
        worst_slack(slack_report(setup, hold))


@pytest.mark.parametrize("clean, faulty", [
    ("without parasitics 0", "without parasitics 12"),
    ("without parasitics 0", ""),
    ("Found 0 partially", "Found 3 partially"),
])
def test_slack_without_parasitics(clean, faulty):
    text = case("sta_slow.log")
    assert clean in text
    with pytest.raises(FlowError):
        worst_slack(text.replace(clean, faulty))
