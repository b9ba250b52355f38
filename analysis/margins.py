"""Write margins and hold static noise margin of the MagazineSRAM bitcell.

Computations only; no simulation here. Used by analysis/wm_post.py (after benches/wm.sp)
and tested by tests/test_margins.py on curves whose answer is known.

Definitions (specification, Binding rows; architecture, Budgets; review finding R6):
  WM1 (write 1, word-line sweep): lowest WWL level at which the pulsed write of 1 succeeds;
      WM1 = VDDB - that level. Negative when the write fails at VDDB (not clipped).
  WM0 (write 0, bitline sweep): highest WBL level at which the pulsed write of 0 succeeds;
      WM0 = that level.
  write margin = min(WM0, WM1).
  Hold SNM: side of the largest square that fits in each lobe of the hold butterfly made
      of the Q-inverter (input QB, output Q) and the QB-inverter (input Q, output QB); the
      SNM is the smaller lobe.
All levels in volts; margins returned in mV.

Pure Python (no numpy), so that it runs under any python3 that signoff's post starts.
"""

import bisect
import math

# Bisection must bracket the boundary to 2 mV or better (the bench's brief).
RESOLUTION_V = 0.002
# A write succeeds when the written side leads by more than this share of VDD at the end.
SUCCESS_SHARE = 0.5
# The WWL pulse of each write next to a boundary must be tpw to within this (ns).
PULSE_TOL_NS = 0.05


class MarginError(Exception):
    """A record set or curve from which no margin can be computed."""


# --------------------------------------------------------------------------- records


def read_records(lines):
    """Parse the deck's wm_records.txt.

    Lines: 'vdd V', 'vddb V', 'tpw_ns T', 'wm1 LEVEL Q QB PULSE_NS',
    'wm0 LEVEL Q QB PULSE_NS', 'g1_gap_ns G', 'wm_deck_done 1', where PULSE_NS is the
    simulated WWL pulse (above 50% of its rail) and G the shortest time from WWL below 10%
    of VDDB to G1 above 10% of VDD over the writes of 0. Any other line is an error (an
    unparsed line never passes). Returns dict with vdd, vddb, tpw_ns, g1_gap_ns (when
    recorded), wm1 and wm0 lists of (level, q, qb, pulse_ns), done.
    """
    out = {"wm1": [], "wm0": [], "done": False}
    for num, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line:
            continue
        words = line.split()
        try:
            if words[0] in ("vdd", "vddb", "tpw_ns", "g1_gap_ns") and len(words) == 2:
                out[words[0]] = float(words[1])
            elif words[0] in ("wm1", "wm0") and len(words) == 5:
                out[words[0]].append(tuple(float(w) for w in words[1:]))
            elif words[0] == "wm_deck_done" and len(words) == 2:
                out["done"] = True
            else:
                raise ValueError
        except ValueError:
            raise MarginError(f"records line {num} not understood: {line!r}") from None
    for key in ("vdd", "vddb", "tpw_ns"):
        if key not in out:
            raise MarginError(f"records lack '{key}'")
    return out


def write_ok(q, qb, vdd, value):
    """True when the cell ended holding `value` (1: Q high) by more than VDD/2."""
    lead = (q - qb) if value == 1 else (qb - q)
    return lead > SUCCESS_SHARE * vdd


def boundary(points, pass_high, resolution=RESOLUTION_V):
    """Boundary of a monotonic pass/fail sweep.

    points: list of (level, ok). pass_high: True when high levels pass (WM1: the word
    line), False when low levels pass (WM0: the bitline).
    Returns (level, exact): the extreme passing level next to the boundary and True, or,
    when the sweep never passed, the extreme level tried and False (a bound: the true
    boundary lies beyond it).
    Raises MarginError on a non-monotonic sweep, a sweep that never failed, or a bracket
    wider than `resolution`.
    """
    if not points:
        raise MarginError("no records")
    passes = [lv for lv, ok in points if ok]
    fails = [lv for lv, ok in points if not ok]
    if not passes:
        return (max(fails) if pass_high else min(fails)), False
    if not fails:
        raise MarginError("the sweep never failed: the boundary is not bracketed")
    if pass_high:
        edge_pass, edge_fail = min(passes), max(fails)
        gap = edge_pass - edge_fail
    else:
        edge_pass, edge_fail = max(passes), min(fails)
        gap = edge_fail - edge_pass
    if gap <= 0:
        raise MarginError(
            f"not monotonic: pass at {edge_pass:.6g} V and fail at {edge_fail:.6g} V")
    if gap > resolution + 1e-9:
        raise MarginError(f"boundary bracketed only to {gap * 1e3:.3g} mV")
    return edge_pass, True


