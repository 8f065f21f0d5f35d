# ============================================================================
# test_row_step_measure.py   row step error read from a staircase
# ============================================================================

from pathlib import Path

import pytest

from mactools import ngrun

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 40.0
T0 = 20.0


def deck(tmp_path, levels, drop=False):
    points = ["0n 0"]
    for k, level in enumerate(levels):
        start = T0 + k * PERIOD + 25
        points += [f"{start}n {points[-1].split()[1]}", f"{start + 0.1}n {level}"]
    lines = ["* row step measure check",
             f"Vcell cell 0 pwl({' '.join(points)})",
             f".param t0={T0}n period={PERIOD}n",
             f".include {ROOT}/benches/row_step_measure.inc",
             f".tran 1n {T0 + 16 * PERIOD}n", ".end"]
    if drop:
        lines = [line for line in lines if not line.startswith("Vcell")]
    path = tmp_path / "row_check.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def staircase(step=0.1, bumps=()):
    levels = [step * k for k in range(16)]
    for index, size in bumps:
        levels[index] += size * step
    return levels


def test_ideal_staircase(tmp_path):
    found = ngrun.run(deck(tmp_path, staircase()), "tt", tmp_path / "run")
    assert found["step_error_lsb"] == pytest.approx(0, abs=1e-3)
    assert found["mean_step_mv"] == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("index", [4, 11])
def test_one_wide_step_is_found(tmp_path, index):
    found = ngrun.run(deck(tmp_path, staircase(bumps=[(index, 0.3)])), "tt", tmp_path / "run")
    assert found["step_error_lsb"] == pytest.approx(0.3, abs=0.01)
    assert found["inl_lsb"] == pytest.approx(0.3, abs=0.01)


def test_missing_signal_fails(tmp_path):
    with pytest.raises(SystemExit):
        ngrun.run(deck(tmp_path, staircase(), drop=True), "tt", tmp_path / "run")
