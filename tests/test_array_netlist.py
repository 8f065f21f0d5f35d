# ============================================================================
# test_array_netlist.py   column-line balance taken from the cell netlist
# ============================================================================

from pathlib import Path

import pytest

from mactools import array_netlist

CELL = """.subckt mac_cell row col grp bp wl bl blb g_row g_col g_grp g_mul vdd vss
XMax bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 as=0.1 pd=1 ps=1 ; not on the plate
XC top bp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Cwire_top top vss 1.5f
XMcol top g_col col vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.1 as=0.2 pd=1 ps=2
XMtwin top q twin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1 as=0.1 pd=1 ps=1
XMtw5 twin vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.83 l=0.5 ad=0.4 as=0.4 pd=2 ps=2
XMmul mid g_mul vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.83 l=0.5 ad=0.4 as=0.4 pd=2 ps=2
.ends mac_cell
"""


def balance(tmp_path, text, copies=3):
    path = tmp_path / "cell.sp"
    path.write_text(text)
    return array_netlist.plate_balance(copies, path)


def test_copies_hold_the_plate_at_its_share_levels(tmp_path):
    lines = balance(tmp_path, CELL)
    body = [line.split(";")[0].split() for line in lines[1:-1]]
    names = [words[0] for words in body]
    assert names == ["Cwire_top", "XMcol", "XMtwin", "XMtw5"]
    assert body[1][1:5] == ["line", "vss", "vss", "vss"]
    assert body[2][1:5] == ["line", "vdd", "twin", "vss"]
    assert all(words[-1] == "m=3" for words in body)


def test_unknown_gate_on_the_plate_fails(tmp_path):
    text = CELL.replace("XMcol top g_col col", "XMcol top g_new col")
    with pytest.raises(SystemExit, match="g_new"):
        balance(tmp_path, text)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(SystemExit):
        balance(tmp_path, CELL.replace("mac_cell", "other_cell"))


def test_layout_count_read(tmp_path):
    script = tmp_path / "a.tcl"
    script.write_text("set W 1\nset BALANCE_COPIES 23  ;# copies\n")
    assert array_netlist.drawn_copies(script) == 23
    array_netlist.check_layout(script, 23)


@pytest.mark.parametrize("drawn, netlist", [(22, 23), (24, 23)])
def test_layout_count_differs(tmp_path, drawn, netlist):
    script = tmp_path / "a.tcl"
    script.write_text(f"set BALANCE_COPIES {drawn}\n")
    with pytest.raises(SystemExit, match=f"draws {drawn}"):
        array_netlist.check_layout(script, netlist)


@pytest.mark.parametrize("text", ["set W 1\n", "set BALANCE_COPIES x\n",
                                  "set BALANCE_COPIES 3\nset BALANCE_COPIES 3\n"])
def test_layout_count_missing_fails(tmp_path, text):
    script = tmp_path / "a.tcl"
    script.write_text(text)
    with pytest.raises(SystemExit):
        array_netlist.drawn_copies(script)


def test_committed_layout_draws_the_netlist_count():
    array_netlist.check_layout(Path(__file__).parent.parent / "layout" / "mac_array.tcl")
