#!/usr/bin/env python3
"""Checkerboard stimulus and read-back check of the whole-macro benches.

Writes benches/array.sp, benches/screen.sp and benches/retention.sp from one schedule, and
checks what a run of one of them wrote (`python3 analysis/checkerboard.py post KIND`, run
by signoff after the deck).
"""
import bisect
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Cycle lengths by supply class, the datasheet's timing columns. The 0.9 V corners need the
# long write cycle (write pulse up to about 35 ns at ss_cold, set by the minimum-pulse timer
# of sram_timing, then G1 and precharge). The 1.0 and 1.1 V column is set by ss at 1.0 V and
# 0 C, where a write ends 35.3 ns and a read 14.1 ns after CLK (cycles bench).
SLOW_VDD = 0.95
CYCLES_SLOW = dict(write=60e-9, read=25e-9, idle=10e-9)
CYCLES_FAST = dict(write=40e-9, read=16e-9, idle=8e-9)
PARAM = dict(write="tw", read="tr", idle="ti")

T_HIGH = 1.5e-9    # CLK high time: the macro's stated minimum
T_EDGE = 0.1e-9    # edge of the ideal levels at the pin drivers' inputs
T_CHANGE = T_HIGH + T_EDGE + 1e-9   # A, D, WE, EN change 1 ns after CLK falls
# Two idle edges at 5 and 15 ns, with EN = 0. The decks start from an operating point with
# every supply up, in which the power-up reset (sram_por) is already released, so the access
# state may come up set and run one access (its word line was seen up to 49 ns at ss_cold):
# the first access waits for it.
T_POWER_UP = (5e-9, 15e-9)
T_START = 70e-9
T_SAMPLE = 1e-9    # a read is judged this long before the next edge
ORDER = [a ^ ((a >> 1) & 1) for a in range(32)]   # 0 1 3 2 4 5 7 6 ...: values alternate

# Retention: supplies ramp from VDD to 0.7 V in 100 ns, stay 1 us, ramp back in 100 ns,
# then 200 ns to settle before the read-back
HOLD_V = 0.7
HOLD_RAMP, HOLD_FLAT, HOLD_SETTLE = 100e-9, 1e-6, 200e-9
HOLD_TOTAL = 2 * HOLD_RAMP + HOLD_FLAT + HOLD_SETTLE

TITLES = {"array": "MagazineSRAM array: checkerboard and inverse through the transistor macro",
          "screen": "MagazineSRAM screen: checkerboard and inverse in screen mode",
          "retention": "MagazineSRAM retention: checkerboard held at 0.7 V, read back at VDD"}
PINS = [f"a{i}" for i in range(5)] + [f"d{i}" for i in range(8)] + ["en", "we"]


def cycle_lengths(vdd):
    return CYCLES_SLOW if vdd < SLOW_VDD else CYCLES_FAST


def word_value(addr, inverse):
    """Checkerboard value of a word: 0x00 or 0xFF."""
    row, a0 = addr >> 1, addr & 1
    bit = (row + a0) % 2
    if inverse:
        bit ^= 1
    return 0xFF if bit else 0x00


class When:
    """A time as a fixed part plus counts of write, read and idle cycles."""

    def __init__(self, fixed=0.0, counts=None):
        self.fixed = fixed
        self.counts = dict(write=0, read=0, idle=0)
        self.counts.update(counts or {})

    def plus(self, dt=0.0, op=None):
        counts = dict(self.counts)
        if op:
            counts[op] += 1
        return When(self.fixed + dt, counts)

    def seconds(self, lengths):
        return self.fixed + sum(n * lengths[op] for op, n in self.counts.items())

    def spice(self):
        terms = [f"{self.fixed * 1e9:.3f}e-9"]
        terms += [f"{n}*{PARAM[op]}" for op, n in self.counts.items() if n]
        return "{" + "+".join(terms) + "}"


