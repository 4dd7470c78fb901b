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


def limiter():
    return draw.read_schematic(ROOT / "cells" / "cedrim_lim.spice", "cedrim_lim")


def test_cascode_and_load_rows_mirror_into_the_other_side():
    swap = {"p": "n", "n": "p", "d": "d"}
    for pattern in (draw.CASCODE_ROW, draw.LOAD_ROW):
        slots = pattern.split()
        print(f"checking {pattern}")
        assert [swap[slot] for slot in reversed(slots)] == slots


def test_limiter_band_places_every_bias_device_once():
    devices = limiter()
    core = ("xqp", "xqn", "xqcp", "xqcn", "xqt", "xrt", "xrlp", "xrln", "xcin", "xrbp", "xrbn")
    bias = {name for name in devices if not name.startswith(core)}
    placed = [entry[0] for entry in draw.BAND + draw.BAND_STACK]
    print(f"band holds {len(placed)} of {len(bias)} bias devices")
    assert sorted(placed) == sorted(bias)


def test_limiter_band_routes_follow_the_schematic():
    devices = limiter()
    for entry in draw.BAND + draw.BAND_STACK:
        model, nets, sizes = devices[entry[0]]
        if model == "npn13G2":
            routes = entry[1]
            # A collector leaves upwards and a base downwards, because each stub would cross the emitter pad
            # on its way to the other channel
            assert routes.get("c", "up") in ("up", "b")
            assert routes.get("b", "down") in ("down", "c")
            tied = [terminal for terminal, way in routes.items() if way in "cbe"]
            for terminal in tied:
                assert nets["cbe".index(terminal)] == nets["cbe".index(routes[terminal])]
        elif len(entry) == 3:
            assert set(entry[1:]) == set(nets[:2]), entry[0]


# Squarer

QUAD_SWAP = {"1": "4", "2": "3", "3": "2", "4": "1", "d": "d"}
PAIR_SWAP = {"a": "b", "b": "a", "d": "d"}


def squarer():
    return draw.read_schematic(ROOT / "cells" / "cedrim_sq.spice", "cedrim_sq")


def test_quad_devices_share_the_centre():
    rows = [pattern.split() for pattern in draw.QUAD_ROWS]
    middle = (len(rows[0]) - 1) / 2
    for kind in "1234":
        spots = [centroid(slots, kind) for slots in rows]
        assert sum(count for _, count in spots) == 4
        assert sum(place * count for place, count in spots) / 4 == pytest.approx(middle)
    assert all(slots[0] == slots[-1] == "d" for slots in rows)


def test_quad_rows_are_cross_coupled():
    first, second = (pattern.split() for pattern in draw.QUAD_ROWS)
    assert second == list(reversed(first))
    for k, slot in enumerate(first[1:-1], start=1):
        assert second[k] != slot


def test_quad_rows_mirror_into_the_other_output():
    # Left to right, 1 and 4 change places, as do 2 and 3, which exchanges outp with outn and qep with qen
    for pattern in draw.QUAD_ROWS:
        slots = pattern.split()
        assert [QUAD_SWAP[slot] for slot in reversed(slots)] == slots


def test_lower_pair_shares_the_centre_and_mirrors():
    rows = [pattern.split() for pattern in draw.LOWER_ROWS]
    middle = (len(rows[0]) - 1) / 2
    for kind in "ab":
        spots = [centroid(slots, kind) for slots in rows]
        assert sum(count for _, count in spots) == 8
        assert sum(place * count for place, count in spots) / 8 == pytest.approx(middle)
    for slots in rows:
        assert [PAIR_SWAP[slot] for slot in reversed(slots)] == slots
    assert rows[1] == [PAIR_SWAP[slot] for slot in rows[0]]


