#!/usr/bin/env python3
"""Stock OpenROAD flow on the March C- controller: sky130hd, slow and fast corners, 5% derate."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "march_cm"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    """A flow step or a report that gives no figure."""


def stock_flow(work, target, tag, extra=()):
    """Run the stock flow's make up to target in work, logging to work/<tag>.log and printing
    each stage as it starts."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")

    # Start from an empty work folder so that no stage is taken from an earlier run
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / part, ignore_errors=True)

    # Yosys's abc can hang with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               *extra, target]
    print(f"{tag}: " + " ".join(command), flush=True)
    started = time.monotonic()
    with open(work / f"{tag}.log", "w") as log:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = re.match(r"Running (\S+\.tcl), stage (\S+)", line)
            if stage:
                print(f"{tag}: {stage[2]} ({time.monotonic() - started:.0f} s)", flush=True)
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"make exited with {process.returncode}; see {work / (tag + '.log')}")
    print(f"{tag}: {target} finished in {time.monotonic() - started:.0f} s", flush=True)


def run_flow(work):
    """Run the stock flow from synthesis to the final stage."""
    stock_flow(work, "finish", "flow", ["NUM_CORES=2"])


def metrics(path):
    """A stage's metrics file as a dictionary."""
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return json.loads(path.read_text())


def number(table, key, where):
    """One numeric metric, or an error naming it."""
    value = table.get(key)
    if not isinstance(value, (int, float)):
        raise FlowError(f"{where}: no number for {key}")
    return value


def derate_pct(sdc):
    """Smallest early or late derate that the flow wrote into its final constraints, in %."""
    if not sdc.is_file():
        raise FlowError(f"{sdc} is missing")
    found = {}
    for line in sdc.read_text().splitlines():
        match = re.match(r"\s*set_timing_derate\s+(.*)", line)
        if not match:
            continue
        words = match[1].split()
        factor = float(words[-1])
        for side in ("early", "late"):
            if f"-{side}" in words:
                found.setdefault(side, []).append(factor)
    if set(found) != {"early", "late"}:
        raise FlowError(f"{sdc} has no early and late set_timing_derate")
    return round(100 * min(min(1 - f for f in found["early"]), min(f - 1 for f in found["late"])), 3)


def corner_slack(report):
    """{(corner, max or min): worst slack in ns} from the flow's final report of each corner."""
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    found = {}
    for block in re.split(r"(?m)^(?=corner )", report.read_text()):
        head = re.match(r"corner (\w+) (max|min)\n", block)
        if not head:
            continue
        slacks = [float(value) for value in re.findall(rf"(?m)^\S+\s+({NUMBER})\s*$", block)]
        if not slacks:
            raise FlowError(f"{report}: no slack for {head[1]} {head[2]}")
        found[head[1], head[2]] = min(slacks)
    missing = [f"{corner} {delay}" for corner in CORNERS for delay in ("max", "min") if (corner, delay) not in found]
    if missing:
        raise FlowError(f"{report}: no section for {', '.join(missing)}")
    return found


def figures(work):
    """Violations, slacks and derate from the flow's own reports."""
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    route = metrics(logs / "5_2_route.json")
    final = metrics(logs / "6_report.json")

    parts = {
        "drc_errors": number(route, "detailedroute__route__drc_errors", "5_2_route.json"),
        "antenna_nets": number(route, "detailedroute__antenna__violating__nets", "5_2_route.json"),
        "max_slew_violations": number(final, "finish__timing__drv__max_slew", "6_report.json"),
        "max_cap_violations": number(final, "finish__timing__drv__max_cap", "6_report.json"),
        "max_fanout_violations": number(final, "finish__timing__drv__max_fanout", "6_report.json"),
    }

    # Worst slack at each corner
    slack = corner_slack(work / "reports" / PLATFORM / DESIGN / "base" / "6_corner_slack.rpt")
    setup = [slack[corner, "max"] for corner in CORNERS]
    hold = [slack[corner, "min"] for corner in CORNERS]

    # The worst of both corners must be the flow's own worst slack
    for name, own, key in (("setup", setup, "finish__timing__setup__ws"), ("hold", hold, "finish__timing__hold__ws")):
        metric = number(final, key, "6_report.json")
        if abs(min(own) - metric) > 0.002:
            raise FlowError(f"worst {name} slack {min(own):.3f} ns of 6_corner_slack.rpt is not the flow's {metric:.3f} ns")

    found = dict(parts)
    found["violations"] = sum(parts.values())
    for corner, value in zip(CORNERS, setup):
        found[f"setup_slack_{corner}_ns"] = value
    for corner, value in zip(CORNERS, hold):
        found[f"hold_slack_{corner}_ns"] = value
    found["setup_slack_ns"] = min(setup)
    found["hold_slack_ns"] = min(hold)
    found["derate_pct"] = derate_pct(results / "6_final.sdc")
    return found


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(work)
        found = figures(work)
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
