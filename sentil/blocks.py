import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import deck
from .resistor_tc import is_kit_resistor, logical_lines
from .session import STARTUP_COMMANDS, TEMP_LINE, SimulationError, check_lines, parse_values
from .waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "netlist"
WRITER = "sentil/blocks.py"

TEMPERATURES = (0, 27, 70)
SEEDS = tuple(range(1, 9))

# The comparator takes most of a sample's time, so the reference, whose sources set most of the
# untrimmed spread, gets 120 more samples of its own. A check run of 128 more seeds gives the
# transistors' VREF spread that the model's draws are compared with. With 32 of each, the ratio of
# the two spreads moved by about 18% from one draw of the seeds to the next.
REFERENCE_SEEDS = tuple(range(9, 129))
CHECK_SEEDS = tuple(range(201, 329))
CHECK_TEMPERATURE = 27
SUPPLY = 1.62
REFERENCE_SUPPLIES = (1.62, 1.70)
CODES = (0, deck.CODES - 1)

SUPPLY_RESISTANCE = deck.SUPPLY_RESISTANCE
PIN_RESISTANCE = deck.TRIM_RESISTANCE
GATE_RESISTANCE = 1e6
COMPARATOR_SOURCE = 2.6e6
WIRE_CAP = 20e-15
PAIR_SPREAD = 1.5

# Operating-point checks
VREF_DESIGN = 0.30
VREF_TOLERANCE = 0.10
# Mismatch samples reach past the design window: ff_hot seed 7 holds VREF 10.1% high at 0 C, and
# one check seed at ff_hot reached 15.03% at 27 C, each with every other check met. A dead core or
# a runaway resistor lies far outside either window.
SAMPLE_VREF_TOLERANCE = 0.25
CURRENT_RANGE = (1e-9, 1e-6)
I5_RATIO = (1.5, 2.5)
NODE_MARGIN = 1e-3

# Comparator ramps: a fast pass over the whole VREF window, then slow windows about its trips.
# A .dc sweep would be quicker, but with HSPICE compatibility ngspice falls back to gmin stepping
# at many of its points, which made it fifteen times slower than these ramps at ss_cold.
COARSE_TOLERANCE = 0.15
COARSE_RANGE = (VREF_DESIGN * (1 - COARSE_TOLERANCE) - 0.02, VREF_DESIGN * (1 + COARSE_TOLERANCE) + 0.02)
FAST_SLOPE = 50.0
SLOW_SLOPE = 2.0
WINDOW = (1.5e-3, 3e-3)
OVERSHOOT = 5e-3
SETTLE = 20e-6
DWELL = 100e-6
FAST_STEP = 20e-6
SLOW_STEP = 10e-6
# A larger step let a resistor body of one ss_cold sample run away at 0 C, with VREF at 2.6 V
SLOW_MAX_STEP = 2e-6
INP_CORNERS = 8
PASS_AGREEMENT = 1e-4
WAVE_SIGNALS = ("v(inp)", "v(out)", "v(vref)")

MISMATCH_LINE = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.MULTILINE | re.IGNORECASE)
SEED_OPTION = re.compile(r"^(\.option\b[^\n]*?\bseed\s*=\s*)\d+", re.MULTILINE | re.IGNORECASE)


# Headers

def sample_header(text, seed):
    """The run's header with mismatch switched on and the seed replaced."""
    text, switches = MISMATCH_LINE.subn(".param MC_MM_SWITCH=1", text)
    if switches != 1:
        raise SimulationError(f"the header has {switches} lines '.param MC_MM_SWITCH=0', expected one")
    text, seeds = SEED_OPTION.subn(rf"\g<1>{seed}", text)
    if seeds != 1:
        raise SimulationError(f"the header has {seeds} '.option seed=N' lines, expected one")
    return text


# Netlist pieces

def units(path, pattern):
    """(model, parameters) of each device of a schematic whose name matches pattern."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    found = []
    for line, _ in logical_lines(text):
        words = line.split()
        if re.fullmatch(pattern, words[0], re.IGNORECASE):
            if len(words) < 6 or not words[5].startswith("sky130_fd_pr__"):
                raise SimulationError(f"{path}: '{line.strip()}' is not a four-terminal kit device")
            found.append((words[5], " ".join(words[6:])))
    if not found:
        raise SimulationError(f"{path} has no device matching {pattern}")
    return found


def resistor_nodes(netlist, cell):
    """Inner nodes of the poly resistors of a cell, in netlist order."""
    try:
        text = deck.extract_subckt(netlist, cell)
    except ValueError as error:
        raise SimulationError(str(error)) from error
    lines = logical_lines(text)
    ports = set(lines[0][0].split()[2:])
    nodes = []
    for line, _ in lines[1:]:
        words = line.split()
        if len(words) > 4 and is_kit_resistor(words[4]):
            nodes += [node for node in words[1:3] if node not in ports and node not in nodes]
    return nodes


def mirror_units():
    core = SCHEMATICS / "sentil_core.spice"
    return {name: units(core, rf"xm{number}[a-z]") for name, number in (("m3", 3), ("m4", 4), ("m5", 5))}


def pair_units():
    core = SCHEMATICS / "sentil_core.spice"
    return {"m1": units(core, r"xm1[a-z]"), "m2": units(core, r"xm2[a-z]")}


def input_gates():
    return units(SCHEMATICS / "sentil_comparator.spice", r"xm_inn(_[a-z])?")


def gate_load(name, gate, rail):
    """The comparator's input gates on a node, one load for each unit of its input device."""
    return "\n".join(f"{name}_{index} {rail} {gate} {rail} {rail} {model} {parameters}"
                     for index, (model, parameters) in enumerate(input_gates()))


