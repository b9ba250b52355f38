#!/usr/bin/env python3
"""`make array CORNER=tt VDD=1.0`: the checkerboard and its inverse through the transistor
macro (benches/array.sp, checked by analysis/checkerboard.py), at one process and supply.

    python3 analysis/run_array.py --process tt --vdd 1.0 [--check]

The process picks the configuration's corner of that process (its temperature and, for ss
and ff, its resistor and capacitor corner); the supply is set with --at vdd. It prints the
errors, the bits checked and the worst access time, and exits non-zero on any error or a run
that gave no figure. --check only checks the arguments.
"""
import argparse
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot", "sf": "sf_cold", "fs": "fs_cold"}
VDD_MIN, VDD_MAX = 0.9, 1.1
LINE = re.compile(r"^\s*(errors|bits_checked|access_ns|wdog_pulses)\s*=\s*(\S+)\s*$")


def check_args(process, vdd):
    """Returns (corner, vdd as float) or raises ValueError naming the allowed values."""
    if process not in CORNERS:
        raise ValueError(f"unknown CORNER {process!r}: allowed are {', '.join(CORNERS)}")
    try:
        v = float(vdd)
    except ValueError:
        raise ValueError(f"VDD {vdd!r} is not a number: allowed are {VDD_MIN} to {VDD_MAX} V")
    if not VDD_MIN <= v <= VDD_MAX:
        raise ValueError(f"VDD {v} V is outside the specification: allowed are "
                         f"{VDD_MIN} to {VDD_MAX} V")
    return CORNERS[process], v


def phase(out):
    """What the run is doing, from the files that signoff has left in its folder."""
    runs = list(out.glob("spec/array/*"))
    if not runs:
        return "building (netlists, layout extraction)"
    if any((r / "post.log").exists() for r in runs):
        return "checking the read values"
    if any((r / "run.sp").exists() for r in runs):
        return "simulating (ngspice prints nothing until its run ends)"
    return "starting"


def report_progress(out, stop, every=60.0):
    """Print the run's phase and its time so far every `every` seconds until `stop` is set."""
    start = time.monotonic()
    while not stop.wait(every):
        minutes = (time.monotonic() - start) / 60
        print(f"make array: {minutes:.0f} min, {phase(out)}", flush=True)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--process", required=True)
    ap.add_argument("--vdd", required=True)
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args(argv)
    try:
        corner, vdd = check_args(a.process, a.vdd)
    except ValueError as e:
        print(f"make array: {e}", file=sys.stderr)
        return 2
    if a.check:
        return 0
    out = Path("build/array") / f"{corner}_{vdd:g}V"
    cmd = ["signoff", "sim", "signoff/sram.toml", "array", "--corner", corner,
           "--at", f"vdd={vdd:g}", "--out", str(out)]
    print(" ".join(cmd), flush=True)
    stop = threading.Event()
    watcher = threading.Thread(target=report_progress, args=(out, stop), daemon=True)
    watcher.start()
    try:
        r = subprocess.run(cmd, capture_output=True, text=True)
    finally:
        stop.set()
    figs = {}
    logs = list(out.glob("spec/array/*/post.log")) + list(out.glob("spec/array/*/*/post.log"))
    for log in logs:
        for line in log.read_text().splitlines():
            m = LINE.match(line)
            if m:
                figs[m.group(1)] = m.group(2)
    for k in ("errors", "bits_checked", "access_ns", "wdog_pulses"):
        print(f"{k} = {figs.get(k, 'not measured')}")
    if r.returncode != 0 or "errors" not in figs:
        print(r.stdout[-2000:], r.stderr[-2000:], sep="\n", file=sys.stderr)
        return 1
    return 0 if figs.get("errors") == "0" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
