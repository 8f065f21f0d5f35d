# ============================================================================
# test_stimulus.py   deck lines written from vectors
# ============================================================================

import re

import pytest

from mactools import stimulus


def levels_at(lines, name, time):
    """Level of source V<name> just after `time` ns, read back from its pwl."""
    line = next(l for l in lines if l.startswith(f"V{name} "))
    points = re.findall(r"([0-9.]+)n (\{vdd\}|0)", line)
    level = 0
    for when, value in points:
        if float(when) <= time:
            level = 1 if value == "{vdd}" else 0
    return level


def test_bits_of_inputs_and_weights():
    inputs = (5,) + (0,) * 15          # row 0 bits 0 and 2
    weights = (0,) * 15 + (9,)         # row 15 bits 0 and 3
    lines = stimulus.deck_lines([(inputs, weights)], "case")
    start = stimulus.frame_start(0)
    assert [levels_at(lines, f"x{b}", start + 15) for b in range(4)] == [1, 0, 1, 0]
    assert levels_at(lines, "x4", start + 15) == 0
    slot = stimulus.write_slot(0, 15)
    assert [levels_at(lines, f"wdata{b}", slot + 2) for b in range(4)] == [1, 0, 0, 1]
    assert levels_at(lines, "wl15", slot + 2) == 1
    assert levels_at(lines, "wl15", slot + 4.5) == 0
    assert levels_at(lines, "wl14", slot + 2) == 0


def test_writes_fall_between_the_last_decision_and_the_row_opening():
    for index in (0, 1):
        start = stimulus.frame_start(index)
        first = stimulus.write_slot(index, 0)
        last = stimulus.write_slot(index, 15) + stimulus.SLOT
        assert first >= start - 6 * stimulus.CYCLE + 3
        assert last <= start + 2.5 * stimulus.CYCLE - 0.9
    lines = stimulus.deck_lines([((1,) * 16, (15,) * 16)], "case")
    start = stimulus.frame_start(0)
    assert levels_at(lines, "we", start + 2.5 * stimulus.CYCLE - 0.8) == 0


def test_readout_after_done_of_its_own_frame():
    for index in range(3):
        time = stimulus.readout_time(index)
        assert stimulus.frame_start(index) + 11 * stimulus.CYCLE < time
        assert time < stimulus.frame_start(index + 1)


def test_one_code_measure_per_vector():
    vector = ((1,) * 16, (1,) * 16)
    lines = stimulus.deck_lines([vector] * 3, "case")
    assert sum(1 for l in lines if l.startswith(".meas tran code_")) == 3


def test_overlapping_edges_fail():
    wave = stimulus.Pwl()
    wave.set(10.0, 1)
    with pytest.raises(ValueError):
        wave.set(10.05, 0)
