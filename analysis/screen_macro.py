#!/usr/bin/env python3
"""March C- controller against the transistor macro (make screen-macro)"""
import argparse
import bisect
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from waveforms import WaveformError, at  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "screen_macro.sp"
SOURCES = [ROOT / "tb" / "screen_macro_top.sv", ROOT / "rtl" / "march_cm.sv"]
CLOCK = ROOT / "tb" / "march_clock.svh"


def clock_period_ns():
    """The controller's clock period, ns, as the testbench takes it from tb/march_clock.svh."""
    found = re.findall(r"(?m)^`define MARCH_PERIOD_NS\s+([0-9.]+)\s*$", CLOCK.read_text())
    if len(found) != 1:
        raise ValueError(f"{CLOCK.name}: expected one MARCH_PERIOD_NS, found {len(found)}")
    return float(found[0])


PERIOD_NS = clock_period_ns()
# the controller takes its start pulse at the clock's fourth rising edge (the first is at 1 ns)
START_NS = 1.0 + 3 * PERIOD_NS
VDD = 1.0
PIN_COLUMNS = ["clk", "en", "we", "a0", "a1", "a2", "a3", "a4", "d0", "d1", "d2", "d3", "d4",
               "d5", "d6", "d7", "scr", "q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "wdog"]

ACCESS = re.compile(r"march: ([\d.]+) ns cycle (\d+) (normal|screen) (read|write) A=(\d+) "
                    r"(?:D=(\w+)|Q=(\w+) expected (\w+)\s+(ok|FAIL))\s*$")
DONE = re.compile(r"march: ([\d.]+) ns done after (\d+) cycles, pass (\d), fail_address (\d+), "
                  r"fail_screen (\d), reads (\d+), writes (\d+)\s*$")
FLAGS = re.compile(r"screen_macro: end_ns (\S+) done (\S+) pass (\S+) fail_address (\S+) (\S+) "
                   r"(\S+) (\S+) (\S+) fail_screen (\S+)\s*$")
PROGRESS = re.compile(r"march: ([\d.]+) ns cycle (\d+)")
REFERENCE = re.compile(r"Reference value\s*:\s*([0-9.eE+-]+)")


def expected_cycles(words, backgrounds, screen_only):
    """Controller cycles of a passing run: 45 a word and background in each mode, and three a
    settling or leaving idle edge (two before each mode, two at the end)."""
    modes = 1 if screen_only else 2
    return 45 * words * backgrounds * modes + 6 * (modes + 1)


def check_args(a):
    """Returns (words, backgrounds, screen_only, cycles) or raises ValueError."""
    def whole(name, text, low, high):
        try:
            value = int(text)
        except ValueError:
            raise ValueError(f"{name} {text!r} is not a whole number: allowed are {low} to {high}")
        if not low <= value <= high:
            raise ValueError(f"{name} {value} is out of range: allowed are {low} to {high}")
        return value
    return (whole("WORDS", a.words, 1, 32), whole("BACKGROUNDS", a.backgrounds, 1, 4),
            whole("SCREEN_ONLY", a.screen_only, 0, 1), whole("CYCLES", a.cycles, 0, 10**6))


def scope_text(words, backgrounds, screen_only):
    modes = "screen mode only" if screen_only else "normal and screen mode"
    return (f"WORDS={words} BACKGROUNDS={backgrounds} SCREEN_ONLY={screen_only} "
            f"({words} words, {backgrounds} backgrounds, {modes})")


class LogWatch:
    """Follows the ngspice log: the simulated time and the controller's last reported cycle."""

    def __init__(self, log):
        self.log = log
        self.offset = 0
        self.partial = ""
        self.simulated_ns = None
        self.cycle = None

    def update(self):
        if not self.log.exists():
            return
        with self.log.open("rb") as f:
            f.seek(self.offset)
            data = f.read()
        self.offset += len(data)
        lines = (self.partial + data.decode(errors="replace")).splitlines(keepends=True)
        self.partial = lines.pop() if lines and not lines[-1].endswith(("\n", "\r")) else ""
        for line in lines:
            m = REFERENCE.search(line)
            if m:
                self.simulated_ns = float(m.group(1)) * 1e9
                continue
            m = PROGRESS.search(line)
            if m:
                self.cycle = int(m.group(2))


def report_progress(watch, tstop_ns, total_cycles, stop, every=60.0):
    """Print the time so far, the simulated time and the controller's cycle every `every` s."""
    start = time.monotonic()
    while not stop.wait(every):
        minutes = (time.monotonic() - start) / 60
        watch.update()
        if watch.simulated_ns is None:
            where = "loading the netlist, operating point"
        else:
            where = f"simulated {watch.simulated_ns:.0f} of {tstop_ns:.0f} ns"
            if watch.cycle is not None:
                where += f", controller cycle {watch.cycle} of {total_cycles}"
        print(f"make screen-macro: {minutes:.0f} min, {where}", flush=True)


def read_pins(path):
    """Columns of the pin file as lists: time in ns, then each of PIN_COLUMNS.

    A line that is not a full row of numbers is an error, not a gap.
    """
    times, columns = [], {name: [] for name in PIN_COLUMNS}
    for num, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise WaveformError(f"{path.name}: line {num} not understood") from None
        if len(values) != 2 * len(PIN_COLUMNS):
            raise WaveformError(f"{path.name}: line {num} has {len(values)} numbers, "
                                f"not {2 * len(PIN_COLUMNS)}")
        times.append(values[0] * 1e9)
        for i, name in enumerate(PIN_COLUMNS):
            columns[name].append(values[2 * i + 1])
    if len(times) < 2:
        raise WaveformError(f"{path.name}: fewer than two time points")
    return times, columns


def last_crossing(times, values, level, before, rising):
    """Time of the last crossing of `level` before `before` in the given direction, or None."""
    i = bisect.bisect_left(times, before) - 1
    while i > 0:
        a, b = values[i - 1], values[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return times[i - 1] + (level - a) * (times[i] - times[i - 1]) / (b - a)
        i -= 1
    return None


def q_figures(pins, reads):
    """Worst Q level at the controller's compares and the latest Q edge after CLK rose."""
    times, columns = read_pins(pins)
    lowest_one, highest_zero, latest_edge = None, None, None
    for t, expected in reads:
        clk_rise = last_crossing(times, columns["clk"], VDD / 2, t, True)
        for bit in range(8):
            column = columns[f"q{bit}"]
            level = at(times, column, t)
            if (expected >> bit) & 1:
                lowest_one = level if lowest_one is None else min(lowest_one, level)
            else:
                highest_zero = level if highest_zero is None else max(highest_zero, level)
            if clk_rise is None:
                continue
            for rising in (True, False):
                edge = last_crossing(times, column, VDD / 2, t, rising)
                if edge is not None and edge > clk_rise:
                    delay = edge - clk_rise
                    latest_edge = delay if latest_edge is None else max(latest_edge, delay)
    return lowest_one, highest_zero, latest_edge


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--words", default="32", help="walk the first WORDS words (1 to 32)")
    ap.add_argument("--backgrounds", default="4",
                    help="use the first BACKGROUNDS of 0x00, 0x55, 0x33, 0x0F (1 to 4)")
    ap.add_argument("--screen-only", default="0", help="1: run screen mode only")
    ap.add_argument("--cycles", default="0",
                    help="stop the transient after this many controller cycles (0: run to the end)")
    a = ap.parse_args(argv)
    try:
        words, backgrounds, screen_only, cycles = check_args(a)
    except ValueError as e:
        print(f"make screen-macro: {e}", file=sys.stderr)
        return 2

    # Check the tools and the kit
    pdk_root = os.environ.get("PDK_ROOT", "")
    missing = [tool for tool in ("iverilog", "ngspice") if not shutil.which(tool)]
    if missing:
        print(f"make screen-macro: {', '.join(missing)} not found", file=sys.stderr)
        return 2
    if not (Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice").is_file():
        print(f"make screen-macro: no sky130A models under PDK_ROOT={pdk_root!r}", file=sys.stderr)
        return 2

    total = expected_cycles(words, backgrounds, screen_only)
    run_cycles = cycles if cycles else total + 5
    tstop_ns = START_NS + run_cycles * PERIOD_NS
    name = f"w{words}_b{backgrounds}_{'screen' if screen_only else 'both'}"
    if cycles:
        name += f"_c{cycles}"
    work = ROOT / "build" / "screen_macro" / name
    work.mkdir(parents=True, exist_ok=True)
    print(f"make screen-macro: scope {scope_text(words, backgrounds, screen_only)}", flush=True)
    print(f"make screen-macro: {total} controller cycles if it passes ({total * PERIOD_NS / 1000:.2f} us); "
          f"transient to {tstop_ns:.0f} ns"
          + (f", stopped after {cycles} cycles as asked" if cycles else ""), flush=True)
    print(f"make screen-macro: run folder {work.relative_to(ROOT)}", flush=True)

    # Compile the controller with its scope
    compile_cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "tb"),
                   "-o", str(work / "screen_macro.vvp"),
                   "-P", f"screen_macro_top.WORDS={words}",
                   "-P", f"screen_macro_top.BACKGROUNDS={backgrounds}",
                   "-P", f"screen_macro_top.SCREEN_ONLY={screen_only}"] + [str(s) for s in SOURCES]
    compiled = subprocess.run(compile_cmd, capture_output=True, text=True)
    (work / "compile.log").write_text(" ".join(compile_cmd) + "\n" + compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
        print(compiled.stdout + compiled.stderr, end="", file=sys.stderr)
        print(f"make screen-macro: iverilog exited with {compiled.returncode} or warned; "
              f"see {work.relative_to(ROOT)}/compile.log", file=sys.stderr)
        return 1

    # Write the run deck and the kit's ngspice settings
    deck = DECK.read_text()
    for key, value in (("$PDK_ROOT", pdk_root), ("$ROOT", str(ROOT)), ("$TSTOP", f"{tstop_ns:.0f}n")):
        deck = deck.replace(key, value)
    (work / "run.sp").write_text(deck)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    for stale in ("ngspice.log", "screen_macro_pins.txt"):
        (work / stale).unlink(missing_ok=True)

    # Run ngspice, watching its log
    log = work / "ngspice.log"
    print(f"make screen-macro: ngspice -b run.sp in {work.relative_to(ROOT)}, log ngspice.log", flush=True)
    started = time.monotonic()
    stop = threading.Event()
    watch = LogWatch(log)
    watcher = threading.Thread(target=report_progress, args=(watch, tstop_ns, total, stop),
                               daemon=True)
    watcher.start()
    try:
        with log.open("w") as out:
            returncode = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=out,
                                        stderr=subprocess.STDOUT).returncode
    finally:
        stop.set()
    minutes = (time.monotonic() - started) / 60
    cpu_minutes = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
                   + resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime) / 60

    # Read the controller's report and ngspice's read-out of its flags
    lines = log.read_text(errors="replace").splitlines()
    accesses = [m for m in (ACCESS.search(line) for line in lines) if m]
    done_lines = [m for m in (DONE.search(line) for line in lines) if m]
    flag_lines = [m for m in (FLAGS.search(line) for line in lines) if m]
    reads = [(float(m.group(1)), int(m.group(7), 16)) for m in accesses
             if m.group(4) == "read" and re.fullmatch(r"[0-9a-fA-F]{2}", m.group(7))]
    first_fail = next((m for m in accesses if m.group(9) == "FAIL"), None)

    problems = []
    if returncode != 0:
        problems.append(f"ngspice exited with {returncode}")
    if len(flag_lines) != 1:
        problems.append("ngspice gave no read-out of the controller's flags (the transient did not end)")
    if len(done_lines) > 1:
        problems.append("the controller reported done more than once")
    done = len(done_lines) == 1
    passed = done and done_lines[0].group(3) == "1"
    if done and flag_lines:
        f = flag_lines[0]
        bits = [float(x) > 0.5 for x in f.groups()[1:]]
        address = sum(bit << (4 - i) for i, bit in enumerate(bits[2:7]))
        agree = (bits[0] and bits[1] == passed
                 and (passed or (address == int(done_lines[0].group(4))
                                 and bits[7] == (done_lines[0].group(5) == "1"))))
        if not agree:
            problems.append("the controller's report and its flags at the macro's side disagree")
    if done and not passed and first_fail is None:
        problems.append("the controller failed with no failing read in its report")

    # Summary
    print(f"make screen-macro: scope {scope_text(words, backgrounds, screen_only)}")
    if done:
        d = done_lines[0]
        print(f"done = yes, after {d.group(2)} controller cycles at {float(d.group(1)):.1f} ns "
              f"(a passing run takes {total})")
        print(f"result = {'pass' if passed else 'FAIL'}")
        if passed:
            print("first_fail = none")
        else:
            mode = "screen" if d.group(5) == "1" else "normal"
            print(f"first_fail = address {d.group(4)}, {mode} mode")
        print(f"reads = {d.group(6)}, writes = {d.group(7)}")
    else:
        last = accesses[-1].group(2) if accesses else "none"
        reason = (f"stopped after {cycles} cycles as asked" if cycles
                  else "the transient ended before the controller")
        print(f"done = no ({reason}; last access at cycle {last})")
        print("result = not done")
        if first_fail is not None:
            mode = first_fail.group(3)
            print(f"first_fail = address {first_fail.group(5)}, {mode} mode (a read that differed)")
        print(f"reads = {len(reads)}, writes = {sum(1 for m in accesses if m.group(4) == 'write')}")
    pins = work / "screen_macro_pins.txt"
    figures = None
    if reads:
        try:
            figures = q_figures(pins, reads)
        except (OSError, WaveformError) as exc:
            problems.append(f"no Q levels from the pin file: {exc}")
    if figures:
        lowest_one, highest_zero, latest_edge = figures
        print("q_at_compare = lowest 1 "
              + (f"{lowest_one:.3f} V" if lowest_one is not None else "none") + ", highest 0 "
              + (f"{highest_zero:.3f} V" if highest_zero is not None else "none"))
        print("latest_q_edge_after_clk = "
              + (f"{latest_edge:.2f} ns" if latest_edge is not None else "no Q edge"))
    # ngspice can reject a step after the controller ran to its end: the Icarus shim then
    # notes a time reversal, and the controller's next event lags by less than that step
    reversals = sum(line.count("time reversal") for line in lines)
    print(f"cosim_time_reversals = {reversals}")
    print(f"run_time = {minutes:.1f} min wall, {cpu_minutes:.1f} min CPU")
    print(f"log = {log.relative_to(ROOT)}")
    for problem in problems:
        print(f"make screen-macro: {problem}", file=sys.stderr)
    return 0 if done and passed and not problems else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
