# ============================================================================
# merge_parallel.py   identical parallel transistors of an extracted netlist
# ============================================================================
"""Write an extracted netlist with identical parallel MOSFETs merged into one.

Magic extracts every drawn transistor as its own device. The column-line
balance draws 29 copies of a cell's switches on each of five lines, so about
half of the array's transistors are copies in parallel with one another:
same model, same width and length, same four nets and the same junction
areas. Each copy costs ngspice the same evaluation at every time point. Such
a group becomes one device with m equal to its count, which is the same
circuit: m multiplies the current, the charges and the junctions.

Only MOSFETs merge. A drain and a source may be exchanged, with their areas
and perimeters, since the device is symmetric. MIM capacitors never merge:
each unit keeps its own mismatch draw. Copies that merge share one mismatch
draw, which only matters in a mismatch run; they are the balance copies,
whose devices stay off and stand for junctions and overlaps.

Usage: python3 -m mactools.merge_parallel IN.spice --out OUT.spice
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)
PARAM = re.compile(r"^([a-z]\w*)=(\S+)$", re.I)
# keys a MOSFET of the extracted netlist may carry; any other is an error
KNOWN = {"w", "l", "ad", "as", "pd", "ps", "m", "nf", "mult", "sa", "sb", "sd"}


class NetlistError(ValueError):
    pass


def _number(text, number):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"line {number}: {text!r} is not a plain number") from None


def parse_mos(words, number):
    """Nets, model and parameters of one MOSFET line, or None for another device."""
    models = [i for i, word in enumerate(words) if MOS.match(word)]
    if not models:
        return None
    if models != [5]:
        raise NetlistError(f"line {number}: a MOSFET needs four nets before its model: {' '.join(words)!r}")
    params = OrderedDict()
    for word in words[6:]:
        match = PARAM.match(word)
        if not match:
            raise NetlistError(f"line {number}: unparsed word {word!r}")
        key = match.group(1).lower()
        if key not in KNOWN:
            raise NetlistError(f"line {number}: unknown parameter {key!r}")
        params[key] = _number(match.group(2), number)
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"line {number}: a MOSFET without {key}")
    if params.get("nf", 1) != 1 or params.get("mult", 1) != 1:
        raise NetlistError(f"line {number}: nf and mult are not handled")
    return words[0], words[1:5], words[5], params


def merge_key(scope, nets, model, params):
    """Devices with equal keys are the same device in parallel, in one subcircuit."""
    drain, gate, source, bulk = (net.lower() for net in nets)
    ends = sorted([(drain, params.get("ad", 0.0), params.get("pd", 0.0)),
                   (source, params.get("as", 0.0), params.get("ps", 0.0))])
    return (scope, model.lower(), gate, bulk, tuple(ends), params["w"], params["l"],
            params.get("sa"), params.get("sb"), params.get("sd"))


def _format(value):
    return f"{value:.10g}"


def merge(text):
    """The netlist with parallel MOSFETs merged, and (devices before, after)."""
    lines = text.splitlines()
    if any(line.lstrip().startswith("+") for line in lines):
        raise NetlistError("continuation lines are not handled")
    groups = OrderedDict()   # key -> [line index of the first, words, params, total m]
    drop = set()
    before = 0
    subckt = ends = False
    scope = None
    for index, line in enumerate(lines):
        number = index + 1
        stripped = line.strip()
        low = stripped.lower()
        if low.startswith(".subckt"):
            subckt = True
            scope = low.split()[1] if len(low.split()) > 1 else ""
        if low.startswith(".ends"):
            ends = True
        if not stripped or stripped.startswith("*") or not stripped[0].lower() == "x":
            continue
        words = stripped.split(";", 1)[0].split()
        found = parse_mos(words, number)
        if found is None:
            continue
        before += 1
        _, nets, model, params = found
        key = merge_key(scope, nets, model, params)
        if key in groups:
            groups[key][3] += params.get("m", 1.0)
            drop.add(index)
        else:
            groups[key] = [index, words, params, params.get("m", 1.0)]
    if not subckt or not ends:
        raise NetlistError("no .subckt ... .ends in the netlist")
    if before == 0:
        raise NetlistError("the netlist holds no MOSFET")
    out = []
    rewrite = {entry[0]: entry for entry in groups.values()}
    for index, line in enumerate(lines):
        if index in drop:
            continue
        if index in rewrite:
            _, words, params, total = rewrite[index]
            params = OrderedDict(params)
            params["m"] = total
            if total == 1.0:
                del params["m"]
            line = " ".join(words[:6] + [f"{k}={_format(v)}" for k, v in params.items()])
        out.append(line)
    return "\n".join(out) + "\n", (before, len(groups))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    path = Path(args.netlist)
    if not path.is_file():
        raise SystemExit(f"{path}: no extracted netlist")
    try:
        text, (before, after) = merge(path.read_text())
    except NetlistError as error:
        raise SystemExit(f"{path}: {error}")
    head = (f"* generated by mactools.merge_parallel from {path.name}: "
            f"{before} MOSFETs, {after} after merging identical parallel ones; do not edit\n")
    Path(args.out).write_text(head + text)
    print(f"mosfets_before = {before}")
    print(f"mosfets_after = {after}")


if __name__ == "__main__":
    sys.exit(main())
