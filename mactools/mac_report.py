# ============================================================================
# mac_report.py   codes of a column run against the ideal transfer
# ============================================================================
"""Read the codes that a column deck printed and judge them against D.

As the mac bench's post step it reads run.log in $SIGNOFF_DIR and prints
code_error_lsb; from make it prints every code beside its ideal code.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from mactools import vectors as vector_file
from mactools.metrics import code_error, dot, ideal_code, worst_error
from mactools.stimulus import FIRST_FRAME

CODE_LINE = re.compile(r"^\s*code_(\d+)\s*=\s*(\S+)")
FRAME_LINE = re.compile(r"^\s*frame_start_ns\s*=\s*(\S+)")
LEVEL_TOLERANCE = 0.05
# the logic's output delay and the bridge edge put the first phase 1 to 1.5 ns
# after the clock edge that starts the frame
FRAME_LAG_NS = (0.5, 2.0)


class ReportError(ValueError):
    pass


def read_codes(log_text, count):
    found = {}
    for line in log_text.splitlines():
        match = CODE_LINE.match(line)
        if not match:
            continue
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"code_{index}: {match.group(2)!r} is not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise ReportError(f"code_{index}: {match.group(2)!r} is not a number")
        code = round(value)
        if abs(value - code) > LEVEL_TOLERANCE:
            raise ReportError(f"code_{index} = {value} is not a settled code")
        if index in found and found[index] != code:
            raise ReportError(f"code_{index} printed twice with different values")
        found[index] = code
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise ReportError(f"no code measured for frame(s) {missing}")
    extra = sorted(set(found) - set(range(count)))
    if extra:
        raise ReportError(f"codes for frames {extra} that the vector file does not have")
    return [found[index] for index in range(count)]


def check_alignment(log_text):
    """The stimulus assumes the first frame's clock edge; a run that disagrees is void."""
    values = [FRAME_LINE.match(line) for line in log_text.splitlines()]
    values = [float(match.group(1)) for match in values if match]
    if not values:
        raise ReportError("no frame_start_ns measured")
    lag = values[-1] - FIRST_FRAME
    if not FRAME_LAG_NS[0] <= lag <= FRAME_LAG_NS[1]:
        raise ReportError(f"first frame starts at {values[-1]:.2f} ns, not just after "
                          f"{FIRST_FRAME:g} ns: the stimulus is not aligned")
    return values[-1]


def table(codes, vectors):
    lines = [f"{'frame':>5} {'S':>5} {'D':>3} {'code':>4} {'error':>5}"]
    for index, (code, vector) in enumerate(zip(codes, vectors)):
        total = dot(*vector)
        lines.append(f"{index:5d} {total:5d} {ideal_code(total):3d} {code:4d} {code_error(code, total):5d}")
    worst, where = worst_error(codes, vectors)
    lines.append(f"worst code error {worst} LSB (frame {where})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vectors")
    parser.add_argument("--log", help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--table", action="store_true", help="print every code beside D")
    args = parser.parse_args(argv)
    log = args.log
    if log is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SystemExit("error: no --log and no SIGNOFF_DIR")
        log = Path(folder) / "run.log"
    try:
        loaded = vector_file.load(args.vectors)
        text = Path(log).read_text()
        check_alignment(text)
        codes = read_codes(text, len(loaded))
    except (vector_file.VectorError, ReportError) as error:
        raise SystemExit(f"error: {error}")
    except OSError as error:
        raise SystemExit(f"error: {log}: {error.strerror}")
    if args.table:
        print(table(codes, loaded))
    worst, _ = worst_error(codes, loaded)
    print(f"code_error_lsb = {worst}")


if __name__ == "__main__":
    sys.exit(main())
