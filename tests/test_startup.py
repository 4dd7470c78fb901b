"""Start-up figures of synthetic ramp runs"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import startup  # noqa: E402

TRAMP = 1e-9


def ramped_run(icc=0.04, dip=None, start=2e-6, core=2e-4, vce=(2.9, 1.2), tramp=TRAMP, stop=None):
    """A ramp run whose current settles to icc; dip = (time, amps) lowers it for 50 ns."""
    stop = stop or tramp + 2.2e-6
    time = np.linspace(0, stop, 4001)
    current = -icc * np.clip(time / tramp, 0, 1)
    if dip:
        current = np.where(np.abs(time - dip[0]) < 25e-9, -dip[1], current)
    return {
        "time": time, "v(vcc)": 3.3 * np.clip(time / tramp, 0, 1), "i(vdut)": current,
        "start": np.full_like(time, start), "core": np.full_like(time, -core),
        "vce_lower": np.where(time < tramp, vce[0], 1.0), "vce_quad": np.where(time < tramp, vce[1], 1.1),
    }


def forced_run(icc=0.04):
    time = np.linspace(0, 1e-6, 1001)
    return {"time": time, "i(vdut)": np.full_like(time, -icc)}


def write_table(path, vectors):
    names = list(vectors)
    rows = np.column_stack([vectors[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def write_run(folder, ramped, forced, warnings=(), marker=True, forced_warnings=0, cap=1000):
    write_table(folder / "ramp.dat", ramped)
    write_table(folder / "forced.dat", forced)
    lines = [f"Instance: q.x Model: m Time: {1e-7:.4e} |Vce|=1.65 has exceeded Vce_max=1.6"] * forced_warnings
    lines += ["No. of Data Rows : 1001"]
    lines += [startup.MARKER] * marker
    lines += [f"Instance: q.x Model: m Time: {time:.4e} |Vce|=1.65 has exceeded Vce_max=1.6" for time in warnings]
    lines += ["No. of Data Rows : 4001"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    (folder / "run.sp").write_text(f"* startup\n.option warn=1 maxwarns={cap}\n")


def run_main(folder, capsys):
    code = startup.main([str(folder), "--tramp", str(TRAMP)])
    printed = capsys.readouterr().out
    return code, {name: float(value) for name, value in (line.split(" = ") for line in printed.split("\n") if " = " in line)}


def test_started_reference():
    print("a started reference draws the forced-start current")
    found = startup.figures(ramped_run(), forced_run(), TRAMP)
    assert found["icc_ma"] == pytest.approx(40, rel=1e-6)
    assert found["icc_ratio"] == pytest.approx(1, rel=1e-6)
    assert found["startup_share"] == pytest.approx(0.01, rel=1e-6)
    assert found["vce_peak"] == pytest.approx(2.9, rel=1e-6)


def test_half_started_reference():
    print("a reference that starts at half current gives a ratio of one half")
    found = startup.figures(ramped_run(icc=0.02), forced_run(), TRAMP)
    assert found["icc_ratio"] == pytest.approx(0.5, rel=1e-6)


def test_least_current_early_or_late_in_window():
    print("icc_ma takes the least current wherever it falls in the window")
    early = startup.figures(ramped_run(dip=(TRAMP + 1.2e-6, 0.03)), forced_run(), TRAMP)["icc_ma"]
    late = startup.figures(ramped_run(dip=(TRAMP + 1.8e-6, 0.03)), forced_run(), TRAMP)["icc_ma"]
    assert early == pytest.approx(30, rel=1e-6)
    assert late == pytest.approx(early, rel=1e-9)


def test_dip_before_window_is_ignored():
    print("a dip before 1 us after the ramp is outside the window")
    assert startup.figures(ramped_run(dip=(TRAMP + 0.5e-6, 0.01)), forced_run(), TRAMP)["icc_ma"] == pytest.approx(40, rel=1e-6)


def test_peak_vce_in_both_orders():
    print("vce_peak takes the higher vector whichever column it is in")
    first = startup.figures(ramped_run(vce=(2.9, 1.2)), forced_run(), TRAMP)["vce_peak"]
    second = startup.figures(ramped_run(vce=(1.2, 2.9)), forced_run(), TRAMP)["vce_peak"]
    assert first == pytest.approx(2.9) and second == pytest.approx(first)


def test_warnings_after_the_ramp_only(tmp_path, capsys):
    print("warnings during the ramp are not counted, two after it are")
    write_run(tmp_path, ramped_run(), forced_run(), warnings=(0.5e-9, 0.5e-6, 1.5e-6, 2.0e-6))
    code, values = run_main(tmp_path, capsys)
    assert code == 0 and values["soa_warnings"] == 2


def test_warnings_at_the_cap_fail(tmp_path, capsys):
    print("a ramped run that reaches maxwarns during the ramp prints none after it, so nothing can be counted")
    write_run(tmp_path, ramped_run(), forced_run(), warnings=[0.5e-9] * 100, cap=100)
    code, values = run_main(tmp_path, capsys)
    assert code != 0 and not values

    print("the cap holds for each analysis, so 60 warnings in each of the two runs still count")
    write_run(tmp_path, ramped_run(), forced_run(), warnings=[1.5e-6] * 60, forced_warnings=60, cap=100)
    code, values = run_main(tmp_path, capsys)
    assert code == 0 and values["soa_warnings"] == 60


@pytest.mark.parametrize("damage", ["no ramp data", "no forced data", "no marker", "short run", "garbled", "dead forced run", "no core"])
def test_bad_runs_fail(tmp_path, capsys, damage):
    print(f"a run with {damage} must fail")
    ramped = ramped_run(stop=TRAMP + 1.5e-6) if damage == "short run" else ramped_run(core=0 if damage == "no core" else 2e-4)
    forced = forced_run(icc=0 if damage == "dead forced run" else 0.04)
    write_run(tmp_path, ramped, forced, marker=damage != "no marker")
    if damage == "no ramp data":
        (tmp_path / "ramp.dat").unlink()
    if damage == "no forced data":
        (tmp_path / "forced.dat").unlink()
    if damage == "garbled":
        lines = (tmp_path / "ramp.dat").read_text().split("\n")
        lines[10] = lines[10][:20]
        (tmp_path / "ramp.dat").write_text("\n".join(lines))
    code, values = run_main(tmp_path, capsys)
    assert code != 0 and not values
