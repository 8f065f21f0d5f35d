# ============================================================================
# test_driver_benches.py   known answers for the switch_ron and booster benches
# ============================================================================

import re
from pathlib import Path

import pytest

from mactools.ngrun import run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "switch_ron.sp"
BOOSTER = ROOT / "benches" / "booster.sp"
SWITCH = re.compile(r"^Xswitch\s.*$", re.M)
STAIRCASE = re.compile(r"^Vlevel\s.*?(?=^Vdelta)", re.M | re.S)
VDD = 1.8
VREF = 0.9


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


# ----------------------------------------------------------- booster bench ---
# Every booster and the bottom-plate driver are replaced by sources with
# known edges, levels and supply charge. The phase drivers stay, so a run
# takes seconds.

def line(node, supply, level, first, rise, fall, charge_pc, droop=0.0):
    """A gate line with linear edges and a supply draw of charge_pc at 185 ns."""
    edges = [(0, 0), (20.1, 0), (20.1 + rise, first), (30.1, first), (30.1 + fall, 0),
             (180.1, 0), (180.1 + rise, level), (190.1, level), (190.1 + fall, 0),
             (340.1, 0), (340.1 + rise, level), (348, level), (408, level - droop),
             (410.1, level - droop), (410.1 + fall, 0)]
    volts = " ".join(f"{t:.4f}n {v}" for t, v in edges)
    milliamps = charge_pc / 1.1
    draw = f"0 0 185n 0 185.1n {milliamps}m 186.1n {milliamps}m 186.2n 0"
    return f"Vstand_{node} {node} 0 pwl({volts})\nIstand_{node} {supply} 0 pwl({draw})"


def bottom_plate(low_mv, points):
    """raise crosses half swing at 180.25 ns; bp follows points (ns after it, mV from vref)."""
    steps = " ".join(f"{180.25 + t:.4f}n {VREF + mv * 1e-3}" for t, mv in points)
    return (f"Vstand_raise raise 0 pwl(0 0 180.2n 0 180.3n {VDD} 190.2n {VDD} 190.3n 0)\n"
            f"Vstand_bp bp 0 pwl(0 {low_mv * 1e-3} 180.25n {low_mv * 1e-3} {steps} "
            f"191n {VREF} 192n 0)")


def mul_line(rise, fall, charge_pc):
    """g_mul with linear edges, the second pulse at 180.2 ns, and a supply draw."""
    edges = [(0, 0), (20.2, 0), (20.2 + rise, VDD), (30.2, VDD), (30.2 + fall, 0),
             (180.2, 0), (180.2 + rise, VDD), (190.2, VDD), (190.2 + fall, 0)]
    volts = " ".join(f"{t:.4f}n {v}" for t, v in edges)
    milliamps = charge_pc / 1.1
    draw = f"0 0 185n 0 185.1n {milliamps}m 186.1n {milliamps}m 186.2n 0"
    return f"Vstand_mul g_mul 0 pwl({volts})\nIstand_mul drv_mul 0 pwl({draw})"


def soft_line(units, points, milliamps):
    """A soft line's raise and bottom plate as bottom_plate gives them, and its driver's draw."""
    steps = " ".join(f"{180.25 + t:.4f}n {VREF + mv * 1e-3}" for t, mv in points)
    steps += f" 190.9n {VREF + points[-1][1] * 1e-3}"
    return {
        f"Xpbps{units}": f"Istand_s{units} drv_s{units} 0 pwl(0 0 185n 0 185.1n {milliamps}m "
                         f"186.1n {milliamps}m 186.2n 0)",
        f"Xbps{units}": f"Vstand_raise_s{units} raise_s{units} 0 pwl(0 0 180.2n 0 180.3n {VDD} "
                        f"190.2n {VDD} 190.3n 0)\n"
                        f"Vstand_bp_s{units} bp_s{units} 0 pwl(0 0 180.25n 0 {steps} 191n {VREF} 192n 0)",
    }


RINGING = [(1.0, 0), (2.0, 1.0), (2.5, 0)]
SOFT = [(1.0, 10.0), (2.0, 5.0), (2.5, 0)]

STANDINS = {
    "Xb150": line("g150", "drv_150", 3.3, 3.2, rise=1.0, fall=1.5, charge_pc=1.1, droop=0.01),
    "Xb120": line("g120", "drv_120", 3.2, 3.2, rise=1.0, fall=2.0, charge_pc=0.8),
    "Xb30": line("g30", "drv_30", 3.1, 3.1, rise=1.0, fall=1.0, charge_pc=0.3),
    "Xb20": line("g20", "drv_20", 3.0, 3.0, rise=1.0, fall=0.75, charge_pc=0.2),
    "Xpbp": "Istand_bp drv_bp 0 pwl(0 0 185n 0 185.1n 0.25m 186.1n 0.25m 186.2n 0)",
    "Xbp": bottom_plate(0.3, RINGING),
    "Xpmul": mul_line(rise=0.3, fall=0.2, charge_pc=0.4),
    **soft_line(1, SOFT, 0.1),
    **soft_line(2, SOFT, 0.2),
    **soft_line(4, SOFT, 0.3),
}