def wire_caps(nodes):
    return [f"cw_{node} {node} 0 {WIRE_CAP:g}" for node in nodes]


def deck_text(title, includes, body, steps):
    lines = [f"* Sentil {title}, written by {WRITER}", ""]
    lines += [f".include {path}" for path in includes]
    lines += [""] + body + ["", ".control"]
    lines += steps + [".endc", ".end", ""]
    return "\n".join(lines)


def section(block, temperature, point):
    return f"echo section {block} {temperature:g} {point}"


def probe(nodes, instance):
    return " ".join(f"v({instance}.{node})" for node in nodes)


# Decks

def supply_lines(level):
    return ["* supply through its source resistance",
            f"vsupply supply 0 {level}",
            f"rsupply supply vdd {SUPPLY_RESISTANCE:g}"]


def start_lines(start):
    """A .nodeset at a known solution, so that a sample's operating points start beside it.

    From zero, Newton threw a resistor body of one mismatch sample out of range at ff_hot on its
    way to the same solution, which ngspice reports as an error.
    """
    if not start:
        return []
    return ["", "* start from the nominal solution",
            ".nodeset " + " ".join(f"v({net})={value:.10g}" for net, value in start.items())]


def reference_start(reference, nodes):
    """Nodeset values from the nominal core at one temperature, its low supply."""
    start = {net: reference[net] for net in ("r1p", "r1n", "nbias", "pbias")}
    start["vref"] = reference["vref"][0]
    start.update({f"xrefres.{node}": reference["inner"][node] for node in nodes})
    return start


def reference_deck(includes, nodes, start=None):
    body = supply_lines(f"{SUPPLY:g}") + ["",
            "* core and resistors as in the top level, ammeters in series with R1 and R0",
            "xcore vdd 0 r1p r1n vref pbias pbias nbias startbias absent sentil_core",
            "xrefres r1p_r1 r1n vref_r0 0 sentil_refres",
            "vr1 r1p r1p_r1 0",
            "vr0 vref vref_r0 0",
            "",
            "* startbias comes from the divider's diode, so the divider stays in",
            "xdivider vdd 0 trim0 trim1 trim2 trim3 trim4 vtap vlow startbias sentil_divider"]
    body += [f"rtrim{bit} trim{bit} 0 {PIN_RESISTANCE:g}" for bit in range(deck.TRIM_BITS)]
    body += ["", "* comparator input gate on vref", gate_load("xload_inn", "vref", "vdd"), "",
             "* wire load"]
    body += wire_caps(["r1p", "r1n", "vref", "pbias", "nbias", "startbias", "absent", "vtap", "vlow"])
    body += start_lines(start)

    inner = probe(nodes, "xrefres")
    steps = []
    for temperature in TEMPERATURES:
        steps.append(f"option temp={temperature:g}")
        for supply in REFERENCE_SUPPLIES:
            steps += [f"alter vsupply dc={supply:g}",
                      "op",
                      section("reference", temperature, f"{supply:g}"),
                      f"print v(vdd) v(vref) i(vr1) i(vr0) v(r1p) v(r1n) v(nbias) v(pbias) v(absent) {inner}"]
    return deck_text("reference block", includes, body, steps)


def mirror_deck(includes, reference):
    body = supply_lines(f"{SUPPLY:g}") + ["",
            "* gates at the reference's pbias, drains held by ammeters",
            "vgate gate_source 0 0",
            f"rgate gate_source gate {GATE_RESISTANCE:g}"]
    for name, devices in mirror_units().items():
        body += [f"vdrain_{name} drain_{name} 0 0"]
        body += [f"x{name}_{index} drain_{name} gate vdd vdd {model} {parameters}"
                 for index, (model, parameters) in enumerate(devices, start=1)]
    body += ["", "* wire load"] + wire_caps(["gate"])

    steps = []
    for temperature in TEMPERATURES:
        bias = reference[temperature]
        steps += [f"option temp={temperature:g}",
                  f"alter vgate dc={bias['pbias']:.10g}",
                  f"alter vdrain_m3 dc={bias['r1p']:.10g}",
                  f"alter vdrain_m4 dc={bias['nbias']:.10g}",
                  f"alter vdrain_m5 dc={bias['vref'][0]:.10g}",
                  "op",
                  section("mirror", temperature, "op"),
                  "print v(vdd) v(gate) i(vdrain_m3) i(vdrain_m4) i(vdrain_m5)"]
    return deck_text("mirror units", includes, body, steps)


