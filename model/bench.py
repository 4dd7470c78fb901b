"""Model bench: block testbenches, the model, and the transistors at each tone"""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import blocks, doubler, leaks, mismatch
from .parameters import BlockError, corner_parameters, tone_parameters

TONES = (13e9, 15e9, 17e9, 19e9, 21e9)
PER_TONE = ("front", "core", "limiter_cm", "poles")
PIN_DBM = -10.0

sys.path.insert(0, str(blocks.ROOT / "scripts"))
import harmonics  # noqa: E402
from rundata import RunError, read_vectors  # noqa: E402


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BlockError(f"SIGNOFF_{name} is not set, so the bench has no corner to run at")
    return value


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def tran_run(header, netlist, folder, fin):
    """The tran testbench's circuit at one tone, measured as its post script measures it."""
    deck = blocks.prepare(blocks.ROOT / "benches" / "tran.sp", header, netlist, {"fin": fin})
    blocks.run(deck, folder, "run")
    try:
        return harmonics.figures(read_vectors(Path(folder) / "tran.dat", harmonics.NEEDED, ("vce_",)), fin)
    except RunError as error:
        raise BlockError(f"{folder}: {error}") from None


def simulate(folder, tones, transistors, jobs):
    """Every block testbench, and the tran circuit if asked, each run in a folder of its own."""
    header, netlist = environment("HEADER"), environment("NETLIST")
    folder = Path(folder)
    width, length = blocks.degeneration_size(netlist)
    decks = {("offsets", None): blocks.prepare(blocks.DECKS / "offsets.sp", header, netlist, {}),
             ("unit_mismatch", None): blocks.prepare(blocks.DECKS / "unit_mismatch.sp", header, None,
                                                     {"rdeg_w": width, "rdeg_l": length}, mismatch=True)}
    for fin in tones:
        for name in PER_TONE:
            decks[(name, fin)] = blocks.prepare(blocks.DECKS / f"{name}.sp", header, netlist, {"fin": fin})

    def work(key):
        name, fin = key
        place = folder / (name if fin is None else f"{name}_{fin / 1e9:g}ghz")
        if name == "tran":
            return tran_run(header, netlist, place, fin)
        return blocks.run(decks[key], place, name)

    keys = list(decks) + ([("tran", fin) for fin in tones] if transistors else [])
    # Start the longest runs first, so that the pool ends together
    order = sorted(keys, key=lambda key: ["tran", "core", "front", "limiter_cm", "poles", "offsets",
                                          "unit_mismatch"].index(key[0]))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(order, pool.map(work, order)))
    return results, blocks.unit_counts(netlist)


def parameters(results, units, tones):
    temp = float(environment("TEMP"))
    corner = corner_parameters(temp, results[("offsets", None)], results[("unit_mismatch", None)], units)
    tone_set = {fin: tone_parameters(fin, results[("front", fin)], results[("core", fin)],
                                     results[("limiter_cm", fin)], results[("poles", fin)], corner) for fin in tones}
    return corner, tone_set


def predict(corner, tone_set, pins, draws):
    """Nominal figures over input power and tone, and the mismatch population at -10 dBm."""
    table = {}
    for fin, tone in tone_set.items():
        rows = [doubler.figures(doubler.output(tone, corner, pin, doubler.nominal(corner))) for pin in pins]
        population = mismatch.suppression(tone, corner, PIN_DBM, mismatch.draw(corner, draws))
        table[fin] = {"pin_dbm": list(pins),
                      "p2f_dbm": [float(row["p2f_dbm"]) for row in rows],
                      "hd1_dbc": [float(row["hd1_dbc"]) for row in rows],
                      "hd3_dbc": [float(row["hd3_dbc"]) for row in rows],
                      "hd1_population_dbc": population.tolist(),
                      "hd1_by_source_dbc": leaks.leak_terms(tone, corner, PIN_DBM),
                      "hd1_met_by_99_dbc": mismatch.met_by(population)}
    return table


