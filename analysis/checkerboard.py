#!/usr/bin/env python3
"""Checkerboard stimulus and read-back check of MagazineSRAM's whole-macro benches.

One schedule serves three decks, which this script writes (each says in its first lines that
it is generated, and by what):
  benches/array.sp      checkerboard, then its inverse, through the transistor macro
  benches/screen.sp     the same with SCREEN = 1 (entered by two idle edges)
  benches/retention.sp  checkerboard written at VDD, held at 0.7 V, read back at VDD
and the same schedule checks what a run of them wrote (``post`` below, run by signoff after
each run as ``python3 analysis/checkerboard.py post``).

Order of one pattern (the architecture's array bench, review findings R1 and R3, and the
second review's case 1):
  for each word, in an order that makes consecutive reads alternate 0x00 and 0xFF:
      write the word, read it at once (R1), then one idle edge with EN = 0, WE = 1 and other
      A and D on the pins (R3);
  then read every word back.
The physical checkerboard (cell (r, c) stores (r + c) mod 2) makes every word all 0 or all 1,
since bit b of word A0 sits in column 2b + A0. The clock is high for 2 ns only, and A, D and
WE change 1 ns after it falls, while the self-timed access is still running (second review,
case 1): the input latches must hold until the sequencer ends the access.

Figures that ``post`` prints:
  errors        bits read wrong in any read (read-after-write or read-back), plus every bit
                of the read-back passes that was never read, plus every watchdog pulse
  bits_checked  bits compared in the read-back passes (two patterns of 256)
  access_ns     the worst clock-to-Q time (rising CLK at 50% to the final crossing of Q at
                50%) over every read whose output changes
  wdog_pulses   accesses ended by the watchdog rather than by a replica (counted as errors)
"""
import bisect
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
T_ACC = 40e-9      # one access cycle: the architecture's largest cycle at ss_cold
T_IDLE = 10e-9     # one idle cycle
T_HIGH = 2e-9      # CLK high time
T_CHANGE = 3e-9    # inputs change this long after the rising edge (1 ns after CLK falls)
T_EDGE = 0.1e-9    # rise and fall time of every pin
T_START = 20e-9    # two idle edges at 5 and 15 ns bring the macro to idle first
ORDER = [a ^ ((a >> 1) & 1) for a in range(32)]   # 0 1 3 2 4 5 7 6 ...: values alternate


def word_value(addr, inverse):
    """Checkerboard value of a word: 0x00 or 0xFF."""
    row, a0 = addr >> 1, addr & 1
    bit = (row + a0) % 2
    if inverse:
        bit ^= 1
    return 0xFF if bit else 0x00


def schedule(kind="array"):
    """List of cycles: dict(t, kind, addr, data, en, we, check, readback, hold)."""
    cyc = []
    t = T_START
    if kind == "screen":
        # SCREEN is taken only at idle edges, and needs two of them before an access
        for _ in range(2):
            cyc.append(dict(t=t, op="idle", addr=0b10101, data=0x5A, we=1))
            t += T_IDLE
    patterns = [False] if kind == "retention" else [False, True]
    for inverse in patterns:
        for addr in ORDER:
            val = word_value(addr, inverse)
            cyc.append(dict(t=t, op="write", addr=addr, data=val, we=1))
            t += T_ACC
            if kind != "retention":
                cyc.append(dict(t=t, op="read", addr=addr, data=val, we=0, readback=False))
                t += T_ACC
                cyc.append(dict(t=t, op="idle", addr=(~addr) & 31, data=(~val) & 0xFF, we=1))
                t += T_IDLE
        if kind == "retention":
            cyc.append(dict(t=t, op="hold", addr=0, data=0, we=0))
            t += HOLD_TOTAL
        for addr in ORDER:
            val = word_value(addr, inverse)
            cyc.append(dict(t=t, op="read", addr=addr, data=val, we=0, readback=True))
            t += T_ACC
    return cyc, t


# retention: supplies ramp from VDD to 0.7 V in 100 ns, stay 1 us, ramp back in 100 ns,
# then 200 ns to settle before the read-back
HOLD_V = 0.7
HOLD_RAMP, HOLD_FLAT, HOLD_SETTLE = 100e-9, 1e-6, 200e-9
HOLD_TOTAL = 2 * HOLD_RAMP + HOLD_FLAT + HOLD_SETTLE


