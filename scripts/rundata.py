"""Run folder reader"""

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

WARNING = re.compile(r"Time:\s*(\S+)\s.*has exceeded (V\w+_max)")


class RunError(Exception):
    """The run folder lacks what a figure needs."""


def run_folder(given=None):
    folder = Path(given or os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        raise RunError(f"no run folder: {str(folder) or 'SIGNOFF_DIR is not set'}")
    return folder


def parameter(name, given=None):
    text = given if given is not None else os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise RunError(f"{name} is not given (SIGNOFF_{name.upper()} or a command-line value)")
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{name} = {text!r} is not finite")
    return value


def read_vectors(path, needed=(), prefixes=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) < 3:
        raise RunError(f"{path} holds {len(lines)} lines, too few for a waveform")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise RunError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RunError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RunError(f"{path} holds a value that is not finite")
    vectors = {name.lower(): table[:, column] for column, name in enumerate(names)}
    for name in ("time", *needed):
        if name.lower() not in vectors:
            raise RunError(f"{path} has no vector {name} (only {', '.join(names)})")
    for prefix in prefixes:
        if not any(name.startswith(prefix) for name in vectors):
            raise RunError(f"{path} has no vector named {prefix}*")
    if np.any(np.diff(vectors["time"]) <= 0):
        raise RunError(f"{path}: time does not rise")
    return vectors


def soa_warnings(log, deck, after=0.0, marker=None):
    """Safe-operating-area warnings that the npn13G2 card printed at or after a time, and after a marker line if given."""
    log, deck = Path(log), Path(deck)
    for path in (log, deck):
        if not path.is_file():
            raise RunError(f"{path} is missing")
    options = " ".join(re.findall(r"(?im)^\s*\.option\b(.*)$", deck.read_text(errors="replace"))).lower()
    cap = re.search(r"\bmaxwarns\s*=\s*(\d{3,})\b", options)
    if not re.search(r"\bwarn\s*=\s*1\b", options) or not cap:
        raise RunError(f"{deck} does not set warn=1 and maxwarns of 100 or more, so its warnings can't be counted")
    text = log.read_text(errors="replace")

    # ngspice stops printing once an analysis reaches maxwarns, so a count at the cap is no count
    for analysis in text.split("No. of Data Rows"):
        printed = analysis.count("has exceeded")
        if printed >= int(cap[1]):
            raise RunError(f"{log}: an analysis printed {printed} warnings, maxwarns = {cap[1]}, so later ones were lost")
    if marker is not None:
        if marker not in text:
            raise RunError(f"{log} lacks the line {marker!r}")
        text = text[text.index(marker):]
    if "No. of Data Rows" not in text:
        raise RunError(f"{log} shows no finished analysis")
    times = [float(match[1]) for match in WARNING.finditer(text)]
    if len(times) != text.count("has exceeded"):
        raise RunError(f"{log}: a safe-operating-area warning could not be read")
    return sum(time >= after for time in times)


def window(time, signal, start, stop, points):
    """The signal on a uniform grid of points over [start, stop), interpolated linearly."""
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise RunError(f"the data cover {time[0]:.4g} to {time[-1]:.4g} s, not the window {start:.4g} to {stop:.4g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, time, signal)


def phasor(samples, cycles):
    """Complex amplitude of the tone that makes exactly this many cycles over the samples."""
    count = len(samples)
    if cycles <= 0 or 2 * cycles >= count:
        raise RunError(f"a tone of {cycles} cycles can't be resolved from {count} samples")
    return 2 * np.fft.rfft(samples)[cycles] / count


def post_main(name, description, quantity, unit, measure, argv=None):
    """Command line of a post script: the run folder and one condition in, figures as 'name = number' out."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument(f"--{quantity}", help=f"in {unit} (default: $SIGNOFF_{quantity.upper()})")
    arguments = parser.parse_args(argv)
    try:
        folder = run_folder(arguments.folder)
        value = parameter(quantity, getattr(arguments, quantity))
        print(f"{name}: reading {folder} at {quantity} = {value:g} {unit}", file=sys.stderr)
        results = measure(folder, value)
    except RunError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, number in results.items():
        print(f"{figure} = {number:.6g}")
    return 0


def place(where):
    """The corner and key=value conditions of a place in a signoff run's values.csv."""
    words = where.split()
    if not words:
        raise RunError(f"an empty place {where!r}")
    # A statistic row's place reads "tt, sigma/mean of 16 samples"
    found = {"corner": words[0].rstrip(",")}
    for word in words[1:]:
        if "=" in word:
            name, value = word.split("=", 1)
            found[name] = value
    return found


def run_values(path, name=None):
    """Rows of a signoff run's values.csv as (row, place, value), all of them or those of one row."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    found = []
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), 2):
            if name is not None and row.get("row") != name:
                continue
            try:
                found.append((row["row"], place(row["where"]), float(row["value"])))
            except (KeyError, TypeError, ValueError):
                raise RunError(f"{path}:{number}: a row that can't be read") from None
    if not found:
        raise RunError(f"{path} holds no row{'' if name is None else ' ' + name}")
    return found