def booster_bench(tmp_path, **changes):
    text = BOOSTER.read_text()
    for name, standin in {**STANDINS, **changes}.items():
        pattern = re.compile(rf"^{name}\s.*$", re.M)
        assert pattern.search(text), f"{name} is not in the bench"
        text = pattern.sub(lambda _: standin, text, count=1)
    deck = tmp_path / "booster.sp"
    deck.write_text(text)
    return run(deck, "tt", tmp_path / "run")


def test_booster_figures_read_back(tmp_path):
    found = booster_bench(tmp_path)
    expected = {
        "level_v": 3.3, "first_level_v": 3.2, "rise_ns": 0.8, "fall_ns": 1.2,
        "droop_mv": 10.0, "energy_pj": 1.1 * VDD,
        "level_120_v": 3.2, "fall_120_ns": 1.6, "energy_120_pj": 0.8 * VDD,
        "level_30_v": 3.1, "fall_30_ns": 0.8, "energy_30_pj": 0.3 * VDD,
        "level_20_v": 3.0, "fall_20_ns": 0.6, "energy_20_pj": 0.2 * VDD,
        "energy_overhead_pj": 0.2 * VDD,
        "bp_low_mv": 0.3, "bp_settle_ns": 2.25,
        "mul_rise_ps": 240, "mul_fall_ps": 160, "energy_mul_pj": 0.4 * VDD,
        "bp_energy_pj": 0.275 * VDD,
        # each soft line's own tolerance, 4 mV over its units, on the same ramp
        "soft1_settle_ns": 2.1, "soft2_settle_ns": 2.3, "soft4_settle_ns": 2.4,
        "soft_settle_ns": 2.4,
        "soft1_energy_pj": 0.11 * VDD, "soft2_energy_pj": 0.22 * VDD, "soft4_energy_pj": 0.33 * VDD,
    }
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=0.02), name


def test_slow_rise_and_fast_fall_kept_apart(tmp_path):
    slow_rise = line("g150", "drv_150", 3.3, 3.3, rise=2.0, fall=0.5, charge_pc=1.1)
    found = booster_bench(tmp_path, Xb150=slow_rise, Xpmul=mul_line(rise=0.2, fall=0.6, charge_pc=0.4))
    assert found["rise_ns"] == pytest.approx(1.6, rel=0.02)
    assert found["fall_ns"] == pytest.approx(0.4, rel=0.02)
    assert found["mul_rise_ps"] == pytest.approx(160, rel=0.02)
    assert found["mul_fall_ps"] == pytest.approx(480, rel=0.02)


def test_bottom_plate_settles_at_last_entry_either_way(tmp_path):
    overshoot = [(0.5, 3.0), (1.5, 3.0), (3.0, 0)]
    found = booster_bench(tmp_path, Xbp=bottom_plate(0.0, overshoot))
    assert found["bp_settle_ns"] == pytest.approx(3.0 - 0.25, rel=0.02)


def test_dead_line_fails(tmp_path):
    with pytest.raises(SystemExit):
        booster_bench(tmp_path, Xb150="Vdead g150 0 0")


def test_dead_mul_line_fails(tmp_path):
    with pytest.raises(SystemExit):
        booster_bench(tmp_path, Xpmul="Vdead g_mul 0 0")


def test_unsettled_bottom_plate_fails(tmp_path):
    with pytest.raises(SystemExit):
        booster_bench(tmp_path, Xbp=bottom_plate(0.0, [(1.0, 2.0)]))


def test_slowest_soft_line_found_in_either_order(tmp_path):
    late = [(3.0, 10.0), (3.5, 0)]
    found = booster_bench(tmp_path, **soft_line(1, late, 0.1))
    assert found["soft1_settle_ns"] == pytest.approx(3.3, rel=0.02)
    assert found["soft_settle_ns"] == pytest.approx(3.3, rel=0.02)
    found = booster_bench(tmp_path, **soft_line(4, late, 0.3))
    assert found["soft4_settle_ns"] == pytest.approx(3.45, rel=0.02)
    assert found["soft_settle_ns"] == pytest.approx(3.45, rel=0.02)


def test_unsettled_soft_line_fails(tmp_path):
    with pytest.raises(SystemExit):
        booster_bench(tmp_path, **soft_line(2, [(1.0, 3.0)], 0.2))
