"""Controller clock bench: path report, cell functions, side levels and periods."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import ctrl_clock as cc  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NAND2 = "!(A&B)"
CARRY = "(A&B) | (A&CIN) | (B&CIN)"
MUX2 = "(A0&!S) | (A1&S)"


def test_report_gives_each_kind():
    paths = cc.parse_paths((CASES / "ctrl_paths.rpt").read_text())
    assert [p["kind"] for p in paths] == ["reg_reg", "reg_pin", "pin_reg"]
    first = paths[0]
    assert first["start"] == {"kind": "flop", "instance": "element[0]$_SDFFE_PN0P_", "edge": "^"}
    assert first["end"]["kind"] == "flop" and first["end"]["edge"] == "^"
    assert first["stages"][0]["cell"] == "sky130_fd_sc_hd__buf_2"
    assert first["stages"][0]["input"] == "A" and first["stages"][0]["output"] == "X"
    assert all(s["instance"] for s in first["stages"])
    assert paths[1]["stages"] == [] and paths[1]["end"] == {"kind": "port", "name": "sram_a[0]", "edge": "v"}
    assert paths[2]["start"] == {"kind": "port", "name": "sram_q[6]", "edge": "v"}


def test_report_without_its_end_fails():
    text = (CASES / "ctrl_paths.rpt").read_text().replace("== end", "")
    with pytest.raises(cc.ClockError):
        cc.parse_paths(text)


def test_report_without_arrival_fails():
    text = (CASES / "ctrl_paths.rpt").read_text().replace("data arrival time", "")
    with pytest.raises(cc.ClockError):
        cc.parse_paths(text)


def test_empty_report_fails():
    with pytest.raises(cc.ClockError):
        cc.parse_paths("== reg_reg rise_to\n== end\n")


def test_functions_evaluate():
    assert cc.evaluate(NAND2, {"A": 1, "B": 1}) is False
    assert cc.evaluate(NAND2, {"A": 0, "B": 1}) is True
    assert cc.evaluate(CARRY, {"A": 1, "B": 0, "CIN": 1}) is True
    with pytest.raises(cc.ClockError):
        cc.evaluate("A^B", {"A": 1, "B": 0})


def test_side_levels_pass_the_edge():
    assert cc.sensitise(NAND2, ["A", "B"], "A", inverting=True) == {"B": 1}
    assert cc.sensitise(MUX2, ["A0", "A1", "S"], "A1", inverting=False) == {"A0": 0, "S": 1}
    sides = cc.sensitise(CARRY, ["A", "B", "CIN"], "CIN", inverting=False)
    assert sides["A"] != sides["B"]


def test_side_levels_fail_on_the_wrong_sense():
    with pytest.raises(cc.ClockError):
        cc.sensitise(NAND2, ["A", "B"], "A", inverting=False)


def test_liberty_functions_read_outputs_only():
    text = '''cell ("x_1") { pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "!A"; } }
        cell ("y_1") { pin ("A") { direction : "input"; } }'''
    assert cc.liberty_functions(text, ["x_1", "y_1"]) == {"x_1": {"Y": "!A"}, "y_1": {}}
    with pytest.raises(cc.ClockError):
        cc.liberty_functions(text, ["nokit_cell"])


def test_netlist_instances():
    text = "sky130_fd_sc_hd__nand2_1 _510_ (\n .A(_140_),\n .B(\\tick[2] ),\n .Y(_220_)\n );\n"
    assert cc.parse_netlist(text) == {"_510_": ("sky130_fd_sc_hd__nand2_1",
                                                {"A": "_140_", "B": "tick[2]", "Y": "_220_"})}
    with pytest.raises(cc.ClockError):
        cc.parse_netlist("module m(); endmodule")


def fake_paths():
    flop = {"kind": "flop", "instance": "f", "edge": "^"}
    return [dict(kind="reg_reg", start=flop, end={"kind": "flop", "instance": "g", "edge": "^"}, stages=[]),
            dict(kind="reg_reg", start=flop, end={"kind": "flop", "instance": "h", "edge": "v"}, stages=[]),
            dict(kind="reg_pin", start=flop, end={"kind": "port", "name": "sram_clk", "edge": "^"}, stages=[]),
            dict(kind="pin_reg", start={"kind": "port", "name": "sram_q[0]", "edge": "^"},
                 end={"kind": "flop", "instance": "g", "edge": "^"}, stages=[])]


SETUP = {1: (40e-9, 5e-9), 0: (20e-9, 50e-9)}


def test_periods_add_each_kind_of_set_up():
    delays = {0: (300e-9, 1.0), 1: (200e-9, 0.0), 2: (60e-9, 1.0), 3: (100e-9, 1.0)}
    needs = cc.periods(fake_paths(), delays, SETUP, 1000)
    assert needs[0] == pytest.approx(305)
    assert needs[1] == pytest.approx(250)
    assert needs[2] == pytest.approx(60 + cc.MACRO_SETUP_NS)
    assert needs[3] == pytest.approx((60 + cc.MACRO_ACCESS_NS + 100 + 5) / 2)


def test_periods_in_either_order():
    delays = {0: (200e-9, 1.0), 1: (300e-9, 0.0), 2: (60e-9, 1.0), 3: (100e-9, 1.0)}
    needs = cc.periods(fake_paths(), delays, SETUP, 1000)
    assert needs[0] == pytest.approx(205) and needs[1] == pytest.approx(350)


def test_a_path_that_did_not_switch_fails():
    delays = {0: (300e-9, 0.1), 1: (200e-9, 0.0), 2: (60e-9, 1.0), 3: (100e-9, 1.0)}
    with pytest.raises(cc.ClockError):
        cc.periods(fake_paths(), delays, SETUP, 1000)


def test_a_path_near_its_window_fails():
    delays = {0: (900e-9, 1.0), 1: (200e-9, 0.0), 2: (60e-9, 1.0), 3: (100e-9, 1.0)}
    with pytest.raises(cc.ClockError):
        cc.periods(fake_paths(), delays, SETUP, 1000)


def test_setup_needs_both_edges():
    log = "setup dir 1 clk_to_q_ns 4.4E-08 setup_ns 6.9E-09\n"
    with pytest.raises(cc.ClockError):
        cc.read_setup(log)
    log += "setup dir 0 clk_to_q_ns 2.6E-08 setup_ns 5.0E-08\n"
    assert cc.read_setup(log) == {1: (4.4e-08, 6.9e-09), 0: (2.6e-08, 5.0e-08)}


def test_delays_need_every_path():
    log = "path 0 delay_ns 2.0E-07 1.0E-07 end_level 1.0\n"
    assert cc.read_delays(log, 1) == {0: (pytest.approx(1e-7), 1.0)}
    with pytest.raises(cc.ClockError):
        cc.read_delays(log, 2)
