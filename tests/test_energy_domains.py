# ============================================================================
# test_energy_domains.py   domain split of the column and its energy report
# ============================================================================

from pathlib import Path

import pytest

from mactools import energy_domains, ngrun

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
COLUMN = CASES / "energy_column.sp"
STIMULUS = CASES / "energy_stimulus.inc"


def split_small(tmp_path):
    out = tmp_path / "column.sp"
    code = energy_domains.main(["split", "--column", str(COLUMN), "--stimulus", str(STIMULUS),
                                "--subckt", "small_column", "--out", str(out)])
    assert code == 0
    return out


# ------------------------------------------------------------------ split

def test_each_block_gets_its_domain_net(tmp_path):
    text = split_small(tmp_path).read_text()
    assert "Xrow0 vdd_drv__row_dacs vss load" in text
    assert "Xbst_row vdd__boosters vss load" in text
    assert "Xbp_x0 vref__bottom_plate_drivers vss load" in text
    assert "Xgate     vdd vdd_drv header" in text
    assert "Vdomain_row_dacs_vdd_drv vdd_drv vdd_drv__row_dacs 0" in text
    assert "Fmeter_boosters_vdd 0 meter_boosters_vdd Vdomain_boosters_vdd 1" in text
    assert ".meas tran meter_boosters_vdd_start find v(xcolumn.meter_boosters_vdd) at=0n" in text
    assert ".meas tran meter_boosters_vdd_end find v(xcolumn.meter_boosters_vdd) at=100n" in text


def test_mac_bench_window():
    start, stop, frames = energy_domains.window((ROOT / "benches" / "mac_stimulus.inc").read_text())
    assert (start, stop, frames) == ("170.00n", "1450.00n", 8)


def test_instance_without_a_domain_fails(tmp_path):
    column = tmp_path / "column.sp"
    column.write_text(COLUMN.read_text().replace("Xgate", "Xmystery"))
    assert energy_domains.main(["split", "--column", str(column), "--stimulus", str(STIMULUS),
                                "--subckt", "small_column", "--out", str(tmp_path / "out.sp")]) == 1


def test_stimulus_without_energy_fails(tmp_path):
    stimulus = tmp_path / "stimulus.inc"
    stimulus.write_text("* no measures\n")
    assert energy_domains.main(["split", "--column", str(COLUMN), "--stimulus", str(stimulus),
                                "--subckt", "small_column", "--out", str(tmp_path / "out.sp")]) == 1


# ----------------------------------------------------------------- report

LOG = """q_row_dacs_vdd_drv = 2.0e-12
q_boosters_vdd = 1.0e-12
q_bottom_plate_drivers_vdd_drv = 0.5e-12
q_bottom_plate_drivers_vref = 4.0e-12
energy_pj = 3.5
"""


def test_known_charges_read_back():
    rows, total, remainder, _ = energy_domains.report(LOG, vdd=1.8, vref=0.9, frames=2)
    found = dict(rows)
    assert found["row_dacs"] == pytest.approx(1.8)
    assert found["boosters"] == pytest.approx(0.9)
    assert found["bottom_plate_drivers"] == pytest.approx(0.45)
    assert found["vref"] == pytest.approx(1.8)
    assert remainder == pytest.approx(3.5 - 4.95)
    assert [name for name, _ in rows][:2] in (["row_dacs", "vref"], ["vref", "row_dacs"])


def test_largest_first_in_either_order():
    swapped = LOG.replace("q_row_dacs_vdd_drv = 2.0e-12", "q_row_dacs_vdd_drv = 0.1e-12")
    rows, _, _, _ = energy_domains.report(swapped, vdd=1.8, vref=0.9, frames=2)
    assert rows[0][0] == "vref"
    rows, _, _, _ = energy_domains.report(LOG.replace("4.0e-12", "0.2e-12"), vdd=1.8, vref=0.9, frames=2)
    assert rows[0][0] == "row_dacs"


def test_log_without_total_fails():
    with pytest.raises(energy_domains.EnergyError):
        energy_domains.report(LOG.replace("energy_pj", "energy"), vdd=1.8, vref=0.9, frames=2)


def test_failed_domain_measure_fails():
    with pytest.raises(energy_domains.EnergyError):
        energy_domains.report(LOG + "meas tran q_comparator_vdd_drv failed!\n", 1.8, 0.9, 2)


def test_deck_without_supplies_fails():
    with pytest.raises(energy_domains.EnergyError):
        energy_domains.supplies(".param vdd=1.8\n")


# --------------------------------------------------------- through ngspice

def test_loads_read_back_through_ngspice(tmp_path, capsys):
    column = split_small(tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / "energy_deck.sp").read_text()
                    .replace("COLUMN", str(column)).replace("STIMULUS", str(STIMULUS)))
    ngrun.run(deck, "tt", tmp_path / "run")
    capsys.readouterr()
    assert energy_domains.main(["report", str(tmp_path / "run" / "run.log"),
                                "--stimulus", str(STIMULUS)]) == 0
    out = capsys.readouterr().out
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1])
               for line in out.splitlines() if " = " in line}
    # 1 kohm for 100 ns over two frames: vdd^2 and vref^2 times 50 ns over 1 kohm
    assert figures["energy_row_dacs_pj"] == pytest.approx(1.8 ** 2 * 50e-9 / 1e3 * 1e12, rel=0.01)
    assert figures["energy_boosters_pj"] == pytest.approx(1.8 ** 2 * 50e-9 / 1e3 * 1e12, rel=0.01)
    assert figures["energy_vref_pj"] == pytest.approx(0.9 ** 2 * 50e-9 / 1e3 * 1e12, rel=0.01)
    assert abs(figures["energy_remainder_pj"]) < 0.5
