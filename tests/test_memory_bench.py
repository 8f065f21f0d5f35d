# ============================================================================
# test_memory_bench.py   planted bit faults counted by the memory bench
# ============================================================================
"""The bench runs here on two rows, with the include the generator writes for
them, so every check of the deck runs in about half a minute."""

from pathlib import Path

import pytest

from mactools import memory_stimulus, ngrun

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "memory.sp"
INCLUDE = "benches/memory_stimulus.inc"
ROWS = 2


@pytest.fixture(scope="module")
def short_include(tmp_path_factory):
    path = tmp_path_factory.mktemp("stimulus") / "memory_short.inc"
    path.write_text("\n".join(memory_stimulus.deck_lines(ROWS)) + "\n")
    return path


def run(include, rundir, **options):
    return ngrun.run(DECK, "tt", rundir, swap={INCLUDE: str(include)}, **options)


def pulse_low(node, start):
    """Current that pulls a latch node to vss for 0.8 ns from `start` ns."""
    return (f"Iflip {node} 0 pwl(0 0 {start}n 0 {start + 0.1:.2f}n 300u "
            f"{start + 0.9:.2f}n 300u {start + 1.0:.2f}n 0)")


def test_clean_pattern_has_no_errors(tmp_path, short_include):
    assert run(short_include, tmp_path / "run")["bit_errors"] == 0


@pytest.mark.parametrize("column", [0, 3])
def test_inverted_write_data_counts_each_bit_once(tmp_path, short_include, column):
    # every cell of the column is wrong after its write, on its read and after
    # the read pass, in both patterns
    found = run(short_include, tmp_path / "run", params={memory_stimulus.PLANT: column})
    assert found["bit_errors"] == 2 * ROWS


def test_stuck_read_data_counts_reads_alone(tmp_path, short_include):
    # rdata1 held at vss: the latches are right, and the reads of 1 fail
    # (row 0 of the checkerboard, row 1 of the inverse)
    found = run(short_include, tmp_path / "run", extra=["Rstuck rdata1 vss 10"])
    assert found["bit_errors"] == 2


@pytest.mark.parametrize("when", ["after write", "after read"])
def test_flipped_latch_counts_once(tmp_path, short_include, when):
    timeline = memory_stimulus.Timeline(ROWS)
    assert memory_stimulus.expected("a", 1, 2) == 1
    if when == "after write":
        start = timeline.check(0) + 0.1             # before the write check, read and read check
    else:
        start = timeline.slot(1, 1) + memory_stimulus.SLOT - 0.3    # read right, then flipped
    found = run(short_include, tmp_path / "run", extra=[pulse_low("xarray.xr1c2.q", start)])
    assert found["bit_errors"] == 1


def test_garbled_plant_fails(tmp_path, short_include):
    with pytest.raises(SystemExit):
        run(short_include, tmp_path / "run", params={memory_stimulus.PLANT: "{2*}"})


def test_missing_include_fails(tmp_path):
    with pytest.raises(SystemExit):
        run(tmp_path / "absent.inc", tmp_path / "run")


def test_measure_on_missing_node_fails(tmp_path, short_include):
    text = short_include.read_text()
    assert text.count("find v(errors)") == 1
    broken = tmp_path / "broken.inc"
    broken.write_text(text.replace("find v(errors)", "find v(errorz)"))
    with pytest.raises(SystemExit):
        run(broken, tmp_path / "run")
    assert "failed" in (tmp_path / "run" / "run.log").read_text()
