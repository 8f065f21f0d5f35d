# ============================================================================
# test_driver_benches.py   checks of the switch_ron measurement
# ============================================================================

import re
from pathlib import Path

import pytest

from mactools.ngrun import run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "switch_ron.sp"
SWITCH = re.compile(r"^Xswitch\s.*$", re.M)
STAIRCASE = re.compile(r"^Vlevel\s.*?(?=^Vdelta)", re.M | re.S)


def stepped(resistances, default):
    """A resistor in kohm that takes resistances[k] during step k of the staircase."""
    points = [f"0 {default}"]
    for step, value in sorted(resistances.items()):
        start = 40 + 20 * step
        points.append(f"{start}n {default} {start}.1n {value}")
        points.append(f"{start + 19.9:.1f}n {value} {start + 20}n {default}")
    return (f"Vkohm kohm 0 pwl {' '.join(points)}\n"
            "Bswitch drain source I = V(drain,source)/(1e3*V(kohm))")


def measure(tmp_path, switch=None, staircase=None):
    text = BENCH.read_text()
    if switch is not None:
        text = SWITCH.sub(lambda _: switch, text, count=1)
    if staircase is not None:
        text = STAIRCASE.sub(lambda _: staircase, text, count=1)
    deck = tmp_path / "switch_ron.sp"
    deck.write_text(text)
    return run(deck, "tt", tmp_path / "run")


# ---------------------------------------------------------------- readback ---

def test_known_resistor_reads_back(tmp_path):
    found = measure(tmp_path, switch="Rswitch drain source 12k")
    assert found["ron_max_kohm"] == pytest.approx(12.0, rel=0.02)
    assert found["ron_vdd_kohm"] == pytest.approx(12.0, rel=0.02)


# ------------------------------------------------------------------- worst ---

def test_worst_found_when_first(tmp_path):
    found = measure(tmp_path, switch=stepped({0: 30}, default=10))
    assert found["ron_max_kohm"] == pytest.approx(30.0, rel=0.02)
    assert found["ron_vdd_kohm"] == pytest.approx(10.0, rel=0.02)


def test_worst_found_when_last_and_vdd_kept_apart(tmp_path):
    found = measure(tmp_path, switch=stepped({15: 30, 16: 50}, default=10))
    assert found["ron_max_kohm"] == pytest.approx(30.0, rel=0.02)
    assert found["ron_vdd_kohm"] == pytest.approx(50.0, rel=0.02)


# ----------------------------------------------------------------- garbled ---

def test_open_switch_fails(tmp_path):
    with pytest.raises(SystemExit):
        measure(tmp_path, switch="* switch left out")


def test_flat_staircase_fails(tmp_path):
    with pytest.raises(SystemExit):
        measure(tmp_path, staircase="Vlevel level 0 {vdd/2}\n")