def check_pulses(records, sweep, levels):
    """Raise MarginError unless every write of `sweep` at one of `levels` had the WWL
    pulse tpw_ns (to PULSE_TOL_NS): a boundary found with another pulse is no margin."""
    tpw = records["tpw_ns"]
    for lv, _, _, pulse in records[sweep]:
        if lv in levels and abs(pulse - tpw) > PULSE_TOL_NS:
            raise MarginError(f"{sweep} write at {lv:.6g} V had a {pulse:.4g} ns pulse, "
                              f"not tpw = {tpw:.4g} ns")


def _edges(points, level, pass_high):
    """The passing level found and the failing level next to it."""
    fails = [lv for lv, ok in points if not ok]
    if not fails:
        return {level}
    return {level, max(fails) if pass_high else min(fails)}


def wm1_mv(records):
    """WM1 in mV from the write-1 word-line records; returns (mv, exact)."""
    vdd, vddb = records["vdd"], records["vddb"]
    pts = [(lv, write_ok(q, qb, vdd, 1)) for lv, q, qb, _ in records["wm1"]]
    level, exact = boundary(pts, pass_high=True)
    check_pulses(records, "wm1", _edges(pts, level, True))
    return (vddb - level) * 1e3, exact


def wm0_mv(records):
    """WM0 in mV from the write-0 bitline records; returns (mv, exact)."""
    vdd = records["vdd"]
    pts = [(lv, write_ok(q, qb, vdd, 0)) for lv, q, qb, _ in records["wm0"]]
    level, exact = boundary(pts, pass_high=False)
    check_pulses(records, "wm0", _edges(pts, level, False))
    return level * 1e3, exact


# --------------------------------------------------------------------------- curves


class Curve:
    """y = f(x) from samples, x non-decreasing; linear between samples, held at the ends."""

    def __init__(self, xs, ys):
        if len(xs) != len(ys) or len(xs) < 2:
            raise MarginError("a curve needs two or more (x, y) samples")
        for a, b in zip(xs, xs[1:]):
            if b < a:
                raise MarginError("curve input is not sorted")
        for v in list(xs) + list(ys):
            if not math.isfinite(v):
                raise MarginError("curve has a value that is not finite")
        self.xs = [float(v) for v in xs]
        self.ys = [float(v) for v in ys]

    def __call__(self, x):
        xs, ys = self.xs, self.ys
        if x <= xs[0]:
            return ys[0]
        if x >= xs[-1]:
            return ys[-1]
        i = bisect.bisect_right(xs, x)
        x0, x1 = xs[i - 1], xs[i]
        if x1 == x0:
            return ys[i]
        return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - x0) / (x1 - x0)


def _grid(lo, hi, n):
    return [lo + (hi - lo) * k / (n - 1) for k in range(n)]


# Residuals of the loop smaller than this are taken as zero when crossings are sought, so
# that the sub-microvolt ripple of simulated curves along the rails makes no crossing.
CROSS_TOL_V = 1e-4


def crossings(fa, fb, vdd, n=4001, tol=CROSS_TOL_V):
    """Points where the loop closes, y = fb(fa(y)) on [0, vdd], found by sign changes of
    r(y) = fb(fa(y)) - y with a dead band of +-tol.

    fa: Q-inverter (QB -> Q); fb: QB-inverter (Q -> QB). Returns a list of (y, stable):
    r falling through zero is a stable point, rising through zero the metastable one.
    A closing point on a rail (ideal curves) is not reported; only the metastable point
    bounds the lobes.
    """
    ys = _grid(0.0, vdd, n)
    out = []
    last = None
    for k, y in enumerate(ys):
        r = fb(fa(y)) - y
        sign = 1 if r > tol else -1 if r < -tol else 0
        if sign == 0:
            continue
        if last is not None and sign != last[0]:
            ka, ra = last[1], last[2]
            t = ra / (ra - r)
            out.append((ys[ka] + t * (y - ys[ka]), sign < 0))
        last = (sign, k, r)
    return out


def _side(fa, fb, x0, y0, smax):
    """Side of the square with its lower-left corner (x0, y0) on curve A whose upper-right
    corner meets curve B: root of fb(x0 + s) - (y0 + s), which decreases with s."""
    if fb(x0) - y0 <= 0:
        return 0.0
    lo, hi = 0.0, smax
    if fb(x0 + hi) - (y0 + hi) > 0:
        return hi
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if fb(x0 + mid) - (y0 + mid) > 0:
            lo = mid
        else:
            hi = mid
    return lo


