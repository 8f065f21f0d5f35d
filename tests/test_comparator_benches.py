# ============================================================================
# test_comparator_benches.py   known answers for the offset and decision benches
# ============================================================================

from pathlib import Path

import pytest

from mactools import ngrun

ROOT = Path(__file__).resolve().parent.parent
OFFSET = ROOT / "benches" / "offset.sp"
OFFSET_TOP = ROOT / "benches" / "offset_top.sp"
OFFSET_BODY = ROOT / "benches" / "offset.inc"
DECISION = ROOT / "benches" / "decision.sp"


def garbled(tmp_path, deck, old, new):
    text = deck.read_text()
    assert old in text
    path = tmp_path / deck.name
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------ offset bench

@pytest.fixture(scope="module")
def offset_baseline(tmp_path_factory):
    """The unplanted run of each offset deck, made once."""
    found = {}

    def run(deck):
        if deck not in found:
            found[deck] = ngrun.run(deck, "tt", tmp_path_factory.mktemp(deck.stem))
        return found[deck]
    return run


def test_offset_of_matched_pair_is_near_zero(offset_baseline):
    assert abs(offset_baseline(OFFSET)["offset_mv"]) < 0.5


@pytest.mark.parametrize("deck", [OFFSET, OFFSET_TOP])
@pytest.mark.parametrize("planted", [7, -12])
def test_planted_offset_reads_back(tmp_path, offset_baseline, deck, planted):
    found = ngrun.run(deck, "tt", tmp_path, params={"vos_test": f"{planted}m"})
    assert found["offset_mv"] - offset_baseline(deck)["offset_mv"] == pytest.approx(planted, abs=1)


@pytest.mark.parametrize("planted", [60, -60])
def test_offset_outside_the_ramp_fails(tmp_path, planted):
    with pytest.raises(SystemExit):
        ngrun.run(OFFSET, "tt", tmp_path, params={"vos_test": f"{planted}m", "cycles": 20})


def test_offset_on_missing_node_fails(tmp_path):
    body = garbled(tmp_path, OFFSET_BODY, "when v(out)=", "when v(out_missing)=")
    with pytest.raises(SystemExit):
        ngrun.run(OFFSET, "tt", tmp_path / "run", params={"cycles": 20},
                  swap={"benches/offset.inc": str(body)})


@pytest.mark.parametrize("deck, share, vdd", [(OFFSET, 0.5, 1.8), (OFFSET_TOP, 0.785, 1.8),
                                              (OFFSET_TOP, 0.785, 1.62)])
def test_common_mode_reads_back(tmp_path, deck, share, vdd):
    found = ngrun.run(deck, "tt", tmp_path, vdd=vdd, params={"cycles": 20})
    assert found["centre_v"] == pytest.approx(share * vdd, abs=0.005)


# ------------------------------------------------------------ decision bench

@pytest.fixture(scope="module")
def decision_baseline(tmp_path_factory):
    return ngrun.run(DECISION, "tt", tmp_path_factory.mktemp("decision"))


def test_decision_figures_are_plausible(decision_baseline):
    found = decision_baseline
    assert 0.1 < found["delay_rise_ns"] < 3
    assert 0.1 < found["delay_fall_ns"] < 3
    assert found["delay_ns"] == max(found["delay_rise_ns"], found["delay_fall_ns"])
    assert 0 < found["energy_fj"] < 1000
    assert 0 < found["clock_energy_fj"] < 1000
    for level in ("low", "high"):
        assert abs(found[f"residue_{level}_p_uv"]) < 5
        assert abs(found[f"residue_{level}_n_uv"]) < 5
        assert 1 < found[f"cin_{level}_p_ff"] < 20
        assert found[f"cin_{level}_p_ff"] == pytest.approx(found[f"cin_{level}_n_ff"], abs=0.1)


@pytest.mark.parametrize("skew, slower", [("3m", "fall"), ("-3m", "rise")])
def test_worst_polarity_is_reported(tmp_path, decision_baseline, skew, slower):
    found = ngrun.run(DECISION, "tt", tmp_path, params={"skew_test": skew})
    faster = "rise" if slower == "fall" else "fall"
    assert found[f"delay_{slower}_ns"] > decision_baseline[f"delay_{slower}_ns"]
    assert found[f"delay_{faster}_ns"] < decision_baseline[f"delay_{faster}_ns"]
    assert found["delay_ns"] == found[f"delay_{slower}_ns"]


def test_planted_charge_and_capacitance_read_back(tmp_path, decision_baseline):
    # 1 fC into one input inside the measured cycle, 3 fF on another input
    extra = ["Iplant 0 low_p PWL(0 0 56n 0 56.01n 1u 57n 1u 57.01n 0)",
             "Cplant high_n 0 3f"]
    found = ngrun.run(DECISION, "tt", tmp_path, extra=extra)
    base = decision_baseline
    node_ff = 500 + base["cin_low_p_ff"]
    assert found["residue_low_p_uv"] - base["residue_low_p_uv"] == pytest.approx(1e6 / node_ff, rel=0.01)
    assert found["residue_low_n_uv"] == pytest.approx(base["residue_low_n_uv"], abs=1)
    assert found["cin_high_n_ff"] - base["cin_high_n_ff"] == pytest.approx(3, abs=0.05)
    assert found["cin_high_p_ff"] == pytest.approx(base["cin_high_p_ff"], abs=0.05)


def test_decision_on_missing_node_fails(tmp_path):
    deck = garbled(tmp_path, DECISION, "when v(out)=$&half_v rise=1", "when v(out_missing)=$&half_v rise=1")
    with pytest.raises(SystemExit):
        ngrun.run(deck, "tt", tmp_path / "run")
