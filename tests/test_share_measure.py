# ============================================================================
# test_share_measure.py   column-line gain from charge meters
# ============================================================================

from pathlib import Path

import pytest

from mactools import ngrun

ROOT = Path(__file__).resolve().parent.parent
VDD, VREF = 1.8, 0.9
UNIT = 26e-15
LEVELS = {"zero": 0.0, "low": 3 * VDD / 16, "full": 15 * VDD / 16}


def deck(tmp_path, gains, unit_cell=UNIT, ref_charge=2e-15, late=None, drop=None):
    """Sense sources that take known charges through capacitors stepped by pwl sources."""
    charges = {name: ref_charge + 16 * UNIT * (level - VREF) * gains[name]
               for name, level in LEVELS.items()}
    charges["ref"] = ref_charge
    lines = ["* share measure check"]
    for name, charge in charges.items():
        start = 50 if name == late else 30
        lines += [f"Vsense_{name} sense_{name} 0 {VREF}",
                  f"R{name} sense_{name} plate_{name} 1k",
                  f"C{name} plate_{name} step_{name} 100f",
                  f"Vstep_{name} step_{name} 0 pwl(0 0 {start}n 0 {start + 1}n {charge / 100e-15})"]
    lines += [f"Vsense_unit sense_unit 0 {VREF}",
              "Runit sense_unit plate_unit 1k",
              f"Cunit plate_unit step_unit {unit_cell}",
              f"Vstep_unit step_unit 0 pwl(0 0 50n 0 50.5n {VREF})",
              f".include {ROOT}/benches/share_measure.inc",
              ".tran 1n 60n 0 0.05n", ".end"]
    if drop:
        lines = [line for line in lines if drop not in line]
    path = tmp_path / "share_check.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(tmp_path, *args, **kwargs):
    return ngrun.run(deck(tmp_path, *args, **kwargs), "tt", tmp_path / "run")


@pytest.mark.parametrize("gain", [1.0, 1.02, 0.97])
def test_known_gain(tmp_path, gain):
    found = measure(tmp_path, {"zero": gain, "low": gain, "full": gain})
    assert found["gain_error_pct"] == pytest.approx((gain - 1) * 100, abs=0.02)
    assert found["gain_full"] == pytest.approx(gain, abs=2e-4)
    assert found["unit_ff"] == pytest.approx(UNIT * 1e15, rel=1e-3)


@pytest.mark.parametrize("zero, full", [(0.98, 1.02), (1.02, 0.98)])
def test_each_level_in_both_orders(tmp_path, zero, full):
    found = measure(tmp_path, {"zero": zero, "low": 1.0, "full": full})
    assert found["gain_zero"] == pytest.approx(zero, abs=2e-4)
    assert found["gain_full"] == pytest.approx(full, abs=2e-4)
    expected = ((full * (15 * VDD / 16 - VREF) + zero * VREF) / (15 * VDD / 16) - 1) * 100
    assert found["gain_error_pct"] == pytest.approx(expected, abs=0.02)


def test_unit_sets_the_scale(tmp_path):
    # the columns carry a 26 fF unit's charge, the unit cell is twice that
    found = measure(tmp_path, {"zero": 1.0, "low": 1.0, "full": 1.0}, unit_cell=2 * UNIT)
    assert found["gain_error_pct"] == pytest.approx(-50.0, abs=0.05)


def test_charge_outside_the_window_is_not_counted(tmp_path):
    found = measure(tmp_path, {"zero": 1.0, "low": 1.0, "full": 1.0}, late="full")
    assert found["q_full"] == pytest.approx(0.0, abs=1e-17)


@pytest.mark.parametrize("source", ["Vsense_unit", "Vsense_ref"])
def test_missing_source_fails(tmp_path, source):
    with pytest.raises(SystemExit):
        measure(tmp_path, {"zero": 1.0, "low": 1.0, "full": 1.0}, drop=source)