def _pwl(points):
    """points: list of (t, expr) with expr a string in {} or a number; merge equal runs."""
    out = [f"{t * 1e9:.3f}n {v}" for t, v in points]
    # ten points a line, continued with '+', so no line grows long
    return "\n+ ".join(" ".join(out[i:i + 10]) for i in range(0, len(out), 10))


def _level(bit):
    return "{vdd}" if bit else "0"


def deck(kind="array"):
    cyc, t_end = schedule(kind)
    vh = "{vdd}"
    # pins that change at T_CHANGE after each cycle's edge (the value for that cycle)
    pins = {f"a{i}": [] for i in range(5)}
    pins.update({f"d{i}": [] for i in range(8)})
    pins.update({"en": [], "we": []})
    clk = []
    # first value before the first edge
    first = cyc[0]

    def values(c):
        v = {f"a{i}": (c["addr"] >> i) & 1 for i in range(5)}
        v.update({f"d{i}": (c["data"] >> i) & 1 for i in range(8)})
        v["en"] = 0 if c["op"] in ("idle", "hold") else 1
        v["we"] = c["we"]
        return v

    # two idle edges at 5 ns and 15 ns with EN = 0 bring the sequencer to idle
    init = values(first)
    for p in pins:
        pins[p].append((0.0, _level(init[p])))
    for te in (5e-9, 15e-9):
        clk += [(te, "0"), (te + T_EDGE, vh), (te + T_HIGH, vh), (te + T_HIGH + T_EDGE, "0")]
    prev = init
    for k, c in enumerate(cyc):
        te = c["t"]
        if c["op"] != "hold":
            clk += [(te, "0"), (te + T_EDGE, vh), (te + T_HIGH, vh), (te + T_HIGH + T_EDGE, "0")]
        nxt = values(cyc[k + 1]) if k + 1 < len(cyc) else values(c)
        tc = te + T_CHANGE
        for p in pins:
            if nxt[p] != prev[p]:
                pins[p] += [(tc, _level(prev[p])), (tc + T_EDGE, _level(nxt[p]))]
        prev = nxt
    title = {"array": "MagazineSRAM array: checkerboard and inverse through the transistor macro",
             "screen": "MagazineSRAM screen: checkerboard and inverse in screen mode",
             "retention": "MagazineSRAM retention: checkerboard held at 0.7 V, read back at VDD"}[kind]
    L = [title,
         f"* GENERATED by analysis/checkerboard.py ({kind}); edit that script, not this file.",
         "* The schedule, and what the post step checks, are described in that script.",
         ".include \"$ROOT/macro/sram_macro.sp\""]
    if kind == "retention":
        hold = [c for c in cyc if c["op"] == "hold"][0]["t"]
        t1, t2 = hold + HOLD_RAMP, hold + HOLD_RAMP + HOLD_FLAT
        t3 = t2 + HOLD_RAMP
        for name, node, extra in (("VDD", "vdd", ""), ("VDDB", "vddb", "+vboost"),
                                  ("VDDS", "vdds", "+vscreen")):
            hi, lo = f"{{vdd{extra}}}", f"{{{HOLD_V}{extra}}}"
            pts = [(0, hi), (hold, hi), (t1, lo), (t2, lo), (t3, hi)]
            L.append(f"{name} {node} 0 pwl({_pwl(pts)})")
    else:
        L += ["VDD vdd 0 {vdd}", "VDDB vddb 0 {vdd+vboost}", "VDDS vdds 0 {vdd+vscreen}"]
    L.append(f"VCLK clk 0 pwl({_pwl([(0, '0')] + clk)})")
    for p, pts in pins.items():
        L.append(f"V{p.upper()} {p} 0 pwl({_pwl(pts)})")
    scr = "{vdd}" if kind == "screen" else "0"
    L.append(f"VSCR scr 0 {scr}")
    L.append("X1 vdd 0 vddb vdds clk en we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 scr "
             "q0 q1 q2 q3 q4 q5 q6 q7 sram_macro")
    for b in range(8):
        L.append(f"CQ{b} q{b} 0 10f")
    L += [f".tran 1n {t_end * 1e9:.1f}n 0 1n",
          ".control",
          "save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(x1.wdog) v(vdd)",
          "run",
          "wrdata checkerboard_q.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) "
          "v(x1.wdog) v(vdd)",
          ".endc", ".end"]
    return "\n".join(L) + "\n"


