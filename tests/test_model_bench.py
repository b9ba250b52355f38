"""Tests of the model bench's measurements (analysis/waveforms.py, analysis/model_bench.py)
on waveforms whose answer is known (no simulation)."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "analysis"))

import model_bench  # noqa: E402
import waveforms  # noqa: E402

NS = 1e-9


def ramp(t, start, length, v0, v1):
    if t <= start:
        return v0
    if t >= start + length:
        return v1
    return v0 + (v1 - v0) * (t - start) / length


def grid(t_end, step=0.01 * NS):
    return [k * step for k in range(int(round(t_end / step)) + 1)]


def write_table(path, names, rows, scale="time"):
    lines = [" ".join([scale] + names)]
    lines += [" ".join(f"{v:.9e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# --------------------------------------------------------------------------- crossings


def test_cross_first_last_and_direction():
    ts = grid(10 * NS)
    # up at 2 ns, down at 5 ns, up again at 8 ns (1 V, 0.2 ns edges)
    vs = [ramp(t, 1.9 * NS, 0.2 * NS, 0, 1) - ramp(t, 4.9 * NS, 0.2 * NS, 0, 1)
          + ramp(t, 7.9 * NS, 0.2 * NS, 0, 1) for t in ts]
    assert waveforms.cross(ts, vs, 0.5, rising=True) == pytest.approx(2 * NS, abs=1e-13)
    assert waveforms.cross(ts, vs, 0.5, rising=False) == pytest.approx(5 * NS, abs=1e-13)
    assert waveforms.cross(ts, vs, 0.5, rising=True, last=True) == pytest.approx(8 * NS, abs=1e-13)
    assert waveforms.cross(ts, vs, 0.5, rising=True, after=3 * NS) == pytest.approx(8 * NS,
                                                                                     abs=1e-13)
    with pytest.raises(waveforms.WaveformError):
        waveforms.cross(ts, vs, 0.5, rising=False, after=6 * NS)
    with pytest.raises(waveforms.WaveformError):
        waveforms.cross(ts, vs, 1.5, rising=True)


def test_mean_of_a_known_current():
    ts = grid(10 * NS)
    vs = [ramp(t, 0, 10 * NS, 0, 2e-6) for t in ts]        # 0 to 2 uA linearly
    assert waveforms.mean(ts, vs, 0, 10 * NS) == pytest.approx(1e-6, rel=1e-9)
    assert waveforms.mean(ts, vs, 5 * NS, 10 * NS) == pytest.approx(1.5e-6, rel=1e-9)
    with pytest.raises(waveforms.WaveformError):
        waveforms.mean(ts, vs, 5 * NS, 12 * NS)


# --------------------------------------------------------------------------- tables


def test_table_header_and_garbled_lines(tmp_path):
    path = tmp_path / "t.txt"
    write_table(path, ["v(a)", "v(b)"], [(0, 1, 2), (1e-9, 1, 2)])
    table = waveforms.read_table(path, ["v(a)", "v(b)"])
    assert table["v(b)"] == [2, 2]
    with pytest.raises(waveforms.WaveformError):
        waveforms.read_table(path, ["v(b)", "v(a)"])          # columns swapped
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 1 nan\n")
    with pytest.raises(waveforms.WaveformError):
        waveforms.read_table(path, ["v(a)", "v(b)"])
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 1\n")
    with pytest.raises(waveforms.WaveformError):
        waveforms.read_table(path, ["v(a)", "v(b)"])
    with pytest.raises(waveforms.WaveformError):
        waveforms.read_table(tmp_path / "missing.txt", ["v(a)"])


# --------------------------------------------------------------------------- block figures


def test_bitline_capacitance_from_a_known_discharge():
    # 30 fF discharged by 40 uA from 1.0 V: 1.333 V/ns
    ts = grid(3 * NS, 0.002 * NS)
    vs = [max(0.0, 1.0 - (40e-6 / 30e-15) * max(0.0, t - 1 * NS)) for t in ts]
    cap = model_bench.bitline_capacitance(ts, vs, 1 * NS, 40e-6, 0.6)
    assert cap == pytest.approx(30e-15, rel=1e-3)
    with pytest.raises(model_bench.BenchError):
        model_bench.bitline_capacitance(ts, vs, 1 * NS, 40e-6, 1.2)


def test_sense_trip_and_stack_current():
    # SO falls through 0.5 V at RBL = 0.65 V; the stack carries 10 uA per volt of RBL
    rbl = [k * 0.002 for k in range(501)]
    table = {"v(rbl)": rbl, "v(so)": [1.0 if v < 0.6 else 0.0 if v > 0.7 else 1 - (v - 0.6) / 0.1
                                      for v in rbl],
             "v(vdd)": [1.0] * len(rbl), "i(vac)": [10e-6 * v for v in rbl],
             "v(xcell.q)": [0.0] * len(rbl)}
    got = model_bench.sense_figures(table)
    assert got["V_SENSE_V"] == pytest.approx(0.65, abs=1e-9)
    assert got["I_READ_UA"] == pytest.approx(10 * 0.825, rel=1e-6)
    table["v(xcell.q)"] = [0.5] * len(rbl)
    with pytest.raises(model_bench.BenchError):
        model_bench.sense_figures(table)


def macro_table(access_fall, access_rise, bad_bit=None):
    """A macro read table: CLK rises at 100 and 120 ns (0.1 ns edges); every Q falls
    access_fall after the first and rises access_rise after the second."""
    ts = grid(140 * NS, 0.02 * NS)
    table = {"time": ts, "v(vdd)": [1.0] * len(ts), "v(ne5)": [100 * NS] * len(ts),
             "v(ne6)": [120 * NS] * len(ts), "v(nend)": [140 * NS] * len(ts)}
    table["v(clk)"] = [ramp(t, 99.95 * NS, 0.1 * NS, 0, 1) - ramp(t, 101.45 * NS, 0.1 * NS, 0, 1)
                       + ramp(t, 119.95 * NS, 0.1 * NS, 0, 1) - ramp(t, 121.45 * NS, 0.1 * NS, 0, 1)
                       for t in ts]
    for b in range(8):
        rise = access_rise + (1 * NS if b == bad_bit else 0)
        table[f"v(q{b})"] = [1 - ramp(t, 100 * NS + access_fall - 0.1 * NS, 0.2 * NS, 0, 1)
                             + ramp(t, 120 * NS + rise - 0.1 * NS, 0.2 * NS, 0, 1) for t in ts]
    return table


def test_macro_access_worst_bit_and_value():
    assert model_bench.macro_access(macro_table(4.5 * NS, 4.2 * NS)) == pytest.approx(4.5, abs=1e-6)
    assert model_bench.macro_access(macro_table(4.5 * NS, 4.2 * NS, bad_bit=3)) == \
        pytest.approx(5.2, abs=1e-6)


def test_macro_access_wrong_value_fails():
    table = macro_table(4.5 * NS, 4.2 * NS)
    table["v(q5)"] = [0.0] * len(table["time"])      # Q5 never rises
    with pytest.raises((model_bench.BenchError, waveforms.WaveformError)):
        model_bench.macro_access(table)


def test_model_output_and_error():
    text = "sram_model: note\nmodel_access_ns = 4.2500\nmodel_read_errors = 0\n"
    assert model_bench.model_output(text) == {"model_access_ns": 4.25, "model_read_errors": 0}
    with pytest.raises(model_bench.BenchError):
        model_bench.model_output("model_access_ns = four\n")
    assert model_bench.error_pct(4.0, 5.0) == pytest.approx(20.0)
    assert model_bench.error_pct(6.0, 5.0) == pytest.approx(20.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.error_pct(4.0, 0.0)


# --------------------------------------------------------------------------- return to rest


def test_at_rest_last_crossing_and_never_left():
    ts = grid(20 * NS)
    # a node that falls at 5 ns, bounces up at 8 ns and is back down at 12 ns
    vs = [1 - ramp(t, 5 * NS, 0.2 * NS, 0, 1) + ramp(t, 8 * NS, 0.2 * NS, 0, 0.5)
          - ramp(t, 12 * NS, 0.2 * NS, 0, 0.5) for t in ts]
    got = model_bench.at_rest(ts, vs, 0.1, False, 4 * NS, 19 * NS)
    assert got == pytest.approx(12.0 * NS + 0.2 * NS * 0.8, abs=1e-12)
    # a node already at rest: the access's end itself
    assert model_bench.at_rest(ts, [0.0] * len(ts), 0.1, False, 4 * NS, 19 * NS) == 4 * NS
    # a rising node, and one that never comes back
    up = [ramp(t, 6 * NS, 1 * NS, 0, 1) for t in ts]
    assert model_bench.at_rest(ts, up, 0.9, True, 2 * NS, 19 * NS) == pytest.approx(6.9 * NS,
                                                                                   abs=1e-12)
    with pytest.raises(model_bench.BenchError):
        model_bench.at_rest(ts, up, 0.9, True, 2 * NS, 6.5 * NS)


def idle_table(currents, act_peak=0.0):
    ts = grid(300 * NS, 1 * NS)
    table = {"time": ts, "v(xctrl.act0)": [act_peak if 150 * NS < t < 151.5 * NS else 0.0
                                           for t in ts]}
    for name, value in currents.items():
        # a start-up current before 110 ns that the window must leave out
        table[f"i({name})"] = [-(value * 10 if t < 110 * NS else value) for t in ts]
    return table


def test_idle_current_window_and_magnitudes():
    got = model_bench.idle_current(idle_table({"vdd": 1.2e-6, "vddb": 2e-9, "vdds": -1.5e-9}), 1.0)
    assert got["I_PERIPHERY_UA"] == pytest.approx(1.2035, rel=1e-6)
    assert got["idle_rails"]["vdds"] == pytest.approx(-0.0015, rel=1e-6)
    with pytest.raises(model_bench.BenchError):
        model_bench.idle_current(idle_table({"vdd": 1e-6, "vddb": 0, "vdds": 0}, act_peak=0.9),
                                 1.0)
    short = idle_table({"vdd": 1e-6, "vddb": 0, "vdds": 0})
    short = {k: v[:250] for k, v in short.items()}
    with pytest.raises(model_bench.BenchError):
        model_bench.idle_current(short, 1.0)


# --------------------------------------------------------------------------- write of 1


def write_records(boundary, done=True):
    """Records of a write-1 bisection whose writes succeed at and above `boundary` V."""
    lines = ["vdd 1.0", "vddb 1.3", "tpw_ns 12.9"]
    hi, lo = 1.3, 0.3
    lines.append(f"wm1 1.3 1.0 0.0 12.9")
    lines.append(f"wm1 0.3 0.0 1.0 12.9")
    while hi - lo > 0.002:
        mid = 0.5 * (hi + lo)
        ok = mid >= boundary
        lines.append(f"wm1 {mid:.6f} {1.0 if ok else 0.0} {0.0 if ok else 1.0} 12.9")
        hi, lo = (mid, lo) if ok else (hi, mid)
    if done:
        lines.append("wm_deck_done 1")
    return lines


def test_write_level_and_curve():
    level = model_bench.write_level(write_records(0.95))
    assert level == pytest.approx(0.95, abs=0.003)
    with pytest.raises(model_bench.BenchError):
        model_bench.write_level(write_records(0.95, done=False))
    with pytest.raises(Exception):
        model_bench.write_level(write_records(0.95) + ["wm1 garbled"])

    # t(V) = k / (V - knee) through (1.0 V, 12 ns) and (1.1 V, 6 ns): knee 0.9 V
    curve = model_bench.write_curve(12.0, 1.0, 1.1)
    assert curve["V_WL_KNEE_V"] == pytest.approx(0.9, abs=1e-12)
    with pytest.raises(model_bench.BenchError):
        model_bench.write_curve(12.0, 1.1, 1.0)


def test_write_level_deck_cuts_the_wm_deck():
    text = model_bench.write_level_deck("h.spice", "n.spice", 12.5e-9)
    assert ".param tpw = 1.25e-08" in text
    assert "alterparam q0 = $vddv" not in text and "dc vfqb" not in text
    assert text.rstrip().endswith(".end")
    assert text.count('echo "wm_deck_done 1"') == 1
