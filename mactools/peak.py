# ============================================================================
# peak.py   peak terminal voltages of every device against its rating
# ============================================================================
"""Largest terminal voltages of every MOSFET and MIM capacitor in a run.

The peak bench writes every node of the column to a binary raw file. This
script flattens the column's netlist, finds each kit device and its terminal
nodes, and prints peak.overstress_count and peak.worst_margin_v. The log names
the worst device and counts the devices over their rating by type.

It also prints peak.signal_forward_bias_v, the largest forward bias of any
junction on a signal node (the cell top plates, X and Y) from the start of
the first frame, with the excursions of those nodes past the rails.
"""

import argparse
import fnmatch
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT_PREFIX = "sky130_fd_pr__"
GROUND = {"0", "gnd"}

# ----------------------------------------------------------------- ratings ---
# Operating voltages where the kit's SPICE models are valid, from the SkyWater
# SKY130 PDK documentation, Device Details, one section for each device type.
# gate is the V_GS range, also applied to gate-drain and gate-body; drain is
# the V_DS range; junction is the reverse end of the V_BS range, applied to
# both junctions. A MIM capacitor has one figure across its plates, a poly
# resistor one between its ends.


@dataclass(frozen=True)
class Rating:
    section: str
    gate: float = 0.0
    drain: float = 0.0
    junction: float = 0.0
    plates: float = 0.0
    ends: float = 0.0


RATINGS = {
    "nfet_01v8":      Rating("1.8V NMOS FET", gate=1.95, drain=1.95, junction=1.95),
    "nfet_01v8_lvt":  Rating("1.8V low-VT NMOS FET", gate=1.95, drain=1.95, junction=1.95),
    "pfet_01v8":      Rating("1.8V PMOS FET", gate=1.95, drain=1.95, junction=1.95),
    "pfet_01v8_hvt":  Rating("1.8V high-VT PMOS FET", gate=1.95, drain=1.95, junction=1.95),
    "pfet_01v8_lvt":  Rating("1.8V low-VT PMOS FET", gate=1.95, drain=1.95, junction=1.95),
    "nfet_g5v0d10v5": Rating("5.0V/10.5V NMOS FET", gate=5.5, drain=11.0, junction=5.5),
    "pfet_g5v0d10v5": Rating("5.0V/10.5V PMOS FET", gate=5.5, drain=11.0, junction=5.5),
    "nfet_05v0_nvt":  Rating("5.0V native NMOS FET", gate=5.5, drain=5.5, junction=5.5),
    "nfet_03v3_nvt":  Rating("3.0V native NMOS FET", gate=3.3, drain=3.3, junction=3.3),
    "cap_mim_m3_1":   Rating("MiM Capacitor", plates=5.0),
    "res_high_po":    Rating("P+ poly precision resistors", ends=5.0),
}
QUANTITIES = ("vgs", "vgd", "vds", "vgb", "junction")
LIMIT_OF = {"vgs": "gate", "vgd": "gate", "vds": "drain", "vgb": "gate", "junction": "junction"}


class PeakError(ValueError):
    pass


# ----------------------------------------------------------------- netlist ---

