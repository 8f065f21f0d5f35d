# ============================================================================
# test_boot_well_bench.py   planted well biases read back by the bench
# ============================================================================

import re
from pathlib import Path

import pytest

from mactools import ngrun

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "boot_well.sp"
VDD = 1.8


def standin(name, boot=0.0, lock=0.0, line=0.0, at=10150):
    """A booster whose well sits at vdd and whose boot, lock and g rise above
    it by the given amounts for 2 ns around `at` ns, as a pulse."""
    def pulse(rise):
        level = VDD + rise
        return (f"pwl(0 {VDD} {at - 1}n {VDD} {at - 0.9}n {level} "
                f"{at + 1}n {level} {at + 1.1}n {VDD})")
    return "\n".join([
        f".subckt standin_{name} in g vdd vdd_drv vss",
        f"Vwell well vss {VDD}",
        f"Vboot boot vss {pulse(boot)}",
        f"Vlock lock vss {pulse(lock)}",
        f"Vline g vss {pulse(line)}",
        f".ends standin_{name}",
        f"Xbst_{name} in_{name} g_{name} vdd vdd_drv 0 standin_{name}",
    ])


def bench(tmp_path, **standins):
    text = DECK.read_text()
    for name, replacement in standins.items():
        pattern = re.compile(rf"^Xbst_{name}\s.*$", re.M)
        assert pattern.search(text), f"Xbst_{name} is not in the bench"
        text = pattern.sub(lambda _: replacement, text, count=1)
    deck = tmp_path / "boot_well.sp"
    deck.write_text(text)
    return ngrun.run(deck, "tt", tmp_path / "run")


def test_planted_biases_read_back(tmp_path):
    found = bench(tmp_path, row=standin("row", boot=0.6, lock=0.9, line=0.45))
    assert found["row_pc_drain_v"] == pytest.approx(0.6, abs=0.005)
    assert found["row_wb_source_v"] == pytest.approx(0.6, abs=0.005)
    assert found["row_lp_drain_v"] == pytest.approx(0.9, abs=0.005)
    assert found["row_op_drain_v"] == pytest.approx(0.45, abs=0.005)
    assert found["row_wv_source_v"] == pytest.approx(0.0, abs=0.005)
    assert found["row_worst_v"] == pytest.approx(0.9, abs=0.005)
    assert found["forward_bias_v"] == pytest.approx(0.9, abs=0.005)


@pytest.mark.parametrize("first, last", [(0.7, 0.55), (0.55, 0.7)])
def test_worst_booster_in_either_order(tmp_path, first, last):
    found = bench(tmp_path, rst=standin("rst", line=first), grp=standin("grp", boot=last))
    assert found["rst_op_drain_v"] == pytest.approx(first, abs=0.005)
    assert found["grp_pc_drain_v"] == pytest.approx(last, abs=0.005)
    assert found["forward_bias_v"] == pytest.approx(max(first, last), abs=0.005)


def test_booster_without_well_fails(tmp_path):
    broken = standin("col", boot=0.6).replace("Vwell well vss", "Vwell tub vss")
    with pytest.raises(SystemExit):
        bench(tmp_path, col=broken)
