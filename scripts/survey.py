#!/usr/bin/env python3
"""Vce of every npn13G2 of the tran circuit over its window"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model.blocks import prepare, run  # noqa: E402
from model.parameters import BlockError  # noqa: E402
from rundata import RunError, read_vectors  # noqa: E402

TEMPLATE = ROOT / "benches" / "tran.sp"
DEVICE_MODEL = "npn13g2"
GROUND = ("0", "gnd")

# Blocks by instance path, and the devices whose bias sets no RF swing
BLOCKS = {"xdut.xref": "ref", "xdut.xbal": "bal", "xdut.xlim": "lim", "xdut.xsq": "sq", "xdut.xbuf": "buf",
          "xrefnext": "next_ref", "xnext": "next_lim"}


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(texts):
    """Subcircuit name -> (ports, instance lines), from every text given."""
    found = {}
    for text in texts:
        current = None
        for line in joined_lines(text):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                found[current][1].append(words)
    return found


def top_instances(deck_text):
    inside, found = False, []
    for line in joined_lines(deck_text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif not inside and head.startswith("x"):
            found.append(words)
    return found


def flatten(instances, subcircuits, prefix="", nets=None):
    """Every npn13G2 below these instances as (path, collector, base, emitter), nets in ngspice's names."""
    nets = nets or {}
    devices = []
    for words in instances:
        terminals = [word.lower() for word in words[1:] if "=" not in word]
        model, terminals = terminals[-1], terminals[:-1]
        path = f"{prefix}{words[0].lower()}"

        def name(net):
            if net in nets:
                return nets[net]
            if not prefix and net in GROUND:
                return "0"
            return f"{prefix}{net}"

        if model == DEVICE_MODEL:
            collector, base, emitter = (name(net) for net in terminals[:3])
            devices.append((path, collector, base, emitter))
        elif model in subcircuits:
            ports, body = subcircuits[model]
            if len(ports) != len(terminals):
                raise BlockError(f"{path}: {len(terminals)} nets for the {len(ports)} ports of {model}")
            devices += flatten(body, subcircuits, f"{path}.", dict(zip(ports, map(name, terminals))))
    return devices


def included_texts(deck_text, netlist):
    texts = [Path(netlist).read_text()]
    for line in deck_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".include" and Path(words[1]).is_file():
            texts.append(Path(words[1]).read_text())
    return texts


def survey_deck(header, netlist, fin):
    """The tran deck with every collector and emitter saved and written over the window."""
    deck = prepare(TEMPLATE, header, netlist, {"fin": fin})
    devices = flatten(top_instances(deck), read_subcircuits(included_texts(deck, netlist)))
    if not devices:
        raise BlockError("the tran circuit holds no npn13G2")
    nodes = sorted({net for _, collector, _, emitter in devices for net in (collector, emitter) if net != "0"})
    deck = re.sub(r"^\.save .*\n", "", deck, flags=re.MULTILINE | re.IGNORECASE)
    control = re.search(r"^\.control$.*?^\.endc$", deck, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    analysis = re.search(r"^tran .*$", control[0] if control else "", re.MULTILINE)
    if not analysis:
        raise BlockError(f"{TEMPLATE.name} has no tran line in its control block")
    saves = "\n".join(f".save v({node})" for node in nodes)
    block = "\n".join([".control", analysis[0], "set wr_singlescale", "set wr_vecnames",
                       "wrdata survey.dat " + " ".join(f"v({node})" for node in nodes), ".endc"])
    deck = deck[:control.start()] + saves + "\n" + block + deck[control.end():]
    return deck, devices


def extremes(vectors, devices, start):
    """Least and most Vce of each device over the data from start on."""
    keep = vectors["time"] >= start
    if keep.sum() < 10:
        raise RunError(f"the data hold {keep.sum()} points after {start:g} s")

    def voltage(net):
        return np.zeros(keep.sum()) if net == "0" else vectors[f"v({net})"][keep]

    found = []
    for path, collector, base, emitter in devices:
        vce = voltage(collector) - voltage(emitter)
        found.append((path, collector, base, emitter, float(vce.min()), float(vce.max())))
    return found


def block_of(path):
    for prefix, block in sorted(BLOCKS.items(), key=lambda item: -len(item[0])):
        if path.startswith(prefix + "."):
            return block
    return "other"


def report(found, shown):
    """Figures of each block, and its extreme devices, from the least and most Vce of every device.

    Diodes (collector on base) and shorted dummies are left out, and units on the same three nets are
    listed once with their count.
    """
    figures, lines = {}, []
    live = [entry for entry in found if entry[1] != entry[3] and entry[1] != entry[2]]
    for block in dict.fromkeys(block_of(entry[0]) for entry in live):
        members = [entry for entry in live if block_of(entry[0]) == block]
        low = min(members, key=lambda entry: entry[4])
        high = max(members, key=lambda entry: entry[5])
        figures[f"{block}_vce_min"], figures[f"{block}_vce_max"] = low[4], high[5]
        lines.append(f"{block}: least {low[4]:.3f} V in {low[0]} ({low[1]} {low[2]} {low[3]}), "
                     f"most {high[5]:.3f} V in {high[0]} ({high[1]} {high[2]} {high[3]})")

    # Merge units on the same nets
    groups = {}
    for path, collector, base, emitter, least, most in live:
        key = (collector, base, emitter)
        first, count, low, high = groups.get(key, (path, 0, least, most))
        groups[key] = (first, count + 1, min(low, least), max(high, most))
    merged = [(first, count, key, low, high) for key, (first, count, low, high) in groups.items()]

    def line(value, first, count, key):
        return f"  {value:.3f} V {first}{f' and {count - 1} more' if count > 1 else ''} ({' '.join(key)})"

    lines.append("most Vce, highest first:")
    lines += [line(high, first, count, key) for first, count, key, _, high in sorted(merged, key=lambda g: -g[4])[:shown]]
    lines.append("least Vce, lowest first:")
    lines += [line(low, first, count, key) for first, count, key, low, _ in sorted(merged, key=lambda g: g[3])[:shown]]
    return figures, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--shown", type=int, default=25, help="devices listed at each end")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", ""))
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        fin = os.environ.get("SIGNOFF_FIN")
        if not (folder.is_dir() and header and netlist and fin):
            raise BlockError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_FIN must be set")
        print(f"survey: tran circuit at {os.environ.get('SIGNOFF_CORNER', '?')}, {float(fin) / 1e9:g} GHz",
              file=sys.stderr)
        deck, devices = survey_deck(header, netlist, float(fin))
        run(deck, folder, "survey")
        vectors = read_vectors(folder / "survey.dat")
        found = extremes(vectors, devices, vectors["time"][-1] - 1e-9)
    except (BlockError, RunError) as error:
        print(f"survey: {error}", file=sys.stderr)
        return 1

    figures, lines = report(found, arguments.shown)
    (folder / "survey.txt").write_text("\n".join(lines) + "\n")
    (folder / "survey.csv").write_text("device,collector,base,emitter,vce_min,vce_max\n" + "".join(
        f"{path},{collector},{base},{emitter},{least:.4f},{most:.4f}\n"
        for path, collector, base, emitter, least, most in found))
    for line in lines:
        print(f"survey: {line}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
