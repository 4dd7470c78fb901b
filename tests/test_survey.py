# Vce survey checks

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import survey  # noqa: E402
from rundata import RunError  # noqa: E402

CELLS = """* cells
.subckt inner vcc gnd in out
xq1 out in tail gnd npn13G2 Nx=1
xq2 out in tail gnd npn13G2 Nx=1
xqd vcc vcc mid gnd npn13G2 Nx=1
xr1 tail gnd gnd rppd w=1u l=2u
.ends inner
.subckt outer vcc gnd in out
xin vcc gnd in
+ out inner
.ends outer
"""


def test_flatten_names_nets_as_ngspice_does():
    print("a two-level hierarchy gives each device its full path and nets")
    subcircuits = survey.read_subcircuits([CELLS])
    devices = survey.flatten([["xdut", "vcc", "0", "rfin", "outp", "outer"]], subcircuits)
    assert ("xdut.xin.xq1", "outp", "rfin", "xdut.xin.tail") in devices
    assert ("xdut.xin.xqd", "vcc", "vcc", "xdut.xin.mid") in devices
    assert len(devices) == 3


def test_flatten_refuses_a_wrong_port_count():
    print("an instance with too few nets fails")
    with pytest.raises(survey.BlockError):
        survey.flatten([["xdut", "vcc", "0", "outer"]], survey.read_subcircuits([CELLS]))


def test_extremes_and_report_in_both_orders():
    print("least and most Vce are taken per device, and each block's worst is named")
    time = np.linspace(0, 2e-9, 50)
    vectors = {"time": time, "v(c1)": 1.0 + 0.5 * np.sin(2e10 * time), "v(e1)": np.zeros(50),
               "v(c2)": np.full(50, 1.2), "v(e2)": np.full(50, 0.1)}
    for order in (1, -1):
        devices = [("xdut.xlim.xqa", "c1", "b", "e1"), ("xdut.xlim.xqb", "c2", "b", "e2")][::order]
        found = survey.extremes(vectors, devices, 0.0)
        figures, lines = survey.report(found, 5)
        assert figures["lim_vce_max"] == pytest.approx(1.5, abs=0.01)
        assert figures["lim_vce_min"] == pytest.approx(0.5, abs=0.01)
        assert "xdut.xlim.xqa" in lines[0]


def test_extremes_need_a_window():
    print("data that end before the window fail")
    vectors = {"time": np.linspace(0, 1e-9, 50), "v(c1)": np.ones(50)}
    with pytest.raises(RunError):
        survey.extremes(vectors, [("xq", "c1", "b", "0")], 2e-9)
