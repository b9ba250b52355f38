#!/usr/bin/env python3
"""Controller clock at transistor level: the March C- controller's worst paths on the kit's hd cells."""

import itertools
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))
from decks import DeckError, run_deck  # noqa: E402
from run_flow import CONFIG, FlowError, stock_flow  # noqa: E402

HD = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
# The hd library's lowest supply: it only ranks the paths that are then simulated at 0.9 V
RANK_LIBERTY = HD / "lib" / "sky130_fd_sc_hd__ss_n40C_1v28.lib"
CELLS_SPICE = HD / "spice" / "sky130_fd_sc_hd.spice"
FLOP = "sky130_fd_sc_hd__dfxtp_1"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Paths simulated of each kind and edge, worst first by the ranking Liberty. The ranking
# is only a guide at 0.9 V (at ss_cold its sixth register path was the slowest simulated),
# so the register paths take more; the pin paths are alike (a flop and its load).
PATHS_EACH = {"reg_reg": 6, "reg_pin": 3, "pin_reg": 3}
# The macro's pins: A, D, WE, EN must be at the macro a set-up time before its CLK rises
# (0.9 V column), and Q is valid a read access after CLK rises; the controller samples Q
# two of its periods after the edge that raised the macro's CLK.
MACRO_SETUP_NS = 7.5
MACRO_ACCESS_NS = 12.0
Q_PERIODS = 2
# Paths in one deck: the kit's cells take about 200 MB of ngspice's memory for each path
# with its loads, and one deck of all 24 paths (5 GB) was killed for memory beside the
# array benches in CI (doc/failures.md 56); decks of six run one after another.
PATHS_PER_DECK = 4
# Wiring of the routed controller, by estimate: per fan-out pin, and the macro pin's load
WIRE_FF_PER_FANOUT = 1.5
MACRO_PIN_FF = 10.0
# Each path's edges: the first clock edge sets the old levels, the measured one comes a
# settling window later. The window is a multiple of the flop's own clock to Q at the
# corner, and a path that uses most of it fails the bench.
FIRST_EDGE_NS = 20.0
WINDOW_PER_CLK_Q = 30
WINDOW_MIN_NS = 200.0
WINDOW_USE = 0.8
# Set-up of the capturing flop: its clock-to-Q may grow by this share at the set-up time
SETUP_PUSHOUT = 0.10


SUPPLY_PINS = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}


class ClockError(Exception):
    """A step that gives no figure."""


# ---------------------------------------------------------------- synthesis and ranking
def synthesise(work):
    """The stock flow's synthesis of the controller; returns its netlist."""
    try:
        stock_flow(work, "synth", "ctrl_clock")
    except FlowError as error:
        raise ClockError(f"synthesis failed: {error}")
    netlist = work / "results" / "sky130hd" / "march_cm" / "base" / "1_2_yosys.v"
    if not netlist.is_file():
        raise ClockError(f"synthesis gave no netlist; see {work / 'ctrl_clock.log'}")
    return netlist


def sta_script(netlist):
    """OpenSTA commands that report the worst paths of each kind and edge."""
    lines = [f"read_liberty {RANK_LIBERTY}", f"read_verilog {netlist}", "link_design march_cm",
             "create_clock -name clk -period 1000 [get_ports clk]",
             "set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]",
             "set_output_delay 0 -clock clk [all_outputs]",
             f"set_load {MACRO_PIN_FF / 1000} [all_outputs]"]
    kinds = {"reg_reg": "-from [all_registers -clock_pins] -to [all_registers -data_pins]",
             "reg_pin": "-from [all_registers -clock_pins] -to [get_ports sram_*]",
             "pin_reg": "-from [get_ports sram_q*] -to [all_registers -data_pins]"}
    for kind, ends in kinds.items():
        for edge in ("rise_to", "fall_to"):
            count = PATHS_EACH[kind]
            lines.append(f'puts "== {kind} {edge}"')
            lines.append(f"report_checks {ends.replace('-to ', f'-{edge} ')} -path_delay max "
                         f"-group_path_count {count} -endpoint_path_count 1 -unique_paths_to_endpoint "
                         f"-fields {{input_pin fanout}} -digits 3")
    lines.append('puts "== end"')
    return "\n".join(lines) + "\n"


