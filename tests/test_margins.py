"""Tests of analysis/margins.py (write margins, largest-square hold SNM, write-1 time) on
curves and records whose answer is known (tests/cases/), and of the argument checks of
analysis/run_margins.py (no simulation)."""

import glob
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "analysis"))

import margins  # noqa: E402
import run_margins  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case_path(name):
    return os.path.join(CASES, name)


def read_lines(name):
    with open(case_path(name)) as fh:
        return [ln for ln in fh if not ln.lstrip().startswith("#")]


def load_butterfly(name):
    vdd, expect, qinv, qbinv = None, {}, [], []
    for line in read_lines(name):
        w = line.split()
        if not w:
            continue
        if w[0] == "vdd":
            vdd = float(w[1])
        elif w[0] == "expect":
            expect[w[1]] = float(w[2])
        elif w[0] == "qinv":
            qinv.append((float(w[1]), float(w[2])))
        elif w[0] == "qbinv":
            qbinv.append((float(w[1]), float(w[2])))
        else:
            raise AssertionError(f"{name}: line not understood: {line!r}")
    return vdd, expect, qinv, qbinv


# ------------------------------------------------------------------ hold SNM, known cases

BUTTERFLIES = sorted(os.path.basename(p) for p in glob.glob(case_path("snm_*.txt")))


def test_butterfly_cases_present():
    assert len(BUTTERFLIES) >= 5, BUTTERFLIES


@pytest.mark.parametrize("name", BUTTERFLIES)
def test_snm_known_case(name):
    vdd, expect, qinv, qbinv = load_butterfly(name)
    snm, lobe0, lobe1 = margins.hold_snm_mv(
        [p[0] for p in qinv], [p[1] for p in qinv],
        [p[0] for p in qbinv], [p[1] for p in qbinv], vdd)
    got = {"hold_snm_mv": snm, "hold_snm_q0_mv": lobe0, "hold_snm_q1_mv": lobe1}
    for key, want in expect.items():
        assert got[key] == pytest.approx(want, abs=0.1), (key, got)


def test_snm_swapping_inverters_swaps_lobes():
    vdd, _, qinv, qbinv = load_butterfly("snm_step_asym.txt")
    a = margins.hold_snm_mv([p[0] for p in qinv], [p[1] for p in qinv],
                            [p[0] for p in qbinv], [p[1] for p in qbinv], vdd)
    b = margins.hold_snm_mv([p[0] for p in qbinv], [p[1] for p in qbinv],
                            [p[0] for p in qinv], [p[1] for p in qinv], vdd)
    assert a[1] == pytest.approx(b[2], abs=0.1)
    assert a[2] == pytest.approx(b[1], abs=0.1)


def _tanh_inverter(vdd, trip, gain, n=451):
    xs = [vdd * k / (n - 1) for k in range(n)]
    ys = [0.5 * vdd * (1 - math.tanh(gain * (x - trip) / vdd)) for x in xs]
    return xs, ys


def _snm_by_diagonals(qinv, qbinv, vdd, n=6001):
    """Independent method: along each line Q - QB = c, a decreasing curve is met once;
    the square's side is the Q distance between the two curves on that line (the
    diagonal over sqrt 2). Stored 0: QB-inverter beyond Q-inverter; stored 1: opposite."""
    def meet(points, c):
        # points as (Q, QB) polyline, Q - QB increasing along it when QB falls
        for (q0, b0), (q1, b1) in zip(points, points[1:]):
            d0, d1 = q0 - b0 - c, q1 - b1 - c
            if d0 == 0:
                return q0
            if d0 * d1 < 0:
                return q0 + (q1 - q0) * d0 / (d0 - d1)
        return None
    a_pts = sorted(((q, b) for b, q in zip(*qinv)), key=lambda p: p[0] - p[1])
    b_pts = sorted(((q, b) for q, b in zip(*qbinv)), key=lambda p: p[0] - p[1])
    best0 = best1 = 0.0
    for k in range(n):
        c = -vdd + 2 * vdd * k / (n - 1)
        qa, qb = meet(a_pts, c), meet(b_pts, c)
        if qa is None or qb is None:
            continue
        best0 = max(best0, qb - qa)
        best1 = max(best1, qa - qb)
    return min(best0, best1) * 1e3, best0 * 1e3, best1 * 1e3