def largest_difference(model, transistors):
    """Largest magnitude of model minus transistors over the tones, in dB."""
    if len(model) != len(transistors) or not len(model):
        raise BlockError("the model and the transistors were not compared at the same tones")
    return float(np.max(np.abs(np.subtract(model, transistors))))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-transistors", action="store_true", help="run the model alone")
    parser.add_argument("--pins", default=str(PIN_DBM), help="input powers in dBm, with commas")
    parser.add_argument("--draws", type=int, default=mismatch.DRAWS)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("MODEL_JOBS", "5")))
    arguments = parser.parse_args(argv)
    pins = sorted({float(text) for text in arguments.pins.split(",")} | {PIN_DBM})
    started = time.process_time()

    try:
        folder = Path(environment("DIR"))
        log(f"block testbenches at {environment('CORNER')}, {len(TONES)} tones"
            + ("" if arguments.no_transistors else ", with the tran circuit at each"))
        results, units = simulate(folder, TONES, not arguments.no_transistors, arguments.jobs)
        corner, tone_set = parameters(results, units, TONES)
    except BlockError as error:
        log(f"failed: {error}")
        return 1

    log(f"offsets: limiter {corner.limiter_offset * 1e3:.3f} mV, lower pair {corner.rf_offset * 1e3:.3f} mV; "
        f"sigmas: limiter {corner.sigma_limiter * 1e3:.3f} mV, lower pair {corner.sigma_rf * 1e3:.3f} mV, "
        f"quad {corner.sigma_quad * 1e3:.3f} mV")
    table = predict(corner, tone_set, pins, arguments.draws)
    at_pin = pins.index(PIN_DBM)
    report = {"corner": environment("CORNER"), "temp": corner.temp, "units": corner.units,
              "offsets_mv": {"limiter": corner.limiter_offset * 1e3, "lower_pair": corner.rf_offset * 1e3},
              "sigmas_mv": {"limiter": corner.sigma_limiter * 1e3, "lower_pair": corner.sigma_rf * 1e3,
                            "quad": corner.sigma_quad * 1e3},
              "tones": {f"{fin / 1e9:g}": entry for fin, entry in table.items()}}
    for fin, entry in table.items():
        log(f"{fin / 1e9:g} GHz: model p2f {entry['p2f_dbm'][at_pin]:.2f} dBm, hd1 {entry['hd1_dbc'][at_pin]:.1f} dBc, "
            f"hd3 {entry['hd3_dbc'][at_pin]:.1f} dBc, hd1 met by 99% {entry['hd1_met_by_99_dbc']:.1f} dBc")
        log(f"{fin / 1e9:g} GHz: hd1 by source alone (offsets at one sigma): "
            + ", ".join(f"{name} {value:.1f} dBc" for name, value in entry["hd1_by_source_dbc"].items()))

    figures = {"hd1_dbc": min(entry["hd1_met_by_99_dbc"] for entry in table.values()),
               "hd1_nominal_dbc": min(entry["hd1_dbc"][at_pin] for entry in table.values())}
    if not arguments.no_transistors:
        errors = []
        for fin, entry in table.items():
            transistor = results[("tran", fin)]
            report["tones"][f"{fin / 1e9:g}"]["transistor"] = transistor
            errors.append(entry["p2f_dbm"][at_pin] - transistor["p2f_dbm"])
            log(f"{fin / 1e9:g} GHz: transistors p2f {transistor['p2f_dbm']:.2f} dBm, hd1 {transistor['hd1_dbc']:.1f} dBc, "
                f"model minus transistors {errors[-1]:+.2f} dB")
        figures["p2f_err_db"] = largest_difference([entry["p2f_dbm"][at_pin] for entry in table.values()],
                                                   [results[("tran", fin)]["p2f_dbm"] for fin in table])
    report["figures"] = figures
    report["cpu_s"] = time.process_time() + sum(os.times()[2:4]) - started
    (folder / "model.json").write_text(json.dumps(report, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
