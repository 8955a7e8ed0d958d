"""Trim search tests"""

import numpy as np
import pytest

from keelmix import trim

LSB_DEG = 0.15


def image_curve(best_code, gain_error=0.01):
    """Image power of a converter whose phase error is nulled at best_code."""
    def power(code):
        theta = np.radians(LSB_DEG * (code - best_code))
        return (gain_error ** 2 + theta ** 2) / 4
    return power


@pytest.mark.parametrize("best", [-57, -13, 0, 9, 41, 63])
def test_search_finds_known_code(best):
    calls = []

    def power(code):
        calls.append(code)
        return image_curve(best)(code)

    assert trim.search(power, report=print) == best
    print(f"{len(calls)} measurements")
    assert len(calls) <= 8


def test_search_survives_noise_near_vertex():
    base = image_curve(20)
    ripple = {19: 1.002, 20: 1.0, 21: 1.003}
    assert trim.search(lambda code: base(code) * ripple.get(code, 1.0)) == 20


def test_search_fails_when_trim_cannot_reach():
    with pytest.raises(trim.TrimError, match="no code brings"):
        trim.search(image_curve(150))


def test_search_fails_when_code_does_nothing():
    with pytest.raises(trim.TrimError, match="no minimum"):
        trim.search(lambda code: 1e-3)


def test_search_fails_on_dead_measurement():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: 0.0)


@pytest.mark.parametrize("difference, word", [(0, 0), (5, 5 << 6), (-5, 5), (63, 63 << 6), (-63, 63)])
def test_fuse_word(difference, word):
    assert trim.fuse_word(difference) == word


def test_fuse_word_range():
    with pytest.raises(trim.TrimError):
        trim.fuse_word(64)
