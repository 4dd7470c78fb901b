"""Block testbenches at the judged corner"""

import math
import re
import subprocess
from collections import Counter
from pathlib import Path

from .parameters import BlockError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
LEAF_CELLS = re.compile(r"cells/cedrim_(ref|bal|lim|sq|buf)\.spice$")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
FAILURE = re.compile(r"^\s*(error\b|.*\berror:|.*timestep too small|.*simulation\(s\) aborted|.*no such vector)",
                     re.IGNORECASE)
MISMATCH_SECTIONS = re.compile(r"^(\.lib\s+\S+\s+)((?:mos|res|cap|hbt)_\w+?)(\s*)$", re.IGNORECASE)
TIME_LIMIT_S = 3600


def corner_header(header, mismatch=False):
    """The corner's model header, with the kit's mismatch sections in place of its nominal ones if asked."""
    text = Path(header).read_text()
    if not mismatch:
        return text
    lines = []
    for line in text.splitlines():
        # Drop the header's seed, because ngspice takes it again at every reset and would undo setseed
        if line.lower().startswith(".option"):
            line = re.sub(r"\bseed\s*=\s*\S+", "", line, flags=re.IGNORECASE)
            if not line.split()[1:]:
                continue
        match = MISMATCH_SECTIONS.match(line)
        if match and not match[2].lower().endswith("_mismatch"):
            line = f"{match[1]}{match[2]}_mismatch{match[3]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def prepare(template, header, netlist, parameters, mismatch=False):
    """A runnable deck from a testbench: the corner's header and the extracted cells in place of the
    testbench's own kit section and leaf cells, its other includes made absolute, and the parameters last."""
    template = Path(template)
    lines = template.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise BlockError(f"{template.name}: no title line")
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() in (".include", ".lib"):
            target = words[1].strip("'\"")
            if (words[0].lower() == ".lib" or target.endswith("kit_tt.spice") or LEAF_CELLS.search(target)):
                continue
            line = f".include {(template.parent / target).resolve()}"
        body.append(line)
    ending = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ending:
        raise BlockError(f"{template.name}: no .end line")
    # Move the header's parameters (the corner's vdd) after the testbench's own defaults, which would override them
    corner = corner_header(header, mismatch).splitlines()
    header_parameters = [line for line in corner if line.lower().startswith(".param")]
    corner = [line for line in corner if not line.lower().startswith(".param")]
    settings = header_parameters + [f".param {name}={value}" for name, value in parameters.items()]
    cells = [] if netlist is None else [f".include {netlist}"]
    return "\n".join([lines[0], *corner, ".option reltol=1e-4", *cells, *body[:ending[-1]], *settings, ".end", ""])


def read_figures(text, source):
    """Every 'name = number' line of a run's output; a line that says an error fails the run."""
    figures = {}
    for line in text.splitlines():
        if FAILURE.match(line):
            raise BlockError(f"{source}: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        if not math.isfinite(value):
            raise BlockError(f"{source}: {match[1]} = {match[2]} is not finite")
        figures[match[1].lower()] = value
    return figures


def run(deck_text, folder, name):
    """Run one deck in its own folder and return its printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{deck}: ngspice ran past {TIME_LIMIT_S} s") from None
    except OSError as error:
        raise BlockError(f"{deck}: ngspice can't run ({error})") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BlockError(f"{deck}: ngspice exited with {done.returncode}, see {log}")
    return read_figures(text, log)


def subcircuit(netlist_text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BlockError(f"netlist: no subcircuit {cell}")
    return match[0].splitlines()


def devices(lines, model):
    """Nets and sizes of every instance of a model in a subcircuit."""
    found = []
    for line in lines:
        words = line.lower().split()
        if len(words) > 2 and words[0].startswith("x") and model in words:
            position = words.index(model)
            sizes = dict(word.split("=", 1) for word in words[position + 1:] if "=" in word)
            found.append((words[1:position], sizes))
    return found


def count(found, collector, base, emitter):
    return sum(nets[:3] == [collector, base, emitter] for nets, _ in found)


def unit_counts(netlist):
    """Unit instances a side of the limiter pair and the lower pair, and units of one quad device."""
    text = Path(netlist).read_text()
    limiter = devices(subcircuit(text, "cedrim_lim"), "npn13g2")
    quad = devices(subcircuit(text, "cedrim_sq"), "npn13g2")
    sides = {
        "limiter": (count(limiter, "cp", "bp", "e"), count(limiter, "cn", "bn", "e")),
        "lower": (sum(nets[:2] == ["qep", "rfp"] for nets, _ in quad), sum(nets[:2] == ["qen", "rfn"] for nets, _ in quad)),
        "quad": (count(quad, "outp", "lop", "qep"), count(quad, "outn", "lon", "qep")),
    }
    counts = {}
    for name, (first, second) in sides.items():
        if first < 1 or first != second:
            raise BlockError(f"netlist: the {name} has {first} and {second} units on its two sides")
        counts[name] = first
    return counts


def degeneration_size(netlist):
    """Width and length of the lower pair's degeneration resistors, the most common of them."""
    resistors = devices(subcircuit(Path(netlist).read_text(), "cedrim_sq"), "rppd")
    sizes = Counter((size["w"], size["l"]) for nets, size in resistors
                    if "tail" in nets[:2] and any(re.fullmatch(r"el[pn]\d+", net) for net in nets[:2]))
    if not sizes:
        raise BlockError("netlist: no degeneration resistor of the lower pair was found")
    return sizes.most_common(1)[0][0]