@pytest.mark.parametrize("trip_a,trip_b,gain", [(0.45, 0.45, 8.0), (0.40, 0.30, 6.0),
                                                 (0.30, 0.55, 12.0)])
def test_snm_smooth_curves_agree_with_diagonal_method(trip_a, trip_b, gain):
    vdd = 0.9
    qinv = _tanh_inverter(vdd, trip_a, gain)
    qbinv = _tanh_inverter(vdd, trip_b, gain)
    got = margins.hold_snm_mv(qinv[0], qinv[1], qbinv[0], qbinv[1], vdd)
    ref = _snm_by_diagonals(qinv, qbinv, vdd)
    for g, r in zip(got, ref):
        assert g == pytest.approx(r, abs=0.5)


def test_snm_ignores_ripple_on_the_rails():
    # simulated curves end a few hundred nV beyond the rails (seen at fs_cold); no lobe
    # may vanish for it
    vdd = 0.9
    xs, ys = _tanh_inverter(vdd, 0.45, 8.0)
    ys = [y + (6e-5 if k % 3 == 0 else -4e-7) for k, y in enumerate(ys)]
    snm, lobe0, lobe1 = margins.hold_snm_mv(xs, ys, xs, ys, vdd)
    assert lobe0 > 200 and lobe1 > 200
    assert lobe0 == pytest.approx(lobe1, abs=1.0)


def test_curve_rejects_unsorted_input():
    with pytest.raises(margins.MarginError):
        margins.Curve([0, 0.5, 0.4], [1, 0.5, 0])


# ------------------------------------------------------------------ write margins


def load_records(name):
    return margins.read_records(read_lines(name))


def test_wm_normal_case():
    rec = load_records("wm_records_normal.txt")
    wm1, exact1 = margins.wm1_mv(rec)
    wm0, exact0 = margins.wm0_mv(rec)
    assert exact1 and exact0
    assert wm1 == pytest.approx(179.296875, abs=1e-6)
    assert wm0 == pytest.approx(312.890625, abs=1e-6)
    assert rec["done"] and rec["tpw_ns"] == 10


def test_wm1_negative_is_not_clipped():
    rec = load_records("wm_records_negative.txt")
    wm1, exact = margins.wm1_mv(rec)
    assert exact
    assert wm1 == pytest.approx(-105.46875, abs=1e-6)
    assert margins.wm0_mv(rec)[0] == pytest.approx(150.0, abs=1e-6)


def test_wm1_never_passing_is_a_bound():
    rec = load_records("wm_records_neverpass.txt")
    wm1, exact = margins.wm1_mv(rec)
    assert not exact
    assert wm1 == pytest.approx(-600.0, abs=1e-6)


def test_wm_nonmonotonic_refused():
    rec = load_records("wm_records_nonmonotonic.txt")
    with pytest.raises(margins.MarginError, match="monotonic"):
        margins.wm1_mv(rec)


def test_wm_coarse_bracket_refused():
    rec = load_records("wm_records_coarse.txt")
    with pytest.raises(margins.MarginError, match="2 mV|bracketed"):
        margins.wm0_mv(rec)


def test_wm_never_failing_refused():
    with pytest.raises(margins.MarginError, match="never failed"):
        margins.boundary([(1.0, True), (1.2, True)], pass_high=True)


def test_records_unparsed_line_refused():
    with pytest.raises(margins.MarginError, match="not understood"):
        margins.read_records(["vdd 0.9", "vddb 1.2", "wm1 1.2 0.9"])


def test_records_without_supply_refused():
    with pytest.raises(margins.MarginError, match="vddb"):
        margins.read_records(["vdd 0.9", "tpw_ns 12", "wm1 1.2 0.9 0 12"])


