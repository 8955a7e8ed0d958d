"""Production phase trim"""

import math

CODE_MAX = 63
PROBES = (-32, 0, 32)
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


def parabola_vertex(points):
    """Vertex of the parabola through three (code, image power) points."""
    (x0, y0), (x1, y1), (x2, y2) = points
    denominator = (x0 - x1) * (x0 - x2) * (x1 - x2)
    curvature = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / denominator
    slope = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / denominator
    if not curvature > 0:
        raise TrimError("image power has no minimum over the code: the phase trim does not reach it")
    return -slope / (2.0 * curvature)


def search(image_power, report=lambda message: None):
    """Find the code difference that minimises image power.

    image_power(d) runs one image measurement. Three probes give the parabola,
    since the image phasor moves linearly with the code, then the neighbours
    of its vertex are measured until the smallest sits between two larger.
    """
    measured = {}

    def measure(code):
        if code not in measured:
            measured[code] = image_power(code)
            if not measured[code] > 0 or not math.isfinite(measured[code]):
                raise TrimError(f"image power {measured[code]!r} at code {code}")
            report(f"code {code:+d}: image {10 * math.log10(measured[code]):.2f} dB")
        return measured[code]

    vertex = parabola_vertex([(code, measure(code)) for code in PROBES])
    report(f"parabola vertex at code {vertex:+.2f}")
    if abs(vertex) > CODE_MAX + 0.5:
        raise TrimError(f"no code brings the image down: the vertex lies at {vertex:+.1f}, "
                        f"outside +/-{CODE_MAX}")

    best = max(-CODE_MAX, min(CODE_MAX, round(vertex)))
    for _ in range(WALK_LIMIT):
        around = [code for code in (best - 1, best, best + 1) if abs(code) <= CODE_MAX]
        lowest = min(around, key=measure)
        if lowest == best:
            break
        best = lowest
    else:
        raise TrimError(f"no minimum within {WALK_LIMIT} steps of the vertex")
    return best
