"""Rows of a signoff run's values file"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import datasheet  # noqa: E402
from rundata import RunError, run_values  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_rows_and_places(tmp_path):
    print("a row's corner and conditions are read from its place")
    path = write(tmp_path, "p2f,slow_hot fin=21000000000.0,-5.5,dBm,schematic\nhd1,tt fin=13e9,62.3,dBc,schematic\n")
    assert run_values(path, "p2f") == [("p2f", {"corner": "slow_hot", "fin": "21000000000.0"}, -5.5)]
    assert len(run_values(path)) == 2


def test_statistic_place(tmp_path):
    print("a statistic row's corner is read without the comma after it")
    path = write(tmp_path, 'spread,"tt, sigma/mean of 16 samples",0.035,,schematic\n')
    assert run_values(path) == [("spread", {"corner": "tt"}, 0.035)]


def test_missing_and_garbled_values_fail(tmp_path):
    print("a missing file, a missing row or a garbled value fails")
    with pytest.raises(RunError):
        run_values(tmp_path / "values.csv")
    with pytest.raises(RunError):
        run_values(write(tmp_path, "p2f,tt fin=13e9,-5.5,dBm,schematic\n"), "hd1")
    with pytest.raises(RunError):
        run_values(write(tmp_path, "p2f,tt fin=13e9,n/a,dBm,schematic\n"))


def test_worst_by_corner_in_both_orders():
    print("the worst value of a corner is the one of least margin, whichever comes first")
    bounds = {"p2f": {"min": -8}, "ratio": {"min": 0.9, "max": 1.1}}
    rows = [("p2f", {"corner": "tt"}, 1.0), ("p2f", {"corner": "tt"}, -2.0),
            ("ratio", {"corner": "tt"}, 0.95), ("ratio", {"corner": "tt"}, 1.08)]
    for table in (rows, rows[::-1]):
        worst = datasheet.worst_by_corner(table, bounds)
        assert worst["p2f"]["tt"] == -2.0
        assert worst["ratio"]["tt"] == 1.08
