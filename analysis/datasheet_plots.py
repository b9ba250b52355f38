#!/usr/bin/env python3
"""Datasheet plots from a sign-off run's spec/values.csv."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sram.limits.toml"


class PlotError(Exception):
    """A row or corner that the plots need is missing from the values."""


def corners(limits=LIMITS):
    """{corner: (process, vdd, temp)} from the locked limits file."""
    with open(limits, "rb") as handle:
        data = tomllib.load(handle)
    return {c["name"]: (c["process"], c["vdd"], c["temp"]) for c in data["corner"]}


def read_values(path):
    """Rows of values.csv as dicts; fails on a file without the expected columns."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise PlotError(f"{path} has no row, where, value and unit columns")
    return rows


def by_corner(rows, name, known):
    """{corner: value} of one row measured at single corners."""
    out = {}
    for r in rows:
        if r["row"] == name and r["where"] in known:
            out[r["where"]] = float(r["value"])
    missing = [c for c in known if c not in out]
    if missing:
        raise PlotError(f"row {name} has no value at {', '.join(missing)}")
    return out


def sample_bands(rows, name):
    """{corner: (low, high)} of a mismatch row printed as mean -/+ 3 sigma."""
    found = {}
    for r in rows:
        m = re.match(r"(\w+), 3sigma of (\d+) samples", r["where"])
        if r["row"] == name and m:
            found.setdefault(m.group(1), []).append(float(r["value"]))
    if not found:
        raise PlotError(f"row {name} has no mismatch values")
    bands = {}
    for corner, values in found.items():
        if len(values) != 2:
            raise PlotError(f"row {name} at {corner}: {len(values)} values, expected 2")
        bands[corner] = (min(values), max(values))
    return bands


# rows of the per-corner table: (row, label, unit, digits)
TABLE_ROWS = [
    ("read_access", "Read access, CLK to Q into 10 fF", "ns", 2),
    ("strobe_margin", "Strobe after the slowest sense output", "ns", 2),
    ("array_write_pulse", "Shortest write word-line pulse", "ns", 1),
    ("end_of_write_gap", "Word line off to footer back on", "ns", 2),
    ("disturb", "Unselected-cell excursion, 37 ns write", "% of VDD", 1),
    ("hold_leakage", "Array hold leakage, worst pattern", "uA", 4),
    ("standby_current", "Idle macro awake, clock running", "uA", 2),
    ("sleep_current", "Macro in sleep", "uA", 3),
    ("wake_time", "Wake-up, SLEEP low to VDDP at 95%", "ns", 1),
    ("wake_droop", "VDD droop at wake-up, 4.7 ohm feed", "mV", 1),
    ("active_power", "Active power, read and write at 10 MHz", "uW", 1),
    ("screen_margin_drop", "Write margin lost in screen mode", "mV", 1),
]


