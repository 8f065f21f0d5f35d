# ============================================================================
# ngrun.py   run one bench deck at one corner in ngspice
# ============================================================================
"""Compose a deck with the kit models, the corner and every block, then run it.

The composed deck has the same shape as the one the sign-off command builds,
so a bench behaves alike in `make` targets and in sign-off runs.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# name: process, vdd, temperature, res and cap
CORNERS = {
    "tt":      ("tt", 1.80,  27, "typical", "typical"),
    "ss_cold": ("ss", 1.62, -40, "high",    "high"),
    "ff_hot":  ("ff", 1.98,  85, "low",     "low"),
    "sf":      ("sf", 1.62, -40, "typical", "typical"),
    "fs":      ("fs", 1.62, -40, "typical", "typical"),
    "ss":      ("ss", 1.62, -40, "typical", "typical"),
    "ff":      ("ff", 1.98,  85, "typical", "typical"),
    # crossings of the specification's ranges, run outside sign-off
    "ss_hot":         ("ss", 1.62,  85, "high", "high"),
    "ss_cold_hv":     ("ss", 1.98, -40, "high", "high"),
    "ff_hot_lv":      ("ff", 1.62,  85, "low",  "low"),
    "ff_cold_lv":     ("ff", 1.62, -40, "low",  "low"),
    "ss_cold_rc_low": ("ss", 1.62, -40, "low",  "low"),
    "ff_hot_rc_high": ("ff", 1.98,  85, "high", "high"),
}

# file names of the kit's resistor and capacitor parameter sets
LEVEL = {"typical": "nom", "high": "high", "low": "low"}

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s+(targ|trig|from|to|at)=.*)?\s*$")


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT is not set")
    lib = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    if not lib.is_dir():
        raise SystemExit(f"kit models not found under {lib}")
    return lib


def header(corner, vdd=None, temp=None, mismatch=False, seed=1):
    if corner not in CORNERS:
        raise SystemExit(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    process, vdd0, temp0, res, cap = CORNERS[corner]
    vdd = vdd0 if vdd is None else vdd
    temp = temp0 if temp is None else temp
    lib = kit_root()
    switch = 1 if mismatch else 0
    lines = [
        f".param MC_MM_SWITCH={switch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {lib}/continuous/parameters_fet_{process}.spice",
        f".include {lib}/continuous/parameters_res_{LEVEL[res]}.spice",
        f".include {lib}/continuous/parameters_cap_{LEVEL[cap]}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {lib}/continuous/models_{part}.spice")
    lines += [
        f".include {lib}/corners/{process}.spice",
        f".include {lib}/corners/{process}/specialized_cells.spice",
        f".include {lib}/rescap/res_{res}__cap_{cap}.spice",
        f".include {lib}/rescap/res_{res}__cap_{cap}__lin.spice",
        ".options method=gear",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vref={vdd / 2}",
    ]
    return lines


def compose(deck, corner, vdd=None, temp=None, mismatch=False, seed=1, extra=(), swap=None,
            params=None):
    text = Path(deck).read_text().splitlines()
    for old, new in (swap or {}).items():
        hits = [i for i, line in enumerate(text) if line.lower().startswith(".include") and old in line]
        if not hits:
            raise SystemExit(f"{deck}: no .include of {old} to replace")
        for i in hits:
            if Path(new).is_absolute():
                text[i] = re.sub(r"\S*" + re.escape(old), new, text[i])
            else:
                text[i] = text[i].replace(old, new)
    if not text or text[0].startswith("."):
        raise SystemExit(f"{deck}: the first line must be a title")
    blocks = sorted((ROOT / "spice").glob("*.sp"))
    included = {m.group(1) for m in
                (re.match(r"\s*\.include\s+\$ROOT/spice/(\S+)", line, re.I) for line in text) if m}
    body = [line.replace("$ROOT", str(ROOT)) for line in text[1:]]
    lines = [text[0]]
    lines += header(corner, vdd, temp, mismatch, seed)
    replaced = {Path(old).name for old in (swap or {})}
    lines += [f".include {path}" for path in blocks if path.name not in included | replaced]
    lines += list(extra)
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    lines += body
    # later .param lines win, so overrides go last
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run(deck, corner, rundir, vdd=None, temp=None, mismatch=False, seed=1,
        extra=(), swap=None, params=None, timeout=3600):
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text("set num_threads=1\nset xtrtol=7\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    (rundir / "run.sp").write_text(compose(deck, corner, vdd, temp, mismatch, seed, extra, swap, params))
    env = dict(os.environ, ROOT=str(ROOT))
    try:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=rundir, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SystemExit("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise SystemExit(f"{deck}: ngspice timed out after {timeout} s")
    log = proc.stdout + proc.stderr
    (rundir / "run.log").write_text(log)
    failed = [line for line in log.splitlines()
              if re.search(r"\berror\b|failed|timestep too small", line, re.I)
              and "no error" not in line.lower()]
    if proc.returncode != 0 or failed:
        sys.stderr.write("\n".join(failed[-20:]) + "\n")
        raise SystemExit(f"{deck}: ngspice failed at {corner}, see {rundir}/run.log")
    return figures(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--dir", help="run folder (default build/run/DECK/CORNER)")
    parser.add_argument("--swap", action="append", default=[], metavar="OLD=NEW",
                        help="include NEW in place of an included file OLD")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="override a .param of the deck")
    parser.add_argument("--minutes", type=float, default=60,
                        help="time-out of the ngspice run (default 60)")
    args = parser.parse_args(argv)
    name = Path(args.deck).stem
    rundir = args.dir or ROOT / "build" / "run" / name / args.corner
    swap = dict(item.split("=", 1) for item in args.swap)
    params = dict(item.split("=", 1) for item in args.param)
    found = run(args.deck, args.corner, rundir, args.vdd, args.temp, args.mismatch, args.seed,
                swap=swap, params=params, timeout=args.minutes * 60)
    for key, value in found.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
