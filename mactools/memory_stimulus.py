# ============================================================================
# memory_stimulus.py   pattern writes, reads and bit checks for the memory bench
# ============================================================================
"""Stimulus, start state and bit checks of benches/memory.sp.

The cells start in the inverse of the checkerboard, so every write flips its
cell. With --rows the bench operates and checks only the first rows, which
gives tests its own checks in a fraction of the run time.
"""

import argparse

from mactools import textout
from mactools.stimulus import CYCLE, EDGE, SOURCE_OHM, Pwl, source

ROWS = 16
BITS = 4
SLOT = CYCLE / 2
LEAD = SLOT                     # idle slot ahead of the first pass
PATTERNS = ("a", "b")           # checkerboard, then its inverse
PASSES = 2 * len(PATTERNS)
ARRAY = "xarray"                # instance name of mac_array in the bench
PLANT = "invert_wdata_column"   # write data of this bit column inverted, -1 for none

# operation slot, as in the column decks
ENABLE_ON = 0.1
DATA_AT = 0.1
WORD_ON = 0.6
WORD_OFF = 4.1
ENABLE_OFF = 4.5

# sampling windows, flat top inside each slot
# The read window runs from the word line's fall to the fall of re, while the
# bit lines still hold the read. Its corners are those of the word-line and re
# sources, because new corners in a read slot cost about a fifth of the run time.
GATE_EDGE = EDGE
READ_FROM, READ_TO = WORD_OFF + EDGE, ENABLE_OFF
STATE_FROM, STATE_TO = 1.0, 3.0
FLAG_THRESHOLD = 0.5            # volts on a 1 pF flag; a whole window gives 1 V


def expected(pattern, row, bit):
    """Weight bit that cell (row, bit) holds after pattern `pattern` is written."""
    value = (row + bit) % 2
    return value if pattern == "a" else 1 - value


class Timeline:
    """Start times in ns of the passes, slots and check slots for `rows` rows."""

    def __init__(self, rows=ROWS):
        if not 1 <= rows <= ROWS:
            raise ValueError(f"rows must be 1 to {ROWS}, not {rows}")
        self.rows = rows
        self.period = (rows + 1) * SLOT

    def pass_start(self, index):
        return LEAD + index * self.period

    def slot(self, index, row):
        return self.pass_start(index) + row * SLOT

    def check(self, index):
        """Idle slot after pass `index`."""
        return self.slot(index, self.rows)

    def stop(self):
        return self.pass_start(PASSES)

    def measure(self):
        return self.check(PASSES - 1) + STATE_TO + 2 * GATE_EDGE


def plan(timeline):
    """Waveforms of the word lines, write data, we and re."""
    rows = timeline.rows
    wl = [Pwl() for _ in range(ROWS)]
    wdata = [Pwl() for _ in range(BITS)]
    we, re = Pwl(), Pwl()
    for number, pattern in enumerate(PATTERNS):
        write, read = 2 * number, 2 * number + 1
        we.set(timeline.slot(write, 0) + ENABLE_ON, 1)
        for row in range(rows):
            slot = timeline.slot(write, row)
            for bit in range(BITS):
                wdata[bit].set(slot + DATA_AT, expected(pattern, row, bit))
            wl[row].set(slot + WORD_ON, 1)
            wl[row].set(slot + WORD_OFF, 0)
        we.set(timeline.slot(write, rows - 1) + ENABLE_OFF, 0)

        for row in range(rows):
            slot = timeline.slot(read, row)
            re.set(slot + ENABLE_ON, 1)
            wl[row].set(slot + WORD_ON, 1)
            wl[row].set(slot + WORD_OFF, 0)
            re.set(slot + ENABLE_OFF, 0)
    return wl, wdata, we, re


def planted_source(bit, wave):
    """Write data source whose levels swap when the plant names its column."""
    high = f"{{vdd*({PLANT}!={bit})}}"
    low = f"{{vdd*({PLANT}=={bit})}}"
    points = " ".join(f"{time:.2f}n {high if level else low}" for time, level in wave.points)
    return [f"Vwdata{bit} wdata{bit}_drive 0 pwl({points})",
            f"Rwdata{bit} wdata{bit}_drive wdata{bit} {SOURCE_OHM}"]


def gate(starts, flat_from, flat_to):
    """Ideal 0-to-1 window in every slot that starts at a time in `starts`."""
    points = ["0n 0"]
    for start in starts:
        for time, level in ((flat_from - GATE_EDGE, 0), (flat_from, 1),
                            (flat_to, 1), (flat_to + GATE_EDGE, 0)):
            points.append(f"{start + time:.2f}n {level}")
    return f"pwl({' '.join(points)})"


def gate_current(flat_from, flat_to):
    """Current that puts 1 V on 1 pF over one whole window."""
    area = flat_to - flat_from + GATE_EDGE
    return f"{1 / area:.6g}m"


def wrong(node, value):
    return f"(v({node}) < vdd/2)" if value else f"(v({node}) > vdd/2)"