def corner_table(rows, known):
    """Markdown table of TABLE_ROWS by corner; a row without a value at a corner shows '-'."""
    order = ["tt", "ss_cold", "sf_cold", "fs_cold", "ff_hot"]
    order = [c for c in order if c in known] + [c for c in known if c not in order]
    head = [f"{c} ({known[c][1]:.1f} V, {known[c][2]} C)" for c in order]
    lines = ["| figure | unit | " + " | ".join(head) + " |",
             "|---|---|" + "---|" * len(order)]
    for name, label, unit, digits in TABLE_ROWS:
        values = {r["where"]: float(r["value"]) for r in rows if r["row"] == name}
        if not values:
            raise PlotError(f"row {name} has no values")
        cells = [f"{values[c]:.{digits}f}" if c in values else "-" for c in order]
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    bands = sample_bands(rows, "write_margin")
    cells = [f"{bands[c][0]:.1f}" if c in bands else "-" for c in order]
    lines.append("| Write margin, mean - 3 sigma of 50 samples | mV | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def save(fig, ax, out_dir, name, legend_size=8, **legend):
    """Lay out, write and close one plot."""
    import matplotlib.pyplot as plt
    ax.legend(fontsize=legend_size, **legend)
    fig.tight_layout()
    fig.savefig(out_dir / name)
    plt.close(fig)
    print(f"datasheet_plots: wrote {out_dir / name}", flush=True)


def plot_all(values_path, out_dir, run_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    known = corners()
    rows = read_values(values_path)
    out_dir.mkdir(parents=True, exist_ok=True)

    # read access by corner
    access = by_corner(rows, "read_access", known)
    order = sorted(access, key=lambda c: access[c])
    labels = [f"{c}\n{known[c][1]:.1f} V, {known[c][2]} C" for c in order]
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    ax.bar(labels, [access[c] for c in order], color="#4a7ab0")
    ax.axhline(12, color="#b03a2e", linestyle="--", label="limit 12 ns")
    ax.set_ylabel("read access (ns)")
    ax.set_title(f"Read access, CLK to Q into 10 fF ({run_name})", fontsize=9)
    ax.tick_params(axis="x", labelsize=7)
    save(fig, ax, out_dir, "read_access.png", legend_size=8)

    # hold leakage against temperature
    leak = by_corner(rows, "hold_leakage", known)
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    for c, value in leak.items():
        temp = known[c][2]
        ax.semilogy([temp], [value], "o", color="#4a7ab0")
        ax.annotate(f"{c} {known[c][1]:.1f} V", (temp, value), textcoords="offset points",
                    xytext=(6, -3), fontsize=7)
    ax.axhline(1.5, color="#b03a2e", linestyle="--", label="limit 1.5 uA (fast, 1.1 V, 70 C)")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("array hold leakage (uA)")
    ax.set_xlim(-10, 85)
    ax.set_title(f"Hold leakage of the extracted array ({run_name})", fontsize=9)
    save(fig, ax, out_dir, "hold_leakage.png", legend_size=8, loc="lower right")

    # write margin over mismatch
    bands = sample_bands(rows, "write_margin")
    names = sorted(bands)
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    for k, c in enumerate(names):
        low, high = bands[c]
        ax.plot([k, k], [low, high], color="#4a7ab0", linewidth=6)
        ax.annotate(f"{low:.0f}", (k, low), textcoords="offset points", xytext=(8, -3),
                    fontsize=7)
    ax.axhline(100, color="#b03a2e", linestyle="--", label="limit 100 mV (mean - 3 sigma)")
    ax.set_xticks(range(len(names)), [f"{c}\n{known[c][1]:.1f} V" for c in names], fontsize=7)
    ax.set_xlim(-0.6, len(names) - 0.4)
    ax.set_ylabel("write margin (mV)")
    ax.set_title(f"Write margin, mean -/+ 3 sigma of 50 samples ({run_name})", fontsize=9)
    save(fig, ax, out_dir, "write_margin.png", legend_size=8)

    # sleep and awake idle current by corner
    sleep = by_corner(rows, "sleep_current", known)
    awake = by_corner(rows, "standby_current", known)
    order = sorted(sleep, key=lambda c: sleep[c])
    labels = [f"{c}\n{known[c][1]:.1f} V, {known[c][2]} C" for c in order]
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    xs = range(len(order))
    ax.bar([x - 0.2 for x in xs], [awake.get(c, float("nan")) for c in order], width=0.4,
           color="#b0b0b0", label="awake, idle, clock running")
    ax.bar([x + 0.2 for x in xs], [sleep[c] for c in order], width=0.4, color="#4a7ab0",
           label="sleep")
    ax.set_yscale("log")
    ax.axhline(1.5, color="#b03a2e", linestyle="--", label="sleep limit 1.5 uA")
    ax.set_xticks(list(xs), labels, fontsize=7)
    ax.set_ylabel("VDD + VDDB + VDDS (uA)")
    ax.set_title(f"Macro current, awake idle and in sleep ({run_name})", fontsize=9)
    save(fig, ax, out_dir, "sleep_current.png", legend_size=7)

    # per-corner table for the datasheet
    print(corner_table(rows, known))


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("values", type=Path, help="spec/values.csv of a sign-off run")
    ap.add_argument("--out", type=Path, default=ROOT / "doc")
    ap.add_argument("--run", required=True, help="the run's name for the titles")
    args = ap.parse_args(argv[1:])
    try:
        plot_all(args.values, args.out, args.run)
    except (OSError, PlotError, KeyError, ValueError) as exc:
        print(f"datasheet_plots: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