def pair_currents(reference, mirror):
    """Bias currents of M1 and M2 that bracket the operating point at each temperature."""
    currents = {}
    for temperature in TEMPERATURES:
        i1 = reference[temperature]["i1"]
        ratio = mirror[temperature]["i4"] / mirror[temperature]["i3"]
        currents[temperature] = {"m1": [i1 / PAIR_SPREAD, i1 * PAIR_SPREAD],
                                 "m2": [ratio * i1 / PAIR_SPREAD, ratio * i1 * PAIR_SPREAD]}
    return currents


def pair_deck(includes, currents):
    body = ["* each diode fed by a current source, an ammeter at its drain"]
    for name, devices in pair_units().items():
        body += [f"isource_{name} 0 feed_{name} 0",
                 f"vdrain_{name} feed_{name} {name} 0"]
        body += [f"x{name}_{index} {name} {name} 0 0 {model} {parameters}"
                 for index, (model, parameters) in enumerate(devices, start=1)]
    body += ["", "* wire load"] + wire_caps(["m1", "m2"])

    steps = []
    for temperature in TEMPERATURES:
        steps.append(f"option temp={temperature:g}")
        for index, point in enumerate(("low", "high")):
            steps += [f"alter isource_{name} dc={currents[temperature][name][index]:.10g}" for name in ("m1", "m2")]
            steps += ["op",
                      section("pair", temperature, point),
                      "print i(vdrain_m1) v(m1) i(vdrain_m2) v(m2)"]
    return deck_text("Delta-Vth pair", includes, body, steps)


def divider_signals(nodes):
    """The bit tops, then the other nodes of the divider's resistors."""
    tops = [f"v(xdiv.bit{bit}_top)" for bit in range(deck.TRIM_BITS)]
    return tops, [f"v(xdiv.{node})" for node in nodes if f"v(xdiv.{node})" not in tops]


def divider_deck(includes, nodes):
    body = ["* supply through its source resistance and the string's ammeter",
            f"vsupply supply 0 {SUPPLY:g}",
            f"rsupply supply vdd {SUPPLY_RESISTANCE:g}",
            "vstring vdd vdd_divider 0",
            "",
            "* The vlow string shares the supply pin, so startbias is held at the supply through its",
            "* own ammeter. The diode then carries nothing and vstring reads the trimmed string alone.",
            "vlow_string vdd startbias 0",
            "",
            "xdiv vdd_divider 0 trim0 trim1 trim2 trim3 trim4 vtap vlow startbias sentil_divider",
            "",
            "* trim pins through their pin resistance"]
    for bit in range(deck.TRIM_BITS):
        body += [f"vtrim{bit} trim{bit}_source 0 0", f"rtrim{bit} trim{bit}_source trim{bit} {PIN_RESISTANCE:g}"]
    body += ["", "* comparator input gate on vtap", gate_load("xload_inp", "vtap", "vdd"), "",
             "* wire load"]
    body += wire_caps(["vtap", "vlow"])

    tops, inner = divider_signals(nodes)
    steps = []
    for temperature in TEMPERATURES:
        steps.append(f"option temp={temperature:g}")
        for code in CODES:
            level = SUPPLY if code else 0.0
            steps += [f"alter vtrim{bit} dc={level * bit_set:g}"
                      for bit, bit_set in enumerate(deck.code_bits(code))]
            steps += ["op",
                      section("divider", temperature, code),
                      f"print v(vdd_divider) i(vstring) v(vtap) {' '.join(tops + inner)}"]
    return deck_text("divider", includes, body, steps)


