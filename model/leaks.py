"""Fundamental leak by source"""

from dataclasses import replace

from .doubler import Offsets, figures, output


def balanced(tone):
    """The tone's balun made ideal: equal and opposite bases, no 2f, no common mode."""
    differential = (tone.base_p - tone.base_n) / 2
    return replace(tone, base_p=differential, base_n=-differential, base_2f=0j)


def leak_terms(tone, corner, pin_dbm):
    """Fundamental suppression in dBc with each source of leak alone: the balun's 2f at the limiter's
    bases (C2), its common mode on the limiter's tail (S2), and one sigma of each offset."""
    ideal = balanced(tone)
    cases = {
        "balun_2f": (replace(ideal, base_2f=tone.base_2f), Offsets()),
        "common_mode": (replace(ideal, base_p=tone.base_p, base_n=tone.base_n), Offsets()),
        "limiter_offset": (ideal, Offsets(limiter=corner.sigma_limiter)),
        "lower_pair_offset": (ideal, Offsets(rf=corner.sigma_rf)),
        "quad_offset": (ideal, Offsets(quad_first=corner.sigma_quad)),
    }
    return {name: float(figures(output(case, corner, pin_dbm, offsets))["hd1_dbc"]) for name, (case, offsets) in cases.items()}