def test_records_without_pulse_refused():
    with pytest.raises(margins.MarginError, match="tpw_ns"):
        margins.read_records(["vdd 0.9", "vddb 1.2", "wm1 1.2 0.9 0 12"])
    with pytest.raises(margins.MarginError, match="not understood"):
        margins.read_records(["vdd 0.9", "vddb 1.2", "tpw_ns 12", "wm1 1.2 0.9 0"])


def test_wm_boundary_with_wrong_pulse_refused():
    rec = load_records("wm_records_wrongpulse.txt")
    with pytest.raises(margins.MarginError, match="6 ns pulse"):
        margins.wm1_mv(rec)
    with pytest.raises(margins.MarginError, match="24 ns pulse"):
        margins.wm0_mv(rec)


def test_wm_pulse_checked_on_both_sides_of_the_boundary():
    # the same wrong pulse on the passing record next to the boundary is refused too
    rec = load_records("wm_records_normal.txt")
    rec["wm1"] = [(lv, q, qb, 5.0 if lv == 1.020703125 else p)
                  for lv, q, qb, p in rec["wm1"]]
    with pytest.raises(margins.MarginError, match="5 ns pulse"):
        margins.wm1_mv(rec)


def test_write_ok_needs_half_vdd_lead():
    assert margins.write_ok(0.70, 0.20, 0.9, 1)        # lead 0.5 V > 0.45 V
    assert not margins.write_ok(0.60, 0.20, 0.9, 1)    # lead 0.4 V: unresolved, a failure
    assert margins.write_ok(0.0, 0.9, 0.9, 0)
    assert not margins.write_ok(0.9, 0.0, 0.9, 0)


# ------------------------------------------------------------------ write-1 time


def test_write1_time_known_crossing():
    # WWL: 0 -> 1.2 V ramp from 2.1 to 2.2 ns (50% at 2.15 ns); QB falls linearly from
    # 0.9 V at 3 ns to 0 at 12 ns, so it crosses 0.09 V at 11.1 ns: 8.95 ns.
    ts = [k * 0.01e-9 for k in range(2001)]
    wwl = [min(1.2, max(0.0, (t - 2.1e-9) / 0.1e-9 * 1.2)) for t in ts]
    qb = [0.9 if t < 3e-9 else max(0.0, 0.9 * (1 - (t - 3e-9) / 9e-9)) for t in ts]
    assert margins.write1_ns(ts, wwl, qb, 0.9, 1.2) == pytest.approx(8.95, abs=1e-6)


def test_write1_time_none_when_never_written():
    ts = [k * 0.1e-9 for k in range(200)]
    wwl = [0.0 if t < 2e-9 else 1.2 for t in ts]
    qb = [0.9] * len(ts)
    assert margins.write1_ns(ts, wwl, qb, 0.9, 1.2) is None


def test_read_columns_wrdata():
    lines = [" time            v(xc.q)        \n",
             " 0.00000000e+00  9.0e-01 \n",
             " 1.00000000e-13  8.9e-01 \n"]
    cols = margins.read_columns(lines)
    assert cols == [[0.0, 1e-13], [0.9, 0.89]]
    with pytest.raises(margins.MarginError):
        margins.read_columns(lines + [" 2e-13 nan? \n"])


# ------------------------------------------------------------------ run_margins arguments


def test_run_margins_maps_processes():
    o = run_margins.parse_args(["--process", "ss", "--vdd", "0.9", "--temp", "0"])
    assert o["corner"] == "ss_cold" and o["samples"] == 50
    assert {p: run_margins.parse_args(["--process", p, "--vdd", "1.0", "--temp", "27"])
            ["corner"] for p in ("tt", "ss", "ff", "sf", "fs")} == {
        "tt": "tt", "ss": "ss_cold", "ff": "ff_hot", "sf": "sf_cold", "fs": "fs_cold"}


def test_run_margins_command_line():
    o = run_margins.parse_args(["--process", "fs", "--vdd", "0.9", "--temp", "0",
                                "--samples", "10"])
    cmd = run_margins.command(o, "build/margins/x")
    assert cmd[:4] == ["signoff", "sim", "signoff/sram.toml", "wm"]
    assert cmd[cmd.index("--corner") + 1] == "fs_cold"
    assert "vdd=0.9" in cmd and "temp=0" in cmd
    assert cmd[cmd.index("--samples") + 1] == "10"


