# ----------------------------------------------------------------------------
# test_results_table.py    README results table from signoff values
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from results_table import (TableError, datasheet_table, extracted_cells, read_values,  # noqa: E402
                           table, worst)

SPEC_MAX = {"name": "offset", "figure": "convert.offset_after_mv", "max": 30, "unit": "mV"}
SPEC_MIN = {"name": "gain", "figure": "ota_ac.dc_gain_db", "min": 60, "unit": "dB"}


@pytest.mark.parametrize("numbers", [[12.0, 19.0], [19.0, 12.0]])
def test_worst_of_a_max_row_is_the_largest(numbers):
    assert worst(SPEC_MAX, numbers) == 19.0


@pytest.mark.parametrize("numbers", [[61.0, 75.0], [75.0, 61.0]])
def test_worst_of_a_min_row_is_the_smallest(numbers):
    assert worst(SPEC_MIN, numbers) == 61.0


def test_table_places_corners_and_samples(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "offset,typical,6.4,mV,schematic\n"
                    "offset,fast,6.8,mV,schematic\n"
                    "offset,typical_sample_1,21.0,mV,schematic\n"
                    "offset,typical_sample_2,14.0,mV,schematic\n")
    text = table(read_values(path), [SPEC_MAX])
    row = text.splitlines()[2]
    assert "| 6.4 | - | - | 6.8 | 21 | schematic |" in row


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError):
        read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("content", ["row,where\noffset,typical\n",
                                     "row,where,value,unit,netlist\noffset,typical,abc,mV,schematic\n",
                                     "row,where,value,unit,netlist\n"])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "values.csv"
    path.write_text(content)
    with pytest.raises(TableError):
        read_values(path)


def run_folder(tmp_path):
    for bench, header in [("convert", "* The cells of bench convert\n* ota_core, extracted by the project\n* bias\n"),
                          ("cmloop", "* The cells of bench cmloop\n* bias\n")]:
        folder = tmp_path / "run" / "spec" / bench / "typical"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(header)
    return tmp_path / "run"


def test_netlist_names_the_extracted_cell(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "offset,typical,6.4,mV,schematic\n"
                    "pm,typical,70,deg,schematic\n")
    spec_cm = {"name": "pm", "figure": "cmloop.pm_deg", "min": 45, "unit": "deg"}
    text = table(read_values(path), [SPEC_MAX, spec_cm], extracted_cells(run_folder(tmp_path)))
    rows = text.splitlines()[2:]
    assert rows[0].endswith("| ota_core extracted, other blocks schematic |")
    assert rows[1].endswith("| schematic |")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(TableError):
        extracted_cells(tmp_path / "none")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_datasheet_names_the_worst_corner(tmp_path, order):
    values = {"slow": 61.5, "fast": 72.0}
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "gain,typical,70.1,dB,schematic\n"
                    + "".join(f"gain,{where},{values[where]},dB,schematic\n" for where in order))
    row = datasheet_table(read_values(path), [SPEC_MIN]).splitlines()[2]
    assert "| 70.1 | 61.5 (slow) | - | schematic |" in row
