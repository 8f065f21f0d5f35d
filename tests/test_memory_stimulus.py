# ============================================================================
# test_memory_stimulus.py   memory bench stimulus and check lines
# ============================================================================

import re
from pathlib import Path

import pytest

from mactools import memory_stimulus as ms

ROOT = Path(__file__).resolve().parent.parent


def wave(lines, name):
    """Points (time in ns, level 0 or 1) of source V<name>, levels at no plant."""
    line = next(l for l in lines if l.startswith(f"V{name} "))
    points = []
    for when, value in re.findall(r"([0-9.]+)n (\{[^}]*\}|[^\s)]+)", line):
        if value in ("0", "1"):
            level = int(value)
        elif value == "{vdd}":
            level = 1
        else:
            level = 1 if "!=" in value else 0
        points.append((float(when), level))
    return points


def level(points, time):
    current = 0
    for when, value in points:
        if when <= time:
            current = value
    return current


def high_spans(points):
    """(start, end) of every interval at 1, from the first corner up to the last."""
    spans, start = [], None
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 == 0 and v1 == 1:
            start = t0
        elif v0 == 1 and v1 == 0:
            spans.append((start, t1))
    return spans


def test_committed_include_is_current():
    text = (ROOT / "benches" / "memory_stimulus.inc").read_text()
    assert text == "\n".join(ms.deck_lines()) + "\n"


def test_every_row_written_and_read_twice_one_at_a_time():
    lines = ms.deck_lines()
    pulses = [span for row in range(ms.ROWS) for span in high_spans(wave(lines, f"wl{row}"))]
    assert len(pulses) == 4 * ms.ROWS
    pulses.sort()
    for (_, end), (start, _) in zip(pulses, pulses[1:]):
        assert start >= end


@pytest.mark.parametrize("rows", [ms.ROWS, 2])
def test_write_data_is_the_pattern_before_the_word_line(rows):
    lines = ms.deck_lines(rows)
    timeline = ms.Timeline(rows)
    for number, pattern in enumerate(ms.PATTERNS):
        for row in range(rows):
            rise = timeline.slot(2 * number, row) + ms.WORD_ON
            for bit in range(ms.BITS):
                data = wave(lines, f"wdata{bit}")
                assert level(data, rise - 0.3) == ms.expected(pattern, row, bit)
                assert level(data, rise + 3.0) == ms.expected(pattern, row, bit)


def test_enables_frame_every_word_line_with_a_precharge_gap():
    lines = ms.deck_lines()
    we, re_ = wave(lines, "we"), wave(lines, "re")
    timeline = ms.Timeline()
    for number in range(len(ms.PATTERNS)):
        for index, (enable, other) in enumerate(((we, re_), (re_, we))):
            for row in range(ms.ROWS):
                slot = timeline.slot(2 * number + index, row)
                for time in (slot + ms.WORD_ON, slot + ms.WORD_OFF + ms.EDGE):
                    assert level(enable, time) == 1 and level(other, time) == 0
    for start, _ in high_spans(re_):
        assert level(we, start - 0.4) == 0 and level(re_, start - 0.4) == 0


def test_checkerboard_and_start_state():
    assert [ms.expected("a", 0, bit) for bit in range(4)] == [0, 1, 0, 1]
    assert [ms.expected("a", 1, bit) for bit in range(4)] == [1, 0, 1, 0]
    assert ms.expected("b", 5, 2) == 1 - ms.expected("a", 5, 2)
    lines = ms.deck_lines()
    assert "v(xarray.xr0c0.q)={vdd}" in lines[4] and "v(xarray.xr0c1.q)=0" in lines[4]


def test_plant_swaps_one_column_only():
    line = next(l for l in ms.deck_lines() if l.startswith("Vwdata2 "))
    assert f"{{vdd*({ms.PLANT}!=2)}}" in line and f"{{vdd*({ms.PLANT}==2)}}" in line
    assert "==1" not in line and "{vdd}" not in line


def test_read_window_between_word_line_fall_and_precharge():
    assert ms.READ_FROM - ms.GATE_EDGE >= ms.WORD_OFF
    assert ms.READ_TO + ms.GATE_EDGE <= ms.ENABLE_OFF + ms.EDGE


@pytest.mark.parametrize("flat_from, flat_to", [(ms.READ_FROM, ms.READ_TO), (ms.STATE_FROM, ms.STATE_TO)])
def test_whole_window_gives_one_volt(flat_from, flat_to):
    milliamps = float(ms.gate_current(flat_from, flat_to).rstrip("m"))
    assert milliamps * 1e-3 * (flat_to - flat_from + ms.GATE_EDGE) * 1e-9 / 1e-12 == pytest.approx(1.0, rel=1e-4)


def test_one_flag_per_cell_and_pattern():
    lines = ms.deck_lines(3)
    assert sum(1 for l in lines if l.startswith("Cflag_")) == 2 * 3 * ms.BITS
    total = " ".join(l for l in lines if l.startswith("Berrors errors") or l.startswith("+ +v(errors"))
    assert sorted(re.findall(r"v\((errors_\w+)\)", total)) == sorted(
        f"errors_{p}_r{r}" for p in ms.PATTERNS for r in range(3))


def test_measure_after_last_check_and_before_stop():
    timeline = ms.Timeline()
    assert timeline.check(ms.PASSES - 1) + ms.STATE_TO < timeline.measure() < timeline.stop()
    assert ms.deck_lines()[-1] == f".meas tran bit_errors find v(errors) at={timeline.measure():.2f}n"


@pytest.mark.parametrize("rows", [0, ms.ROWS + 1])
def test_row_count_out_of_range_fails(rows):
    with pytest.raises(ValueError):
        ms.deck_lines(rows)
    with pytest.raises(SystemExit):
        ms.main(["--rows", str(rows), "--out", "-"])