def schedule(kind="array"):
    """Cycles of a deck: dicts with start (When), op, addr, data, we and readback."""
    cycles = []
    t = When(T_START)

    def add(op, addr, data, we, readback=False):
        nonlocal t
        cycles.append(dict(start=t, op=op, addr=addr, data=data, we=we, readback=readback))
        t = t.plus(HOLD_TOTAL) if op == "hold" else t.plus(op=op)

    # enter screen mode by two idle edges
    if kind == "screen":
        for _ in range(2):
            add("idle", 0b10101, 0x5A, 1)

    patterns = [False] if kind == "retention" else [False, True]
    for inverse in patterns:
        # write each word; read a word of ones at once (R1). After the first and the last
        # word of ones of a pattern (rows at both ends of the array) an idle edge follows
        # with junk on the pins (R3). The screen and retention decks only write, then read
        # back.
        ones = [a for a in ORDER if word_value(a, inverse) == 0xFF]
        for addr in ORDER:
            val = word_value(addr, inverse)
            add("write", addr, val, 1)
            if kind == "array" and val == 0xFF:
                add("read", addr, val, 0)
                if addr in (ones[0], ones[-1]):
                    add("idle", (~addr) & 31, (~val) & 0xFF, 1)
        if kind == "retention":
            add("hold", 0, 0, 0)
        # read every word back
        for addr in ORDER:
            add("read", addr, word_value(addr, inverse), 0, readback=True)
    return cycles, t


def _pwl(points):
    """points: (When or seconds, level); ten points a line."""
    out = []
    for when, level in points:
        w = when if isinstance(when, When) else When(when)
        out.append(f"{w.spice()} {level}")
    return "\n+ ".join(" ".join(out[i:i + 10]) for i in range(0, len(out), 10))


def _level(bit):
    return "{vdd}" if bit else "0"


def _pin_values(cycle):
    values = {f"a{i}": (cycle["addr"] >> i) & 1 for i in range(5)}
    values.update({f"d{i}": (cycle["data"] >> i) & 1 for i in range(8)})
    values["en"] = 0 if cycle["op"] in ("idle", "hold") else 1
    values["we"] = cycle["we"]
    return values


