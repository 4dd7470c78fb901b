"""Model sweeps against the transistors"""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from rundata import RunError, run_values  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")


class SweepError(Exception):
    """A sweep result is missing or can't be read."""


def rows(path, name):
    try:
        return [(where, value) for _, where, value in run_values(path, name)]
    except RunError as error:
        raise SweepError(str(error)) from None


def model_reports(folder):
    reports = {}
    for corner in CORNERS:
        path = Path(folder) / "model" / "spec" / "sweep" / corner / "model.json"
        if not path.is_file():
            raise SweepError(f"{path} is missing")
        reports[corner] = json.loads(path.read_text())
    return reports


def percentile_in(population, value):
    """Share of the population at or below a value, in percent."""
    population = np.sort(np.asarray(population))
    return 100.0 * np.searchsorted(population, value, side="right") / len(population)


def summarise(sweep_folder, mismatch_folder):
    reports = model_reports(sweep_folder)
    summary = {"corners": {}, "tt_power": [], "mismatch": {}}

    # Model over power and band at each corner
    for corner, report in reports.items():
        tones = report["tones"]
        p2f = [value for entry in tones.values() for value in entry["p2f_dbm"]]
        summary["corners"][corner] = {
            "p2f_min_dbm": min(p2f), "p2f_max_dbm": max(p2f),
            "hd1_nominal_min_dbc": min(value for entry in tones.values() for value in entry["hd1_dbc"]),
            "hd1_met_by_99_dbc": min(entry["hd1_met_by_99_dbc"] for entry in tones.values()),
            "tones": {tone: {key: entry[key] for key in ("pin_dbm", "p2f_dbm", "hd1_dbc", "hd3_dbc")}
                      for tone, entry in tones.items()}}
        print(f"compare: {corner}: model p2f {min(p2f):.2f} to {max(p2f):.2f} dBm from -13 to -7 dBm over the band, "
              f"hd1 met by 99% {summary['corners'][corner]['hd1_met_by_99_dbc']:.1f} dBc")

    # Transistors over input power at typical
    tt = reports["tt"]["tones"]
    for place, value in rows(Path(sweep_folder) / "tran" / "spec" / "values.csv", "p2f_typical"):
        tone = f"{float(place['fin']) / 1e9:g}"
        pin = float(place.get("pin", -10))
        if tone not in tt or pin not in tt[tone]["pin_dbm"]:
            raise SweepError(f"the model sweep has no point at {tone} GHz and {pin:g} dBm")
        model = tt[tone]["p2f_dbm"][tt[tone]["pin_dbm"].index(pin)]
        summary["tt_power"].append({"tone_ghz": float(tone), "pin_dbm": pin, "transistor_p2f_dbm": value,
                                    "model_p2f_dbm": model, "difference_db": model - value})
        print(f"compare: tt {tone} GHz {pin:g} dBm: transistors {value:.2f} dBm, model {model:.2f} dBm, "
              f"difference {model - value:+.2f} dB")

    # The 64-seed transistor runs in the model's population
    samples = rows(Path(mismatch_folder) / "spec" / "values.csv", "hd1_mismatch")
    tones = {f"{float(place['fin']) / 1e9:g}" for place, _ in samples}
    if len(tones) != 1:
        raise SweepError(f"the mismatch run holds {len(tones)} tones, not one")
    tone = tones.pop()
    population = tt[tone]["hd1_population_dbc"] if tone in tt else None
    if population is None:
        raise SweepError(f"the model sweep has no population at {tone} GHz")
    values = [value for _, value in samples]
    ranks = [percentile_in(population, value) for value in values]
    summary["mismatch"] = {"tone_ghz": float(tone), "transistor_hd1_dbc": values, "percentiles": ranks,
                           "model_median_dbc": float(np.median(population)),
                           "model_1_in_64_dbc": float(np.quantile(population, 1 / 64)),
                           "transistor_median_dbc": float(np.median(values)), "transistor_worst_dbc": min(values),
                           "population_dbc": population}
    print(f"compare: mismatch at tt {tone} GHz: {len(values)} transistor runs, worst {min(values):.1f} dBc, "
          f"median {np.median(values):.1f} dBc; model population median {np.median(population):.1f} dBc, "
          f"1 in 64 {np.quantile(population, 1 / 64):.1f} dBc; the transistor runs sit at the "
          f"{np.median(ranks):.0f}th percentile of the model's population in the median")
    return summary


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m model.compare SWEEP_FOLDER MISMATCH_FOLDER", file=sys.stderr)
        return 2
    try:
        summary = summarise(*argv)
    except (SweepError, KeyError, ValueError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    out = Path(argv[0]) / "summary.json"
    out.write_text(json.dumps(summary, indent=1))
    print(f"compare: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
