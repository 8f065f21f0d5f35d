# ============================================================================
# test_ngrun.py   corner headers and deck composition
# ============================================================================

import pytest

from mactools import ngrun


def includes(lines):
    return [line.split("/")[-1] for line in lines if line.startswith(".include")]


def test_slow_cold_corner_takes_high_res_and_cap():
    lines = ngrun.header("ss_cold")
    names = includes(lines)
    assert "parameters_fet_ss.spice" in names
    assert "parameters_res_high.spice" in names
    assert "parameters_cap_high.spice" in names
    assert "res_high__cap_high.spice" in names
    assert ".param vdd=1.62" in lines and ".temp -40" in lines


def test_fast_hot_corner_takes_low_res_and_cap():
    names = includes(ngrun.header("ff_hot"))
    assert "parameters_res_low.spice" in names and "parameters_cap_low.spice" in names


def test_typical_corner_takes_nominal_files():
    lines = ngrun.header("tt")
    names = includes(lines)
    assert "parameters_cap_nom.spice" in names
    assert ".param vref=0.9" in lines


def test_overrides_and_unknown_corner():
    lines = ngrun.header("ss", vdd=1.7, temp=0)
    assert ".param vdd=1.7" in lines and ".temp 0" in lines
    with pytest.raises(SystemExit):
        ngrun.header("nokit_corner")


def test_params_are_appended_last(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* title\n.param a=1\n.end\n")
    text = ngrun.compose(deck, "tt", params={"a": 2})
    lines = text.splitlines()
    assert lines.index(".param a=2") > lines.index(".param a=1")
    assert lines[-1] == ".end"


def test_deck_without_title_fails(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text(".param a=1\n.end\n")
    with pytest.raises(SystemExit):
        ngrun.compose(deck, "tt")


def test_crossing_takes_its_own_supply_and_passives():
    lines = ngrun.header("ff_hot_lv")
    assert ".param vdd=1.62" in lines
    assert ".temp 85" in lines
    assert any("parameters_fet_ff" in line for line in lines)
    assert any("res_low__cap_low" in line for line in lines)
    lines = ngrun.header("ss_cold_rc_low")
    assert any("parameters_fet_ss" in line for line in lines)
    assert any("res_low__cap_low" in line for line in lines)


def test_swapped_block_is_not_included_again(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* title\n.include $ROOT/spice/mac_array.sp\n.end\n")
    text = ngrun.compose(deck, "tt", swap={"spice/mac_array.sp": str(tmp_path / "extracted.spice")})
    includes = [line for line in text.splitlines() if line.startswith(".include")]
    assert any(line.endswith("extracted.spice") for line in includes)
    assert not any(line.endswith("spice/mac_array.sp") for line in includes)
    assert any(line.endswith("spice/mac_cell.sp") for line in includes)
