"""LO start-up measurement tests"""

import numpy as np
import pytest

from keelmix.record import RecordError

from conftest import bench_script

startup_post = bench_script("startup_post")

LO = 2.15e9
SUPPLY = 1.2


def lo_phases(full_swing_at, lag_deg=90.0, stop=40e-9):
    """Four LO phases whose swing reaches the rails at full_swing_at."""
    time = np.arange(0, stop, 2e-12)
    swing = np.clip(time / full_swing_at, 0, 1)
    waves = []
    for offset in (0.0, lag_deg, 180.0, 180.0 + lag_deg):
        carrier = np.sin(2 * np.pi * LO * time - np.radians(offset))
        square = np.clip(3 * carrier, -1, 1)
        waves.append(SUPPLY / 2 * (1 + swing * square))
    return time, waves


def test_ready_after_full_swing():
    time, waves = lo_phases(20e-9)
    ready = startup_post.ready_time(time, waves, SUPPLY, 1 / LO)
    print(f"ready at {ready * 1e9:.3f} ns")
    # the swing reaches 90 % of the rails at 0.8 of the ramp, 16 ns
    assert 15.5e-9 < ready < 16.5e-9


def test_ready_moves_with_swing():
    time, waves = lo_phases(30e-9)
    assert 23.5e-9 < startup_post.ready_time(time, waves, SUPPLY, 1 / LO) < 24.5e-9


def test_wrong_order_never_ready():
    time, waves = lo_phases(10e-9, lag_deg=-90.0)
    with pytest.raises(RecordError, match="not in full-swing quadrature"):
        startup_post.ready_time(time, waves, SUPPLY, 1 / LO)


def test_no_clock_fails():
    time = np.arange(0, 40e-9, 2e-12)
    flat = [np.full_like(time, SUPPLY / 2) for _ in range(4)]
    with pytest.raises(RecordError):
        startup_post.ready_time(time, flat, SUPPLY, 1 / LO)
