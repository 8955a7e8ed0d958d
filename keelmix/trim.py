"""Production phase trim"""

import math

CODE_MAX = 63
PROBES = (-24, 24)
WALK_LIMIT = 8


class TrimError(RuntimeError):
    pass


def fuse_word(difference):
    """Fuse word {trim_q, trim_i} for a signed code difference trim_q - trim_i."""
    if not -CODE_MAX <= difference <= CODE_MAX:
        raise TrimError(f"code difference {difference} outside +/-{CODE_MAX}")
    trim_q = max(difference, 0)
    trim_i = max(-difference, 0)
    return (trim_q << 6) | trim_i


def codes(difference):
    """trim_i and trim_q for a signed code difference."""
    word = fuse_word(difference)
    return word & 0x3F, word >> 6


def linear_null(points):
    """Code where a phasor that moves linearly with the code comes closest to zero.

    points holds two (code, phasor) pairs. The image phasor is eps + j theta
    with theta linear in the code, so the fitted line's closest approach to
    the origin is the code that leaves the least image.
    """
    (x0, p0), (x1, p1) = points
    slope = (p1 - p0) / (x1 - x0)
    if not abs(slope) > 0:
        raise TrimError("the image does not move with the code: the phase trim does not reach it")
    offset = p0 - slope * x0
    vertex = -(offset * slope.conjugate()).real / abs(slope) ** 2
    return vertex, offset + slope * vertex, slope


def search(image_phasor, report=lambda message: None):
    """Find the code difference that leaves the least image.

    image_phasor(d) runs one image measurement and returns the IF image as a
    complex amplitude with a fixed phase reference. Two probes give the line
    that the phasor follows, and its closest approach gives the code. One
    measurement at that code checks the line: where it lands within half a
    step of the line, the code stands. Otherwise the neighbours are measured
    until the smallest image sits between two larger ones.
    """
    measured = {}

    def phasor(code):
        if code not in measured:
            value = complex(image_phasor(code))
            if not (math.isfinite(value.real) and math.isfinite(value.imag)) or abs(value) == 0:
                raise TrimError(f"image phasor {value!r} at code {code}")
            measured[code] = value
            report(f"code {code:+d}: image {20 * math.log10(abs(value)):.2f} dB")
        return measured[code]

    def power(code):
        return abs(phasor(code)) ** 2

    for code in PROBES:
        phasor(code)
    vertex, residual, slope = linear_null([(code, measured[code]) for code in PROBES])
    report(f"line null at code {vertex:+.2f}, residual {abs(residual) / abs(slope):.2f} codes off the line")
    if abs(vertex) > CODE_MAX + 0.5:
        raise TrimError(f"no code brings the image down: the null lies at {vertex:+.1f}, "
                        f"outside +/-{CODE_MAX}")

    # Check the line at its own code
    best = max(-CODE_MAX, min(CODE_MAX, round(vertex)))
    predicted = residual + slope * (best - vertex)
    if abs(phasor(best) - predicted) <= 0.5 * abs(slope):
        report(f"code {best:+d} lies on the line")
        return best

    # Walk to the smallest image
    report(f"code {best:+d} lies off the line, walking")
    for _ in range(WALK_LIMIT):
        around = [code for code in (best - 1, best, best + 1) if abs(code) <= CODE_MAX]
        lowest = min(around, key=power)
        if lowest == best:
            break
        best = lowest
    else:
        raise TrimError(f"no minimum within {WALK_LIMIT} steps of the line null")
    return best