def comparator_body(supply, inp):
    body = supply_lines(supply) + ["",
            "* comparator on its own core, as in the top level",
            "xcore vdd 0 r1p r1n vref pbias pbias nbias startbias absent sentil_core",
            "xrefres r1p r1n vref 0 sentil_refres",
            "xdivider vdd 0 trim0 trim1 trim2 trim3 trim4 vtap vlow startbias sentil_divider"]
    body += [f"rtrim{bit} trim{bit} 0 {PIN_RESISTANCE:g}" for bit in range(deck.TRIM_BITS)]
    body += ["xcomparator vdd 0 inp vref pbias hold out sentil_comparator",
             "",
             "* inp through about the divider's Thevenin resistance, hold low",
             f"vinp inp_source 0 {inp}",
             f"rinp inp_source inp {COMPARATOR_SOURCE:g}",
             "vhold hold_source 0 0",
             f"rhold hold_source hold {PIN_RESISTANCE:g}",
             "",
             "* driver input on out",
             "xload_out_p vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42",
             "xload_out_n 0 out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42",
             "",
             "* wire load"]
    return body + wire_caps(["r1p", "r1n", "vref", "pbias", "nbias", "startbias", "absent", "vtap", "vlow", "inp",
                             "out", "hold"])


def coarse_corners():
    low, high = COARSE_RANGE
    ramp = (high - low) / FAST_SLOPE
    times = [0.0, SETTLE, SETTLE + ramp, SETTLE + ramp + DWELL, SETTLE + 2 * ramp + DWELL]
    return list(zip(times, [high, high, low, low, high]))


def fine_corners(fall, rise):
    """inp fast to each coarse trip and slowly through a window about it.

    The fast pass trips late, so each window reaches further back along the
    ramp (WINDOW[1]) than past the trip (WINDOW[0]).
    """
    before, after = WINDOW[1], WINDOW[0]
    top, bottom = rise + OVERSHOOT, fall - OVERSHOOT
    levels = [top, top, fall + before, fall - after, bottom, bottom, rise - before, rise + after]
    times = [0.0, SETTLE]
    for start, end, slope in ((top, fall + before, FAST_SLOPE), (fall + before, fall - after, SLOW_SLOPE),
                              (fall - after, bottom, FAST_SLOPE)):
        times.append(times[-1] + (start - end) / slope)
    times.append(times[-1] + DWELL)
    for start, end, slope in ((bottom, rise - before, FAST_SLOPE), (rise - before, rise + after, SLOW_SLOPE)):
        times.append(times[-1] + (end - start) / slope)
    return list(zip(times, levels))


def inp_params(corners):
    padded = deck.supply_params(corners, INP_CORNERS)
    return {f"inp_{kind}{index}": padded[f"s{kind}{index}"] for kind in ("t", "v") for index in range(INP_CORNERS)}


def comparator_deck(includes, fine=None):
    """The comparator on ramps of inp: the fast pass, or with fine (corners by temperature) the slow one."""
    inp = "pwl(" + " ".join(f"{{inp_t{index}}} {{inp_v{index}}}" for index in range(INP_CORNERS)) + ")"
    body = comparator_body(f"{SUPPLY:g}", inp)
    body += ["", ".option noinit", "", "* inp corners, set again before each slow run"]
    body += [f".param {name}={value:.10g}" for name, value in inp_params(coarse_corners()).items()]

    steps = []
    for temperature in TEMPERATURES:
        corners = coarse_corners()
        name = f"comparator_fast_{temperature:g}"
        step = max_step = FAST_STEP
        if fine is not None:
            corners = fine[temperature]
            name = f"comparator_{temperature:g}"
            steps += [f"alterparam {key}={value:.10g}" for key, value in inp_params(corners).items()]
            steps.append("reset")
            step, max_step = SLOW_STEP, SLOW_MAX_STEP
        stop = corners[-1][0]
        steps += [f"option temp={temperature:g}",
                  f"tran {step:g} {stop:.10g} 0 {max_step:g}",
                  f"wrdata {name}.txt {' '.join(WAVE_SIGNALS)}"]
    title = "comparator, slow windows" if fine is not None else "comparator, fast pass"
    return deck_text(title, includes, body, steps)


# Output

def sections(lines, block):
    """Lines printed under each 'section BLOCK TEMPERATURE POINT', by (temperature, point).

    Each section must follow an analysis of its own at its temperature.
    """
    found = {}
    current = None
    temperature = None
    fresh = False
    for line in lines:
        match = TEMP_LINE.search(line)
        if match:
            temperature, fresh = float(match.group(1)), True
            continue
        words = line.split()
        if len(words) == 4 and words[:2] == ["section", block]:
            try:
                key = (float(words[2]), words[3])
            except ValueError as error:
                raise SimulationError(f"garbled section line '{line.strip()}'") from error
            if key in found:
                raise SimulationError(f"{block} section {words[2]} {words[3]} printed twice")
            if not fresh or not math.isclose(temperature, key[0], abs_tol=1e-6):
                raise SimulationError(f"{block} section {words[2]} {words[3]} follows no analysis at "
                                      f"{words[2]} C (last at {temperature} C)")
            fresh = False
            found[key] = current = []
        elif current is not None:
            current.append(line)
    return found


