#!/usr/bin/env python3
"""Model bench of MagazineSRAM: block figures, the model's read access, the macro's."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from decks import DeckError, run_deck  # noqa: E402
import margins  # noqa: E402
from waveforms import WaveformError, at, cross, mean, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "sram_model.sv"
MODEL_TB = ROOT / "model" / "tb_model_read.sv"

# Vectors each deck writes, in its wrdata order
SENSE = ["v(rbl)", "v(so)", "v(vdd)", "i(vac)", "v(xcell.q)"]
COLUMN = ["v(vdd)", "v(vddbi)", "v(rwl)", "v(rbl)", "v(so)", "i(vam)", "v(rwlr)", "v(xtim.rblr)",
          "v(xtim.sor)", "v(rdone)", "v(ntinj)", "v(niinj)"]
CELL_WRITE = ["v(vdd)", "v(vddbi)", "v(wwl1)", "v(xw1.qb)", "v(wwl0)", "v(xw0.qb)"]
CELL_HOLD = ["i(vh0d)", "i(vh0g)", "i(vh0w)", "i(vh0r)", "i(vh1d)", "i(vh1g)", "i(vh1w)",
             "i(vh1r)"]
PATH = ["v(vdd)", "v(vddbi)", "v(clk)", "v(xctrl.act0)", "v(rden)", "v(rwl15)", "v(rdone)",
        "v(strobe)", "v(q0)", "v(q1)", "v(q2)", "v(q3)", "v(xrd.so0)", "v(xrd.m0)", "v(wwl15)",
        "v(xa0.q)", "v(xa2.q)", "i(vdd)", "i(vddb)", "i(vdds)", "v(nt1)", "v(nt2)", "v(wdone)",
        "v(pchb)", "v(xtim.rblr)", "v(rbl0)", "v(g1_0)"]
IDLE = ["i(vdd)", "i(vddb)", "i(vdds)", "v(xctrl.act0)"]
READ = ["v(vdd)", "v(clk)"] + [f"v(q{b})" for b in range(8)] + ["v(ne5)", "v(ne6)", "v(nend)"]

NS = 1e-9
# hold currents: the mean over the last 50 ns of the cell deck's 200 ns
HOLD_WINDOW_S = 50 * NS
# Idle periphery: the path deck's idle run has clock edges at 10, 110 and 210 ns; the current
# settles after the second, and one whole period with its edge is averaged
IDLE_WINDOW = (200 * NS, 300 * NS)
# the write of 1 is swept at the macro's pulse and at this share of it
SHORT_PULSE = 0.5


class BenchError(Exception):
    """A simulation or a measurement that gives no figure."""


# --------------------------------------------------------------------------- measurements


def sense_figures(table):
    """Sense trip (RBL where SO passes half of VDD) and the read stack's current at the
    middle of the bitline's swing, from the DC curves."""
    rbl, vdd = table["v(rbl)"], table["v(vdd)"][0]
    if max(table["v(xcell.q)"]) > 0.1 * vdd:
        raise BenchError("the stack deck's cell did not hold 0")
    trip = cross(rbl, table["v(so)"], 0.5 * vdd, rising=False)
    current = at(rbl, table["i(vac)"], 0.5 * (vdd + trip))
    if current <= 0:
        raise BenchError(f"read stack current {current:.3g} A is not positive")
    return {"V_SENSE_V": trip, "I_READ_UA": current * 1e6}


def bitline_capacitance(ts, vbl, t_inject, current, v_low):
    """Capacitance of a bitline discharged by a known current from t_inject: charge over
    swing between 20 mV under its starting level and v_low."""
    v_high = at(ts, vbl, t_inject) - 0.02
    if v_high <= v_low:
        raise BenchError(f"bitline at {v_high + 0.02:.3f} V when the current starts, not above "
                         f"{v_low:.3f} V")
    t_high = cross(ts, vbl, v_high, rising=False, after=t_inject)
    t_low = cross(ts, vbl, v_low, rising=False, after=t_high)
    return current * (t_low - t_high) / (v_high - v_low)


