#!/usr/bin/env python3
"""Screen-mode margin drop and checkerboard of MagazineSRAM."""

import bisect
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import checkerboard  # noqa: E402
from decks import DeckError, run_deck  # noqa: E402
import margins  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# The sign-off netlist holds the drawn array as extracted, flat, so the bitcell (the replica
# column's cells and the wm bench's cell) comes from its schematic like the other blocks.
BLOCKS = ["sram_bitcell", "sram_ctrl", "sram_rowdec", "sram_colctrl", "sram_wbldrv", "sram_rdcol",
          "sram_readpath", "sram_timing", "sram_por", "sram_sleep"]

# Pulse sequence: two idle edges, four writes in normal mode, two idle edges that take
# SCREEN, four writes in screen mode. Each write pair writes 0x00 and then 0xFF to a word.
T_CYCLE = 40e-9
T_IDLE = 10e-9
T_HIGH = 2e-9
T_EDGE = 0.1e-9
WRITES = [(0, 0x00), (0, 0xFF), (31, 0x00), (31, 0xFF)]
WORD_ROWS = {0: 0, 31: 15}


class BenchError(Exception):
    """A simulation or a measurement that gives no figure."""


# --------------------------------------------------------------------------- measurements


def pulses(ts, wl, rail, share=0.5):
    """Pulses of a word line above `share` of its rail, each as (start, end, level).

    ts, wl, rail: samples of time, the word line and its rail (VWL). The threshold of each
    pulse is `share` of the rail where the line rises through it; its level is the line's
    value halfway through the pulse (the top of the edge can overshoot the rail). A pulse
    still high at the end is an error, since its width is unknown.
    """
    if not (len(ts) == len(wl) == len(rail)) or len(ts) < 2:
        raise BenchError("word-line samples missing or of unequal length")
    out = []
    start = None
    for k in range(1, len(ts)):
        if start is None:
            # Compare the line with the threshold at each sample: a rail that droops as the
            # line rises moves the threshold, and a sample between the two thresholds hid a
            # rise from a test against the new one alone (doc/failures.md 64)
            below = wl[k - 1] - share * rail[k - 1]
            above = wl[k] - share * rail[k]
            if below < 0 <= above:
                frac = -below / (above - below)
                start = ts[k - 1] + (ts[k] - ts[k - 1]) * frac
                th = share * (rail[k - 1] + (rail[k] - rail[k - 1]) * frac)
        elif wl[k - 1] >= th > wl[k]:
            end = _cross(ts, wl, k, th)
            out.append((start, end, _at(ts, wl, 0.5 * (start + end))))
            start = None
    if start is not None:
        raise BenchError(f"a word-line pulse from {start * 1e9:.2f} ns never ended")
    return out


def _cross(ts, vs, k, th):
    a, b = vs[k - 1], vs[k]
    return ts[k - 1] + (ts[k] - ts[k - 1]) * (th - a) / (b - a)


def _at(ts, vs, t):
    k = bisect.bisect_left(ts, t)
    if k == 0:
        return vs[0]
    if k >= len(ts):
        return vs[-1]
    return vs[k - 1] + (vs[k] - vs[k - 1]) * (t - ts[k - 1]) / (ts[k] - ts[k - 1])


def mode_pulse(found, window):
    """Pulses inside a time window: (mean width in s, mean level, width spread, level
    spread). Fails when the window holds another number of pulses than writes."""
    inside = [p for p in found if window[0] <= p[0] < window[1]]
    if len(inside) != len(WRITES):
        raise BenchError(f"{len(inside)} word-line pulses between {window[0] * 1e9:.0f} and "
                         f"{window[1] * 1e9:.0f} ns, not {len(WRITES)}")
    widths = [end - start for start, end, _ in inside]
    levels = [lv for _, _, lv in inside]
    return (sum(widths) / len(widths), sum(levels) / len(levels),
            max(widths) - min(widths), max(levels) - min(levels))


# --------------------------------------------------------------------------- decks


def _pwl(points):
    text = [f"{t * 1e9:.3f}n {v}" for t, v in points]
    return "\n+ ".join(" ".join(text[i:i + 10]) for i in range(0, len(text), 10))