def deck(kind="array"):
    cycles, t_end = schedule(kind)
    high = "{vdd}"

    # clock and pin levels
    clock = [(0.0, "0")]
    for edge in T_POWER_UP:
        clock += [(edge, "0"), (edge + T_EDGE, high), (edge + T_HIGH, high),
                  (edge + T_HIGH + T_EDGE, "0")]

    # idle pins through the power-up edges, then the first cycle's levels
    previous = _pin_values(dict(op="idle", addr=0, data=0, we=0))
    pins = {p: [(0.0, _level(previous[p]))] for p in PINS}
    following = _pin_values(cycles[0])
    change = When(T_POWER_UP[-1] + T_CHANGE)
    for p in PINS:
        if following[p] != previous[p]:
            pins[p] += [(change, _level(previous[p])), (change.plus(T_EDGE), _level(following[p]))]
    previous = following
    for k, cycle in enumerate(cycles):
        start = cycle["start"]
        if cycle["op"] != "hold":
            clock += [(start, "0"), (start.plus(T_EDGE), high), (start.plus(T_HIGH), high),
                      (start.plus(T_HIGH + T_EDGE), "0")]
        following = _pin_values(cycles[k + 1] if k + 1 < len(cycles) else cycle)
        for p in PINS:
            if following[p] != previous[p]:
                change = start.plus(T_CHANGE)
                pins[p] += [(change, _level(previous[p])),
                            (change.plus(T_EDGE), _level(following[p]))]
        previous = following

    lines = [TITLES[kind],
             f"* GENERATED by analysis/checkerboard.py ({kind}); edit that script, not this file.",
             '.include "$ROOT/macro/sram_macro.sp"',
             '.include "$ROOT/benches/pins.sp"',
             "",
             "* cycle lengths by supply",
             f".param tw = {{vdd < {SLOW_VDD} ? {CYCLES_SLOW['write'] * 1e9:g}n : "
             f"{CYCLES_FAST['write'] * 1e9:g}n}}",
             f".param tr = {{vdd < {SLOW_VDD} ? {CYCLES_SLOW['read'] * 1e9:g}n : "
             f"{CYCLES_FAST['read'] * 1e9:g}n}}",
             f".param ti = {{vdd < {SLOW_VDD} ? {CYCLES_SLOW['idle'] * 1e9:g}n : "
             f"{CYCLES_FAST['idle'] * 1e9:g}n}}",
             "",
             "* supplies"]
    if kind == "retention":
        hold = next(c for c in cycles if c["op"] == "hold")["start"]
        low_start = hold.plus(HOLD_RAMP)
        low_end = low_start.plus(HOLD_FLAT)
        back = low_end.plus(HOLD_RAMP)
        for name, node, extra in (("VDD", "vdd", ""), ("VDDB", "vddb_src", "+vboost"),
                                  ("VDDS", "vdds_src", "+vscreen")):
            nominal, low = f"{{vdd{extra}}}", f"{{{HOLD_V}{extra}}}"
            points = [(0.0, nominal), (hold, nominal), (low_start, low), (low_end, low),
                      (back, nominal)]
            lines.append(f"{name} {node} 0 pwl({_pwl(points)})")
    else:
        lines += ["VDD vdd 0 {vdd}", "VDDB vddb_src 0 {vdd+vboost}",
                  "VDDS vdds_src 0 {vdd+vscreen}"]
    lines += ["XFB vddb_src vddb supply_feed", "XFS vdds_src vdds supply_feed", "",
              "* ideal levels into the pin drivers"]
    lines.append(f"VCLK clk_in 0 pwl({_pwl(clock)})")
    for p, points in pins.items():
        lines.append(f"V{p.upper()} {p}_in 0 pwl({_pwl(points)})")
    lines.append(f"VSCR scr_in 0 {'{vdd}' if kind == 'screen' else '0'}")
    lines += ["", "* pin drivers"]
    for p in ["clk"] + PINS + ["scr"]:
        lines.append(f"XD{p.upper()} {p}_in {p} vdd 0 pin_drv")
    lines += ["* SLEEP held low: the macro stays awake", "XDSLP 0 slp vdd 0 pin_drv"]
    lines += ["",
              "X1 vdd 0 vddb vdds clk en we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 scr",
              "+ slp q0 q1 q2 q3 q4 q5 q6 q7 sram_macro"]
    lines += [f"CQ{b} q{b} 0 10f" for b in range(8)]
    vectors = ("v(clk) " + " ".join(f"v(q{b})" for b in range(8)) + " v(x1.wdog) v(vdd) "
               + " ".join(f"v(x1.wwl{r})" for r in range(16)))
    # Device bypass is off and the step is capped at 0.5 ns. With bypass=1 and a 4 ns cap the
    # same deck lost a different word with each change of its saved vectors (16 errors at tt,
    # 24 at ss_cold and 16 at ff_hot in CI); with bypass=0 and the 4 ns cap tt was clean, but at
    # ss_cold an address latch flipped inside one 3.5 ns step during a write, which no
    # waveform of the circuit explains (doc/failures.md 28).
    lines += ["", ".option bypass=0", f".tran 1n {t_end.spice()} 0 0.5n", ".control",
              f"save {vectors}", "run",
              f"wrdata checkerboard_q.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _crossings(t, v, threshold, with_sense=False):
    out = []
    for i in range(len(t) - 1):
        if (v[i] - threshold) * (v[i + 1] - threshold) < 0 or \
                (v[i] != v[i + 1] and v[i + 1] == threshold):
            x = t[i] + (threshold - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
            out.append((x, v[i + 1] > v[i]) if with_sense else x)
    return out


def _pulses(t, v, threshold):
    """Widths of the pulses above threshold that start and end inside the run."""
    widths, rise = [], None
    for i in range(len(t) - 1):
        if v[i] < threshold <= v[i + 1]:
            rise = t[i] + (threshold - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        elif v[i] >= threshold > v[i + 1] and rise is not None:
            fall = t[i] + (threshold - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
            widths.append(fall - rise)
            rise = None
    return widths


def check(kind, rows, vdd, vwl=None):
    """rows: [t, clk, q0..q7, wdog, vdd, wwl0..wwl15]. Returns the figures and the reads.

    vwl is the word lines' rail; the WWL pulse is taken at half of it.
    """
    cycles, _ = schedule(kind)
    lengths = cycle_lengths(vdd)
    t = [r[0] for r in rows]
    clk = [r[1] for r in rows]
    q = [[r[2 + b] for r in rows] for b in range(8)]
    wdog = [r[10] for r in rows]
    half = vdd / 2
    last_t = t[-1] if t else 0.0
    errors, bits_checked, reads, access = 0, 0, [], []
    previous = None
    for cycle in cycles:
        if cycle["op"] != "read":
            continue
        start = cycle["start"].seconds(lengths)
        sample = start + lengths["read"] - T_SAMPLE
        if sample > last_t:
            # never read: every bit counts as an error
            errors += 8
            reads.append((start, cycle["addr"], None, cycle["data"], None))
            continue
        i = bisect.bisect_left(t, sample)
        got = sum(1 << b for b in range(8) if q[b][i] > half)
        errors += bin(got ^ cycle["data"]).count("1")
        if cycle["readback"]:
            bits_checked += 8

        # time a read whose output changes, from CLK at the macro's pin
        delay = None
        if previous is not None and previous != cycle["data"]:
            j = bisect.bisect_left(t, start - T_EDGE)
            edges = [x for x, rising in _crossings(t[j:i + 1], clk[j:i + 1], half, True)
                     if rising]
            last = [xs[-1] for b in range(8)
                    for xs in [_crossings(t[j:i + 1], q[b][j:i + 1], half)] if xs]
            if edges and last:
                delay = max(last) - edges[0]
                access.append(delay)
        previous = got
        reads.append((start, cycle["addr"], got, cycle["data"], delay))

    patterns = 1 if kind == "retention" else 2
    errors += 256 * patterns - bits_checked

    # count watchdog pulses as errors
    pulses = sum(1 for i in range(len(wdog) - 1) if wdog[i] <= half < wdog[i + 1])
    errors += pulses

    # shortest write word-line pulse
    widths = []
    if rows and len(rows[0]) >= 28 and vwl:
        for r in range(16):
            widths += _pulses(t, [row[12 + r] for row in rows], vwl / 2)
    return dict(errors=errors, bits_checked=bits_checked,
                access_ns=(max(access) * 1e9 if access else None),
                wdog_pulses=pulses,
                wwl_pulse_min_ns=(min(widths) * 1e9 if widths else None),
                writes_seen=len(widths)), reads


def read_rows(path):
    """Rows of a wrdata file: time, then each vector's value. Raises ValueError if garbled."""
    rows = []
    for line in path.read_text().split("\n"):
        parts = line.split()
        if not parts:
            continue
        values = [float(x) for x in parts]
        rows.append([values[0]] + values[1::2])
    if not rows:
        raise ValueError(f"{path} holds no data")
    return rows


def post(kind):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "checkerboard_q.txt"
    if not path.exists():
        print(f"checkerboard post: {path} is missing (the run did not finish)", file=sys.stderr)
        return 1
    try:
        rows = read_rows(path)
    except ValueError as exc:
        print(f"checkerboard post: unparsed data: {exc}", file=sys.stderr)
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else rows[0][11]
    name = "vscreen" if kind == "screen" else "vboost"
    extra = os.environ.get(f"SIGNOFF_{name.upper()}", os.environ.get(f"SIGNOFF_{name}"))
    if extra is None:
        print(f"checkerboard post: SIGNOFF_{name.upper()} is not set", file=sys.stderr)
        return 1
    extra = float(extra)
    figures, reads = check(kind, rows, vdd, vwl=vdd + extra)

    print(f"checkerboard {kind}: {len(reads)} reads, {len(rows)} time points")
    for start, addr, got, want, delay in reads:
        shown = "none" if got is None else f"0x{got:02X}"
        timing = "" if delay is None else f" access {delay * 1e9:.2f} ns"
        print(f"read at {start * 1e9:8.1f} ns word {addr:2d}: got {shown} want 0x{want:02X}{timing}")
    for name in ("errors", "bits_checked", "wdog_pulses"):
        print(f"{name} = {figures[name]}")
    if figures["access_ns"] is not None:
        print(f"access_ns = {figures['access_ns']:.3f}")
    if kind != "retention":
        if figures["wwl_pulse_min_ns"] is None:
            print("checkerboard post: no write word-line pulse found", file=sys.stderr)
            return 1
        print(f"wwl_pulse_min_ns = {figures['wwl_pulse_min_ns']:.3f}")
    return 0


def main(argv):
    if len(argv) >= 2 and argv[1] == "post":
        return post(argv[2] if len(argv) > 2 else "array")
    for kind in ("array", "screen", "retention"):
        print(f"writing benches/{kind}.sp")
        (ROOT / "benches" / f"{kind}.sp").write_text(deck(kind))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
