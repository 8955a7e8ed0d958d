"""Phase sweep measurement tests"""

import numpy as np
import pytest

from keelmix import phase
from keelmix.record import RecordError

from conftest import bench_script

phase_post = bench_script("phase_post")

LO = 2.3e9
SLOT = 1.5e-9
START = 2.0e-9
STEP = 2e-12
SHARPNESS = 6.0


def wave(time, lag_deg, duty=0.5, centre=0.25):
    """Pulse train with smooth edges, high for `duty` of each period around `centre`, delayed by lag_deg."""
    angle = 2 * np.pi * (LO * time - np.asarray(lag_deg) / 360.0 - centre)
    return np.tanh(SHARPNESS * (np.cos(angle) - np.cos(np.pi * np.asarray(duty))))


def record(codes, lag_i, lag_q, duty=lambda code: 0.5):
    """Columns as the phase bench writes them, for a list of (trim_i, trim_q) windows."""
    time = np.arange(0, START + len(codes) * SLOT, STEP)
    slot = np.clip(((time - START) // SLOT).astype(int) + 1, 0, len(codes))
    marker = [(-1, -1)] + list(codes)
    code_i = np.array([m[0] for m in marker], dtype=float)[slot]
    code_q = np.array([m[1] for m in marker], dtype=float)[slot]
    first = slot == 0
    held_i = np.where(first, codes[0][0], code_i).astype(int)
    held_q = np.where(first, codes[0][1], code_q).astype(int)
    width_i = np.array([duty(c) for c in held_i])
    width_q = np.array([duty(c) for c in held_q])
    lo_i = wave(time, np.array([lag_i(c) for c in range(64)])[held_i], width_i)
    lo_q = wave(time, np.array([lag_q(c) for c in range(64)])[held_q] + 90, width_q)
    ref_i = wave(time, 0.0)
    ref_q = wave(time, 90.0)
    return time, [lo_i, lo_q, ref_i, ref_q, code_i, code_q]


JOINT = [(c, c) for c in range(64)]
DIFFERENCE = [(max(-d, 0), max(d, 0)) for d in range(-63, 64)]


def read_figures(codes, lag_i, lag_q, **options):
    time, columns = record(codes, lag_i, lag_q, **options)
    rows = phase.lags(time, columns, LO)
    return phase.figures(phase.phase_per_code(rows))


@pytest.mark.parametrize("codes", [JOINT, DIFFERENCE], ids=["joint", "difference"])
def test_linear_trim_reads_back(codes):
    result = read_figures(codes, lambda c: 30 + 0.15 * c, lambda c: 30 + 0.15 * c)
    print("linear trim:", result)
    assert result["lsb_deg"] == pytest.approx(0.15, abs=0.002)
    assert result["range_deg"] == pytest.approx(9.45, abs=0.02)
    assert result["min_step_deg"] == pytest.approx(0.15, abs=0.002)
    assert result["max_step_deg"] == pytest.approx(0.15, abs=0.002)


def test_carry_step_and_reversal_are_seen():
    def lag_q(code):
        return 0.15 * code + (0.25 if code >= 32 else 0.0)

    def lag_i(code):
        return 0.15 * code - (0.2 if code == 10 else 0.0)

    result = read_figures(JOINT, lag_i, lag_q)
    print("carry and reversal:", result)
    assert result["max_step_deg"] == pytest.approx(0.40, abs=0.003)
    assert result["min_step_deg"] == pytest.approx(-0.05, abs=0.003)


def test_advancing_codes_read_negative_steps():
    # A code must delay its own phase. Codes that advance it flip every step.
    result = read_figures(JOINT, lambda c: -0.1 * c, lambda c: -0.1 * c)
    print("advancing:", result)
    assert result["max_step_deg"] == pytest.approx(-0.1, abs=0.002)
    assert result["lsb_deg"] == pytest.approx(-0.1, abs=0.002)


def test_q_code_moves_only_positive_differences():
    result = read_figures(JOINT, lambda c: 0.0, lambda c: 0.1 * c)
    print("Q bank only:", result)
    assert result["min_step_deg"] == pytest.approx(0.0, abs=0.002)
    assert result["max_step_deg"] == pytest.approx(0.1, abs=0.002)
    assert result["range_deg"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("low, high, expected", [(0.1, 0.2, 6.3), (0.2, 0.1, 6.3)], ids=["negative smaller", "positive smaller"])
def test_range_takes_smaller_direction(low, high, expected):
    result = read_figures(JOINT, lambda c: low * c, lambda c: high * c)
    print("range:", result)
    assert result["range_deg"] == pytest.approx(expected, abs=0.02)


def test_duty_change_alone_reads_no_phase():
    result = read_figures(JOINT, lambda c: 20.0, lambda c: 20.0, duty=lambda c: 0.40 + 0.2 * c / 63)
    print("duty only:", result)
    assert abs(result["max_step_deg"]) < 0.002
    assert abs(result["min_step_deg"]) < 0.002
    assert abs(result["range_deg"]) < 0.01


def test_missing_code_fails():
    with pytest.raises(RecordError, match="never appears"):
        read_figures(JOINT[:40], lambda c: 0.1 * c, lambda c: 0.1 * c)


def test_short_window_fails():
    time, columns = record(JOINT, lambda c: 0.1 * c, lambda c: 0.1 * c)
    keep = time < START + 0.5e-9
    with pytest.raises(RecordError, match="shorter than"):
        phase.lags(time[keep], [c[keep] for c in columns], LO)


def test_stopped_lo_fails():
    time, columns = record(JOINT, lambda c: 0.1 * c, lambda c: 0.1 * c)
    columns[0] = np.zeros_like(time)
    with pytest.raises(RecordError, match="do not toggle"):
        phase.lags(time, columns, LO)


def test_wrong_frequency_fails():
    time, columns = record(JOINT, lambda c: 0.1 * c, lambda c: 0.1 * c)
    with pytest.raises(RecordError, match="does not match"):
        phase.lags(time, columns, 2.0e9)


def test_post_script_reads_bench_record(tmp_path, monkeypatch, capsys):
    time, columns = record(JOINT, lambda c: 0.12 * c, lambda c: 0.12 * c)
    table = np.column_stack([time, np.full_like(time, LO)] + columns)
    header = "time flo lo_i lo_q ref_i ref_q code_i code_q"
    np.savetxt(tmp_path / "phase.dat", table, header=header, comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    phase_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print("post script:", printed)
    assert float(printed["lsb_deg"]) == pytest.approx(0.12, abs=0.002)
    assert float(printed["settle_deg"]) < 0.002


def test_post_script_fails_on_garbled_record(tmp_path, monkeypatch):
    (tmp_path / "phase.dat").write_text("time flo lo_i lo_q ref_i ref_q code_i code_q\n0 2.3e9 0 0 0 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RecordError):
        phase_post.main()
