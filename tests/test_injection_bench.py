# ============================================================================
# test_injection_bench.py   planted charges read back by the injection bench
# ============================================================================

import re
from pathlib import Path

import pytest

from mactools import ngrun

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "injection.sp"


def planted(tmp_path, name, **params):
    """Copy of the bench with its own .param defaults replaced.

    The defaults are edited in place because a .param passed through `extra`
    comes before the deck's own line and ngspice keeps the last definition.
    """
    text = DECK.read_text()
    for key, value in params.items():
        text, count = re.subn(rf"^\.param {key}=.*$", f".param {key}={value}", text, flags=re.M)
        assert count == 1, f"bench has no .param {key}"
    path = tmp_path / f"{name}.sp"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def baseline(tmp_path_factory):
    rundir = tmp_path_factory.mktemp("baseline")
    return ngrun.run(DECK, "tt", rundir)


def test_planted_charges_read_back(tmp_path, baseline):
    deck = planted(tmp_path, "kick", kick_row_fc=1.0, kick_mul_fc=-0.4)
    found = ngrun.run(deck, "tt", tmp_path / "run")

    row_step = found["row_open_mv"] - baseline["row_open_mv"]
    mul_step = found["mul_open_mv"] - baseline["mul_open_mv"]
    assert row_step == pytest.approx(1000 * 1.0 / baseline["c_row_ff"], rel=0.01)
    assert mul_step == pytest.approx(1000 * -0.4 / baseline["c_mul_ff"], rel=0.01)
    assert found["mul_open_fc"] - baseline["mul_open_fc"] == pytest.approx(-0.4, abs=0.005)
    assert found["mismatch_fc"] - baseline["mismatch_fc"] == pytest.approx(1.4, abs=0.01)


@pytest.mark.parametrize("low, high", [(0.3, 0.15), (0.15, 0.3)])
def test_worst_level_in_either_order(tmp_path, baseline, low, high):
    deck = planted(tmp_path, "worst", kick_low_fc=low, kick_high_fc=high)
    found = ngrun.run(deck, "tt", tmp_path / "run")

    candidates = [abs(baseline["mismatch_0_fc"] + low),
                  abs(baseline["mismatch_5_fc"]),
                  abs(baseline["mismatch_10_fc"]),
                  abs(baseline["mismatch_15_fc"] + high),
                  abs(baseline["mismatch_fc"])]
    assert found["mismatch_worst_fc"] == pytest.approx(max(candidates), abs=0.005)

    # one LSB at X is Cu vref, 26.6 fF x 0.9 V at tt, shared by 15 cells
    assert found["cu_ff"] == pytest.approx(26.6, rel=0.01)
    assert found["vref_v"] == pytest.approx(0.9, abs=0.001)
    assert found["mismatch_lsb"] == pytest.approx(15 * max(candidates) / (26.6 * 0.9), rel=0.02)


def test_measure_on_missing_node_fails(tmp_path):
    text, count = re.subn(r"find v\(xmul\.top\)(\s+)at=29\.9n", r"find v(xmul.tpo)\1at=29.9n",
                          DECK.read_text())
    assert count == 1
    deck = tmp_path / "missing.sp"
    deck.write_text(text)
    with pytest.raises(SystemExit):
        ngrun.run(deck, "tt", tmp_path / "run")
    assert "failed" in (tmp_path / "run" / "run.log").read_text()


def test_garbled_level_fails(tmp_path):
    deck = planted(tmp_path, "garbled", vrow="{vdd*}")
    with pytest.raises(SystemExit):
        ngrun.run(deck, "tt", tmp_path / "run")