def parse_paths(text):
    """Paths of an OpenSTA report: dicts with kind, stages, start, end and the ranked delay (ns)."""
    if "== end" not in text:
        raise ClockError("the path report did not reach its end")
    paths = []
    for section in re.split(r"(?m)^== ", text)[1:]:
        header = section.split("\n", 1)[0].split()
        if header == ["end"]:
            break
        kind = header[0]
        for block in re.split(r"(?m)^Startpoint: ", section)[1:]:
            if "data arrival time" not in block:
                raise ClockError(f"a {kind} path has no arrival time")
            block = block.split("data arrival time")[0]
            rows = re.findall(rf"(?m)^\s*(?:(\d+)\s+)?({NUMBER})\s+({NUMBER})\s+([v^])\s+(\S+)\s+\((\S+)\)\s*$", block)
            if len(rows) < 2:
                raise ClockError(f"a {kind} path has no rows")
            stages, pins = [], []
            for fanout, _delay, arrival, edge, pin, cell in rows:
                instance, _, port = pin.rpartition("/")
                pins.append(dict(instance=instance, port=port, cell=cell, edge=edge,
                                 arrival=float(arrival), fanout=int(fanout) if fanout else None))
            # pins: start (CLK of the launch flop or an input port), then input and output pin pairs
            start = pins[0]
            body = pins[1:]
            if start["cell"] == FLOP:
                launch = body.pop(0)
                if launch["port"] != "Q":
                    raise ClockError(f"{kind}: launch flop pin {launch['port']}")
                start = dict(kind="flop", instance=start["instance"], edge=launch["edge"])
            else:
                start = dict(kind="port", name=start["port"] if not start["instance"] else start["instance"],
                             edge=start["edge"])
            end = body.pop() if body and (len(body) % 2 == 1) else None
            if end is None:
                raise ClockError(f"{kind}: a path with no end pin")
            for entry, leave in zip(body[0::2], body[1::2]):
                if entry["instance"] != leave["instance"]:
                    raise ClockError(f"{kind}: pins {entry['instance']} and {leave['instance']} out of pairs")
                stages.append(dict(instance=entry["instance"], cell=entry["cell"], input=entry["port"],
                                   input_edge=entry["edge"], output=leave["port"], output_edge=leave["edge"]))
            if end["cell"] == FLOP:
                end = dict(kind="flop", instance=end["instance"], edge=end["edge"])
            else:
                end = dict(kind="port", name=end["port"] if not end["instance"] else end["instance"],
                           edge=end["edge"])
            paths.append(dict(kind=kind, start=start, end=end, stages=stages, ranked_ns=float(rows[-1][2])))
    if not paths:
        raise ClockError("the path report holds no path")
    return paths


def rank_paths(netlist, work):
    """Run OpenSTA on the netlist and return the paths it ranks worst."""
    if not RANK_LIBERTY.is_file():
        raise ClockError(f"{RANK_LIBERTY} is missing")
    script = work / "paths.tcl"
    script.write_text(sta_script(netlist))
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, cwd=work)
    (work / "paths.rpt").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ClockError(f"sta exited with {done.returncode}; see {work / 'paths.rpt'}")
    return parse_paths(done.stdout)


# ---------------------------------------------------------------- netlist and cells
def parse_netlist(text):
    """Cell instances of a flat gate netlist: {instance: (cell, {pin: net})}."""
    instances = {}
    for cell, name, body in re.findall(r"(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", text, re.S):
        pins = {pin: net.strip().lstrip("\\") for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body)}
        instances[name.lstrip("\\")] = (cell, pins)
    if not instances:
        raise ClockError("the netlist holds no hd cell")
    return instances


