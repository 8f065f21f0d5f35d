# ============================================================================
# test_peak.py   peak terminal voltages against known waveforms
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from mactools import ngrun, peak

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "tests" / "cases" / "peak_block.sp"


def write_raw(path, nodes, points=3):
    """An ngspice binary raw file with time and the given node waveforms."""
    names = ["time"] + list(nodes)
    header = ["Title: peak test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{'time' if name == 'time' else f'v({name})'}\t"
               f"{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    columns = [np.linspace(0, 1e-9, points)] + [np.broadcast_to(np.asarray(value, float), points)
                                                 for value in nodes.values()]
    body = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
    return path


SIGNAL = ["--signal", "d", "--signal", "xtop.local"]


def judge(tmp_path, nodes, capsys, extra=()):
    raw = write_raw(tmp_path / "peak.raw", {"vdd": 1.8, "drv_ph": 1.8, **nodes})
    code = peak.main(["--raw", str(raw), "--instance", "xtop", *SIGNAL, *extra, str(BLOCK)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, {key: float(value) for key, value in figures.items()}, out


QUIET = {"d": 0.0, "g": 0.0, "b": 0.0, "top": 0.0, "rend": 0.0, "xtop.local": 0.0}


# ------------------------------------------------------------ known answers

def test_quiet_block_has_full_margin(tmp_path, capsys):
    code, found, _ = judge(tmp_path, QUIET, capsys)
    assert code == 0
    assert found["devices"] == 4
    assert found["overstress_count"] == 0
    assert found["worst_margin_v"] == pytest.approx(1.95)


def test_drain_over_the_1v8_rating(tmp_path, capsys):
    code, found, out = judge(tmp_path, {**QUIET, "d": [0.0, 2.2, 0.5]}, capsys)
    assert code == 0
    assert found["overstress_count"] == 1
    assert found["worst_margin_v"] == pytest.approx(1.95 - 2.2)
    assert "xtop.xinner.xmn" in out.split("worst device:")[1]


def test_pmos_junction_reverse_bias_is_body_above_diffusion(tmp_path, capsys):
    # body 6 V over both diffusions at 0 V: reverse for the PMOS, forward for the NMOS
    nodes = {**QUIET, "b": 6.0, "g": 3.0}
    code, found, out = judge(tmp_path, nodes, capsys)
    pmos = next(line for line in out.splitlines() if line.startswith("pfet_g5v0d10v5"))
    nmos = next(line for line in out.splitlines() if line.startswith("nfet_01v8"))
    assert float(pmos.split()[3]) == pytest.approx(5.5 - 6.0)
    assert "junction of xtop.xinner.xmp" in pmos
    # the NMOS fails on its gate, never on a forward junction
    assert "junction" not in nmos and float(nmos.split()[3]) == pytest.approx(1.95 - 3.0)


def test_mim_plates(tmp_path, capsys):
    code, found, out = judge(tmp_path, {**QUIET, "top": [0.0, 5.6, 0.0]}, capsys)
    assert found["overstress_count"] == 1
    assert found["worst_margin_v"] == pytest.approx(5.0 - 5.6)
    assert "xtop.xinner.xc" in out.split("worst device:")[1]


def test_resistor_ends(tmp_path, capsys):
    code, found, out = judge(tmp_path, {**QUIET, "rend": [0.0, 5.3, 0.0]}, capsys)
    assert found["overstress_count"] == 1
    assert found["worst_margin_v"] == pytest.approx(5.0 - 5.3)
    assert "xtop.xr (sky130_fd_pr__res_high_po), ends" in out.split("worst device:")[1]


@pytest.mark.parametrize("drain, plates", [(2.05, 5.3), (2.25, 5.1)])
def test_worst_device_in_either_order(tmp_path, capsys, drain, plates):
    code, found, out = judge(tmp_path, {**QUIET, "d": drain, "top": plates}, capsys)
    assert found["overstress_count"] == 2
    nmos, mim = 1.95 - drain, 5.0 - plates
    assert found["worst_margin_v"] == pytest.approx(min(nmos, mim))
    named = "xtop.xinner.xmn" if nmos < mim else "xtop.xinner.xc"
    assert named in out.split("worst device:")[1]


@pytest.mark.parametrize("drain", [1.97, 2.3])
def test_overstress_measured_from_the_supply(tmp_path, capsys, drain):
    raw = write_raw(tmp_path / "peak.raw", {"vdd": 1.98, "drv_ph": 1.98, **QUIET, "d": drain})
    peak.main(["--raw", str(raw), "--instance", "xtop", *SIGNAL, str(BLOCK)])
    out = capsys.readouterr().out
    assert "overstress_count = 1" in out
    assert f"overstress_above_supply_v = {drain - 1.98:.4f}" in out


# ------------------------------------------------------------ bad inputs

def test_missing_node_fails(tmp_path, capsys):
    nodes = dict(QUIET)
    del nodes["xtop.local"]
    code, _, _ = judge(tmp_path, nodes, capsys)
    assert code == 1


def test_truncated_raw_fails(tmp_path, capsys):
    raw = write_raw(tmp_path / "peak.raw", {"vdd": 1.8, "drv_ph": 1.8, **QUIET})
    raw.write_bytes(raw.read_bytes()[:-8])
    assert peak.main(["--raw", str(raw), "--instance", "xtop", *SIGNAL, str(BLOCK)]) == 1


def test_missing_raw_fails(tmp_path):
    assert peak.main(["--raw", str(tmp_path / "none.raw"), "--instance", "xtop", str(BLOCK)]) == 1


def test_device_without_rating_fails(tmp_path, capsys):
    netlist = tmp_path / "nokit.sp"
    netlist.write_text(BLOCK.read_text().replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nokit_fet"))
    raw = write_raw(tmp_path / "peak.raw", {"vdd": 1.8, "drv_ph": 1.8, **QUIET})
    assert peak.main(["--raw", str(raw), "--instance", "xtop", *SIGNAL, str(netlist)]) == 1


def test_unknown_instance_fails(tmp_path, capsys):
    raw = write_raw(tmp_path / "peak.raw", {"vdd": 1.8, "drv_ph": 1.8, **QUIET})
    assert peak.main(["--raw", str(raw), "--instance", "xnone", *SIGNAL, str(BLOCK)]) == 1


# ------------------------------------------------------------ signal nodes
# d carries the NMOS drain and the PMOS source, xtop.local the NMOS source and
# the PMOS drain, all on the body b.

def test_pmos_diffusion_above_its_well(tmp_path, capsys):
    code, found, out = judge(tmp_path, {**QUIET, "d": 0.3}, capsys)
    assert code == 0
    assert found["signal_forward_bias_v"] == pytest.approx(0.3)
    assert "at d (xtop.xinner.xmp, pfet_g5v0d10v5)" in out


def test_nmos_diffusion_below_its_body(tmp_path, capsys):
    code, found, out = judge(tmp_path, {**QUIET, "d": -0.2}, capsys)
    assert found["signal_forward_bias_v"] == pytest.approx(0.2)
    assert found["signal_below_ground_v"] == pytest.approx(0.2)
    assert "at d (xtop.xinner.xmn, nfet_01v8)" in out


@pytest.mark.parametrize("drain, local, node", [(0.3, -0.2, "d"), (0.1, -0.25, "xtop.local")])
def test_worst_signal_node_in_either_order(tmp_path, capsys, drain, local, node):
    code, found, out = judge(tmp_path, {**QUIET, "d": drain, "xtop.local": local}, capsys)
    assert found["signal_forward_bias_v"] == pytest.approx(max(drain, -local))
    assert f"forward bias {max(drain, -local):.3f} V at {node} " in out


def test_only_the_frame_counts(tmp_path, capsys):
    before = {**QUIET, "d": [0.5, 0.0, 0.0], "drv_ph": [0.0, 1.8, 1.8]}
    code, found, _ = judge(tmp_path, before, capsys)
    assert code == 0
    assert found["signal_forward_bias_v"] == pytest.approx(0.0)
    during = {**QUIET, "d": [0.0, 0.0, 0.4], "drv_ph": [0.0, 1.8, 1.8]}
    code, found, _ = judge(tmp_path, during, capsys)
    assert found["signal_forward_bias_v"] == pytest.approx(0.4)


def test_signal_above_the_supply(tmp_path, capsys):
    code, found, _ = judge(tmp_path, {**QUIET, "d": 2.0, "b": 1.8, "xtop.local": 1.8}, capsys)
    assert found["signal_above_supply_v"] == pytest.approx(0.2)
    assert found["signal_forward_bias_v"] == pytest.approx(0.2)


def test_missing_frame_node_fails(tmp_path, capsys):
    raw = write_raw(tmp_path / "peak.raw", {"vdd": 1.8, **QUIET})
    assert peak.main(["--raw", str(raw), "--instance", "xtop", *SIGNAL, str(BLOCK)]) == 1


def test_frame_that_never_starts_fails(tmp_path, capsys):
    code, _, _ = judge(tmp_path, {**QUIET, "drv_ph": 0.2}, capsys)
    assert code == 1


def test_signal_pattern_without_a_node_fails(tmp_path, capsys):
    code, _, _ = judge(tmp_path, QUIET, capsys, extra=["--signal", "xtop.none*"])
    assert code == 1


def test_signal_node_without_a_junction_fails(tmp_path, capsys):
    raw = write_raw(tmp_path / "peak.raw", {"vdd": 1.8, "drv_ph": 1.8, **QUIET})
    assert peak.main(["--raw", str(raw), "--instance", "xtop", "--signal", "g", str(BLOCK)]) == 1


# ------------------------------------------------------------ through ngspice

def test_node_names_match_ngspice(tmp_path, capsys):
    deck = tmp_path / "block.sp"
    deck.write_text(BLOCK.read_text().replace(".param vd=0 vg=0 vb=0 vtop=0",
                                              ".param vd=2.3 vg=1.0 vb=0 vtop=0"))
    ngrun.run(deck, "tt", tmp_path / "run")
    code = peak.main(["--raw", str(tmp_path / "run" / "peak.raw"), "--instance", "xtop",
                      "--signal", "d", "--frame-node", "vdd", str(BLOCK)])
    out = capsys.readouterr().out
    assert code == 0
    assert "overstress_count = 1" in out
    assert "worst_margin_v = -0.35" in out


# ------------------------------------------------------------ deck of the run

def run_folder(tmp_path, include):
    """A run folder whose deck includes the block's subcircuits by a relative path."""
    block = BLOCK.read_text()
    cells = block[block.index(".subckt inner"):block.index("Vvdd")]
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "run.sp").write_text(f"* run\n.include {include}\n.include /nokit/models.spice\n"
                                     "Xtop d g b top rend vdd 0 block\n.end\n")


def test_deck_beside_the_raw_file_is_read(tmp_path, capsys):
    run_folder(tmp_path, "cells.spice")
    raw = write_raw(tmp_path / "peak.raw", {"vdd": 1.8, "drv_ph": 1.8, **QUIET, "d": [0.0, 2.2, 0.5]})
    assert peak.main(["--raw", str(raw), "--instance", "xtop", *SIGNAL]) == 0
    out = capsys.readouterr().out
    assert "devices = 4" in out and "overstress_count = 1" in out


def test_missing_include_of_the_deck_fails(tmp_path, capsys):
    run_folder(tmp_path, "absent.spice")
    raw = write_raw(tmp_path / "peak.raw", {"vdd": 1.8, "drv_ph": 1.8, **QUIET})
    assert peak.main(["--raw", str(raw), "--instance", "xtop", *SIGNAL]) == 1


@pytest.mark.parametrize("name", ["xcolumn.xarray.xr0c0.top", "xcolumn.xarray.xr0c0_top"])
def test_top_plates_named_either_way(name):
    voltages = {name: 0, "xcolumn.xs": 0, "xcolumn.ys": 0, "xcolumn.xarray.xr0c0_mid": 0}
    assert peak.signal_nodes(voltages, peak.SIGNAL_NODES) == [name, "xcolumn.xs", "xcolumn.ys"]


def test_no_top_plate_fails():
    with pytest.raises(peak.PeakError):
        peak.signal_nodes({"xcolumn.xs": 0, "xcolumn.ys": 0}, peak.SIGNAL_NODES)
