"""`make margins CORNER=ss VDD=0.9 TEMP=0`: write margin and hold SNM from a fixed-seed
mismatch run of the wm bench (benches/wm.sp, analysis/wm_post.py).

    python3 analysis/run_margins.py --process ss --vdd 0.9 --temp 0 [--samples 50]
                                    [--config signoff/sram.toml]

Maps the process to the configuration's corner of that process, runs
    signoff sim signoff/sram.toml wm --corner NAME --at vdd=V --at temp=T --samples N
into build/margins/<corner>_<vdd>V_<temp>C, reads each sample's figures from the post
script's log in that run folder (spec/values.csv holds only the row's statistic, not the
samples), and prints, for write margin and hold SNM: mean, sigma, mean - 3 sigma and the
sample count. Exits non-zero with a message when a sample failed or lacks a figure.
Run from the project's root.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import threading

CONFIG = "signoff/sram.toml"
BENCH = "wm"
# Process -> the configuration's corner of that process (signoff/sram.limits.toml).
CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot", "sf": "sf_cold", "fs": "fs_cold"}
VDD_MIN, VDD_MAX = 0.9, 1.1        # the specification's supply range
FIGURES = ("write_margin_mv", "hold_snm_mv")
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class UsageError(Exception):
    pass


def parse_args(argv):
    """Parse and check the arguments; raises UsageError with the allowed values."""
    ap = argparse.ArgumentParser(prog="run_margins.py", description=__doc__.split("\n")[0])
    ap.add_argument("--process", required=True)
    ap.add_argument("--vdd", required=True)
    ap.add_argument("--temp", required=True)
    ap.add_argument("--samples", default="50")
    ap.add_argument("--config", default=CONFIG,
                    help="sign-off configuration (default: %(default)s)")
    try:
        args = ap.parse_args(argv)
    except SystemExit as exc:
        raise UsageError("bad arguments (see above)") from exc
    if args.process not in CORNERS:
        raise UsageError(f"unknown process {args.process!r}: allowed are "
                         + ", ".join(CORNERS))
    try:
        vdd = float(args.vdd)
    except ValueError:
        raise UsageError(f"VDD {args.vdd!r} is not a number: allowed is "
                         f"{VDD_MIN} to {VDD_MAX} V") from None
    if not (math.isfinite(vdd) and VDD_MIN - 1e-9 <= vdd <= VDD_MAX + 1e-9):
        raise UsageError(f"VDD {args.vdd} V is outside the specification's supply: "
                         f"allowed is {VDD_MIN} to {VDD_MAX} V")
    try:
        temp = float(args.temp)
    except ValueError:
        raise UsageError(f"TEMP {args.temp!r} is not a number (degrees C)") from None
    if not math.isfinite(temp):
        raise UsageError(f"TEMP {args.temp!r} is not a number (degrees C)")
    try:
        samples = int(args.samples)
    except ValueError:
        raise UsageError(f"samples {args.samples!r} is not a whole number") from None
    if samples < 2:
        raise UsageError(f"samples must be 2 or more to give a sigma, not {samples}")
    return {"process": args.process, "corner": CORNERS[args.process], "vdd": vdd,
            "temp": temp, "samples": samples, "config": args.config}


def command(opts, out):
    return ["signoff", "sim", opts.get("config", CONFIG), BENCH, "--corner", opts["corner"],
            "--at", f"vdd={opts['vdd']:g}", "--at", f"temp={opts['temp']:g}",
            "--samples", str(opts["samples"]), "--out", out]


def read_figures(path):
    """name = number lines of a log; other lines are not figures."""
    figs = {}
    with open(path) as fh:
        for line in fh:
            m = LINE.match(line)
            if m:
                try:
                    figs[m.group(1)] = float(m.group(2))
                except ValueError:
                    pass
    return figs


def sample_folders(out, corner):
    """The run folder of each sample: spec/wm/<corner>..._sample_<k>."""
    base = os.path.join(out, "spec", BENCH)
    if not os.path.isdir(base):
        raise RuntimeError(f"no bench folder {base}: signoff left no runs")
    found = []
    for name in os.listdir(base):
        m = re.match(re.escape(corner) + r".*_sample_(\d+)$", name)
        if m:
            found.append((int(m.group(1)), os.path.join(base, name)))
    return [p for _, p in sorted(found)]


def report_progress(out, opts, stop, every=15.0):
    """Print how many samples have finished until `stop` is set."""
    last = -1
    while not stop.wait(every):
        base = os.path.join(out, "spec", BENCH)
        done = 0
        if os.path.isdir(base):
            done = sum(1 for name in os.listdir(base)
                       if os.path.exists(os.path.join(base, name, "post.log")))
        if done != last:
            print(f"run_margins: {done} of {opts['samples']} samples done", flush=True)
            last = done


def stats(values):
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    return mean, sigma, mean - 3 * sigma, n


def main(argv):
    try:
        opts = parse_args(argv)
    except UsageError as exc:
        print(f"run_margins: {exc}", file=sys.stderr)
        return 2
    out = os.path.join("build", "margins",
                       f"{opts['corner']}_{opts['vdd']:g}V_{opts['temp']:g}C")
    cmd = command(opts, out)
    print("run_margins: " + " ".join(cmd), flush=True)
    stop = threading.Event()
    watcher = threading.Thread(target=report_progress, args=(out, opts, stop), daemon=True)
    watcher.start()
    try:
        proc = subprocess.run(cmd)
    finally:
        stop.set()
        watcher.join()
    if proc.returncode != 0:
        # a missed row exits non-zero too; the samples are judged below, not here
        print(f"run_margins: signoff exited {proc.returncode}; reading the samples",
              flush=True)
    folders = sample_folders(out, opts["corner"])
    if len(folders) != opts["samples"]:
        print(f"run_margins: {len(folders)} sample folders, not {opts['samples']}",
              file=sys.stderr)
        return 1
    values = {f: [] for f in FIGURES}
    bad = []
    for folder in folders:
        log = os.path.join(folder, "post.log")
        if not os.path.exists(log):
            bad.append(f"{folder}: no post.log (the deck or the post script failed)")
            continue
        figs = read_figures(log)
        missing = [f for f in FIGURES if f not in figs]
        if missing:
            bad.append(f"{folder}: no {', '.join(missing)} (see post.log and run.log)")
            continue
        for f in FIGURES:
            values[f].append(figs[f])
    if bad:
        for b in bad:
            print(f"run_margins: failed sample: {b}", file=sys.stderr)
        return 1
    print(f"corner {opts['corner']}, VDD {opts['vdd']:g} V, {opts['temp']:g} C, "
          f"run folder {out}")
    print(f"{'figure':<18} {'mean':>9} {'sigma':>9} {'mean-3sig':>10} {'samples':>8}")
    for f in FIGURES:
        mean, sigma, low, n = stats(values[f])
        print(f"{f:<18} {mean:9.1f} {sigma:9.2f} {low:10.1f} {n:8d}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