def check_temperatures(lines, block, per_temperature):
    seen = [float(match.group(1)) for match in map(TEMP_LINE.search, lines) if match]
    wanted = [float(temperature) for temperature in TEMPERATURES for _ in range(per_temperature)]
    if len(seen) != len(wanted) or any(not math.isclose(a, b, abs_tol=1e-6) for a, b in zip(seen, wanted)):
        raise SimulationError(f"{block}: ngspice ran analyses at {seen} C, wanted {wanted}")


def values(found, block, temperature, point, names):
    key = (float(temperature), str(point))
    if key not in found:
        raise SimulationError(f"no {block} section at {temperature} C, {point}")
    try:
        numbers = parse_values(found[key], names)
    except SimulationError as error:
        raise SimulationError(f"{block} at {temperature} C, {point}: {error}") from error
    for name, number in zip(names, numbers):
        if not math.isfinite(number):
            raise SimulationError(f"{block} at {temperature} C, {point}: {name} is {number}")
    return dict(zip(names, numbers))


def check_range(where, name, value, low, high):
    if not low <= value <= high:
        raise SimulationError(f"{where}: {name} = {value:.6g} lies outside {low:.6g} to {high:.6g}")


def check_nodes(where, readings, names, supply):
    for name in names:
        check_range(where, name, readings[name], -NODE_MARGIN, supply + NODE_MARGIN)


def check_vref(where, vref, tolerance):
    check_range(where, "VREF", vref, VREF_DESIGN * (1 - tolerance), VREF_DESIGN * (1 + tolerance))


def parse_reference(lines, nodes, tolerance=VREF_TOLERANCE):
    """Operating points of the core, each checked for a running core.

    An operating point found the running core at every corner and sample, so
    no cold-ramp transient is needed; a dead core fails the VREF, I1 and absent
    checks, and a runaway resistor fails the node check.
    """
    check_temperatures(lines, "reference", len(REFERENCE_SUPPLIES))
    found = sections(lines, "reference")
    inner = [f"v(xrefres.{node})" for node in nodes]
    names = ["v(vdd)", "v(vref)", "i(vr1)", "i(vr0)", "v(r1p)", "v(r1n)", "v(nbias)", "v(pbias)", "v(absent)"]
    result = {}
    for temperature in TEMPERATURES:
        points = []
        for supply in REFERENCE_SUPPLIES:
            where = f"reference at {temperature} C, {supply:g} V"
            readings = values(found, "reference", temperature, f"{supply:g}", names + inner)
            check_nodes(where, readings, ["v(vref)", "v(r1p)", "v(r1n)", "v(nbias)", "v(pbias)"] + inner,
                        readings["v(vdd)"])
            check_vref(where, readings["v(vref)"], tolerance)
            check_range(where, "I1", readings["i(vr1)"], *CURRENT_RANGE)
            check_range(where, "I5/I1", readings["i(vr0)"] / readings["i(vr1)"], *I5_RATIO)
            if readings["v(absent)"] > readings["v(vdd)"] / 2:
                raise SimulationError(f"{where}: absent is high, the start-up finds the core dead")
            points.append(readings)
        low = points[0]
        result[temperature] = {"vdd": list(REFERENCE_SUPPLIES),
                               "vref": [point["v(vref)"] for point in points],
                               "i1": low["i(vr1)"], "i5": low["i(vr0)"],
                               "r1p": low["v(r1p)"], "r1n": low["v(r1n)"],
                               "nbias": low["v(nbias)"], "pbias": low["v(pbias)"],
                               "inner": {node: low[f"v(xrefres.{node})"] for node in nodes}}
    return result


def parse_mirror(lines):
    check_temperatures(lines, "mirror", 1)
    found = sections(lines, "mirror")
    names = ["i(vdrain_m3)", "i(vdrain_m4)", "i(vdrain_m5)"]
    result = {}
    for temperature in TEMPERATURES:
        readings = values(found, "mirror", temperature, "op", names)
        for name in names:
            check_range(f"mirror at {temperature} C", name, readings[name], *CURRENT_RANGE)
        result[temperature] = {"i3": readings[names[0]], "i4": readings[names[1]], "i5": readings[names[2]]}
    return result


def parse_pair(lines, currents):
    check_temperatures(lines, "pair", 2)
    found = sections(lines, "pair")
    result = {}
    for temperature in TEMPERATURES:
        entry = {"m1": {"current": [], "vgs": []}, "m2": {"current": [], "vgs": []}}
        for index, point in enumerate(("low", "high")):
            readings = values(found, "pair", temperature, point, ["i(vdrain_m1)", "v(m1)", "i(vdrain_m2)", "v(m2)"])
            for name in ("m1", "m2"):
                where = f"pair {name.upper()} at {temperature} C, {point} current"
                current, vgs = readings[f"i(vdrain_{name})"], readings[f"v({name})"]
                wanted = currents[temperature][name][index]
                if not math.isclose(current, wanted, rel_tol=1e-3):
                    raise SimulationError(f"{where}: the diode carries {current:.6g} A, fed {wanted:.6g} A")
                check_range(where, "VGS", vgs, 0.05, SUPPLY)
                entry[name]["current"].append(current)
                entry[name]["vgs"].append(vgs)
        for name in ("m1", "m2"):
            low, high = entry[name]["vgs"]
            if not high > low:
                raise SimulationError(f"pair {name.upper()} at {temperature} C: VGS falls from {low:.6g} V to "
                                      f"{high:.6g} V as the current rises")
        result[temperature] = entry
    return result