@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def logical_lines(text):
    """Join continuation lines and drop comments, lower-cased as ngspice reads them."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise PeakError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def with_includes(paths):
    """The given files, each followed by the files that it includes by a relative path.

    Absolute includes are the kit's model files, which hold no subcircuit of
    the column and are not read.
    """
    files = []

    def visit(path):
        path = Path(path)
        if path in files:
            return
        files.append(path)
        for line in logical_lines(path.read_text()):
            words = line.split()
            if words[0] == ".include" and len(words) > 1:
                target = Path(words[1].strip("'\""))
                if not target.is_absolute():
                    visit(path.parent / target)

    for path in paths:
        visit(path)
    return files


def parse_netlist(paths):
    """Subcircuits and top-level instances of the given files and their relative includes."""
    subckts, top, current = {}, [], None
    for path in with_includes(paths):
        text = Path(path).read_text()
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise PeakError(f"{path}: .subckt {words[1]} inside {current.name}")
                ports = [word for word in words[2:] if "=" not in word]
                current = Subckt(words[1], ports)
                subckts[current.name] = current
            elif words[0] == ".ends":
                if current is None:
                    raise PeakError(f"{path}: .ends with no .subckt")
                current = None
            elif words[0].startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                if len(nodes) < 2:
                    raise PeakError(f"{path}: instance {words[0]} has no subcircuit")
                instance = (words[0], nodes[:-1], nodes[-1])
                (current.instances if current else top).append(instance)
        if current is not None:
            raise PeakError(f"{path}: .subckt {current.name} is not closed")
    return subckts, top


@dataclass
class Device:
    path: str
    model: str
    terminals: list


def flatten(subckts, top, instance):
    """Every kit device under the named top-level instance, with global node names."""
    found = [item for item in top if item[0] == instance]
    if not found:
        raise PeakError(f"no top-level instance {instance}")
    name, nodes, target = found[0]
    devices = []

    def walk(path, subckt_name, actual):
        if subckt_name not in subckts:
            raise PeakError(f"{path}: subcircuit {subckt_name} is not in the netlist")
        subckt = subckts[subckt_name]
        if len(actual) != len(subckt.ports):
            raise PeakError(f"{path}: {len(actual)} nodes for the {len(subckt.ports)} ports of {subckt_name}")
        mapping = dict(zip(subckt.ports, actual))

        def resolve(node):
            if node in GROUND:
                return "0"
            return mapping.get(node, f"{path}.{node}")

        for child, child_nodes, child_target in subckt.instances:
            child_path = f"{path}.{child}"
            resolved = [resolve(node) for node in child_nodes]
            if child_target.startswith(KIT_PREFIX):
                devices.append(Device(child_path, child_target[len(KIT_PREFIX):], resolved))
            else:
                walk(child_path, child_target, resolved)

    walk(name, target, ["0" if node in GROUND else node for node in nodes])
    return devices


# ---------------------------------------------------------------- raw file ---

def read_raw(path):
    """Node voltages of an ngspice binary raw file, keyed by node name, and its time."""
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    if marker not in data:
        raise PeakError(f"{path}: not a binary raw file")
    start = data.index(marker) + len(marker)
    header = data[:start].decode("ascii", "replace").splitlines()
    count = points = None
    names = []
    for index, line in enumerate(header):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise PeakError(f"{path}: complex data, not a transient")
        elif line.startswith("Variables:"):
            if count is None:
                raise PeakError(f"{path}: variables listed before their count")
            names = [entry.split()[1].lower() for entry in header[index + 1:index + 1 + count]]
    if not count or not points or len(names) != count:
        raise PeakError(f"{path}: header incomplete")
    size = 8 * count * points
    if len(data) - start < size:
        raise PeakError(f"{path}: {points} points announced, fewer stored")
    values = np.frombuffer(data[start:start + size], dtype="<f8").reshape(points, count)
    if names[0] != "time":
        raise PeakError(f"{path}: the first variable is {names[0]}, not time")
    voltages = {}
    for column, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            voltages[match.group(1)] = values[:, column]
        elif "(" not in name and name != "time":
            voltages[name] = values[:, column]
    if not np.all(np.isfinite(values)):
        raise PeakError(f"{path}: values that are not numbers")
    return voltages, points, values[:, 0]


# ------------------------------------------------------------------- peaks ---

def voltage(voltages, node, points, device):
    if node == "0":
        return np.zeros(points)
    if node not in voltages:
        raise PeakError(f"{device.path}: node {node} is not in the raw file")
    return voltages[node]


def device_peaks(device, voltages, points):
    """Largest value of each quantity over the run."""
    if device.model not in RATINGS:
        raise PeakError(f"{device.path}: no rating for {KIT_PREFIX}{device.model}")
    wave = [voltage(voltages, node, points, device) for node in device.terminals]
    if device.model.startswith("cap_"):
        if len(wave) != 2:
            raise PeakError(f"{device.path}: a capacitor has two terminals, not {len(wave)}")
        return {"plates": float(np.max(np.abs(wave[0] - wave[1])))}
    if device.model.startswith("res_"):
        if len(wave) != 3:
            raise PeakError(f"{device.path}: a resistor has three terminals, not {len(wave)}")
        return {"ends": float(np.max(np.abs(wave[0] - wave[1])))}
    if len(wave) != 4:
        raise PeakError(f"{device.path}: a MOSFET has four terminals, not {len(wave)}")
    drain, gate, source, body = wave
    # a junction is reverse biased when the n side is above the p side
    sign = 1.0 if device.model.startswith("nfet") else -1.0
    reverse = np.maximum(sign * (source - body), sign * (drain - body))
    return {"vgs": float(np.max(np.abs(gate - source))),
            "vgd": float(np.max(np.abs(gate - drain))),
            "vds": float(np.max(np.abs(drain - source))),
            "vgb": float(np.max(np.abs(gate - body))),
            "junction": float(np.max(reverse))}


def margins(device, peaks):
    """Rating minus peak for each quantity; negative is over the rating."""
    rating = RATINGS[device.model]
    if "plates" in peaks:
        return {"plates": rating.plates - peaks["plates"]}
    if "ends" in peaks:
        return {"ends": rating.ends - peaks["ends"]}
    return {quantity: getattr(rating, LIMIT_OF[quantity]) - peaks[quantity] for quantity in QUANTITIES}


def judge(devices, voltages, points):
    rows = []
    for device in devices:
        peaks = device_peaks(device, voltages, points)
        margin = margins(device, peaks)
        quantity = min(margin, key=margin.get)
        rows.append((device, peaks, margin, quantity))
    if not rows:
        raise PeakError("no devices to judge")
    over = [row for row in rows if row[2][row[3]] < 0]
    worst = min(rows, key=lambda row: row[2][row[3]])
    return rows, over, worst


def highest(over, count=20):
    """The overstressed devices with the highest peak, highest first."""
    return sorted(over, key=lambda row: row[1][row[3]], reverse=True)[:count]


def summary(rows, over, worst, supply):
    lines = [f"supply peak {supply:.3f} V", "",
             f"{'type':16s} {'count':>5s} {'over':>5s} {'worst margin (V)':>17s}  worst quantity"]
    models = sorted({row[0].model for row in rows})
    for model in models:
        group = [row for row in rows if row[0].model == model]
        low = min(group, key=lambda row: row[2][row[3]])
        count_over = sum(1 for row in over if row[0].model == model)
        lines.append(f"{model:16s} {len(group):5d} {count_over:5d} {low[2][low[3]]:17.3f}  "
                     f"{low[3]} of {low[0].path}")
    device, peaks, margin, quantity = worst
    rating = RATINGS[device.model]
    lines += ["", f"worst device: {device.path} ({KIT_PREFIX}{device.model}), {quantity} "
                  f"{peaks[quantity]:.3f} V against {peaks[quantity] + margin[quantity]:.3f} V "
                  f"(Device Details, {rating.section})"]
    if over:
        lines.append("highest peaks over a rating:")
        lines += [f"  {row[0].path:40s} {row[0].model:16s} {row[3]:8s} {row[1][row[3]]:.3f} V"
                  for row in highest(over)]
    return "\n".join(lines)


# ----------------------------------------------------------- signal nodes ---
# A p+ diffusion conducts when it rises above its n-well, an n+ diffusion when
# it falls below its p-body. Only drains and sources count: a gate on a signal
# node has no junction.

# The schematic array names a cell's top plate xr0c0.top, the extracted one
# xr0c0_top; each entry is a set of alternatives of which one must match.
SIGNAL_NODES = (("xcolumn.xarray.*.top", "xcolumn.xarray.*_top"), ("xcolumn.xs",), ("xcolumn.ys",))


def frame_start(voltages, time, node, supply):
    """Time at which node first reaches half the supply."""
    if node not in voltages:
        raise PeakError(f"frame node {node} is not in the raw file")
    high = np.nonzero(voltages[node] >= supply / 2)[0]
    if high.size == 0:
        raise PeakError(f"frame node {node} never reaches half the supply")
    return time[high[0]]


def signal_nodes(voltages, patterns):
    nodes = []
    for alternatives in patterns:
        if isinstance(alternatives, str):
            alternatives = (alternatives,)
        found = sorted(name for name in voltages
                       if any(fnmatch.fnmatchcase(name, pattern.lower()) for pattern in alternatives))
        if not found:
            raise PeakError(f"no node of the raw file matches the signal pattern {' or '.join(alternatives)}")
        nodes += [name for name in found if name not in nodes]
    return nodes


def forward_bias(devices, voltages, points, nodes, window):
    """Largest forward bias over the window of a junction on any of the nodes."""
    worst = None
    for device in devices:
        if not device.model.startswith(("nfet", "pfet")):
            continue
        drain, _, source, body = device.terminals
        sign = 1.0 if device.model.startswith("pfet") else -1.0
        for node in {drain, source} & set(nodes):
            bias = sign * (voltage(voltages, node, points, device) - voltage(voltages, body, points, device))
            value = float(np.max(bias[window]))
            if worst is None or value > worst[0]:
                worst = (value, node, device)
    if worst is None:
        raise PeakError("no junction sits on a signal node")
    return worst


def excursions(voltages, nodes, window, supply):
    """Largest rise of a node above the supply and fall below ground, with the nodes."""
    above = max((float(np.max(voltages[node][window])) - supply, node) for node in nodes)
    below = max((-float(np.min(voltages[node][window])), node) for node in nodes)
    return above, below


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/peak.raw, else peak.raw)")
    parser.add_argument("--instance", default="xcolumn", help="top-level instance to judge")
    parser.add_argument("--supply", default="vdd", help="node of the supply")
    parser.add_argument("--signal", action="append", metavar="PATTERN",
                        help="signal node or glob pattern (default: the column's top plates, X and Y)")
    parser.add_argument("--frame-node", default="drv_ph",
                        help="node whose first rise to half the supply starts the first frame")
    parser.add_argument("netlist", nargs="*",
                        help="SPICE files (default the deck run.sp beside the raw file, "
                             "else spice/*.sp and the column bench)")
    args = parser.parse_args(argv)
    raw = Path(args.raw) if args.raw else Path(os.environ.get("SIGNOFF_DIR", ".")) / "peak.raw"
    # the deck that ran holds the array as simulated, extracted or schematic
    deck = raw.parent / "run.sp"
    files = args.netlist or ([str(deck)] if deck.exists() else sorted(
        str(path) for path in (ROOT / "spice").glob("*.sp")) + [str(ROOT / "benches" / "column_bench.inc")])
    try:
        subckts, top = parse_netlist(files)
        devices = flatten(subckts, top, args.instance.lower())
        voltages, points, time = read_raw(raw)
        if args.supply not in voltages:
            raise PeakError(f"supply node {args.supply} is not in the raw file")
        supply = float(np.max(voltages[args.supply]))
        rows, over, worst = judge(devices, voltages, points)
        start = frame_start(voltages, time, args.frame_node.lower(), supply)
        window = time >= start
        nodes = signal_nodes(voltages, args.signal or SIGNAL_NODES)
        bias = forward_bias(devices, voltages, points, nodes, window)
        above, below = excursions(voltages, nodes, window, supply)
    except (OSError, PeakError) as error:
        sys.stderr.write(f"peak: {error}\n")
        return 1
    print(summary(rows, over, worst, supply))
    print(f"\nsignal nodes from {start * 1e9:.2f} ns: {len(nodes)}")
    print(f"largest forward bias {bias[0]:.3f} V at {bias[1]} ({bias[2].path}, {bias[2].model})")
    print(f"highest above the supply {above[0]:.3f} V ({above[1]}), lowest below ground {below[0]:.3f} V ({below[1]})")
    print(f"devices = {len(rows)}")
    print(f"overstress_count = {len(over)}")
    print(f"worst_margin_v = {worst[2][worst[3]]:.4f}")
    if over:
        # how far the circuit itself drives an overstressed device past its supply
        top = highest(over, 1)[0]
        print(f"overstress_above_supply_v = {top[1][top[3]] - supply:.4f}")
    print(f"signal_forward_bias_v = {bias[0]:.4f}")
    print(f"signal_above_supply_v = {above[0]:.4f}")
    print(f"signal_below_ground_v = {below[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
