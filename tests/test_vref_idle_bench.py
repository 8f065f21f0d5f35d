# ============================================================================
# test_vref_idle_bench.py   planted leaks read back by the vref idle bench
# ============================================================================

import re
from pathlib import Path

import pytest

from mactools import ngrun

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "vref_idle.sp"
VREF = 0.9


def bench(tmp_path, old=None, new=None):
    text = DECK.read_text()
    if old is not None:
        pattern = re.compile(old, re.M)
        assert pattern.search(text), old
        text = pattern.sub(lambda _: new, text, count=1)
    deck = tmp_path / "vref_idle.sp"
    deck.write_text(text)
    return ngrun.run(deck, "tt", tmp_path / "run")


@pytest.fixture(scope="module")
def baseline(tmp_path_factory):
    return bench(tmp_path_factory.mktemp("baseline"))


@pytest.mark.parametrize("ohms, sign", [(4.5e6, 1), (9e6, -1)])
def test_planted_leak_reads_back(tmp_path, baseline, ohms, sign):
    """A resistor from vref to vss draws current; one from 2 vref returns it."""
    if sign > 0:
        leak = f"Rleak vref 0 {ohms}"
    else:
        leak = f"Vtwice twice 0 {2 * VREF}\nRleak twice vref {ohms}"
    found = bench(tmp_path, r"^Vtop\s.*$", f"Vtop top 0 {{vref}}\n{leak}")
    assert baseline["vref_idle_ua"] < 0.005
    assert found["vref_idle_ua"] == pytest.approx(VREF / ohms * 1e6, abs=0.005)


def test_raised_group_reaches_vref(baseline):
    assert baseline["raised_mv"] == pytest.approx(1000 * VREF, abs=1)


def test_missing_reference_source_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench(tmp_path, r"^Vvref\s.*$", "Vref_moved vref_drive 0 {vref}")