def parse_divider(lines, nodes):
    check_temperatures(lines, "divider", len(CODES))
    found = sections(lines, "divider")
    tops, inner = divider_signals(nodes)
    names = ["v(vdd_divider)", "i(vstring)", "v(vtap)"] + tops + inner
    result = {}
    for temperature in TEMPERATURES:
        drops = {}
        currents = {}
        for code in CODES:
            where = f"divider at {temperature} C, code {code}"
            readings = values(found, "divider", temperature, code, names)
            supply = readings["v(vdd_divider)"]
            check_nodes(where, readings, ["v(vtap)"] + tops + inner, supply)
            check_range(where, "string current", readings["i(vstring)"], *CURRENT_RANGE)
            ladder = [readings["v(vtap)"]] + [readings[name] for name in tops] + [supply]
            steps = np.diff(ladder)
            if np.any(steps < 0) or (code == 0 and np.any(steps <= 0)):
                raise SimulationError(f"{where}: the string's nodes do not rise from vtap to vdd: {ladder}")
            drops[code] = ladder
            currents[code] = readings["i(vstring)"]

        low, high = CODES
        current = currents[low]
        segments = [float(value) / current for value in np.diff(drops[low][:-1])]
        switches = []
        for bit, (segment, drop) in enumerate(zip(segments, np.diff(drops[high][:-1]))):
            parallel = float(drop) / currents[high]
            if not 0 < parallel < segment:
                raise SimulationError(f"divider at {temperature} C: bit {bit} reads {parallel:.6g} ohm with its "
                                      f"switch on against {segment:.6g} ohm off")
            switches.append(1 / (1 / parallel - 1 / segment))
        result[temperature] = {"vdd": SUPPLY,
                               "bottom": drops[low][0] / current,
                               "upper": (drops[low][-1] - drops[low][-2]) / current,
                               "segments": segments,
                               "switches": switches}
    return result


def crossing(wave, edge, supply, where):
    """Every signal where out crosses half the supply, which it must do once."""
    out = wave["v(out)"]
    high = out > supply / 2
    start = edge == "fall"
    if bool(high[0]) != start:
        raise SimulationError(f"{where}: out starts {'low' if start else 'high'}, so it cannot {edge}")
    crossings = np.nonzero(high[1:] != high[:-1])[0]
    if crossings.size == 0:
        raise SimulationError(f"{where}: the comparator never trips")
    if crossings.size > 1:
        raise SimulationError(f"{where}: out crosses {crossings.size} times")
    index = crossings[0]
    fraction = (out[index] - supply / 2) / (out[index] - out[index + 1])
    return {name: float(column[index] + fraction * (column[index + 1] - column[index]))
            for name, column in wave.items()}


def between(wave, start, end):
    inside = (wave["time"] >= start) & (wave["time"] <= end)
    return {name: column[inside] for name, column in wave.items()}


def at(wave, time, name):
    return float(np.interp(time, wave["time"], wave[name]))


def check_rails(wave, where):
    """VREF beyond the rails means a resistor body ran into its negative-resistance region."""
    vref = np.asarray(wave["v(vref)"])
    outside = (vref < -NODE_MARGIN) | (vref > SUPPLY + NODE_MARGIN)
    if outside.any():
        first = int(np.argmax(outside))
        raise SimulationError(f"{where}: VREF reaches {vref[first]:.4g} V at {wave['time'][first] * 1e3:.4f} ms, "
                              "beyond the rails: the resistor model ran away")


def ramp_trips(path, corners, turn, where):
    """Falling and rising trips of one ramp run, down until turn and up after it."""
    wave = read_wrdata(path, WAVE_SIGNALS, stop=corners[-1][0])
    check_rails(wave, where)
    fall = crossing(between(wave, SETTLE, turn), "fall", SUPPLY, f"{where}, falling")
    rise = crossing(between(wave, turn, corners[-1][0]), "rise", SUPPLY, f"{where}, rising")
    return wave, fall, rise


