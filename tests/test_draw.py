# Layout script checks

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("draw", ROOT / "layout" / "draw.py")
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)


def centroid(slots, kind):
    places = [k for k, slot in enumerate(slots) if slot == kind]
    return sum(places) / len(places), len(places)


def test_schematic_sizes(tmp_path):
    deck = tmp_path / "cell.spice"
    deck.write_text("* title\n.subckt other a b\nxq9 a a b b npn13G2 Nx=5\n.ends other\n"
                    ".subckt cell a b gnd\nxq1 a b gnd gnd npn13G2 Nx=2\nxr1 a b gnd rppd w=2u\n+ l=7.4u\n"
                    "cw_a a gnd 3f\n.ends cell\n")
    devices = draw.read_schematic(deck, "cell")
    assert set(devices) == {"xq1", "xr1"}
    assert devices["xq1"] == ("npn13G2", ["a", "b", "gnd", "gnd"], {"nx": 2.0})
    assert devices["xr1"][2] == {"w": 2.0, "l": 7.4}


def test_missing_cell_fails(tmp_path):
    deck = tmp_path / "cell.spice"
    deck.write_text(".subckt other a b\nxq9 a a b b npn13G2 Nx=5\n.ends other\n")
    with pytest.raises(SystemExit):
        draw.read_schematic(deck, "cell")


def test_pair_rows_share_a_centroid():
    rows = [pattern.split() for pattern in draw.PAIR_ROWS]
    for kind in "ab":
        spots = [centroid(slots, kind) for slots in rows]
        assert sum(count for _, count in spots) == 16
        assert sum(place * count for place, count in spots) / 16 == pytest.approx((len(rows[0]) - 1) / 2)
    assert all(slots[0] == slots[-1] == "d" for slots in rows)


def test_pair_rows_mirror_into_the_other_side():
    swap = {"a": "b", "b": "a", "d": "d"}
    for pattern in draw.PAIR_ROWS:
        slots = pattern.split()
        assert [swap[slot] for slot in reversed(slots)] == slots


def test_unbalanced_row_is_caught():
    slots = "d a a a b b b b a d".split()
    assert centroid(slots, "a")[0] != centroid(slots, "b")[0]
