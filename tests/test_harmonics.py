"""Harmonics of synthetic tran runs"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import harmonics  # noqa: E402
from rundata import RunError  # noqa: E402

FIN = 17e9
NAMES = ["time", "v(outp)", "v(outn)", "v(vcc)", "i(vdut)", "v(xdut.bal_p)", "v(xdut.bal_n)"]
GROUPS = harmonics.VCE_GROUPS


def synthetic(fin=FIN, positive=(0.01, 0.1, 0.005), negative=None, phase_n=180.0, common=0.0,
              current=-0.04, vce=(1.1, 0.9), balun=(0.125, 0.125, 180.0), stop=5e-9, start=3.9e-9, step=0.25e-12):
    """Vectors of a run whose tones are known: (f, 2f, 3f) amplitudes on each output.

    Every Vce group gets two vectors, vce_GROUP_1 and vce_GROUP_2, at the two levels of vce with 0.1 V of swing.
    """
    negative = positive if negative is None else negative
    time = np.arange(start, stop + step / 2, step)
    omega = 2 * math.pi * fin
    outp = 2.5 + sum(amplitude * np.cos(k * omega * time) for k, amplitude in enumerate(positive, 1))
    outn = 2.5 + sum(amplitude * np.cos(k * omega * time + math.radians(phase_n)) for k, amplitude in enumerate(negative, 1))
    outp = outp + common * np.cos(2 * omega * time)
    outn = outn + common * np.cos(2 * omega * time)
    vectors = {
        "time": time, "v(outp)": outp, "v(outn)": outn, "v(vcc)": np.full_like(time, 3.3), "i(vdut)": np.full_like(time, current),
        "v(xdut.bal_p)": 1.5 + balun[0] * np.cos(omega * time),
        "v(xdut.bal_n)": 2.5 + balun[1] * np.cos(omega * time + math.radians(balun[2])),
    }
    for group in GROUPS:
        for index, level in enumerate(vce, 1):
            vectors[f"vce_{group}_{index}"] = level + 0.1 * np.cos(omega * time)
    return vectors


def write_run(folder, vectors, warnings=0, deck_options=".option warn=1 maxwarns=1000"):
    names = [name for name in NAMES if name in vectors] + sorted(name for name in vectors if name.startswith("vce_"))
    table = np.column_stack([vectors[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    (folder / "tran.dat").write_text("\n".join(lines) + "\n")
    log = ["Doing analysis at TEMP = 27.000000"]
    log += [f"Instance: q.xdut.xsq.x1.qnpn13g2 Model: x:npn13g2_nx_vbic Time: {4e-9 + n * 1e-12:.4e} |Vce|=1.61 has exceeded Vce_max=1.6"
            for n in range(warnings)]
    log += ["No. of Data Rows : 4001"]
    (folder / "run.log").write_text("\n".join(log) + "\n")
    (folder / "run.sp").write_text(f"* tran\n{deck_options}\n.end\n")


def run_main(folder, capsys, fin=FIN):
    code = harmonics.main([str(folder), "--fin", str(fin)])
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.strip().split("\n") if " = " in line)
    return code, {name: float(value) for name, value in values.items()}


def test_known_tones():
    print("known tones: 0.1 V a side at 2f, in antiphase")
    found = harmonics.figures(synthetic(), FIN)
    # 0.2 V differential into 100 ohm is 0.2 mW
    assert found["p2f_dbm"] == pytest.approx(10 * math.log10(0.2), abs=0.01)
    assert found["imb_db"] == pytest.approx(0, abs=0.01)
    assert found["phase_err_deg"] == pytest.approx(0, abs=0.1)
    assert found["pdc_mw"] == pytest.approx(132, rel=1e-6)
    for group in GROUPS:
        assert found[f"{group}_vce_min"] == pytest.approx(0.8, abs=1e-3)
        assert found[f"{group}_vce_max"] == pytest.approx(1.2, abs=1e-3)
    assert found["bal_imb_db"] == pytest.approx(0, abs=0.01)
    assert found["bal_phase_err_deg"] == pytest.approx(0, abs=0.1)


def test_fundamental_and_third():
    print("unequal f and 3f in antiphase, as the 2f tone")
    vectors = synthetic(positive=(0.02, 0.1, 0.01), negative=(0.01, 0.1, 0.0))
    found = harmonics.figures(vectors, FIN)
    assert found["hd1_dbc"] == pytest.approx(20 * math.log10(0.2 / 0.03), abs=0.02)
    assert found["hd3_dbc"] == pytest.approx(20 * math.log10(0.2 / 0.01), abs=0.02)


def test_factor_of_two_in_power():
    print("doubling the amplitude raises p2f by 6.02 dB")
    small = harmonics.figures(synthetic(positive=(0, 0.05, 0)), FIN)["p2f_dbm"]
    large = harmonics.figures(synthetic(positive=(0, 0.1, 0)), FIN)["p2f_dbm"]
    assert large - small == pytest.approx(6.02, abs=0.01)


def test_imbalance_in_both_orders():
    print("imbalance is a magnitude whichever output is larger")
    first = harmonics.figures(synthetic(positive=(0, 0.12, 0), negative=(0, 0.1, 0)), FIN)["imb_db"]
    second = harmonics.figures(synthetic(positive=(0, 0.1, 0), negative=(0, 0.12, 0)), FIN)["imb_db"]
    assert first == pytest.approx(20 * math.log10(1.2), abs=0.01)
    assert second == pytest.approx(first, abs=1e-6)


def test_phase_error_in_both_directions_and_swapped_sign():
    print("phase error of +10 and -10 degrees, and outputs in phase")
    late = harmonics.figures(synthetic(phase_n=190.0), FIN)["phase_err_deg"]
    early = harmonics.figures(synthetic(phase_n=170.0), FIN)["phase_err_deg"]
    same = harmonics.figures(synthetic(negative=(0.01, 0.05, 0.005), phase_n=0.0), FIN)["phase_err_deg"]
    assert late == pytest.approx(10, abs=0.1)
    assert early == pytest.approx(10, abs=0.1)
    assert same == pytest.approx(180, abs=0.1)


def test_common_mode():
    print("common mode of 10 mV against 100 mV a side is 20 dB down")
    found = harmonics.figures(synthetic(positive=(0, 0.1, 0), common=0.01), FIN)
    assert found["cm_2f_dbc"] == pytest.approx(20, abs=0.05)


def test_worst_vce_in_both_orders():
    print("each group's least and most Vce come from whichever of its vectors holds them")
    for vce in ((1.1, 0.9), (0.9, 1.1)):
        found = harmonics.figures(synthetic(vce=vce), FIN)
        assert found["quad_vce_min"] == pytest.approx(0.8, abs=1e-3)
        assert found["quad_vce_max"] == pytest.approx(1.2, abs=1e-3)


def test_vce_groups_stay_apart():
    print("a low limiter tail moves only the limiter tail's figure, and a lone vce_GROUP vector counts")
    vectors = synthetic()
    vectors["vce_limiter_tail_1"] = vectors["vce_limiter_tail_1"] - 0.5
    del vectors["vce_buffer_1"], vectors["vce_buffer_2"]
    vectors["vce_buffer"] = np.full_like(vectors["time"], 1.4)
    found = harmonics.figures(vectors, FIN)
    assert found["limiter_tail_vce_min"] == pytest.approx(0.5, abs=1e-3)
    assert found["limiter_vce_min"] == pytest.approx(0.8, abs=1e-3)
    assert found["lower_pair_vce_min"] == pytest.approx(0.8, abs=1e-3)
    assert found["buffer_vce_min"] == pytest.approx(1.4, abs=1e-9)
    assert found["buffer_vce_max"] == pytest.approx(1.4, abs=1e-9)


@pytest.mark.parametrize("damage", ["missing group", "unknown group"])
def test_bad_vce_groups_fail(damage):
    print(f"a run with a {damage} must fail")
    vectors = synthetic()
    if damage == "missing group":
        del vectors["vce_balun_tail_1"], vectors["vce_balun_tail_2"]
    else:
        vectors["vce_mixer_1"] = vectors["vce_quad_1"]
    with pytest.raises(harmonics.RunError):
        harmonics.figures(vectors, FIN)


def test_balun_imbalance_in_both_orders():
    print("balun imbalance is a magnitude whichever side is larger")
    first = harmonics.figures(synthetic(balun=(0.1, 0.2, 180.0)), FIN)["bal_imb_db"]
    second = harmonics.figures(synthetic(balun=(0.2, 0.1, 160.0)), FIN)
    assert first == pytest.approx(20 * math.log10(2), abs=0.01)
    assert second["bal_imb_db"] == pytest.approx(first, abs=1e-6)
    assert second["bal_phase_err_deg"] == pytest.approx(20, abs=0.1)


def test_only_the_last_window_counts():
    print("a large early tone outside the last nanosecond leaves the figures alone")
    baseline = harmonics.figures(synthetic(start=3e-9), FIN)["hd1_dbc"]
    vectors = synthetic(start=3e-9)
    early = vectors["time"] < 4e-9 - 1e-13
    vectors["v(outp)"] = np.where(early, vectors["v(outp)"] + 0.3 * np.cos(2 * math.pi * FIN * vectors["time"]), vectors["v(outp)"])
    assert harmonics.figures(vectors, FIN)["hd1_dbc"] == pytest.approx(baseline, abs=1e-6)


def test_whole_run_folder(tmp_path, capsys):
    print("a whole run folder gives every figure")
    write_run(tmp_path, synthetic())
    code, values = run_main(tmp_path, capsys)
    assert code == 0
    assert set(values) >= {"p2f_dbm", "hd1_dbc", "hd3_dbc", "imb_db", "phase_err_deg", "pdc_mw", "cm_2f_dbc",
                           "quad_vce_min", "limiter_vce_max", "bal_imb_db", "soa_warnings"}
    assert values["soa_warnings"] == 0


def test_warnings_are_counted(tmp_path, capsys):
    print("three Vce_max warnings are counted")
    write_run(tmp_path, synthetic(), warnings=3)
    code, values = run_main(tmp_path, capsys)
    assert code == 0 and values["soa_warnings"] == 3


def test_warnings_at_the_cap_fail(tmp_path, capsys):
    print("warnings that reach maxwarns can't be counted, so the run fails")
    write_run(tmp_path, synthetic(), warnings=100, deck_options=".option warn=1 maxwarns=100")
    code, values = run_main(tmp_path, capsys)
    assert code != 0 and not values
    write_run(tmp_path, synthetic(), warnings=99, deck_options=".option warn=1 maxwarns=100")
    code, values = run_main(tmp_path, capsys)
    assert code == 0 and values["soa_warnings"] == 99


@pytest.mark.parametrize("damage", ["no data", "garbled", "short row", "missing vector", "no vce", "no log", "no warn option",
                                    "unfinished", "incoherent", "short window", "nan"])
def test_bad_runs_fail(tmp_path, capsys, damage):
    print(f"a run with {damage} must fail")
    vectors = synthetic()
    fin = FIN
    if damage == "missing vector":
        del vectors["v(outn)"]
    if damage == "no vce":
        for name in [name for name in vectors if name.startswith("vce_")]:
            del vectors[name]
    if damage == "short window":
        vectors = synthetic(start=4.5e-9)
    if damage == "incoherent":
        fin = 17.3e9
    write_run(tmp_path, vectors, deck_options=".option warn=0" if damage == "no warn option" else ".option warn=1 maxwarns=1000")
    data = tmp_path / "tran.dat"
    lines = data.read_text().split("\n")
    if damage == "no data":
        data.unlink()
    if damage == "garbled":
        lines[50] = lines[50].replace("e", "x", 1)
        data.write_text("\n".join(lines))
    if damage == "short row":
        lines[50] = " ".join(lines[50].split()[:-1])
        data.write_text("\n".join(lines))
    if damage == "nan":
        lines[50] = " ".join(["nan"] + lines[50].split()[1:])
        data.write_text("\n".join(lines))
    if damage == "no log":
        (tmp_path / "run.log").unlink()
    if damage == "unfinished":
        (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\n")
    code, values = run_main(tmp_path, capsys, fin)
    assert code != 0
    assert not values


def test_no_folder_fails(tmp_path, capsys):
    print("a folder that does not exist must fail")
    code, values = run_main(tmp_path / "absent", capsys)
    assert code != 0 and not values