def parse_coarse(lines, folder, tolerance=VREF_TOLERANCE):
    check_temperatures(lines, "comparator fast pass", 1)
    corners = coarse_corners()
    result = {}
    for temperature in TEMPERATURES:
        where = f"comparator fast pass at {temperature} C"
        path = Path(folder) / f"comparator_fast_{temperature:g}.txt"
        wave, fall, rise = ramp_trips(path, corners, corners[3][0], where)
        vref = at(wave, SETTLE, "v(vref)")
        check_vref(where, vref, tolerance)
        result[temperature] = {"fall": fall["v(inp)"], "rise": rise["v(inp)"], "vref": vref}
    return result


def fine_plan(coarse):
    return {temperature: fine_corners(trips["fall"], trips["rise"]) for temperature, trips in coarse.items()}


def parse_comparator(lines, folder, coarse, tolerance=VREF_TOLERANCE):
    check_temperatures(lines, "comparator", 1)
    plan = fine_plan(coarse)
    result = {}
    for temperature in TEMPERATURES:
        where = f"comparator at {temperature} C"
        corners = plan[temperature]
        path = Path(folder) / f"comparator_{temperature:g}.txt"
        wave, fall, rise = ramp_trips(path, corners, corners[5][0], where)
        for trip, (start, end) in ((fall, (corners[2][0], corners[3][0])), (rise, (corners[6][0], corners[7][0]))):
            if not start <= trip["time"] <= end:
                raise SimulationError(f"{where}: out trips at {trip['v(inp)']:.6g} V, outside the slow window "
                                      f"that the fast pass set")
        if not rise["v(inp)"] > fall["v(inp)"]:
            raise SimulationError(f"{where}: out rises at {rise['v(inp)']:.6g} V, not above its fall at "
                                  f"{fall['v(inp)']:.6g} V")

        # VREF where nothing switches, at the start of each slow window
        inn = 0.5 * (at(wave, corners[2][0], "v(vref)") + at(wave, corners[6][0], "v(vref)"))
        check_vref(where, inn, tolerance)
        if abs(inn - coarse[temperature]["vref"]) > PASS_AGREEMENT:
            raise SimulationError(f"{where}: VREF is {inn:.6g} V against {coarse[temperature]['vref']:.6g} V in "
                                  f"the fast pass, so the two runs differ")
        result[temperature] = {"vdd": SUPPLY, "inn": inn, "fall": fall["v(inp)"], "rise": rise["v(inp)"]}
    return result


# Runs