def column_figures(table, trip, current):
    """Bitline capacitance, starting level and sense delay of the real and replica
    columns, and each column's fall against its C x dV / I (for the report)."""
    ts = table["time"]
    vdd, vddb = table["v(vdd)"][0], table["v(vddbi)"][0]
    t_inject, i_inject = table["v(ntinj)"][0], table["v(niinj)"][0]
    out = {}
    for key, wl, bl, so in (("RBL", "v(rwl)", "v(rbl)", "v(so)"),
                            ("REP", "v(rwlr)", "v(xtim.rblr)", "v(xtim.sor)")):
        t_wl = cross(ts, table[wl], 0.9 * vddb, rising=True, before=t_inject)
        start = at(ts, table[bl], t_wl)
        t_trip = cross(ts, table[bl], trip, rising=False, after=t_wl - 2 * NS, before=t_inject)
        t_so = cross(ts, table[so], 0.5 * vdd, rising=True, after=t_trip, before=t_inject)
        cap = bitline_capacitance(ts, table[bl], t_inject, i_inject, trip)
        out[f"C_{key}_FF"] = cap * 1e15
        out[f"V_{key}_START_V"] = start
        out[f"T_SENSE{'_REP' if key == 'REP' else ''}_NS"] = (t_so - t_trip) / NS
        out[f"fall_{key}"] = ((t_trip - t_wl) / NS, cap * 1e15 * (start - trip) / current)
        if key == "REP":
            t_done = cross(ts, table["v(rdone)"], 0.5 * vdd, rising=True, after=t_so,
                           before=t_inject)
            out["T_RDONE_NS"] = (t_done - t_so) / NS
    return out


def cell_figures(write, hold):
    """Write-1 and write-0 times (WWL at half VDDB to QB past 10% or 90% of VDD) and each
    stored value's hold current, in pA."""
    ts = write["time"]
    vdd, vddb = write["v(vdd)"][0], write["v(vddbi)"][0]
    t_up1 = cross(ts, write["v(wwl1)"], 0.5 * vddb, rising=True)
    t_flip1 = cross(ts, write["v(xw1.qb)"], 0.1 * vdd, rising=False, after=t_up1)
    t_up0 = cross(ts, write["v(wwl0)"], 0.5 * vddb, rising=True)
    t_flip0 = cross(ts, write["v(xw0.qb)"], 0.9 * vdd, rising=True, after=t_up0)
    th = hold["time"]
    currents = {}
    for value in (0, 1):
        window = (th[-1] - HOLD_WINDOW_S, th[-1])
        total = sum(mean(th, hold[f"i(vh{value}{pin})"], *window) for pin in "dgwr")
        if total <= 0:
            raise BenchError(f"hold current of the cell storing {value} is {total:.3g} A")
        currents[value] = total * 1e12
    return {"T_WRITE1_NS": (t_flip1 - t_up1) / NS, "T_WRITE0_NS": (t_flip0 - t_up0) / NS,
            "I_CELL0_PA": currents[0], "I_CELL1_PA": currents[1]}


def at_rest(ts, vs, level, rising, after, before):
    """When a node is back at rest after `after`: its last crossing of `level` (upwards when
    rising) before `before`, or `after` if it never left. A node still away from rest at
    `before` is an error."""
    end = at(ts, vs, before)
    if (end < level) if rising else (end > level):
        raise BenchError(f"a node at {end:.3f} V is not back past {level:.3f} V by "
                         f"{before / NS:.2f} ns")
    try:
        return max(after, cross(ts, vs, level, rising=rising, after=after, before=before,
                                last=True))
    except WaveformError:
        return after


