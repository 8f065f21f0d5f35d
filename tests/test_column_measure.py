# ============================================================================
# test_column_measure.py   column transfer and gated rail from waveforms
# ============================================================================

from pathlib import Path

import pytest

from mactools import ngrun

ROOT = Path(__file__).resolve().parent.parent
FRAME0 = 171.0
LSB = 0.048
VDD = 1.8


def deck(tmp_path, gain, offset_lsb, lsb=LSB, lsb_full=LSB, drop=None,
         droop_zero_mv=0.0, droop_full_mv=0.0):
    """X, Y, drv and the gated rail as an ideal column would leave them."""
    zero = (-15 * gain + offset_lsb) * lsb
    full = (13.125 * gain + offset_lsb) * lsb_full
    t0, t1 = FRAME0 + 50, FRAME0 + 160 + 50
    xs = [f"0n 0.9", f"{t0}n {0.9 + zero}", f"{t0 + 15}n {0.9 + zero}",
          f"{t0 + 35}n {0.9 + zero + 14 * lsb}", f"{t0 + 42}n {0.9 + zero + 14 * lsb}",
          f"{t0 + 45}n {0.9 + zero + 15 * lsb}",
          f"{t0 + 100}n {0.9 + zero + 15 * lsb}", f"{t1}n 0.9", f"{t1 + 1}n {0.9 + full}"]
    ys = [f"0n 0.9", f"{t1 + 15}n 0.9", f"{t1 + 35}n {0.9 + 14 * lsb_full}"]

    # drv is high in the first half of cycle 1 of each frame; the rail sags
    # while it is high and is back at vdd before the next frame
    drv, rail = ["0n 0"], [f"0n {VDD}"]
    for start, droop in ((FRAME0, droop_zero_mv), (FRAME0 + 160, droop_full_mv)):
        low = VDD - droop / 1000
        drv += [f"{start + 10}n 0", f"{start + 10.1}n {VDD}", f"{start + 15}n {VDD}",
                f"{start + 15.1}n 0"]
        rail += [f"{start + 10}n {VDD}", f"{start + 11}n {low}", f"{start + 16}n {low}",
                 f"{start + 30}n {VDD}"]

    lines = ["* column measure check",
             f"Vxs xs 0 pwl({' '.join(xs)})",
             f"Vys ys 0 pwl({' '.join(ys)})",
             f"Vdrv drv 0 pwl({' '.join(drv)})",
             f"Vrail vdd_drv 0 pwl({' '.join(rail)})",
             f".param frame0={FRAME0}n",
             f".include {ROOT}/benches/column_measure.inc",
             ".tran 1n 500n", ".end"]
    if drop:
        lines = [line for line in lines if drop not in line]
    path = tmp_path / "column_check.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(tmp_path, *args, **kwargs):
    return ngrun.run(deck(tmp_path, *args, **kwargs), "tt", tmp_path / "run")


@pytest.mark.parametrize("gain, offset", [(1.0, 0.0), (1.04, 0.0), (0.97, 0.3), (1.0, -0.4)])
def test_known_gain_and_offset(tmp_path, gain, offset):
    found = measure(tmp_path, gain, offset)
    assert found["gain_error_pct"] == pytest.approx((gain - 1) * 100, abs=0.05)
    assert found["offset_lsb"] == pytest.approx(offset, abs=0.01)
    assert found["lsb_zero_mv"] == pytest.approx(LSB * 1000, rel=1e-3)


def test_each_frame_uses_its_own_lsb(tmp_path):
    found = measure(tmp_path, 1.0, 0.0, lsb_full=2 * LSB)
    assert found["lsb_full_mv"] == pytest.approx(2 * LSB * 1000, rel=1e-3)
    assert found["gain_error_pct"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("ratio", [1.03, 0.97])
def test_step_difference_in_both_signs(tmp_path, ratio):
    found = measure(tmp_path, 1.0, 0.0, lsb_full=ratio * LSB)
    assert found["step_difference_pct"] == pytest.approx((ratio - 1) * 100, abs=0.01)


# the first two are worse at S = 0, the last two at full scale
@pytest.mark.parametrize("gain, offset, expected", [
    (1.04, 0.0, 0.6),
    (0.97, 0.3, 0.75),
    (1.02, 0.3, 0.5625),
    (0.98, -0.3, 0.5625),
])
def test_transfer_error_picks_the_worse_end(tmp_path, gain, offset, expected):
    found = measure(tmp_path, gain, offset)
    assert found["transfer_error_lsb"] == pytest.approx(expected, abs=0.015)


@pytest.mark.parametrize("droop_full", [2.5, -1.0])
def test_rail_read_at_the_full_scale_frame(tmp_path, droop_full):
    found = measure(tmp_path, 1.0, 0.0, droop_zero_mv=10.0, droop_full_mv=droop_full)
    assert found["vdd_drv_droop_mv"] == pytest.approx(droop_full, abs=0.05)


@pytest.mark.parametrize("node", ["Vys", "Vdrv", "Vrail"])
def test_missing_node_fails(tmp_path, node):
    with pytest.raises(SystemExit):
        measure(tmp_path, 1.0, 0.0, drop=node)
