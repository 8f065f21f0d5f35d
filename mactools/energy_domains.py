# ============================================================================
# energy_domains.py   energy per frame of each supply domain of the column
# ============================================================================
"""Split the column's supplies into domains and read back their energy.

`split` writes a copy of spice/mac_column.sp in which every block reaches
vdd, vdd_drv and vref through a 0 V source of its domain, with a measure of
each source's charge over the mac bench's energy window. The copy replaces
the column in the mac bench (ngrun --swap), so the run is the mac bench's
own. `report` reads that run's log and prints the energy per frame of each
domain, the mac bench's total, and what no domain accounts for.
"""

import argparse
import re
import sys
from pathlib import Path

from mactools.stimulus import METER_SCALE, meter_devices

ROOT = Path(__file__).resolve().parent.parent
COLUMN = ROOT / "spice" / "mac_column.sp"
STIMULUS = ROOT / "benches" / "mac_stimulus.inc"
NETS = ("vdd", "vdd_drv", "vref")

# ---------------------------------------------------------------- domains ---
# Instance name prefixes, lower case. Blocks left whole keep the column's own
# nets: the bit lines run from vdd_mem, which the energy leaves out, and the
# header and the decoupling are what remains.
DOMAINS = (
    ("xrow", "row_dacs"),
    ("xbst_", "boosters"),
    ("xph_", "phase_drivers"),
    ("xbp_", "bottom_plate_drivers"),
    ("xcmp", "comparator"),
    ("xarray", "array"),
    ("xmrref", "reference_line"),
    ("xmdrv_", "reference_line"),
    ("xcrref", "reference_line"),
)
WHOLE = ("xbl", "xgate", "xcvref", "cwire_")
TITLES = {
    "row_dacs": "row DACs",
    "boosters": "boosters",
    "phase_drivers": "phase drivers and isolation",
    "bottom_plate_drivers": "bottom-plate drivers",
    "comparator": "comparator",
    "array": "array (weights, resets, regroup to vref)",
    "reference_line": "reference row line",
}


class EnergyError(ValueError):
    pass


def domain_of(name):
    lowered = name.lower()
    for prefix, domain in DOMAINS:
        if lowered.startswith(prefix):
            return domain
    if lowered.startswith(WHOLE):
        return None
    raise EnergyError(f"instance {name} belongs to no domain")


# ------------------------------------------------------------------ split ---

def window(stimulus_text):
    """Start and end of the mac bench's vdd charge meter reading, and the frame count."""
    start = re.search(r"vdd_meter_start find v\(meter_vdd\) at=(\S+)", stimulus_text)
    stop = re.search(r"vdd_meter_end find v\(meter_vdd\) at=(\S+)", stimulus_text)
    frames = re.search(r"/ (\d+) \* 1e12", stimulus_text)
    if not start or not stop or not frames:
        raise EnergyError("the stimulus has no energy measure of the mac bench's form")
    return start.group(1), stop.group(1), int(frames.group(1))


def split(column_text, start, stop, instance="xcolumn", subckt="mac_column"):
    """The column with a 0 V source for every domain's use of each supply net."""
    lines = column_text.splitlines()
    joined, index = [], 0
    while index < len(lines):
        line = lines[index]
        while index + 1 < len(lines) and lines[index + 1].startswith("+"):
            index += 1
            line += " " + lines[index][1:].strip()
        joined.append(line)
        index += 1

    out, sources, inside = [], {}, False
    for line in joined:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and words[1].lower() == subckt:
            inside = True
        elif head == ".ends" and inside:
            for (domain, net), source in sorted(sources.items()):
                out.append(f"{source} {net} {net}__{domain} 0")
                out += meter_devices(f"meter_{domain}_{net}", source)
            inside = False
        elif inside and words and head[0] in "xc" and not head.startswith("*"):
            domain = domain_of(words[0])
            if domain:
                body = [word.split(";")[0] for word in line.split(";")[0].split()]
                for position, word in enumerate(body[1:], start=1):
                    if word.lower() in NETS:
                        net = word.lower()
                        body[position] = f"{net}__{domain}"
                        sources[(domain, net)] = f"Vdomain_{domain}_{net}"
                line = " ".join(body)
        out.append(line)
    if not sources:
        raise EnergyError(f"no subcircuit {subckt} with supply nets in the column text")

    out.append("")
    out.append("* charge of each domain over the mac bench's energy window, from meters")
    out.append("* of 10 pF that integrate each domain source's current")
    for (domain, net), source in sorted(sources.items()):
        meter = f"{instance}.meter_{domain}_{net}"
        out.append(f".ic v({meter})=0")
        out.append(f".meas tran meter_{domain}_{net}_start find v({meter}) at={start}")
        out.append(f".meas tran meter_{domain}_{net}_end find v({meter}) at={stop}")
        out.append(f".meas tran q_{domain}_{net} "
                   f"param='(meter_{domain}_{net}_end - meter_{domain}_{net}_start) * {METER_SCALE}'")
    return "\n".join(out) + "\n", sorted(sources)