def path_figures(table):
    """Stage delays of the read at edge 1 and the write at edge 2 through the periphery,
    the output stage at two loads, and each access's return to rest: the last of its nodes
    back past 10% or 90% of its rail after the access state falls."""
    ts = table["time"]
    v = table
    vdd, vddb = v["v(vdd)"][0], v["v(vddbi)"][0]
    half = 0.5 * vdd
    t1, t2 = v["v(nt1)"][0], v["v(nt2)"][0]

    # read
    clk = cross(ts, v["v(clk)"], half, rising=True, after=t1 - NS, before=t2)
    act = cross(ts, v["v(xctrl.act0)"], half, rising=True, after=clk, before=t2)
    rden = cross(ts, v["v(rden)"], half, rising=True, after=act, before=t2)
    rwl = cross(ts, v["v(rwl15)"], 0.9 * vddb, rising=True, after=rden, before=t2)
    rdone = cross(ts, v["v(rdone)"], half, rising=True, after=rwl, before=t2)
    strobe = cross(ts, v["v(strobe)"], half, rising=True, after=rdone, before=t2)
    so = cross(ts, v["v(xrd.so0)"], half, rising=True, after=rden, before=t2)
    mux = cross(ts, v["v(xrd.m0)"], half, rising=False, after=so, before=t2)
    end = cross(ts, v["v(xctrl.act0)"], half, rising=False, after=strobe, before=t2)
    read_rest = max(at_rest(ts, v[name], share * rail, rising, end, t2)
                    for name, share, rail, rising in (
                        ("v(rdone)", 0.1, vdd, False), ("v(strobe)", 0.1, vdd, False),
                        ("v(pchb)", 0.1, vdd, False), ("v(rwl15)", 0.1, vddb, False),
                        ("v(xtim.rblr)", 0.9, vdd, True), ("v(rbl0)", 0.9, vdd, True)))
    q = {b: cross(ts, v[f"v(q{b})"], half, rising=bool(b % 2), after=strobe, before=t2,
                  last=True) - strobe for b in range(4)}
    for b in range(4):
        want = (0xAA >> b) & 1
        if (at(ts, v[f"v(q{b})"], t2 - 0.5 * NS) > half) != bool(want):
            raise BenchError(f"path deck: Q{b} did not read {want}")
    k_fall = (q[2] - q[0]) / 10e-15
    k_rise = (q[3] - q[1]) / 10e-15

    # write
    clk2 = cross(ts, v["v(clk)"], half, rising=True, after=t2 - NS)
    wwl_up = cross(ts, v["v(wwl15)"], 0.5 * vddb, rising=True, after=clk2)
    wwl_down = cross(ts, v["v(wwl15)"], 0.5 * vddb, rising=False, after=wwl_up)
    end2 = cross(ts, v["v(xctrl.act0)"], half, rising=False, after=wwl_down)
    if v["v(xa0.q)"][-1] < 0.9 * vdd or v["v(xa2.q)"][-1] > 0.1 * vdd:
        raise BenchError("path deck: the write of bits 0 and 1 did not take")
    write_rest = max(at_rest(ts, v[name], share * rail, rising, end2, ts[-1])
                     for name, share, rail, rising in (
                         ("v(wdone)", 0.1, vdd, False), ("v(wwl15)", 0.1, vddb, False),
                         ("v(g1_0)", 0.9, vdd, True)))
    return {"T_CLK_ACT_NS": (act - clk) / NS, "T_ACT_RDEN_NS": (rden - act) / NS,
            "T_RDEN_RWL_NS": (rwl - rden) / NS, "T_STROBE_NS": (strobe - rdone) / NS,
            "T_MUX_NS": (mux - so) / NS, "T_READ_END_NS": (end - strobe) / NS,
            "T_QFALL0_NS": (q[0] - 10e-15 * k_fall) / NS, "K_QFALL_NS_PER_FF": k_fall * 1e-15 / NS,
            "T_QRISE0_NS": (q[1] - 10e-15 * k_rise) / NS, "K_QRISE_NS_PER_FF": k_rise * 1e-15 / NS,
            "T_WRITE_LEAD_NS": (wwl_up - clk2) / NS, "T_WRITE_PULSE_NS": (wwl_down - wwl_up) / NS,
            "T_WRITE_TAIL_NS": (end2 - wwl_down) / NS,
            "T_READ_RECOVER_NS": (read_rest - end) / NS,
            "T_WRITE_RECOVER_NS": (write_rest - end2) / NS,
            "path_rwl_to_rdone": (rdone - rwl) / NS}


def idle_current(table, vdd):
    """The idle periphery's current from VDD, VDDB and VDDS, each by magnitude, averaged
    over IDLE_WINDOW, in uA. An access during the idle run is an error."""
    ts = table["time"]
    if ts[-1] < IDLE_WINDOW[1]:
        raise BenchError(f"idle run ends at {ts[-1] / NS:.1f} ns, before its window")
    if max(table["v(xctrl.act0)"]) > 0.5 * vdd:
        raise BenchError("idle run: the access state rose with EN at 0")
    rails = {name: -mean(ts, table[f"i({name})"], *IDLE_WINDOW) * 1e6
             for name in ("vdd", "vddb", "vdds")}
    return {"I_PERIPHERY_UA": sum(abs(x) for x in rails.values()),
            "idle_rails": rails}