class Runner:
    """One ngspice batch process per deck, in one folder.

    The folder's .spiceinit gives each process a session's start-up commands
    before the deck is read. HSPICE compatibility must match the whole-monitor
    runs: without it the kit reads differently and VREF moves by 70 uV at ss_cold.
    """

    def __init__(self, folder, program="ngspice"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.program = program
        (self.folder / ".spiceinit").write_text(f"* ngspice start-up of the block runs, written by {WRITER}\n"
                                                + "".join(command + "\n" for command in STARTUP_COMMANDS))

    def run(self, name, text):
        path = self.folder / f"{name}.cir"
        log = self.folder / f"{name}.log"
        path.write_text(text)
        try:
            result = subprocess.run([self.program, "-b", path.name], cwd=self.folder, capture_output=True,
                                    text=True, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise SimulationError(f"cannot start {self.program}: {error}") from error
        log.write_text(result.stdout + "\n* stderr\n" + result.stderr)
        if result.returncode != 0:
            raise SimulationError(f"ngspice ended with code {result.returncode} on {path}, see {log}")
        lines = result.stdout.splitlines()
        try:
            check_lines(lines + result.stderr.splitlines(), f"ngspice -b {path.name}")
        except SimulationError as error:
            raise SimulationError(f"{error}, see {log}") from error
        return lines


def simulate_reference(runner, includes, netlist, tolerance, nominal=None):
    """Core, mirror and pair runs, the reference's part of the model, by temperature."""
    reference_nodes = resistor_nodes(netlist, "sentil_refres")
    start = None if nominal is None else reference_start(nominal[CHECK_TEMPERATURE]["reference"], reference_nodes)
    reference = parse_reference(runner.run("reference", reference_deck(includes, reference_nodes, start)),
                                reference_nodes, tolerance)
    mirror = parse_mirror(runner.run("mirror", mirror_deck(includes, reference)))
    if nominal is None:
        currents = pair_currents(reference, mirror)
    else:
        currents = pair_currents({temperature: blocks["reference"] for temperature, blocks in nominal.items()},
                                 {temperature: blocks["mirror"] for temperature, blocks in nominal.items()})
    pair = parse_pair(runner.run("pair", pair_deck(includes, currents)), currents)
    return {temperature: {"reference": reference[temperature], "mirror": mirror[temperature],
                          "pair": pair[temperature]}
            for temperature in TEMPERATURES}


def simulate_blocks(runner, header, netlist, nominal=None):
    """The five blocks at the three temperatures, by temperature.

    With nominal, this is a mismatch sample: the pair runs at the nominal
    run's currents and VREF may leave the design window.
    """
    tolerance = VREF_TOLERANCE if nominal is None else SAMPLE_VREF_TOLERANCE
    includes = [header, netlist]
    found = simulate_reference(runner, includes, netlist, tolerance, nominal)
    divider_nodes = resistor_nodes(netlist, "sentil_divider")
    divider = parse_divider(runner.run("divider", divider_deck(includes, divider_nodes)), divider_nodes)
    coarse = parse_coarse(runner.run("comparator_fast", comparator_deck(includes)), runner.folder, tolerance)
    comparator = parse_comparator(runner.run("comparator", comparator_deck(includes, fine_plan(coarse))),
                                  runner.folder, coarse, tolerance)
    for temperature in TEMPERATURES:
        found[temperature].update(divider=divider[temperature], comparator=comparator[temperature])
    return found


def by_temperature(blocks):
    return {str(temperature): blocks[temperature] for temperature in TEMPERATURES}


def sample_runner(folder, seed, header_text, program):
    runner = Runner(folder / f"seed_{seed}", program)
    copy = runner.folder / "header.spice"
    copy.write_text(f"* The run's header with mismatch on and seed {seed}, written by {WRITER}\n"
                    + sample_header(header_text, seed))
    return runner, copy


def corner_of(environ=None):
    """The run's corner name. The block runs set their own supplies, so SIGNOFF_VDD is only checked."""
    environ = os.environ if environ is None else environ
    corner = environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SimulationError("missing environment: SIGNOFF_CORNER")
    try:
        float(environ.get("SIGNOFF_VDD", ""))
    except ValueError as error:
        raise SimulationError(f"SIGNOFF_VDD is not a number: {environ.get('SIGNOFF_VDD')!r}") from error
    return corner


def simulate(folder, header, netlist, corner, seeds=SEEDS, reference_seeds=REFERENCE_SEEDS,
             check_seeds=CHECK_SEEDS, program="ngspice", progress=None, workers=1):
    """Raw block measurements of the nominal run and the mismatch samples, in the model's layout.

    The check run gives VREF at 27 C and 1.62 V from the core run alone, at seeds the model's
    samples do not use. The samples need the nominal run first; after it, workers seeds run at
    a time, each ngspice process in its own folder.
    """
    folder = Path(folder).resolve()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if any(character.isspace() for character in str(path)):
            raise SimulationError(f"{path} holds white space, which an ngspice .include cannot take")
    try:
        header_text = header.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the header {header}: {error}") from error
    used = list(seeds) + list(reference_seeds) + list(check_seeds)
    if len(set(used)) != len(used):
        raise SimulationError("the model's samples and the check run share a seed")

    nominal = simulate_blocks(Runner(folder / "nominal", program), header, netlist)
    if progress:
        progress("nominal")

    def sample(seed):
        runner, copy = sample_runner(folder, seed, header_text, program)
        blocks = simulate_blocks(runner, copy, netlist, nominal=nominal)
        if progress:
            progress(f"seed {seed}")
        return {"seed": seed, **by_temperature(blocks)}

    def reference_sample(seed):
        runner, copy = sample_runner(folder, seed, header_text, program)
        blocks = simulate_reference(runner, [copy, netlist], netlist, SAMPLE_VREF_TOLERANCE, nominal)
        return {"seed": seed, **by_temperature(blocks)}

    nodes = resistor_nodes(netlist, "sentil_refres")
    start = reference_start(nominal[CHECK_TEMPERATURE]["reference"], nodes)

    def check_sample(seed):
        runner, copy = sample_runner(folder, seed, header_text, program)
        reference = parse_reference(runner.run("reference", reference_deck([copy, netlist], nodes, start)), nodes,
                                    SAMPLE_VREF_TOLERANCE)
        return {"seed": seed, "vref": reference[CHECK_TEMPERATURE]["vref"][0]}

    with ThreadPoolExecutor(max_workers=workers) as pool:
        samples = list(pool.map(sample, seeds))
        reference_samples = list(pool.map(reference_sample, reference_seeds))
        if progress and reference_seeds:
            progress(f"reference seeds {reference_seeds[0]} to {reference_seeds[-1]}")
        check = list(pool.map(check_sample, check_seeds))
        if progress and check_seeds:
            progress(f"check seeds {check_seeds[0]} to {check_seeds[-1]}")

    return {"corner": corner, "temperatures": list(TEMPERATURES), "nominal": by_temperature(nominal),
            "samples": samples, "reference_samples": reference_samples,
            "check": {"temperature": CHECK_TEMPERATURE, "supply": REFERENCE_SUPPLIES[0], "samples": check}}
