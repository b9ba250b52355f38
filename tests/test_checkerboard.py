"""Tests of the checkerboard stimulus and read-back check (analysis/checkerboard.py) and of
the argument checks of `make array` (analysis/run_array.py). No simulation is run: the
read-back check is fed waveforms written here whose answer is known."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))
import checkerboard as cb  # noqa: E402
import run_array  # noqa: E402


def test_word_values_are_the_physical_checkerboard():
    # cell (r, c) stores (r + c) mod 2; bit b of word A0 sits in column 2b + A0
    for addr in range(32):
        row, a0 = addr >> 1, addr & 1
        want = sum((((row + 2 * b + a0) % 2) << b) for b in range(8))
        assert cb.word_value(addr, False) == want
        assert cb.word_value(addr, True) == want ^ 0xFF


def test_read_order_alternates_values():
    vals = [cb.word_value(a, False) for a in cb.ORDER]
    assert sorted(cb.ORDER) == list(range(32))
    assert all(vals[i] != vals[i + 1] for i in range(31))


def test_every_write_of_ones_is_followed_by_a_read_of_that_word():
    cyc, _ = cb.schedule("array")
    for i, c in enumerate(cyc):
        if c["op"] == "write" and c["data"] == 0xFF:
            assert cyc[i + 1]["op"] == "read" and cyc[i + 1]["addr"] == c["addr"]


def test_idle_edges_with_junk_follow_the_first_and_last_read_of_ones_of_each_pattern():
    cyc, _ = cb.schedule("array")
    idles = [i for i, c in enumerate(cyc) if c["op"] == "idle" and i > 1]
    assert len(idles) == 4
    for i in idles:
        assert cyc[i]["we"] == 1
        assert cyc[i - 1]["op"] == "read" and cyc[i - 1]["data"] == 0xFF
        assert cyc[i]["addr"] != cyc[i - 1]["addr"]
        assert cyc[i - 2]["op"] == "write" and cyc[i - 2]["addr"] == cyc[i - 1]["addr"]
    rows = sorted({cyc[i - 1]["addr"] >> 1 for i in idles})
    assert rows[0] == 0 and rows[-1] == 15
    writes = [c for c in cyc if c["op"] == "write"]
    readback = [c for c in cyc if c["op"] == "read" and c["readback"]]
    assert len(writes) == 64 and len(readback) * 8 == 512


def _waveform(kind, vdd=1.0, corrupt=None, stop=None, wdog_at=None, pulse=5e-9, late=None):
    """Ideal waveforms: each read's value appears 5 ns after its clock edge (late: after
    that many seconds instead, for one read), CLK is high for 1.5 ns at every edge, and each
    write raises its row's word line for `pulse` seconds."""
    cyc, t_end = cb.schedule(kind)
    lengths = cb.cycle_lengths(vdd)
    t_end = t_end.seconds(lengths)
    events, edges, wwl = [], [], []
    for c in cyc:
        start = c["start"].seconds(lengths)
        if c["op"] != "hold":
            edges.append(start)
        if c["op"] == "read":
            val = c["data"]
            if corrupt and corrupt == (c["addr"], c["readback"]):
                val ^= 0x01
                corrupt = None
            delay = 5e-9
            if late and late[0] == (c["addr"], c["readback"]):
                delay, late = late[1], None
            events.append((start + delay, val))
        if c["op"] == "write":
            wwl.append((start + 2e-9, start + 2e-9 + pulse, c["addr"] >> 1))
    rows, q, t, k = [], 0, 0.0, 0
    step = 0.25e-9
    vwl = vdd + 0.3
    while t <= t_end and (stop is None or t <= stop):
        while k < len(events) and events[k][0] <= t:
            q = events[k][1]
            k += 1
        clk = vdd if any(e <= t < e + 1.5e-9 for e in edges) else 0.0
        wd = vdd if (wdog_at and wdog_at <= t < wdog_at + 5e-9) else 0.0
        lines = [0.0] * 16
        for a, b, row in wwl:
            if a <= t < b:
                lines[row] = vwl
        rows.append([t, clk] + [vdd if (q >> b) & 1 else 0.0 for b in range(8)]
                    + [wd, vdd] + lines)
        t += step
    return rows


