#!/usr/bin/env python3
"""Start-up figures of a supply-ramp run"""

import sys

import numpy as np

from rundata import RunError, post_main, read_vectors, soa_warnings

SETTLE_S = 1e-6
SPAN_S = 1e-6
NEEDED = ("v(vcc)", "i(vdut)", "start", "core")
MARKER = "startup: ramped run"


def span(vectors, start, stop):
    time = vectors["time"]
    if time[0] > start or time[-1] < stop:
        raise RunError(f"the data cover {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    return (time >= start) & (time <= stop)


def figures(ramped, forced, tramp):
    """Supply current after the ramp, against the forced start, and the start-up branch's share."""
    after = span(ramped, tramp + SETTLE_S, tramp + SETTLE_S + SPAN_S)
    settled = span(forced, forced["time"][-1] - SPAN_S, forced["time"][-1])
    icc = -ramped["i(vdut)"][after]
    icc_forced = -forced["i(vdut)"][settled]
    if icc_forced.mean() <= 0:
        raise RunError("the forced-start run draws no supply current")
    core = np.abs(ramped["core"][after]).mean()
    if core <= 0:
        raise RunError("the reference core carries no current")
    ramp = span(ramped, 0.0, tramp + SETTLE_S)
    vce = [ramped[name][ramp].max() for name in sorted(ramped) if name.startswith("vce_")]
    if not vce:
        raise RunError("the run saved no vce_* vector")
    return {
        "icc_ma": 1e3 * icc.min(),
        "icc_forced_ma": 1e3 * icc_forced.mean(),
        "icc_ratio": icc.min() / icc_forced.mean(),
        "startup_share": np.abs(ramped["start"][after]).mean() / core,
        "vce_peak": max(vce),
    }


def measure(folder, tramp):
    ramped = read_vectors(folder / "ramp.dat", NEEDED, ("vce_",))
    forced = read_vectors(folder / "forced.dat", ("i(vdut)",))
    results = figures(ramped, forced, tramp)
    results["soa_warnings"] = soa_warnings(folder / "run.log", folder / "run.sp", after=tramp + SETTLE_S, marker=MARKER)
    return results


def main(argv=None):
    return post_main("startup", __doc__, "tramp", "s", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