def within(start, end):
    return f"(time > {start:.2f}n)*(time < {end:.2f}n)"


def cell(row, bit):
    return f"{ARRAY}.xr{row}c{bit}"


def check_lines(timeline):
    rows = timeline.rows
    read_starts = [timeline.slot(2 * number + 1, row)
                   for number in range(len(PATTERNS)) for row in range(rows)]
    state_starts = [timeline.check(index) for index in range(PASSES)]
    read_current = gate_current(READ_FROM, READ_TO)
    state_current = gate_current(STATE_FROM, STATE_TO)

    lines = ["* sampling windows",
             f"Vread_gate read_gate 0 {gate(read_starts, READ_FROM, READ_TO)}",
             f"Vstate_gate state_gate 0 {gate(state_starts, STATE_FROM, STATE_TO)}", ""]

    lines += ["* A cell's flag takes 1 V from every window in which it is wrong: its latch",
              "* after the write pass, its read data, and its latch after the read pass.",
              "* The 1 Gohm leak only gives the operating point a path to ground.", ""]
    for number, pattern in enumerate(PATTERNS):
        write, read = 2 * number, 2 * number + 1
        span = within(timeline.pass_start(write), timeline.pass_start(read + 1))
        for row in range(rows):
            slot = timeline.slot(read, row)
            for bit in range(BITS):
                value = expected(pattern, row, bit)
                name = f"{pattern}_r{row}c{bit}"
                lines.append(f"Bflag_{name} 0 flag_{name} I='{state_current}*v(state_gate)*{span}"
                             f"*{wrong(cell(row, bit) + '.q', value)}")
                lines.append(f"+ + {read_current}*v(read_gate)*{within(slot, slot + SLOT)}"
                             f"*{wrong(f'rdata{bit}', value)}'")
                lines.append(f"Cflag_{name} flag_{name} 0 1p")
                lines.append(f"Rflag_{name} flag_{name} 0 1G")
        lines.append("")

    lines.append("* bits in error, one count per cell and pattern")
    sums = []
    for pattern in PATTERNS:
        for row in range(rows):
            name = f"errors_{pattern}_r{row}"
            terms = "+".join(f"(v(flag_{pattern}_r{row}c{bit}) > {FLAG_THRESHOLD})"
                             for bit in range(BITS))
            lines.append(f"B{name} {name} 0 V='{terms}'")
            sums.append(f"v({name})")
    lines.append("Berrors errors 0 V='" + "+".join(sums[:8]))
    for start in range(8, len(sums), 8):
        lines.append("+ +" + "+".join(sums[start:start + 8]))
    lines[-1] += "'"
    return lines


def initial_lines():
    lines = ["* start state: every signal cell holds the inverse of the checkerboard"]
    for row in range(ROWS):
        parts = []
        for bit in range(BITS):
            value = 1 - expected("a", row, bit)
            parts.append(f"v({cell(row, bit)}.q)={'{vdd}' if value else '0'} "
                         f"v({cell(row, bit)}.qb)={'0' if value else '{vdd}'}")
        lines.append(".ic " + " ".join(parts))
    lines.append("* reference cells, never written, start at 0")
    for start in range(0, ROWS, 4):
        parts = [f"v({ARRAY}.xr{row}ref.q)=0 v({ARRAY}.xr{row}ref.qb)={{vdd}}"
                 for row in range(start, start + 4)]
        lines.append(".ic " + " ".join(parts))
    return lines


def deck_lines(rows=ROWS):
    timeline = Timeline(rows)
    wl, wdata, we, re = plan(timeline)
    option = "" if rows == ROWS else f" --rows {rows}"
    starts = ", ".join(f"{timeline.pass_start(index):g}" for index in range(PASSES))
    lines = [f"* Generated by `python3 -m mactools.memory_stimulus{option}`; do not edit.",
             f"* Rows 0 to {rows - 1}. Passes start at {starts} ns:"
             " write, read, write inverse, read.", ""]
    lines += initial_lines()

    lines += ["", "* word lines"]
    for row in range(ROWS):
        lines += source(f"wl{row}", f"wl{row}", wl[row])
    lines += ["", "* write data and enables"]
    for bit, wave in enumerate(wdata):
        lines += planted_source(bit, wave)
    lines += source("we", "we", we)
    lines += source("re", "re", re)
    lines.append("")

    lines += check_lines(timeline)
    lines += ["", ".save v(errors)",
              f".tran 1n {timeline.stop():.2f}n",
              f".meas tran bit_errors find v(errors) at={timeline.measure():.2f}n"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rows", type=int, default=ROWS, help="rows operated and checked")
    parser.add_argument("--out", default="benches/memory_stimulus.inc")
    args = parser.parse_args(argv)
    try:
        text = "\n".join(deck_lines(args.rows)) + "\n"
    except ValueError as error:
        raise SystemExit(f"error: {error}")
    textout.write(text, args.out)


if __name__ == "__main__":
    main()