def test_clean_waveform_has_no_error():
    figs, _ = cb.check("array", _waveform("array"), 1.0, vwl=1.3)
    assert figs["errors"] == 0 and figs["bits_checked"] == 512 and figs["wdog_pulses"] == 0
    assert figs["access_ns"] == pytest.approx(5.0, abs=0.3)


def test_one_wrong_bit_is_one_error():
    figs, _ = cb.check("array", _waveform("array", corrupt=(9, True)), 1.0, vwl=1.3)
    assert figs["errors"] == 1


def test_the_slowest_read_sets_the_access_time():
    for late in (7e-9, 9e-9):
        figs, _ = cb.check("array", _waveform("array", late=((12, True), late)), 1.0, vwl=1.3)
        assert figs["access_ns"] == pytest.approx(late * 1e9, abs=0.3)


def test_bits_never_read_count_as_errors():
    _, t_end = cb.schedule("array")
    stop = t_end.seconds(cb.cycle_lengths(1.0)) / 2
    figs, _ = cb.check("array", _waveform("array", stop=stop), 1.0, vwl=1.3)
    assert figs["bits_checked"] < 512
    assert figs["errors"] >= 512 - figs["bits_checked"]


def test_a_watchdog_pulse_is_an_error():
    figs, _ = cb.check("array", _waveform("array", wdog_at=500e-9), 1.0, vwl=1.3)
    assert figs["wdog_pulses"] == 1 and figs["errors"] == 1


def test_shortest_word_line_pulse_is_found():
    for pulse in (4e-9, 9e-9):
        figs, _ = cb.check("array", _waveform("array", pulse=pulse), 1.0, vwl=1.3)
        assert figs["wwl_pulse_min_ns"] == pytest.approx(pulse * 1e9, abs=0.3)
        assert figs["writes_seen"] == 64


def test_cycles_follow_the_supply():
    _, t_end = cb.schedule("array")
    assert cb.cycle_lengths(0.9) == dict(write=60e-9, read=25e-9, idle=10e-9)
    assert cb.cycle_lengths(1.0) == dict(write=40e-9, read=16e-9, idle=8e-9)
    assert cb.cycle_lengths(1.1) == cb.cycle_lengths(1.0)
    assert t_end.seconds(cb.cycle_lengths(0.9)) > 1.4 * t_end.seconds(cb.cycle_lengths(1.0))


def test_garbled_data_is_refused(tmp_path):
    bad = tmp_path / "checkerboard_q.txt"
    bad.write_text("0.0 1.0 x 0.5\n")
    with pytest.raises(ValueError):
        cb.read_rows(bad)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        cb.read_rows(empty)


def test_generated_decks_are_current():
    for kind in ("array", "screen", "retention"):
        assert (ROOT / "benches" / f"{kind}.sp").read_text() == cb.deck(kind)


@pytest.mark.parametrize("proc,vdd", [("xx", "1.0"), ("nokit", "1.0"), ("tt", "1.3"),
                                      ("tt", "0.8"), ("tt", "abc")])
def test_make_array_refuses_bad_arguments(proc, vdd):
    with pytest.raises(ValueError) as e:
        run_array.check_args(proc, vdd)
    assert "allowed" in str(e.value)


def test_make_array_maps_process_to_corner():
    assert run_array.check_args("ss", "0.9") == ("ss_cold", 0.9)
    assert run_array.check_args("tt", "1.0") == ("tt", 1.0)


def test_generated_array_is_current():
    sys.path.insert(0, str(ROOT / "cells"))
    import gen_array
    assert (ROOT / "cells" / "sram_array.sp").read_text() == gen_array.netlist()
