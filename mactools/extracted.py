# ============================================================================
# extracted.py   net capacitance of the extracted array
# ============================================================================
"""Sum the wiring capacitance of named nets in an extracted netlist.

Every capacitor counts on each of its two nets, so a coupling capacitor
between two named nets appears in both totals.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

DEFAULT_NETLIST = "build/extracted/mac_array.spice"
NETS = (["xs", "ys", "col0", "col1", "col2", "col3", "colr",
         "g_row", "g_col", "g_grp", "g_mul", "g_rst", "rref"]
        + [f"row{row}" for row in range(16)])
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.I)


class ExtractedError(ValueError):
    pass


def value_farad(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(text)
    number, suffix = float(match.group(1)), match.group(2).lower()
    if suffix.startswith("meg"):
        return number * 1e6
    if suffix and suffix[0] not in SCALE:
        raise ValueError(text)
    return number * (SCALE[suffix[0]] if suffix else 1.0)


def logical_lines(text):
    """Join continuation lines, drop comments, keep the first line's number."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise ExtractedError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line.lstrip()[1:])
        else:
            joined.append((number, line.strip()))
    return joined


def net_capacitance(text):
    """Total capacitance in fF of every net that a capacitor touches."""
    total = defaultdict(float)
    found = False
    for number, line in logical_lines(text):
        words = line.split()
        if words[0][0] not in "Cc":
            continue
        found = True
        if len(words) < 4:
            raise ExtractedError(f"line {number}: capacitor without two nets and a value: {line!r}")
        try:
            farad = value_farad(words[3])
        except ValueError:
            raise ExtractedError(f"line {number}: capacitor value {words[3]!r} is not a number") from None
        first, second = words[1].lower(), words[2].lower()
        # a capacitor with both ends on one net stores no charge
        if first == second:
            continue
        total[first] += farad * 1e15
        total[second] += farad * 1e15
    if not found:
        raise ExtractedError("the netlist holds no capacitor")
    return dict(total)


def figures(text, nets=NETS):
    total = net_capacitance(text)
    missing = [net for net in nets if net.lower() not in total]
    if missing:
        raise ExtractedError(f"no capacitance on net(s) {', '.join(missing)}")
    result = {f"cap_{net}_ff": total[net.lower()] for net in nets}
    if "xs" in total and "ys" in total:
        result["cap_xy_mismatch_pct"] = 100.0 * (total["xs"] - total["ys"]) / total["ys"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=DEFAULT_NETLIST)
    parser.add_argument("--nets", nargs="+", default=NETS, help="nets to print")
    args = parser.parse_args(argv)
    path = Path(args.netlist)
    if not path.is_file():
        raise SystemExit(f"{path}: no extracted netlist (run `make extract`)")
    try:
        found = figures(path.read_text(), args.nets)
    except ExtractedError as error:
        raise SystemExit(f"{path}: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    sys.exit(main())