def schedule():
    """Cycles of the pulse run: (time, op, word, data, screen) and the start of each mode."""
    cycles = []
    t = 20e-9
    marks = {}
    for screen in (0, 1):
        for _ in range(2):
            cycles.append((t, "idle", 21, 0x5A, screen))
            t += T_IDLE
        marks[screen] = t
        for word, data in WRITES:
            cycles.append((t, "write", word, data, screen))
            t += T_CYCLE
    marks[2] = t
    return cycles, marks, t + 10e-9


def pulse_deck(header, netlist):
    """The whole macro through its pins: writes in normal mode, then in screen mode."""
    cycles, _, t_end = schedule()
    pins = {f"a{i}": [] for i in range(5)}
    pins.update({f"d{i}": [] for i in range(8)})
    pins.update({"en": [], "we": [], "scr": []})
    clk = [(0.0, "0")]

    def values(cycle):
        _, op, word, data, screen = cycle
        v = {f"a{i}": (word >> i) & 1 for i in range(5)}
        v.update({f"d{i}": (data >> i) & 1 for i in range(8)})
        v["en"] = 1 if op == "write" else 0
        v["we"] = 1
        v["scr"] = screen
        return v

    prev = values(cycles[0])
    for p in pins:
        pins[p].append((0.0, "{vdd}" if prev[p] else "0"))
    edges = [5e-9, 15e-9] + [c[0] for c in cycles]
    for te in edges:
        clk += [(te, "0"), (te + T_EDGE, "{vdd}"), (te + T_HIGH, "{vdd}"),
                (te + T_HIGH + T_EDGE, "0")]
    for k, cycle in enumerate(cycles):
        nxt = values(cycles[k + 1]) if k + 1 < len(cycles) else prev
        tc = cycle[0] + T_HIGH + 1e-9
        for p in pins:
            if nxt[p] != prev[p]:
                old, new = ("{vdd}" if prev[p] else "0"), ("{vdd}" if nxt[p] else "0")
                pins[p] += [(tc, old), (tc + T_EDGE, new)]
        prev = nxt

    lines = ["MagazineSRAM screen: word-line pulses of the macro in normal and screen mode",
             f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / "cells" / (b + ".sp")}"' for b in BLOCKS]
    lines += [f'.include "{ROOT / "macro" / "sram_macro.sp"}"',
              f'.include "{ROOT / "benches" / "pins.sp"}"',
              "VDD vdd 0 {vdd}",
              "VDDBI vddbi 0 {vdd+vboost}",
              "VDDSI vddsi 0 {vdd+vscreen}",
              "XFB vddbi vddb supply_feed",
              "XFS vddsi vdds supply_feed",
              f"VCLKI clki 0 pwl({_pwl(clk)})",
              "XPCLK clki clk vdd 0 pin_drv"]
    for p, pts in pins.items():
        lines.append(f"V{p.upper()}I {p}i 0 pwl({_pwl(pts)})")
        lines.append(f"XP{p.upper()} {p}i {p} vdd 0 pin_drv")
    lines += ["* SLEEP held low: the macro stays awake", "XPSL 0 slp vdd 0 pin_drv"]
    lines.append("X1 vdd 0 vddb vdds clk en we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 scr "
                 "slp q0 q1 q2 q3 q4 q5 q6 q7 sram_macro")
    lines += [f"CQ{b} q{b} 0 10f" for b in range(8)]
    rows = sorted(set(WORD_ROWS.values()))
    saved = " ".join([f"v(x1.wwl{r})" for r in rows] + ["v(x1.xrow.vwl)", "v(x1.wdog)"])
    lines += [f".tran 0.1n {t_end * 1e9:.1f}n 0 0.2n",
              ".control",
              "set wr_singlescale",
              f"save {saved}",
              "run",
              f"wrdata pulses.txt {saved}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def wm_deck(header, netlist, tpw, level):
    """benches/wm.sp with its pulse set to tpw (s) and its word-line reference to level (V):
    WM1 is then the level less the lowest VWL at which the write of 1 succeeds."""
    text = (ROOT / "benches" / "wm.sp").read_text()
    lines = text.split("\n")
    swaps = {r"^\.param tpw\s*=.*$": f".param tpw = {tpw:.6g}",
             r"^VDDB\s+vddb\s+0\s+.*$": f"VDDB vddb 0 {level:.6g}"}
    for pattern, new in swaps.items():
        hits = [k for k, ln in enumerate(lines) if re.match(pattern, ln)]
        if len(hits) != 1:
            raise BenchError(f"benches/wm.sp: {len(hits)} lines match {pattern!r}, not one")
        lines[hits[0]] = new
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    bitcell = ROOT / "cells" / "sram_bitcell.sp"
    return (lines[0] + f'\n.include "{header}"\n.include "{netlist}"\n'
            + f'.include "{bitcell}"\n' + body)


def checkerboard_deck(header, netlist):
    """benches/screen.sp (written by analysis/checkerboard.py) on the header and netlist."""
    text = (ROOT / "benches" / "screen.sp").read_text()
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    extra = [f'.include "{ROOT / "cells" / (b + ".sp")}"' for b in BLOCKS]
    return title + f'\n.include "{header}"\n.include "{netlist}"\n' + "\n".join(extra) + "\n" + body


# --------------------------------------------------------------------------- runs


def simulate(folder, name, deck):
    """Run one deck in its own folder; a failed or erroring run is an error."""
    try:
        run_deck(folder, name, deck, "screen_bench")
    except DeckError as exc:
        raise BenchError(str(exc)) from None


def read_table(path, columns):
    if not path.exists():
        raise BenchError(f"{path} missing: the run did not finish")
    cols = margins.read_columns(path.read_text().split("\n"))
    if len(cols) != columns:
        raise BenchError(f"{path.name} has {len(cols)} columns, not {columns}")
    return cols


def measure_pulses(run):
    """Each mode's WWL pulse and word-line high level from the pulse run."""
    cols = read_table(run / "pulses.txt", 5)
    ts, wl_a, wl_b, vwl = cols[0], cols[1], cols[2], cols[3]
    found = sorted(pulses(ts, wl_a, vwl) + pulses(ts, wl_b, vwl))
    _, marks, _ = schedule()
    return {"normal": mode_pulse(found, (marks[0], marks[1])),
            "screen": mode_pulse(found, (marks[1], marks[2]))}


def wm1(run):
    rec = margins.read_records((run / "wm_records.txt").read_text().split("\n"))
    mv, exact = margins.wm1_mv(rec)
    if not exact:
        raise BenchError(f"{run.name}: the write of 1 never succeeded, WM1 is only a bound")
    return mv


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as exc:
        print(f"screen_bench: {exc.args[0]} is not set (run through signoff)", file=sys.stderr)
        return 2
    try:
        # Pulse and word-line level of each mode, from the macro itself
        simulate(run / "pulses", "pulses", pulse_deck(header, netlist))
        mode = measure_pulses(run / "pulses")
        for name, (width, level, dw, dl) in mode.items():
            print(f"screen_bench: {name} mode pulse {width * 1e9:.3f} ns (spread "
                  f"{dw * 1e12:.0f} ps), word line {level:.4f} V (spread {dl * 1e3:.1f} mV)",
                  flush=True)

        # WM1 at each mode's mean pulse and level
        normal = mode["normal"][:2]
        screen = mode["screen"][:2]
        figures = {}
        for name, (tpw, level) in (("normal", normal), ("screen", screen)):
            folder = run / f"wm_{name}"
            simulate(folder, "wm", wm_deck(header, netlist, tpw, level))
            figures[name] = wm1(folder)
            print(f"screen_bench: WM1 in {name} mode {figures[name]:.1f} mV", flush=True)

        # Checkerboard and inverse in screen mode, judged by the checkerboard's own post step
        folder = run / "checkerboard"
        simulate(folder, "screen", checkerboard_deck(header, netlist))
    except (BenchError, margins.MarginError) as exc:
        print(f"screen_bench: {exc}", file=sys.stderr)
        return 1
    os.environ["SIGNOFF_DIR"] = str(folder)
    status = checkerboard.post("screen")
    os.environ["SIGNOFF_DIR"] = str(run)
    if status != 0:
        print("screen_bench: the checkerboard's post step failed", file=sys.stderr)
        return 1

    print(f"wm1_normal_mv = {figures['normal']:.1f}")
    print(f"wm1_screen_mv = {figures['screen']:.1f}")
    print(f"wm_drop_mv = {figures['normal'] - figures['screen']:.1f}")
    print(f"tpw_normal_ns = {normal[0] * 1e9:.3f}")
    print(f"tpw_screen_ns = {screen[0] * 1e9:.3f}")
    print(f"wwl_normal_v = {normal[1]:.4f}")
    print(f"wwl_screen_v = {screen[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
