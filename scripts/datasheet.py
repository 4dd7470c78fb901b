#!/usr/bin/env python3
"""Datasheet plots and performance table"""

import argparse
import json
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from rundata import RunError, run_values  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:green", "fast_hot": "tab:orange"}
SIZE = (6.0, 3.6)


class DataError(Exception):
    """A result that the datasheet needs is missing or can't be read."""


def limits():
    """Every row with its bounds, from the locked limits and the project's own configuration."""
    rows = {}
    for path in (ROOT / "signoff" / "cedrim.limits.toml", ROOT / "signoff" / "cedrim.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def by_tone(table, row_name):
    """Values of one row by corner and tone in GHz."""
    found = defaultdict(dict)
    for name, where, value in table:
        if name == row_name and "fin" in where:
            found[where["corner"]][float(where["fin"]) / 1e9] = value
    if not found:
        raise DataError(f"the run holds no row {row_name} by tone")
    return found


def save(figure, axis, path, xlabel, ylabel, grid=True, **legend):
    """Label, lay out and write one plot."""
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    if grid:
        axis.grid(alpha=0.3)
    axis.legend(**legend)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_over_tone(table, out):
    print("datasheet: 2f output over input frequency")
    figure, axis = plt.subplots(figsize=SIZE)
    p2f = by_tone(table, "p2f")
    for corner in CORNERS:
        tones = sorted(p2f[corner])
        axis.plot(tones, [p2f[corner][tone] for tone in tones], "o-", color=COLOURS[corner], label=corner)
    axis.axhline(-8, color="grey", linestyle="--", label="limit")
    save(figure, axis, out / "p2f.png", "input frequency (GHz)", "2f output (dBm, 100 ohm)", fontsize=8, ncol=3)

    print("datasheet: suppression of f and 3f over input frequency")
    figure, axis = plt.subplots(figsize=SIZE)
    for row, marker in (("hd1", "o-"), ("hd3", "s--")):
        values = by_tone(table, row)
        for corner in CORNERS:
            tones = sorted(values[corner])
            axis.plot(tones, [values[corner][tone] for tone in tones], marker, color=COLOURS[corner],
                      label=f"{'f' if row == 'hd1' else '3f'}, {corner}")
    axis.axhline(30, color="grey", linestyle="--")
    axis.axhline(25, color="grey", linestyle=":")
    save(figure, axis, out / "suppression.png", "input frequency (GHz)", "below 2f (dBc)", fontsize=7, ncol=2)


def plot_model(summary, out):
    print("datasheet: model and transistors over input power at tt")
    figure, axis = plt.subplots(figsize=SIZE)
    tones = summary["corners"]["tt"]["tones"]
    points = summary["tt_power"]
    for index, tone in enumerate(sorted({point["tone_ghz"] for point in points})):
        entry = tones[f"{tone:g}"]
        colour = f"C{index}"
        axis.plot(entry["pin_dbm"], entry["p2f_dbm"], "-", color=colour, label=f"model, {tone:g} GHz")
        chosen = sorted((point["pin_dbm"], point["transistor_p2f_dbm"]) for point in points if point["tone_ghz"] == tone)
        axis.plot(*zip(*chosen), "o", color=colour, label=f"transistors, {tone:g} GHz")
    save(figure, axis, out / "model_power.png", "input power (dBm, available from 50 ohm)", "2f output (dBm, 100 ohm)", fontsize=7, ncol=2)

    print("datasheet: mismatch population with the transistor samples")
    result = summary["mismatch"]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(result["population_dbc"], bins=60, density=True, color="lightgrey", label="model, 10,000 draws")
    axis.plot(result["transistor_hd1_dbc"], np.zeros(len(result["transistor_hd1_dbc"])), "|", color="tab:red",
              markersize=30, label=f"transistors, {len(result['transistor_hd1_dbc'])} seeds")
    axis.axvline(25, color="grey", linestyle="--", label="limit")
    save(figure, axis, out / "mismatch.png", f"fundamental below 2f at tt, {result['tone_ghz']:g} GHz (dBc)", "density", grid=False, fontsize=8)


def margin_of(row, value):
    margins = [value - row["min"]] if "min" in row else []
    margins += [row["max"] - value] if "max" in row else []
    return min(margins)


def worst_by_corner(table, bounds):
    """The value of least margin of each row at each corner."""
    worst = defaultdict(dict)
    for name, where, value in table:
        if name not in bounds:
            continue
        kept = worst[name].get(where["corner"])
        if kept is None or margin_of(bounds[name], value) < margin_of(bounds[name], kept):
            worst[name][where["corner"]] = value
    return worst


def performance(table, run_name, out):
    """The table of every row: limit, worst figure at each corner, margin."""
    print("datasheet: performance table")
    bounds = limits()
    worst = worst_by_corner(table, bounds)
    lines = [f".. Generated by scripts/datasheet.py from {run_name}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - limit", *[f"     - {corner}" for corner in CORNERS], "     - margin", "     - status"]
    for name, row in bounds.items():
        if name not in worst:
            continue
        bounds_text = [f"at least {row['min']:g}"] if "min" in row else []
        bounds_text += [f"at most {row['max']:g}"] if "max" in row else []
        limit = " and ".join(bounds_text) + f" {row.get('unit', '')}"
        cells = []
        for corner in CORNERS:
            kept = worst[name].get(corner)
            cells.append("" if kept is None else f"{kept:.4g}")
        least = min(margin_of(row, value) for value in worst[name].values())
        status = ("stretch, met" if least >= 0 else "stretch, missed") if row.get("stretch") else ("met" if least >= 0 else "missed")
        lines += [f"   * - {name}", f"     - {limit.strip()}", *[f"     - {cell}" for cell in cells],
                  f"     - {least:.3g}", f"     - {status}"]
    (out / "performance.rst").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of the whole signoff run of signoff/cedrim.toml")
    parser.add_argument("--sweep", help="summary.json of make sweep; without it the model plots are not drawn")
    parser.add_argument("--name", required=True, help="words that name the run, for the table's first line")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        table = run_values(Path(arguments.run) / "spec" / "values.csv")
        plot_over_tone(table, out)
        if arguments.sweep:
            summary_path = Path(arguments.sweep)
            if not summary_path.is_file():
                raise DataError(f"{summary_path} is missing")
            plot_model(json.loads(summary_path.read_text()), out)
        else:
            print("datasheet: no make sweep summary given, so model_power.png and mismatch.png are not drawn")
        performance(table, arguments.name, out)
    except (DataError, RunError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