@pytest.mark.parametrize("argv,words", [
    (["--process", "nokit", "--vdd", "0.9", "--temp", "0"], ["nokit", "tt, ss, ff, sf, fs"]),
    (["--process", "ss", "--vdd", "0.8", "--temp", "0"], ["0.8", "0.9 to 1.1"]),
    (["--process", "ss", "--vdd", "1.2", "--temp", "0"], ["1.2", "0.9 to 1.1"]),
    (["--process", "ss", "--vdd", "high", "--temp", "0"], ["high", "0.9 to 1.1"]),
    (["--process", "ss", "--vdd", "0.9", "--temp", "cold"], ["cold"]),
    (["--process", "ss", "--vdd", "0.9", "--temp", "0", "--samples", "1"], ["2 or more"]),
])
def test_run_margins_rejects(argv, words):
    with pytest.raises(run_margins.UsageError) as err:
        run_margins.parse_args(argv)
    for w in words:
        assert w in str(err.value)


def test_run_margins_bad_args_run_nothing(monkeypatch, capsys):
    called = []
    monkeypatch.setattr(run_margins.subprocess, "run",
                        lambda *a, **k: called.append(a))
    rc = run_margins.main(["--process", "xx", "--vdd", "0.9", "--temp", "0"])
    assert rc != 0 and not called
    assert "allowed are tt, ss, ff, sf, fs" in capsys.readouterr().err
    rc = run_margins.main(["--process", "ss", "--vdd", "1.15", "--temp", "0"])
    assert rc != 0 and not called


def test_run_margins_fails_on_missing_figure(tmp_path, monkeypatch, capsys):
    out = tmp_path
    for k in (1, 2):
        d = out / "spec" / "wm" / f"fs_cold_temp_0.0_vdd_0.9_sample_{k}"
        d.mkdir(parents=True)
        text = "write_margin_mv = 120.0\n" + ("hold_snm_mv = 350.0\n" if k == 1 else "")
        (d / "post.log").write_text(text)
    monkeypatch.setattr(run_margins.subprocess, "run",
                        lambda *a, **k: type("P", (), {"returncode": 0})())
    monkeypatch.setattr(run_margins.os.path, "join",
                        _join_redirect(str(out)))
    rc = run_margins.main(["--process", "fs", "--vdd", "0.9", "--temp", "0",
                           "--samples", "2"])
    assert rc == 1
    assert "hold_snm_mv" in capsys.readouterr().err


def _join_redirect(out):
    real = os.path.join

    def join(*parts):
        if parts[:2] == ("build", "margins"):
            return out
        return real(*parts)
    return join


def test_stats():
    mean, sigma, low, n = run_margins.stats([100.0, 110.0, 120.0])
    assert (mean, n) == (110.0, 3)
    assert sigma == pytest.approx(10.0)
    assert low == pytest.approx(80.0)


def test_records_footer_gap():
    rec = margins.read_records(["vdd 0.9", "vddb 1.2", "tpw_ns 18", "g1_gap_ns 1.85"])
    assert rec["g1_gap_ns"] == pytest.approx(1.85)
    for garbled in ("g1_gap_ns", "g1_gap_ns 1.2 3", "g1_gap_ns early"):
        with pytest.raises(margins.MarginError, match="not understood"):
            margins.read_records(["vdd 0.9", "vddb 1.2", "tpw_ns 18", garbled])


def test_wm_post_refuses_missing_footer_gap(tmp_path, capsys):
    import wm_post
    normal = "".join(read_lines("wm_records_normal.txt"))
    (tmp_path / "wm_records.txt").write_text(normal)
    assert wm_post.main(["wm_post", str(tmp_path)]) == 1
    assert "g1_gap_ns" in capsys.readouterr().err
    # a gap that was never measured (the deck's initial 1e9) is refused as well
    (tmp_path / "wm_records.txt").write_text(normal + "g1_gap_ns 1e9\n")
    assert wm_post.main(["wm_post", str(tmp_path)]) == 1
    assert "g1_gap_ns" in capsys.readouterr().err