def write_level_deck(header, netlist, tpw):
    """benches/wm.sp cut to its write-1 sweep, with its pulse set to tpw (s): the lowest
    word-line level at which the write of 1 succeeds, found by bisection."""
    lines = (ROOT / "benches" / "wm.sp").read_text().split("\n")
    hits = [k for k, ln in enumerate(lines) if re.match(r"^\.param tpw\s*=.*$", ln)]
    cuts = [k for k, ln in enumerate(lines) if ln.startswith("* ---------------- WM0")]
    if len(hits) != 1 or len(cuts) != 1:
        raise BenchError(f"benches/wm.sp: {len(hits)} tpw lines and {len(cuts)} WM0 headings, "
                         f"not one each")
    lines[hits[0]] = f".param tpw = {tpw:.6g}"
    lines = lines[:cuts[0]] + ['echo "wm_deck_done 1" >> wm_records.txt', ".endc", ".end"]
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return lines[0] + f'\n.include "{header}"\n.include "{netlist}"\n' + body


def write_level(records):
    """Lowest word-line level (V) at which the swept write of 1 succeeded."""
    rec = margins.read_records(records)
    if not rec["done"]:
        raise BenchError("write-1 sweep did not reach its end")
    mv, exact = margins.wm1_mv(rec)
    if not exact:
        raise BenchError("write-1 sweep: the write never succeeded in the range tried")
    return rec["vddb"] - mv * 1e-3


def write_curve(pulse_ns, level, short_level):
    """Knee of the write-1 pulse t(V) = k / (V - knee) through (level, pulse) and
    (short_level, SHORT_PULSE x pulse)."""
    if not short_level > level:
        raise BenchError(f"the {SHORT_PULSE:g} x pulse wrote 1 at {short_level:.4f} V, not above "
                         f"the pulse's {level:.4f} V")
    knee = (level - SHORT_PULSE * short_level) / (1 - SHORT_PULSE)
    return {"V_WL_WRITE1_V": level, "V_WL_KNEE_V": knee, "pulse_ns": pulse_ns}


def macro_access(table):
    """Read access of the macro deck: CLK at half VDD to the last crossing of each Q in
    reads 5 (every Q falls) and 6 (every Q rises); worst bit and value. A Q that does not
    cross, or holds the wrong value at the end of its cycle, is an error."""
    ts, v = table["time"], table
    vdd = v["v(vdd)"][0]
    half = 0.5 * vdd
    worst = -1.0
    reads = ((v["v(ne5)"][0], v["v(ne6)"][0], False), (v["v(ne6)"][0], v["v(nend)"][0], True))
    for edge, next_edge, rising in reads:
        clk = cross(ts, v["v(clk)"], half, rising=True, after=edge - NS, before=next_edge)
        for b in range(8):
            q = v[f"v(q{b})"]
            tq = cross(ts, q, half, rising=rising, after=clk, before=next_edge, last=True)
            if (at(ts, q, next_edge - 0.5 * NS) > half) != rising:
                raise BenchError(f"macro deck: Q{b} wrong at the end of the read at "
                                 f"{edge / NS:.1f} ns")
            worst = max(worst, tq - clk)
    return worst / NS


def model_output(text):
    """Figures the model's testbench printed, as {name: value}; a line that looks like a
    figure but is not a number is an error."""
    figures = {}
    for line in text.splitlines():
        m = re.match(r"^(model_\w+) = (\S+)$", line.strip())
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                raise BenchError(f"model output not understood: {line.strip()!r}") from None
    return figures


def error_pct(model, transistor):
    if not transistor > 0:
        raise BenchError(f"transistor access {transistor} ns is not positive")
    return 100.0 * abs(model - transistor) / transistor


# --------------------------------------------------------------------------- runs


def deck(name, header, netlist):
    text = (ROOT / "benches" / f"model_{name}.sp").read_text()
    title, _, body = text.partition("\n")
    return (f'{title}\n.include "{header}"\n.include "{netlist}"\n'
            + body.replace("$ROOT", str(ROOT)))


def simulate(run, name, text):
    """Run one deck in its own folder; a failed or erroring run is an error."""
    try:
        return run_deck(run / name, name, text, "model_bench")
    except DeckError as exc:
        raise BenchError(str(exc)) from None


def run_model(run, params, corner):
    """The model in Icarus with the block figures as its parameters; returns its figures."""
    folder = run / "model"
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"  defparam tb_model_read.dut.{name} = {value:.6g};"
             for name, value in params.items()]
    lines += [f"  defparam tb_model_read.VDD_V = {corner['vdd']:.6g};",
              f"  defparam tb_model_read.VBOOST_V = {corner['vboost']:.6g};",
              f"  defparam tb_model_read.VSCREEN_V = {corner['vscreen']:.6g};"]
    text = "// model parameters of this corner, from its block decks\nmodule model_params;\n"
    (folder / "params.sv").write_text(text + "\n".join(lines) + "\nendmodule\n")
    print("model_bench: running the model in Icarus", flush=True)
    start = time.monotonic()
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "tb_model_read", str(MODEL),
                               str(MODEL_TB), "params.sv"], cwd=folder, capture_output=True,
                              text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", "tb_model_read"], cwd=folder, capture_output=True,
                         text=True)
    (folder / "model.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited {ran.returncode}")
    print(f"model_bench: model took {time.monotonic() - start:.1f} s", flush=True)
    for line in ran.stdout.splitlines():
        if line.startswith("sram_model:") or line.startswith("tb_model_read:"):
            print(f"model_bench: {line}", flush=True)
    return model_output(ran.stdout)


