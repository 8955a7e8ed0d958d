"""Converter figures"""

import math

import numpy as np


def db(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise ValueError(f"ratio {ratio!r} has no decibel value")
    return 20.0 * math.log10(ratio)


def ratio_db(on_path, off_path):
    """20 log10 of two amplitudes, signed and never folded."""
    if abs(off_path) == 0:
        raise ValueError("off-path amplitude is zero")
    return db(abs(on_path) / abs(off_path))


def worst(figures):
    """The smallest of several figures that each must stay above a limit."""
    values = list(figures)
    if not values:
        raise ValueError("no figures to compare")
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"figure {value!r} is not finite")
    return min(values)


def sideband_db(in_phase, quadrature):
    """Upper over lower sideband of the complex signal I + jQ, from two phasors.

    An IF tone at +f in I + jQ is the upper sideband. Swapping I and Q swaps
    the two sidebands.
    """
    upper = (in_phase + 1j * quadrature) / 2.0
    lower = (np.conj(in_phase) + 1j * np.conj(quadrature)) / 2.0
    return ratio_db(upper, lower)
