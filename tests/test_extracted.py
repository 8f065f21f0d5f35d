# ============================================================================
# test_extracted.py   capacitance read from an extracted netlist
# ============================================================================

from pathlib import Path

import pytest

from mactools import extracted

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_known_sums():
    found = extracted.figures(read("extracted_small.spice"), ["xs", "ys", "col0"])
    assert found["cap_xs_ff"] == pytest.approx(12.5)
    assert found["cap_ys_ff"] == pytest.approx(9.5)
    assert found["cap_col0_ff"] == pytest.approx(1.5)


def test_coupling_counts_on_both_nets():
    total = extracted.net_capacitance(read("extracted_small.spice"))
    assert total["xs"] - 10.0 - 0.5 == pytest.approx(2.0)
    assert total["ys"] - 7.5 == pytest.approx(2.0)
    assert "vss" in total and total["vss"] == pytest.approx(11.0)


def test_mismatch_sign_in_both_orders():
    x_larger = extracted.figures(read("extracted_small.spice"), ["xs", "ys"])
    y_larger = extracted.figures(read("extracted_y_larger.spice"), ["xs", "ys"])
    assert x_larger["cap_xy_mismatch_pct"] == pytest.approx(100 * 3.0 / 9.5)
    assert y_larger["cap_xy_mismatch_pct"] == pytest.approx(100 * (9.0 - 12.0) / 12.0)


def test_missing_net_fails():
    with pytest.raises(extracted.ExtractedError, match="ys"):
        extracted.figures(read("extracted_missing.spice"), ["xs", "ys"])


@pytest.mark.parametrize("name", ["extracted_garbled.spice", "extracted_short.spice"])
def test_garbled_line_fails(name):
    with pytest.raises(extracted.ExtractedError, match="line 4"):
        extracted.net_capacitance(read(name))


def test_command_prints_figures(capsys):
    extracted.main([str(CASES / "extracted_small.spice"), "--nets", "xs", "ys"])
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["cap_xs_ff = 12.500", "cap_ys_ff = 9.500", "cap_xy_mismatch_pct = 31.579"]


def test_command_fails_on_missing_net():
    with pytest.raises(SystemExit) as stop:
        extracted.main([str(CASES / "extracted_missing.spice"), "--nets", "xs", "ys"])
    assert stop.value.code not in (0, None)
