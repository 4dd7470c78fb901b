"""Model's own check of the fundamental suppression at typical"""

import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cedrim.limits.toml"


def suppression_limit():
    """The specification's least fundamental suppression on transistors, from its limits file."""
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", []) if row.get("name") == "hd1"]
    if len(rows) != 1 or "min" not in rows[0]:
        raise SystemExit(f"check-model: {LIMITS.name} holds no single hd1 row with a min")
    return float(rows[0]["min"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m model.check RUN_FOLDER", file=sys.stderr)
        return 2
    reports = sorted(Path(argv[0]).glob("spec/*/tt/model.json"))
    if len(reports) != 1:
        print(f"check-model: expected one model.json at tt under {argv[0]}, found {len(reports)}", file=sys.stderr)
        return 1
    report = json.loads(reports[0].read_text())
    limit = suppression_limit()
    print(f"check-model: reading {reports[0]}")
    worst_tone, worst = None, None
    for tone, entry in report["tones"].items():
        value = entry["hd1_dbc"][entry["pin_dbm"].index(-10.0)]
        print(f"check-model: {tone} GHz, predicted fundamental suppression {value:.1f} dBc")
        if worst is None or value < worst:
            worst_tone, worst = tone, value
    if worst is None:
        print("check-model: the report holds no tone", file=sys.stderr)
        return 1
    if worst < limit:
        print(f"check-model: predicted fundamental suppression misses {limit:g} dBc ({worst:.1f} dBc at {worst_tone} GHz)")
        return 1
    print(f"check-model: predicted fundamental suppression meets {limit:g} dBc at every tone ({worst:.1f} dBc worst)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