def test_quad_emitters_land_on_their_own_lower_pair():
    devices = squarer()
    for quad, lower in zip(draw.QUAD_ROWS, draw.LOWER_ROWS):
        assert len(quad.split()) == len(lower.split())
        for digit, kind in zip(quad.split(), lower.split()):
            assert (digit == "d") == (kind == "d")
            if digit == "d":
                continue
            emitter = devices[draw.family(devices, draw.QUAD_UNITS[digit])[0]][1][2]
            collector = devices[draw.family(devices, draw.LOWER_UNITS[kind])[0]][1][0]
            assert emitter == collector


def test_quad_and_lower_families_fill_the_rows():
    devices = squarer()
    for rows, units in ((draw.QUAD_ROWS, draw.QUAD_UNITS), (draw.LOWER_ROWS, draw.LOWER_UNITS)):
        slots = " ".join(rows).split()
        for kind, prefix in units.items():
            if kind != "d":
                assert len(draw.family(devices, prefix)) == slots.count(kind)


def test_tail_and_load_are_symmetric():
    for pattern in (draw.TAIL_ROW, draw.LOAD_STACK):
        slots = pattern.split()
        assert slots == list(reversed(slots))


def test_port_networks_match_side_to_side():
    devices = squarer()
    names = [name for name, _ in draw.EDGE_CAPACITORS] + [entry[0] for entry in draw.EDGE_RESISTORS]
    for name in names:
        p_model, _, p_sizes = devices[name + "p"]
        n_model, _, n_sizes = devices[name + "n"]
        assert p_model == n_model
        assert p_sizes == n_sizes


def test_squarer_bias_entries_match_the_schematic():
    devices = squarer()
    for entry in draw.SQUARER_BAND + draw.SQUARER_STACK:
        model, nets, _ = devices[entry[0]]
        if model == "npn13G2":
            terminals = dict(zip("cbe", nets))
            for terminal, way in entry[1].items():
                if way in terminals:
                    assert terminals[terminal] == terminals[way], f"{entry[0]} ties {terminal} to {way}"
        elif len(entry) == 3:
            assert set(nets[:2]) == set(entry[1:]), f"{entry[0]} joins {nets[:2]}"
    names = [entry[0] for entry in draw.SQUARER_BAND + draw.SQUARER_STACK]
    assert len(names) == len(set(names))


def test_family_keeps_numeric_order():
    devices = {name: ("npn13G2", [], {}) for name in ("xqlp10", "xqlp2", "xqlp1", "xqld1", "xqlpx")}
    assert draw.family(devices, "xqlp") == ["xqlp1", "xqlp2", "xqlpx", "xqlp10"]


def test_unbalanced_quad_rows_are_caught():
    rows = [pattern.split() for pattern in ("d 1 2 3 4 1 2 3 4 d", "d 1 2 3 4 1 2 3 4 d")]
    places = {kind: sum(centroid(slots, kind)[0] for slots in rows) / 2 for kind in "14"}
    assert places["1"] != places["4"]
    slots = "d 1 2 3 4 4 3 2 1 d".split()
    assert [QUAD_SWAP[slot] for slot in reversed(slots)] != slots


# Two drawings at once, as signoff starts them when it builds one fault while it runs another

def test_two_drawings_at_once(tmp_path):
    import subprocess
    import sys

    import klayout.db as db

    for attempt in range(8):
        folders = [tmp_path / f"run{attempt}_{side}" for side in "ab"]
        print(f"drawing into {folders[0].name} and {folders[1].name} together")
        runs = [subprocess.Popen([sys.executable, str(ROOT / "layout" / "draw.py"), "--out", str(folder)],
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
                for folder in folders]
        for run in runs:
            output = run.communicate(timeout=120)[0]
            assert run.returncode == 0, output
        for folder in folders:
            for cell in ("cedrim_lim", "cedrim_sq"):
                layout = db.Layout()
                layout.read(str(folder / f"{cell}.gds"))
                assert layout.top_cell().name == cell
                assert layout.top_cell().bbox().area() > 0
