#!/usr/bin/env python3
"""March C- controller benches: the fault bench around the model, the Icarus reset test, and
the model's timing rules at its default figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
CLOCK = TB / "march_clock.svh"
RTL = ROOT / "rtl" / "march_cm.sv"
MODEL = ROOT / "model" / "sram_model.sv"
BENCHES = {
    # The bench comes first, so that its time scale also holds for the controller
    "march": {"sources": [ROOT / "tb" / "march_tb.sv", MODEL, RTL], "figure": "failures"},
    "reset": {"sources": [ROOT / "tb" / "reset_tb.sv", RTL], "figure": "reset_unknown_outputs"},
    "rules": {"sources": [ROOT / "model" / "tb_model_rules.sv", MODEL], "figure": "model_rule_failures"},
}


class BenchError(Exception):
    """A compile or run that gives no figure."""


def clock_period_ns():
    """The controller's clock period that the testbenches take from tb/march_clock.svh."""
    found = re.findall(r"(?m)^`define MARCH_PERIOD_NS\s+([0-9.]+)\s*$", CLOCK.read_text())
    if len(found) != 1:
        raise BenchError(f"{CLOCK.relative_to(ROOT)}: expected one MARCH_PERIOD_NS, found {len(found)}")
    return float(found[0])


def run_bench(name, work, plusargs):
    """Compile and run one bench; return its figure."""
    bench = BENCHES[name]
    for source in bench["sources"]:
        if not source.is_file():
            raise BenchError(f"{name}: {source.relative_to(ROOT)} is missing")

    # Compile
    image = work / f"{name}.vvp"
    print(f"{name}: compiling {', '.join(str(s.relative_to(ROOT)) for s in bench['sources'])}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(TB), "-o", str(image)]
                              + [str(s) for s in bench["sources"]],
                              capture_output=True, text=True)
    (work / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, end="")
        raise BenchError(f"{name}: iverilog exited with {compiled.returncode}")

    # Run, relaying each line as the bench prints it
    print(f"{name}: running", flush=True)
    process = subprocess.Popen(["vvp", "-n", str(image)] + plusargs, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, cwd=work)
    lines = []
    for line in process.stdout:
        lines.append(line)
        print(line, end="", flush=True)
    process.wait()
    output = "".join(lines)
    (work / f"{name}.log").write_text(output)
    if process.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {process.returncode}")
    if "$finish called" not in output:
        raise BenchError(f"{name}: the bench did not reach its end")

    found = re.findall(rf"(?m)^{bench['figure']} = (\d+)\s*$", output)
    if len(found) != 1:
        raise BenchError(f"{name}: expected one line '{bench['figure']} = N', found {len(found)}")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", choices=sorted(BENCHES), action="append",
                        help="run only this bench (repeatable); default: all three")
    parser.add_argument("--case", help="run only this case of the march bench (clean)")
    parser.add_argument("--screen", action="store_true",
                        help="run the clean case only and report its screen-mode March C- (make screen)")
    args = parser.parse_args()
    if args.screen:
        args.bench, args.case = ["march"], "clean"

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist")
    work.mkdir(parents=True, exist_ok=True)
    plusargs = [f"+case={args.case}"] if args.case else []

    figures = {}
    try:
        print(f"bist: controller clock period {clock_period_ns():g} ns", flush=True)
        for name in args.bench or ["march", "reset", "rules"]:
            figures[name] = run_bench(name, work, plusargs if name == "march" else [])
    except (BenchError, OSError) as error:
        print(f"bist: {error}", file=sys.stderr)
        return 1

    print("bist: " + ", ".join(f"{BENCHES[name]['figure']} {value}" for name, value in figures.items()))
    if args.screen:
        found = re.findall(r"(?m)^\s*screen mode: (.*)$", (work / "march.log").read_text())
        if len(found) != 1:
            print("screen: the bench printed no screen-mode result", file=sys.stderr)
            return 1
        print(f"screen: March C- in screen mode on the model: {found[0]}")
        return 0 if found[0].startswith("pass") else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