def _lobe(fa, fb, start, vdd, n=2001):
    """Largest square in the lobe where x = fa(y) is the left side and y = fb(x) the top:
    lower-left corner on A at height y0 >= start (the middle crossing), upper-right on B.
    In the (Q, QB) plane with fa the Q-inverter this is the lobe of stored 0."""
    def side(y0):
        return _side(fa, fb, fa(y0), y0, vdd)

    ys = _grid(start, vdd, n)
    best_y, best = start, 0.0
    for y in ys:
        s = side(y)
        if s > best:
            best_y, best = y, s
    # refine around the best grid point
    h = (vdd - start) / (n - 1) if n > 1 else 0.0
    for y in _grid(max(start, best_y - h), min(vdd, best_y + h), 201):
        s = side(y)
        if s > best:
            best_y, best = y, s
    return best


def hold_snm_mv(qinv_in, qinv_out, qbinv_in, qbinv_out, vdd):
    """Largest-square hold SNM in mV.

    qinv: the Q-inverter's curve, input QB, output Q (footer on).
    qbinv: the QB-inverter's curve, input Q, output QB.
    Returns (snm_mv, lobe_q0_mv, lobe_q1_mv): the lobe of stored 0 (Q low, QB high) and of
    stored 1. A lobe that does not exist (one crossing: the cell is monostable) is 0.
    """
    fa = Curve(qinv_in, qinv_out)     # Q = fa(QB)
    fb = Curve(qbinv_in, qbinv_out)   # QB = fb(Q)
    # The metastable point bounds both lobes: its QB from the loop QB -> Q -> QB, its Q
    # from the loop Q -> QB -> Q (the same point on smooth curves; on ideal steps, whose
    # point sits on a vertical edge, only this gives both coordinates).
    meta_y = [y for y, stable in crossings(fa, fb, vdd) if not stable]
    meta_x = [x for x, stable in crossings(fb, fa, vdd) if not stable]
    if not meta_y or not meta_x:
        # no metastable point: the loop has one state at most, and no lobe holds a square
        return 0.0, 0.0, 0.0
    y_mid = meta_y[len(meta_y) // 2]   # the middle one, were a curve so ragged as to give more
    x_mid = meta_x[len(meta_x) // 2]
    lobe0 = _lobe(fa, fb, y_mid, vdd)        # stored 0: Q low, QB high
    lobe1 = _lobe(fb, fa, x_mid, vdd)        # stored 1: the same with Q and QB swapped
    return min(lobe0, lobe1) * 1e3, lobe0 * 1e3, lobe1 * 1e3


# --------------------------------------------------------------------------- times


def first_crossing(ts, vs, level, rising, after=None):
    """Time of the first crossing of `level` (rising or falling) at or after `after`,
    interpolated; None when the waveform never crosses."""
    for k in range(1, len(ts)):
        if after is not None and ts[k] < after:
            continue
        a, b = vs[k - 1], vs[k]
        hit = (a < level <= b) if rising else (a > level >= b)
        if hit:
            t = ts[k - 1] + (ts[k] - ts[k - 1]) * (level - a) / (b - a)
            if after is not None and t < after:
                continue
            return t
    return None


def write1_ns(ts, wwl, qb, vdd, vddb):
    """Write-1 time: WWL 50% of VDDB rising to QB below 0.1 VDD, in ns; None if QB never
    falls below 0.1 VDD after the word line rose."""
    t0 = first_crossing(ts, wwl, 0.5 * vddb, rising=True)
    if t0 is None:
        raise MarginError("the word line never reached 50% of VDDB")
    t1 = first_crossing(ts, qb, 0.1 * vdd, rising=False, after=t0)
    if t1 is None:
        return None
    return (t1 - t0) * 1e9


def read_columns(lines):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames): header skipped."""
    cols = None
    for num, raw in enumerate(lines, 1):
        words = raw.split()
        if not words:
            continue
        try:
            vals = [float(w) for w in words]
        except ValueError:
            if num == 1 and cols is None:
                continue          # the header of vector names
            raise MarginError(f"data line {num} not understood: {raw.strip()!r}") from None
        if cols is None:
            cols = [[] for _ in vals]
        if len(vals) != len(cols):
            raise MarginError(f"data line {num} has {len(vals)} columns, not {len(cols)}")
        for c, v in zip(cols, vals):
            c.append(v)
    if not cols:
        raise MarginError("no data")
    return cols
