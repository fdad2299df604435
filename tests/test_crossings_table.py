"""Tests of scripts/crossings_table.py on logs in tests/cases/crossings/."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
import crossings_table  # noqa: E402

CASES = os.path.join(HERE, "cases", "crossings")


def test_met_and_missed_rows_read_as_printed():
    lines, missing = crossings_table.table(CASES, ["ss_cold_hv", "ff_wcs"], ["ron"])
    assert missing == 0
    assert "| ron | ss_cold_hv | switch_spread | met on the schematic | 102.83 ohm (at most 300) |" in lines
    assert "| ron | ff_wcs | switch_spread | missed on the schematic | 350.5 ohm (at most 300) |" in lines


def test_garbled_and_missing_logs_are_no_result():
    lines, missing = crossings_table.table(CASES, ["ss_cold_hv", "ff_hot_lv"], ["stab"])
    assert missing == 2
    assert any("unparsed row line" in line for line in lines)
    assert any("log missing" in line for line in lines)
    assert not any("met" in line for line in lines[2:])


def test_row_of_another_corner_fails():
    with pytest.raises(ValueError):
        crossings_table.rows_of("row x, met on the schematic: 1 mV (at most 2) at tt", "ff_wcs")