def _crossings(t, v, th):
    out = []
    for i in range(len(t) - 1):
        if (v[i] - th) * (v[i + 1] - th) < 0 or (v[i] != v[i + 1] and v[i + 1] == th):
            out.append(t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return out


def check(kind, rows, vdd):
    """rows: list of [t, clk, q0..q7, wdog, vdd]. Returns the figures and a per-read list."""
    cyc, t_end = schedule(kind)
    t = [r[0] for r in rows]
    q = [[r[2 + b] for r in rows] for b in range(8)]
    wd = [r[10] for r in rows]
    th = vdd / 2
    last_t = t[-1] if t else 0.0
    errors, bits_checked, reads = 0, 0, []
    access = []
    prev_val = None
    for c in cyc:
        if c["op"] != "read":
            continue
        te = c["t"]
        t_sample = te + T_ACC - 1e-9
        if t_sample > last_t:
            # never read (run ended early): every bit counts as an error
            errors += 8
            reads.append((te, c["addr"], None, c["data"], None))
            continue
        i = bisect.bisect_left(t, t_sample)
        got = 0
        for b in range(8):
            if q[b][i] > th:
                got |= 1 << b
        wrong = bin(got ^ c["data"]).count("1")
        errors += wrong
        if c.get("readback"):
            bits_checked += 8
        acc = None
        if prev_val is not None and prev_val != c["data"]:
            j0 = bisect.bisect_left(t, te)
            worst = None
            for b in range(8):
                xs = _crossings(t[j0:i + 1], q[b][j0:i + 1], th)
                if xs:
                    worst = max(worst or 0, xs[-1] - (te + T_EDGE / 2))
            acc = worst
            if acc is not None:
                access.append(acc)
        prev_val = got
        reads.append((te, c["addr"], got, c["data"], acc))
    n_patterns = 1 if kind == "retention" else 2
    missing = 256 * n_patterns - bits_checked
    errors += missing
    # a watchdog pulse is a rising crossing of WDOG (one still high at the end counts too)
    pulses = sum(1 for i in range(len(wd) - 1) if wd[i] <= th < wd[i + 1])
    errors += pulses
    return dict(errors=errors, bits_checked=bits_checked,
                access_ns=(max(access) * 1e9 if access else None),
                wdog_pulses=pulses), reads


def post(kind):
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    f = run / "checkerboard_q.txt"
    if not f.exists():
        print(f"checkerboard post: {f} is missing (the run did not finish)", file=sys.stderr)
        return 1
    rows = []
    for line in f.read_text().split("\n"):
        parts = line.split()
        if not parts:
            continue
        try:
            vals = [float(x) for x in parts]
        except ValueError:
            print(f"checkerboard post: unparsed line: {line[:80]}", file=sys.stderr)
            return 1
        # wrdata writes time, value pairs: keep the first time and every value
        rows.append([vals[0]] + vals[1::2])
    vdd = float(os.environ.get("SIGNOFF_VDD", rows[0][11] if rows else 1.0))
    figs, reads = check(kind, rows, vdd)
    for te, addr, got, want, acc in reads:
        g = "none" if got is None else f"0x{got:02X}"
        a = "" if acc is None else f" access {acc * 1e9:.2f} ns"
        print(f"read at {te * 1e9:8.1f} ns word {addr:2d}: got {g} want 0x{want:02X}{a}")
    print(f"errors = {figs['errors']}")
    print(f"bits_checked = {figs['bits_checked']}")
    print(f"wdog_pulses = {figs['wdog_pulses']}")
    if figs["access_ns"] is not None:
        print(f"access_ns = {figs['access_ns']:.3f}")
    return 0


def main(argv):
    if len(argv) >= 2 and argv[1] == "post":
        kind = argv[2] if len(argv) > 2 else "array"
        return post(kind)
    for kind in ("array", "screen", "retention"):
        (ROOT / "benches" / f"{kind}.sp").write_text(deck(kind))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
