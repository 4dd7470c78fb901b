#!/usr/bin/env python3
"""Output harmonics of a tran run"""

import math
import re
import sys

import numpy as np

from rundata import RunError, phasor, post_main, read_vectors, soa_warnings, window

LOAD_OHM = 100.0
WINDOW_S = 1e-9
POINTS = 4000
NEEDED = ("v(outp)", "v(outn)", "v(vcc)", "i(vdut)", "v(xdut.bal_p)", "v(xdut.bal_n)")
VCE_GROUPS = ("balun", "balun_tail", "limiter", "limiter_tail", "quad", "lower_pair", "buffer", "buffer_tail",
              "next_limiter")
VCE_NAME = re.compile(r"vce_([a-z]+(?:_[a-z]+)*?)(?:_\d+)?$")


def db(ratio):
    return 20 * math.log10(max(ratio, 1e-300))


def wrapped_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def vce_extremes(vectors, start, stop, points):
    """Least and most Vce of each device group over the window, from vectors named vce_GROUP or vce_GROUP_N."""
    groups = {}
    for name in sorted(vectors):
        if not name.startswith("vce_"):
            continue
        match = VCE_NAME.fullmatch(name)
        if not match or match[1] not in VCE_GROUPS:
            raise RunError(f"vector {name} names no device group of {', '.join(VCE_GROUPS)}")
        samples = window(vectors["time"], vectors[name], start, stop, points)
        low, high = groups.get(match[1], (math.inf, -math.inf))
        groups[match[1]] = (min(low, samples.min()), max(high, samples.max()))
    missing = [group for group in VCE_GROUPS if group not in groups]
    if missing:
        raise RunError(f"the run saved no vce_* vector of {', '.join(missing)}")
    results = {}
    for group in VCE_GROUPS:
        results[f"{group}_vce_min"], results[f"{group}_vce_max"] = groups[group]
    return results


def figures(vectors, fin, window_s=WINDOW_S, points=POINTS):
    """The tran bench's figures from the last window of the run."""
    cycles = fin * window_s
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise RunError(f"{fin:g} Hz makes {cycles:g} cycles in {window_s:g} s, so the window is not coherent")
    cycles = round(cycles)
    time = vectors["time"]
    stop = time[-1]
    start = stop - window_s

    def tone(name, harmonic):
        return phasor(window(time, vectors[name], start, stop, points), harmonic * cycles)

    positive = {harmonic: tone("v(outp)", harmonic) for harmonic in (1, 2, 3)}
    negative = {harmonic: tone("v(outn)", harmonic) for harmonic in (1, 2, 3)}
    differential = {harmonic: positive[harmonic] - negative[harmonic] for harmonic in (1, 2, 3)}
    common = (positive[2] + negative[2]) / 2
    wanted = abs(differential[2])
    if wanted == 0:
        raise RunError("the output holds no 2f at all")

    balun_p, balun_n = tone("v(xdut.bal_p)", 1), tone("v(xdut.bal_n)", 1)
    supply = window(time, vectors["v(vcc)"] * vectors["i(vdut)"], start, stop, points)
    vce = vce_extremes(vectors, start, stop, points)

    return {
        "p2f_dbm": 10 * math.log10(wanted ** 2 / 2 / LOAD_OHM / 1e-3),
        "hd1_dbc": db(wanted / abs(differential[1])),
        "hd3_dbc": db(wanted / abs(differential[3])),
        "imb_db": abs(db(abs(positive[2]) / abs(negative[2]))),
        "phase_err_deg": abs(wrapped_degrees(math.degrees(np.angle(positive[2]) - np.angle(negative[2])) - 180.0)),
        "cm_2f_dbc": db(wanted / 2 / max(abs(common), 1e-15)),
        "pdc_mw": -1e3 * supply.mean(),
        "bal_imb_db": abs(db(abs(balun_p) / abs(balun_n))),
        "bal_phase_err_deg": abs(wrapped_degrees(math.degrees(np.angle(balun_p) - np.angle(balun_n)) - 180.0)),
        **vce,
    }


def measure(folder, fin):
    vectors = read_vectors(folder / "tran.dat", NEEDED, ("vce_",))
    results = figures(vectors, fin)
    results["soa_warnings"] = soa_warnings(folder / "run.log", folder / "run.sp")
    return results


def main(argv=None):
    return post_main("harmonics", __doc__, "fin", "Hz", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
