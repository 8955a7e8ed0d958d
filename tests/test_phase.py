"""Phase sweep measurement tests"""

import numpy as np
import pytest

from keelmix.record import RecordError

from conftest import bench_script

phase_post = bench_script("phase_post")

LO = 2.3e9
SUPPLY = 1.2
SLOT = 1.5e-9


def sweep(phase_of_code, codes=range(-63, 64)):
    """I and Q square waves whose quadrature phase follows the code schedule."""
    codes = list(codes)
    time = np.arange(0, (len(codes) + 1) * SLOT, 1e-12)
    slot = np.minimum((time // SLOT).astype(int), len(codes) - 1)
    dcode = np.array(codes, dtype=float)[slot]
    lag = np.array([phase_of_code(code) for code in codes])[slot]
    in_phase = SUPPLY / 2 * (1 + np.clip(4 * np.sin(2 * np.pi * LO * time), -1, 1))
    quadrature = SUPPLY / 2 * (1 + np.clip(4 * np.sin(2 * np.pi * LO * time - np.radians(lag)), -1, 1))
    return time, np.full_like(time, SUPPLY), in_phase, quadrature, dcode


def test_linear_trim_reads_back():
    phase = phase_post.phase_per_code(*sweep(lambda code: 90 + 0.15 * code))
    result = phase_post.figures(phase)
    print(result)
    assert result["lsb_deg"] == pytest.approx(0.15, abs=0.005)
    assert result["range_deg"] == pytest.approx(9.45, abs=0.1)
    assert result["min_step_deg"] == pytest.approx(0.15, abs=0.02)
    assert result["max_step_deg"] == pytest.approx(0.15, abs=0.02)


def test_carry_step_and_reversal_are_seen():
    def phase(code):
        return 90 + 0.15 * code + (0.25 if code >= 32 else 0) - (0.2 if code == 10 else 0)

    result = phase_post.figures(phase_post.phase_per_code(*sweep(phase)))
    assert result["max_step_deg"] == pytest.approx(0.4, abs=0.02)
    assert result["min_step_deg"] == pytest.approx(-0.05, abs=0.02)


def test_range_takes_smaller_direction():
    def asymmetric(code):
        return 90 + (0.2 * code if code > 0 else 0.1 * code)

    result = phase_post.figures(phase_post.phase_per_code(*sweep(asymmetric)))
    assert result["range_deg"] == pytest.approx(6.3, abs=0.1)


def test_missing_codes_fail():
    with pytest.raises(RecordError, match="never appears"):
        phase_post.phase_per_code(*sweep(lambda code: 90.0, codes=range(-63, 10)))