def subckt_ports(text):
    """Port order of every subcircuit in the kit's cell netlist."""
    return {m[0]: m[1].split() for m in re.findall(r"(?m)^\.subckt\s+(\S+)\s+(.*)$", text)}


def braced(text, start):
    """The text from `start` to the brace that closes the first one after it."""
    depth, index = 0, text.index("{", start)
    for index in range(index, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[start:index + 1]
    raise ClockError("a Liberty group is not closed")


def liberty_functions(text, cells):
    """Output pin functions of the named cells: {cell: {pin: function}}."""
    found = {}
    for cell in cells:
        start = text.find(f'cell ("{cell}")')
        if start < 0:
            raise ClockError(f"{cell} is not in the Liberty")
        block = braced(text, start)
        functions = {}
        for match in re.finditer(r'\bpin\s*\("(\w+)"\)', block):
            body = braced(block, match.start())
            direction = re.search(r'\bdirection\s*:\s*"?(\w+)', body)
            function = re.search(r'\bfunction\s*:\s*"([^"]+)"', body)
            if direction and direction[1] == "output":
                functions[match[1]] = function[1] if function else ""
        found[cell] = functions
    return found


def evaluate(function, values):
    """A Liberty function (! & | and parentheses) at the given pin values."""
    if re.search(r"[^\w\s!&|()]", function):
        raise ClockError(f"unknown operator in '{function}'")
    code = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return bool(eval(code, {"__builtins__": {}}, {k: bool(v) for k, v in values.items()}))


def sensitise(function, inputs, pin, inverting):
    """Levels of the side inputs that pass an edge of `pin` to the output with the given sense."""
    sides = [p for p in inputs if p != pin]
    for levels in itertools.product((0, 1), repeat=len(sides)):
        values = dict(zip(sides, levels))
        low = evaluate(function, {**values, pin: 0})
        high = evaluate(function, {**values, pin: 1})
        if low != high and high == (not inverting):
            return values
    raise ClockError(f"no side levels pass {pin} through '{function}' {'inverted' if inverting else 'as is'}")


# ---------------------------------------------------------------- decks
def path_deck(paths, instances, ports, functions, header, window):
    """One deck with every path as its own circuit; returns (text, measures)."""
    lines = ["MagazineSRAM controller paths on the kit's hd cells",
             f".include {header}", f".include {CELLS_SPICE}",
             "VDDC vdd 0 {vdd}",
             f"VCK cki 0 pulse(0 {{vdd}} {FIRST_EDGE_NS}n 0.1n 0.1n {window / 2}n {window}n)"]
    second = FIRST_EDGE_NS + window
    measures = []
    counter = itertools.count()

    def cell_line(cell, pins):
        """An instance of a kit cell: unnamed inputs low, unnamed outputs open."""
        nets = []
        for port in ports[cell]:
            if port in pins:
                nets.append(pins[port])
            elif port in SUPPLY_PINS:
                nets.append(SUPPLY_PINS[port])
            elif port in functions[cell]:
                nets.append(f"nc{next(counter)}")
            else:
                nets.append("0")
        return f"X{next(counter)} " + " ".join(nets) + f" {cell}"

    def load(net, wire, skip):
        """The real fan-out of a wire of the netlist, other inputs low, and its wire estimate."""
        sinks = [(name, cell, pin) for name, (cell, pins) in instances.items() for pin, other in pins.items()
                 if other == wire and pin not in functions[cell] and (name, pin) not in skip]
        out = [cell_line(cell, {pin: net}) for _, cell, pin in sinks]
        out.append(f"C{next(counter)} {net} 0 {WIRE_FF_PER_FANOUT * (len(sinks) + 1)}f")
        return out

    def wire_of(instance, pin):
        return instances[instance][1][pin]

    middle = FIRST_EDGE_NS + window / 2
    for k, path in enumerate(paths):
        tag = f"p{k}"
        lines.append(f"* path {k}: {path['kind']}, {describe(path)}")
        rising = path["start"]["edge"] == "^"
        low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
        skip = {(s["instance"], s["input"]) for s in path["stages"]}
        if path["end"]["kind"] == "flop":
            skip.add((path["end"]["instance"], "D"))

        # Start at the launch flop, its D set to the new level between the edges, or at a Q pin
        if path["start"]["kind"] == "flop":
            lines.append(f"V{tag}d {tag}_di 0 pwl(0 {low} {middle}n {low} {middle + 0.2}n {high})")
            lines.append(cell_line("sky130_fd_sc_hd__buf_2", {"A": f"{tag}_di", "X": f"{tag}_d"}))
            lines.append(cell_line("sky130_fd_sc_hd__clkbuf_2", {"A": "cki", "X": f"{tag}_ck"}))
            lines.append(cell_line(FLOP, {"CLK": f"{tag}_ck", "D": f"{tag}_d", "Q": f"{tag}_n0"}))
            measures.append((f"{tag}_t0", f"v({tag}_ck)", "rise", 2))
            wire = wire_of(path["start"]["instance"], "Q")
        else:
            lines.append(f"V{tag}q {tag}_qi 0 pwl(0 {low} {second}n {low} {second + 0.2}n {high})")
            lines.append(cell_line("sky130_fd_sc_hd__buf_2", {"A": f"{tag}_qi", "X": f"{tag}_n0"}))
            measures.append((f"{tag}_t0", f"v({tag}_n0)", "rise" if rising else "fall", 1))
            wire = path["start"]["name"]

        # Pass the edge through each cell, side inputs at levels that let it through
        net = f"{tag}_n0"
        for i, stage in enumerate(path["stages"]):
            lines += load(net, wire, skip)
            cell = stage["cell"]
            inverting = stage["input_edge"] != stage["output_edge"]
            inputs = [p for p in ports[cell] if p not in functions[cell] and p not in SUPPLY_PINS]
            sides = sensitise(functions[cell][stage["output"]], inputs, stage["input"], inverting)
            pins = {p: ("vdd" if v else "0") for p, v in sides.items()}
            pins[stage["input"]] = net
            net = f"{tag}_n{i + 1}"
            pins[stage["output"]] = net
            lines.append(cell_line(cell, pins))
            wire = wire_of(stage["instance"], stage["output"])

        # End at the capturing flop's D, or at the macro pin
        lines += load(net, wire, skip)
        if path["end"]["kind"] == "flop":
            lines.append(cell_line("sky130_fd_sc_hd__clkbuf_2", {"A": "cki", "X": f"{tag}_cc"}))
            lines.append(cell_line(FLOP, {"CLK": f"{tag}_cc", "D": net, "Q": f"{tag}_cq"}))
        else:
            lines.append(f"C{next(counter)} {net} 0 {MACRO_PIN_FF}f")
        measures.append((f"{tag}_t1", f"v({net})", "rise" if path["end"]["edge"] == "^" else "fall", "LAST"))
        path["end_net"] = net

    lines.append(f".tran 0.05n {second + window}n 0 1n")
    lines.append(".control")
    # save only what is measured: the whole deck's nodes over the window take gigabytes
    saved = ["v(vdd)"] + sorted({vector for _, vector, _, _ in measures}
                                | {f"v({path['end_net']})" for path in paths})
    lines.append("save " + " ".join(saved))
    lines.append("run")
    lines.append("let tmp = 0.5*v(vdd)[0]")
    lines.append('set half = "$&tmp"')
    for name, vector, edge, which in measures:
        lines.append(f"meas tran {name} when {vector}=$half {edge}={which}")
    for k, path in enumerate(paths):
        lines.append(f"let level = v({path['end_net']})[length(v(vdd))-1]/v(vdd)[0]")
        lines.append(f'echo "path {k} delay_ns $&p{k}_t1 $&p{k}_t0 end_level $&level"')
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", measures


def setup_deck(header):
    """A lone flop: clock to Q with D early, then by bisection the latest D that keeps it."""
    edge = 320e-9
    return f"""MagazineSRAM controller flop set-up on the kit's hd cells
.include {header}
.include {CELLS_SPICE}
.param toff = 150e-9
.param rise = 1
VDDC vdd 0 {{vdd}}
VCK cki 0 pulse(0 {{vdd}} 20n 0.1n 0.1n 150n 300n)
VD di 0 pwl(0 {{vdd*(1-rise)}} {{{edge}-toff}} {{vdd*(1-rise)}} {{{edge}-toff+0.2e-9}} {{vdd*rise}})
XB di 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
XC cki 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_2
XF ck d 0 0 vdd vdd q {FLOP}
CQ q 0 5f
.tran 0.05n 600n 0 0.5n
.control
save v(vdd) v(ck) v(q)
* vectors made before the first run live in the constant plot, which every run's plot sees
let nominal = 0
let clock = 0
let early = 0
let late = 0
let try = 0
let step = 0
let final = 0
let kept = 0
let tmp = 0
foreach dir 1 0
  if $dir = 1
    set edge = rise
  else
    set edge = fall
  end

* clock to Q with D half a period early
  alterparam rise = $dir
  alterparam toff = 150e-9
  reset
  run
  let tmp = 0.5*v(vdd)[0]
  set half = "$&tmp"
  meas tran tck when v(ck)=$half rise=2
  meas tran tq when v(q)=$half $edge=1 td=200n
  let clock = tck
  let nominal = tq - tck

* bisect the offset of D before the clock edge: early keeps clock to Q, late loses it
  let early = 150e-9
  let late = -5e-9
  let step = 0
  while step < 12
    let try = (early + late)/2
    alterparam toff = $&try
    reset
    run
    let final = v(q)[length(v(q))-1]/v(vdd)[0]
    let kept = 0
    if (final > 0.5) = $dir
      meas tran tq when v(q)=$half $edge=1 td=200n
      if tq - clock <= nominal*{1 + SETUP_PUSHOUT}
        let kept = 1
      end
    end
    if kept = 1
      let early = try
    else
      let late = try
    end
    let step = step + 1
  end
  echo "setup dir $dir clk_to_q_ns $&nominal setup_ns $&early"
end
.endc
.end
"""


def describe(path):
    start = path["start"].get("instance") or path["start"].get("name")
    end = path["end"].get("instance") or path["end"].get("name")
    return f"{start} to {end}, {len(path['stages'])} cells, {path['end']['edge']} at the end"


# ---------------------------------------------------------------- figures
def read_setup(log):
    found = {int(d): (float(c), float(s)) for d, c, s in
             re.findall(rf"setup dir (\d) clk_to_q_ns ({NUMBER}) setup_ns ({NUMBER})", log)}
    if set(found) != {0, 1}:
        raise ClockError("the set-up deck gave no figure for both edges of D")
    return found


def read_delays(log, count):
    found = {}
    for k, t1, t0, level in re.findall(rf"path (\d+) delay_ns ({NUMBER}) ({NUMBER}) end_level ({NUMBER})", log):
        found[int(k)] = (float(t1) - float(t0), float(level))
    if set(found) != set(range(count)):
        raise ClockError(f"the path deck gave {len(found)} of {count} delays")
    return found


def periods(paths, delays, setup, window):
    """Period each path needs (ns): reg_reg and pin_reg with the flop's set-up, reg_pin with the macro's."""
    # the macro's CLK leaves a flop like every other macro pin: take the slowest rising one
    clock_pin = max((delays[k][0] for k, p in enumerate(paths)
                     if p["kind"] == "reg_pin" and p["end"]["edge"] == "^"), default=None)
    needs = []
    for k, path in enumerate(paths):
        delay, level = delays[k]
        want_high = path["end"]["edge"] == "^"
        if (level > 0.5) != want_high or delay <= 0:
            raise ClockError(f"path {k} ({describe(path)}) did not switch: end level {level:.2f} of VDD")
        if delay * 1e9 > WINDOW_USE * window:
            raise ClockError(f"path {k} ({describe(path)}) took {delay * 1e9:.1f} ns of a {window:.0f} ns window")
        flop_setup = setup[1 if want_high else 0][1] * 1e9
        if path["kind"] == "reg_reg":
            need = delay * 1e9 + flop_setup
        elif path["kind"] == "reg_pin":
            need = delay * 1e9 + MACRO_SETUP_NS
        else:
            if clock_pin is None:
                raise ClockError("no rising macro pin path, which the Q paths start from")
            need = (clock_pin * 1e9 + MACRO_ACCESS_NS + delay * 1e9 + flop_setup) / Q_PERIODS
        needs.append(need)
    return needs


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl_clock"))
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise ClockError("SIGNOFF_HEADER is not set: run this bench through signoff")
    for needed in (CELLS_SPICE, RANK_LIBERTY):
        if not needed.is_file():
            raise ClockError(f"{needed} is missing")
    work = run / "flow"
    work.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    # Synthesise and rank the paths
    netlist = synthesise(work)
    paths = rank_paths(netlist, work)
    print(f"ctrl_clock: {len(paths)} paths ranked ({time.monotonic() - started:.0f} s)", flush=True)
    instances = parse_netlist(netlist.read_text())
    spice = CELLS_SPICE.read_text()
    ports = subckt_ports(spice)
    cells = sorted({s["cell"] for p in paths for s in p["stages"]}
                   | {c for c, _ in instances.values()})
    functions = liberty_functions(RANK_LIBERTY.read_text(), cells)

    # Simulate the flop's set-up, then every path
    setup_log = run_deck(run / "setup", "setup", setup_deck(header), "ctrl_clock")
    setup = read_setup((setup_log / "setup.log").read_text())
    for direction, (clk_q, value) in sorted(setup.items()):
        print(f"ctrl_clock: flop D {'rise' if direction else 'fall'}: clock to Q {clk_q * 1e9:.2f} ns, "
              f"set-up {value * 1e9:.2f} ns", flush=True)
    window = max(WINDOW_MIN_NS, WINDOW_PER_CLK_Q * max(c for c, _ in setup.values()) * 1e9)
    print(f"ctrl_clock: {len(paths)} paths in a {window:.0f} ns window, "
          f"{PATHS_PER_DECK} to a deck", flush=True)
    delays = {}
    for first in range(0, len(paths), PATHS_PER_DECK):
        group = paths[first:first + PATHS_PER_DECK]
        text, _ = path_deck(group, instances, ports, functions, header, window)
        name = f"paths{first // PATHS_PER_DECK}"
        path_log = run_deck(run / name, name, text, "ctrl_clock")
        found = read_delays((path_log / f"{name}.log").read_text(), len(group))
        delays.update({first + k: value for k, value in found.items()})
    needs = periods(paths, delays, setup, window)

    # Report the worst path of each kind
    worst = {}
    for k, (path, need) in enumerate(zip(paths, needs)):
        print(f"ctrl_clock: path {k} {path['kind']} {describe(path)}: {delays[k][0] * 1e9:.2f} ns, "
              f"period {need:.2f} ns (ranked {path['ranked_ns']:.2f} ns)", flush=True)
        if need > worst.get(path["kind"], (-1, None))[0]:
            worst[path["kind"]] = (need, k)
    for kind in ("reg_reg", "reg_pin", "pin_reg"):
        if kind not in worst:
            raise ClockError(f"no {kind} path was simulated")
        print(f"{kind}_period_ns = {worst[kind][0]:.3f}")
    print(f"setup_ns = {max(s for _, s in setup.values()) * 1e9:.3f}")
    print(f"period_ns = {max(w for w, _ in worst.values()):.3f}")
    print(f"ctrl_clock: finished in {time.monotonic() - started:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (ClockError, DeckError) as error:
        print(f"ctrl_clock: {error}", file=sys.stderr)
        sys.exit(1)
