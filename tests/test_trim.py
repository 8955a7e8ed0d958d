"""Trim search tests"""

import numpy as np
import pytest

from keelmix import trim

LSB_RAD = np.radians(0.15)


def image_line(best_code, gain_error=0.01, bow=0.0):
    """Image phasor of a converter whose phase error is nulled at best_code."""
    def phasor(code):
        theta = LSB_RAD * (code - best_code) + bow * LSB_RAD * (code / 63.0) ** 2 * 63
        return (gain_error + 1j * theta) / 2 * np.exp(1j * 0.7)
    return phasor


@pytest.mark.parametrize("best", [-57, -13, 0, 9, 41, 63])
def test_search_finds_known_code(best):
    calls = []

    def phasor(code):
        calls.append(code)
        return image_line(best)(code)

    assert trim.search(phasor, report=print) == best
    print(f"{len(calls)} measurements")
    assert len(calls) == 3


def test_search_walks_off_a_bent_line():
    # a bowed phase law puts the line's null a few codes from the true one
    phasor = image_line(20, bow=0.3)
    truth = min(range(-63, 64), key=lambda code: abs(phasor(code)))
    calls = []

    def counted(code):
        calls.append(code)
        return phasor(code)

    found = trim.search(counted, report=print)
    print(f"true best {truth}, found {found} after {len(calls)} measurements")
    assert found == truth
    assert len(calls) > 3


def test_linear_null_of_known_line():
    line = image_line(-17)
    vertex, residual, _ = trim.linear_null([(-24, line(-24)), (24, line(24))])
    assert vertex == pytest.approx(-17, abs=1e-9)
    assert abs(residual) == pytest.approx(0.005, rel=1e-6)


def test_search_survives_noise_near_null():
    base = image_line(20)
    ripple = {19: 1.002, 20: 1.0, 21: 1.003}
    assert trim.search(lambda code: base(code) * ripple.get(code, 1.0)) == 20


def test_search_fails_when_trim_cannot_reach():
    with pytest.raises(trim.TrimError, match="no code brings"):
        trim.search(image_line(150))


def test_search_fails_when_code_does_nothing():
    with pytest.raises(trim.TrimError, match="does not move"):
        trim.search(lambda code: 1e-3 + 0j)


def test_search_fails_on_dead_measurement():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: 0.0)


def test_search_fails_on_nan():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: complex(float("nan"), 0))


@pytest.mark.parametrize("difference, word", [(0, 0), (5, 5 << 6), (-5, 5), (63, 63 << 6), (-63, 63)])
def test_fuse_word(difference, word):
    assert trim.fuse_word(difference) == word


def test_fuse_word_range():
    with pytest.raises(trim.TrimError):
        trim.fuse_word(64)
