# ============================================================================
# test_column_measure.py   gain and offset read from X and Y waveforms
# ============================================================================

from pathlib import Path

import pytest

from mactools import ngrun

ROOT = Path(__file__).resolve().parent.parent
FRAME0 = 171.0
LSB = 0.048


def deck(tmp_path, gain, offset_lsb, lsb=LSB, lsb_full=LSB, drop=None):
    """X and Y as an ideal column would leave them, with a known gain and offset."""
    zero = (-15 * gain + offset_lsb) * lsb
    full = (13.125 * gain + offset_lsb) * lsb_full
    t0, t1 = FRAME0 + 50, FRAME0 + 160 + 50
    xs = [f"0n 0.9", f"{t0}n {0.9 + zero}", f"{t0 + 15}n {0.9 + zero}",
          f"{t0 + 35}n {0.9 + zero + 14 * lsb}", f"{t0 + 42}n {0.9 + zero + 14 * lsb}",
          f"{t0 + 45}n {0.9 + zero + 15 * lsb}",
          f"{t0 + 100}n {0.9 + zero + 15 * lsb}", f"{t1}n 0.9", f"{t1 + 1}n {0.9 + full}"]
    ys = [f"0n 0.9", f"{t1 + 15}n 0.9", f"{t1 + 35}n {0.9 + 14 * lsb_full}"]
    lines = ["* column measure check",
             f"Vxs xs 0 pwl({' '.join(xs)})",
             f"Vys ys 0 pwl({' '.join(ys)})",
             f".param frame0={FRAME0}n",
             f".include {ROOT}/benches/column_measure.inc",
             ".tran 1n 500n", ".end"]
    if drop:
        lines = [line for line in lines if drop not in line]
    path = tmp_path / "column_check.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("gain, offset", [(1.0, 0.0), (1.04, 0.0), (0.97, 0.3), (1.0, -0.4)])
def test_known_gain_and_offset(tmp_path, gain, offset):
    found = ngrun.run(deck(tmp_path, gain, offset), "tt", tmp_path / "run")
    assert found["gain_error_pct"] == pytest.approx((gain - 1) * 100, abs=0.05)
    assert found["offset_lsb"] == pytest.approx(offset, abs=0.01)
    assert found["lsb_zero_mv"] == pytest.approx(LSB * 1000, rel=1e-3)


def test_each_frame_uses_its_own_lsb(tmp_path):
    found = ngrun.run(deck(tmp_path, 1.0, 0.0, lsb_full=2 * LSB), "tt", tmp_path / "run")
    assert found["lsb_full_mv"] == pytest.approx(2 * LSB * 1000, rel=1e-3)
    assert found["gain_error_pct"] == pytest.approx(0.0, abs=0.05)


def test_missing_node_fails(tmp_path):
    with pytest.raises(SystemExit):
        ngrun.run(deck(tmp_path, 1.0, 0.0, drop="Vys"), "tt", tmp_path / "run")