def corner_from_env():
    try:
        return {"vdd": float(os.environ["SIGNOFF_VDD"]),
                "vboost": float(os.environ["SIGNOFF_VBOOST"]),
                "vscreen": float(os.environ["SIGNOFF_VSCREEN"])}
    except (KeyError, ValueError) as exc:
        raise BenchError(f"corner not given by signoff: {exc}") from None


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as exc:
        print(f"model_bench: {exc.args[0]} is not set (run through signoff)", file=sys.stderr)
        return 2
    try:
        corner = corner_from_env()
        start = time.monotonic()

        # Sense trip and read current
        folder = simulate(run, "sense", deck("sense", header, netlist))
        sense = sense_figures(read_table(folder / "sense.txt", SENSE, scale="v-sweep"))

        # Real and replica read columns
        folder = simulate(run, "column", deck("column", header, netlist))
        column = column_figures(read_table(folder / "column.txt", COLUMN), sense["V_SENSE_V"],
                                sense["I_READ_UA"])

        # One cell: write times and hold currents
        folder = simulate(run, "cell", deck("cell", header, netlist))
        cell = cell_figures(read_table(folder / "cell_write.txt", CELL_WRITE),
                            read_table(folder / "cell_hold.txt", CELL_HOLD))

        # Control path, word lines, strobe, output stage, write pulse, return to rest, and
        # the idle periphery
        folder = simulate(run, "path", deck("path", header, netlist))
        path = path_figures(read_table(folder / "path.txt", PATH))
        idle = idle_current(read_table(folder / "idle.txt", IDLE), corner["vdd"])

        # Write of 1 against the word-line level, at the macro's pulse and a shorter one
        levels = []
        for name, share in (("write_level", 1.0), ("write_level_short", SHORT_PULSE)):
            tpw = share * path["T_WRITE_PULSE_NS"] * NS
            folder = simulate(run, name, write_level_deck(header, netlist, tpw))
            levels.append(write_level((folder / "wm_records.txt").read_text().split("\n")))
            print(f"model_bench: write of 1 in {tpw / NS:.3f} ns from a word line at "
                  f"{levels[-1]:.4f} V", flush=True)
        curve = write_curve(path["T_WRITE_PULSE_NS"], *levels)
        blocks_s = time.monotonic() - start
        print(f"model_bench: block decks took {blocks_s:.1f} s", flush=True)

        params = {**sense, "T_WRITE0_NS": cell["T_WRITE0_NS"], "I_CELL0_PA": cell["I_CELL0_PA"],
                  "I_CELL1_PA": cell["I_CELL1_PA"], "I_PERIPHERY_UA": idle["I_PERIPHERY_UA"],
                  "V_WL_WRITE1_V": curve["V_WL_WRITE1_V"], "V_WL_KNEE_V": curve["V_WL_KNEE_V"]}
        params.update({k: val for k, val in column.items() if not k.startswith("fall_")})
        params.update({k: val for k, val in path.items() if not k.startswith("path_")})
        params.update({"VDD_V": corner["vdd"], "VBOOST_V": corner["vboost"],
                       "VSCREEN_V": corner["vscreen"]})
        for name in sorted(params):
            if not math.isfinite(params[name]):
                raise BenchError(f"parameter {name} is not finite")
            print(f"model_bench: parameter {name} {params[name]:.6g}", flush=True)

        # The model's own read access
        figures = run_model(run, params, corner)
        needed = ["model_access_ns", "model_read_errors", "model_write_time_ns",
                  "model_write_time_screen_ns", "model_write_margin_mv",
                  "model_write_margin_screen_mv", "model_read_busy_ns", "model_write_busy_ns",
                  "model_equation_access_ns", "model_strobe_margin_ns", "model_hold_leakage_ua",
                  "model_hold_leakage_worst_ua"]
        missing = [n for n in needed if n not in figures]
        if missing:
            raise BenchError(f"the model printed no {', '.join(missing)}")
        if figures["model_read_errors"] != 0 or figures["model_access_ns"] <= 0:
            raise BenchError(f"the model read {figures['model_read_errors']:.0f} words wrong")

        # The macro's read access on the extracted array
        start = time.monotonic()
        folder = simulate(run, "read", deck("read", header, netlist))
        table = read_table(folder / "read.txt", READ)
        print(f"model_bench: macro read took {time.monotonic() - start:.1f} s", flush=True)
        try:
            transistor = macro_access(table)
        except (BenchError, WaveformError) as exc:
            # The deck ran, and the macro read a word wrongly or not within its cycle: a
            # figure of the macro, not a failed simulation. The model's own figures stand;
            # the two that compare it with the macro are left out, so their rows fail.
            print(f"model_bench: macro read: {exc}; read_error_pct and transistor_access_ns "
                  "not printed", file=sys.stderr)
            transistor = None
    except (BenchError, WaveformError) as exc:
        print(f"model_bench: {exc}", file=sys.stderr)
        return 1

    model = figures["model_access_ns"]
    if transistor is not None:
        print(f"read_error_pct = {error_pct(model, transistor):.3f}")
        print(f"transistor_access_ns = {transistor:.4f}")
    print(f"model_access_ns = {model:.4f}")
    print(f"model_write_time_ns = {figures['model_write_time_ns']:.4f}")
    print(f"model_write_time_screen_ns = {figures['model_write_time_screen_ns']:.4f}")
    print(f"model_write_margin_mv = {figures['model_write_margin_mv']:.1f}")
    print(f"model_write_margin_screen_mv = {figures['model_write_margin_screen_mv']:.1f}")
    print(f"model_read_busy_ns = {figures['model_read_busy_ns']:.4f}")
    print(f"model_write_busy_ns = {figures['model_write_busy_ns']:.4f}")
    print(f"model_strobe_margin_ns = {figures['model_strobe_margin_ns']:.4f}")
    print(f"model_hold_leakage_ua = {figures['model_hold_leakage_worst_ua']:.6f}")
    print(f"write_pulse_ns = {path['T_WRITE_PULSE_NS']:.4f}")
    print(f"clk_to_act_ns = {path['T_CLK_ACT_NS']:.4f}")
    print(f"act_to_rden_ns = {path['T_ACT_RDEN_NS']:.4f}")
    print(f"rden_to_rwl_ns = {path['T_RDEN_RWL_NS']:.4f}")
    print(f"rdone_to_strobe_ns = {path['T_STROBE_NS']:.4f}")
    print(f"strobe_to_q_fall_ns = {path['T_QFALL0_NS'] + 10 * path['K_QFALL_NS_PER_FF']:.4f}")
    print(f"strobe_to_q_rise_ns = {path['T_QRISE0_NS'] + 10 * path['K_QRISE_NS_PER_FF']:.4f}")
    print(f"read_current_ua = {sense['I_READ_UA']:.3f}")
    print(f"sense_trip_v = {sense['V_SENSE_V']:.4f}")
    print(f"rbl_cap_ff = {column['C_RBL_FF']:.3f}")
    print(f"replica_cap_ff = {column['C_REP_FF']:.3f}")
    for key, label in (("fall_RBL", "rbl"), ("fall_REP", "replica")):
        actual, equation = column[key]
        print(f"{label}_fall_ns = {actual:.4f}")
        print(f"{label}_equation_ns = {equation:.4f}")
    print(f"cell_write1_ns = {cell['T_WRITE1_NS']:.4f}")
    print(f"cell_write0_ns = {cell['T_WRITE0_NS']:.4f}")
    print(f"cell_hold0_pa = {cell['I_CELL0_PA']:.4f}")
    print(f"cell_hold1_pa = {cell['I_CELL1_PA']:.4f}")
    print(f"write1_level_v = {curve['V_WL_WRITE1_V']:.4f}")
    print(f"write1_level_short_v = {levels[1]:.4f}")
    print(f"write1_knee_v = {curve['V_WL_KNEE_V']:.4f}")
    print(f"read_recover_ns = {path['T_READ_RECOVER_NS']:.4f}")
    print(f"write_recover_ns = {path['T_WRITE_RECOVER_NS']:.4f}")
    print(f"periphery_idle_ua = {idle['I_PERIPHERY_UA']:.4f}")
    for rail, value in idle["idle_rails"].items():
        print(f"periphery_idle_{rail}_ua = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
