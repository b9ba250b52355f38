"""Tests of the measurements of analysis/screen_bench.py on word lines whose answer is known
(no simulation)."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "analysis"))

import screen_bench  # noqa: E402

NS = 1e-9


def trapezoid(t, start, rise, width, fall, level):
    """A pulse that rises from `start` for `rise`, is at `level` (50% to 50% width `width`)
    and falls for `fall`."""
    up50 = start + rise / 2
    down0 = up50 + width - fall / 2
    if t < start:
        return 0.0
    if t < start + rise:
        return level * (t - start) / rise
    if t < down0:
        return level
    if t < down0 + fall:
        return level * (1 - (t - down0) / fall)
    return 0.0


def grid(t_end, step=0.01 * NS):
    return [k * step for k in range(int(round(t_end / step)) + 1)]


def test_pulse_width_and_level_known():
    # 50% to 50% width 6 ns, slow rise and fast fall: a factor of 2 or a swapped edge shows
    ts = grid(20 * NS)
    wl = [trapezoid(t, 2 * NS, 2 * NS, 6 * NS, 0.4 * NS, 1.3) for t in ts]
    rail = [1.3] * len(ts)
    found = screen_bench.pulses(ts, wl, rail)
    assert len(found) == 1
    start, end, level = found[0]
    assert start == pytest.approx(3 * NS, abs=1e-12)
    assert end - start == pytest.approx(6 * NS, abs=1e-12)
    assert level == pytest.approx(1.3, abs=1e-9)


def test_pulse_threshold_follows_the_rail():
    # on a 1.2 V rail a line that reaches only 0.55 V never crosses 50%
    ts = grid(10 * NS)
    wl = [trapezoid(t, 1 * NS, 1 * NS, 4 * NS, 1 * NS, 0.55) for t in ts]
    assert screen_bench.pulses(ts, wl, [1.2] * len(ts)) == []
    found = screen_bench.pulses(ts, wl, [1.0] * len(ts))
    assert len(found) == 1 and found[0][1] - found[0][0] > 3 * NS


def test_rise_under_a_drooping_rail_is_found():
    # the sample at 2 ns lies above half of the rail at 3 ns but below half of the rail at 2 ns
    ts = [0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9]
    rail = [1.2, 1.2, 1.1864, 1.1825, 1.19, 1.2, 1.2]
    wl = [0.0, 0.19, 0.593, 0.9586, 1.19, 1.2, 0.0]
    found = screen_bench.pulses(ts, wl, rail)
    assert len(found) == 1
    start, end, _ = found[0]
    assert 2e-9 < start < 3e-9
    assert 5e-9 < end < 6e-9


def test_level_is_mid_pulse_not_overshoot():
    ts = grid(12 * NS)
    wl = [trapezoid(t, 1 * NS, 0.5 * NS, 8 * NS, 0.5 * NS, 1.2) for t in ts]
    wl = [v + (0.05 if 1.5 * NS <= t < 1.8 * NS else 0.0) for t, v in zip(ts, wl)]
    (_, _, level), = screen_bench.pulses(ts, wl, [1.2] * len(ts))
    assert level == pytest.approx(1.2, abs=1e-9)


def test_pulse_unended_or_garbled_fails():
    ts = grid(5 * NS)
    wl = [1.3 if t > 2 * NS else 0.0 for t in ts]
    with pytest.raises(screen_bench.BenchError, match="never ended"):
        screen_bench.pulses(ts, wl, [1.3] * len(ts))
    with pytest.raises(screen_bench.BenchError):
        screen_bench.pulses(ts, wl[:-1], [1.3] * len(ts))
    with pytest.raises(screen_bench.BenchError):
        screen_bench.pulses([], [], [])


def _found(widths, levels, t0):
    return [(t0 + k * 40 * NS, t0 + k * 40 * NS + w, lv)
            for k, (w, lv) in enumerate(zip(widths, levels))]


def test_mode_pulse_means_and_spreads_in_both_orders():
    widths = [4.0 * NS, 4.2 * NS, 4.1 * NS, 4.3 * NS]
    levels = [1.30, 1.28, 1.29, 1.31]
    for order in (1, -1):
        found = _found(widths[::order], levels[::order], 100 * NS)
        width, level, dw, dl = screen_bench.mode_pulse(found, (90 * NS, 300 * NS))
        assert width == pytest.approx(4.15 * NS, abs=1e-15)
        assert level == pytest.approx(1.295, abs=1e-9)
        assert dw == pytest.approx(0.3 * NS, abs=1e-15)
        assert dl == pytest.approx(0.03, abs=1e-9)


def test_mode_pulse_counts_only_its_window():
    found = _found([4 * NS] * 4, [1.3] * 4, 100 * NS) + _found([6 * NS] * 4, [1.2] * 4,
                                                              400 * NS)
    assert screen_bench.mode_pulse(found, (90 * NS, 300 * NS))[0] == pytest.approx(4 * NS)
    assert screen_bench.mode_pulse(found, (300 * NS, 600 * NS))[0] == pytest.approx(6 * NS)
    with pytest.raises(screen_bench.BenchError, match="not 4"):
        screen_bench.mode_pulse(found[:3], (90 * NS, 300 * NS))


def test_wm_deck_takes_pulse_and_level():
    deck = screen_bench.wm_deck("/h.spice", "/n.spice", 6.25e-9, 1.1937)
    lines = deck.split("\n")
    assert lines[0].startswith("MagazineSRAM wm")
    assert '.include "/h.spice"' in lines and '.include "/n.spice"' in lines
    assert ".param tpw = 6.25e-09" in lines
    assert "VDDB vddb 0 1.1937" in lines
    assert "$ROOT" not in deck


def test_wm_deck_fails_without_its_lines(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "wm.sp").write_text("title\nVDDB vddb 0 {vdd+vboost}\n")
    monkeypatch.setattr(screen_bench, "ROOT", tmp_path)
    with pytest.raises(screen_bench.BenchError, match="tpw"):
        screen_bench.wm_deck("/h", "/n", 6e-9, 1.2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(screen_bench.BenchError, match="missing"):
        screen_bench.read_table(tmp_path / "pulses.txt", 5)
    (tmp_path / "pulses.txt").write_text("time a b\n0 1 2\n1e-9 1 2\n")
    with pytest.raises(screen_bench.BenchError, match="3 columns"):
        screen_bench.read_table(tmp_path / "pulses.txt", 5)


def test_main_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert screen_bench.main() != 0