# ----------------------------------------------------------------- report ---

FIGURE = re.compile(r"^\s*(q_\w+|energy_pj|charge_vdd|charge_vref)\s*=\s*([-+0-9.eE]+)", re.M)


def supplies(deck_text):
    """vdd and vref of a composed deck, from its .param lines."""
    found = {}
    for name in ("vdd", "vref"):
        match = re.findall(rf"^\.param {name}=([-+0-9.eE]+)\s*$", deck_text, re.M)
        if not match:
            raise EnergyError(f"the deck sets no .param {name}")
        found[name] = float(match[-1])
    return found["vdd"], found["vref"]


def report(log_text, vdd, vref, frames):
    """Energy per frame in pJ of each domain, the total and the remainder."""
    values = {name.lower(): float(value) for name, value in FIGURE.findall(log_text)}
    if "energy_pj" not in values:
        raise EnergyError("the log has no energy_pj of the mac bench")
    if re.search(r"q_\w+.*failed", log_text):
        raise EnergyError("a domain measure failed")
    weights = {"vdd": vdd, "vdd_drv": vdd, "vref": vref}
    domains = {}
    for name, charge in values.items():
        match = re.fullmatch(r"q_(\w+?)_(vdd_drv|vdd|vref)", name)
        if not match:
            continue
        domain, net = match.groups()
        energy = charge * weights[net] / frames * 1e12
        domains.setdefault(domain, {})[net] = energy
    if not domains:
        raise EnergyError("the log has no domain measures")
    total = values["energy_pj"]
    vref_total = sum(parts.get("vref", 0.0) for parts in domains.values())
    rows = [(domain, sum(v for net, v in parts.items() if net != "vref"))
            for domain, parts in domains.items()]
    rows.append(("vref", vref_total))
    accounted = sum(value for _, value in rows)
    return sorted(rows, key=lambda row: -row[1]), total, total - accounted, domains


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("split", help="write the column with domain sources")
    make.add_argument("--column", default=str(COLUMN))
    make.add_argument("--stimulus", default=str(STIMULUS))
    make.add_argument("--out", required=True)
    make.add_argument("--subckt", default="mac_column", help="subcircuit of the column")
    read = commands.add_parser("report", help="energy per domain from a run's log")
    read.add_argument("log", help="run.log of the run, with its run.sp beside it")
    read.add_argument("--stimulus", default=str(STIMULUS))
    args = parser.parse_args(argv)
    try:
        if args.command == "split":
            start, stop, _ = window(Path(args.stimulus).read_text())
            text, sources = split(Path(args.column).read_text(), start, stop, subckt=args.subckt)
            header = ("* Generated by mactools.energy_domains from the column netlist; "
                      "do not edit.\n")
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(header + text)
            print(f"{len(sources)} domain sources written to {args.out}")
            return 0
        _, _, frames = window(Path(args.stimulus).read_text())
        vdd, vref = supplies(Path(args.log).with_name("run.sp").read_text())
        rows, total, remainder, _ = report(Path(args.log).read_text(), vdd, vref, frames)
    except (OSError, EnergyError) as error:
        sys.stderr.write(f"energy_domains: {error}\n")
        return 1
    for domain, value in rows:
        print(f"{TITLES.get(domain, domain):44s} {value:7.2f} pJ")
    print(f"{'header, decoupling and the rest':44s} {remainder:7.2f} pJ")
    print(f"{'total, mac bench':44s} {total:7.2f} pJ")
    for domain, value in rows:
        print(f"energy_{domain}_pj = {value:.4f}")
    print(f"energy_remainder_pj = {remainder:.4f}")
    print(f"energy_total_pj = {total:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
