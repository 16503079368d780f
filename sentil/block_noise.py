"""Noise of the reference, the divider and the comparator, each from a .noise run of its own."""

import math
from pathlib import Path

from . import blocks, deck, noise
from .session import SimulationError

WRITER = "sentil/block_noise.py"

MID_CODE = 16
NOISE_POINTS = 20
NOISE_START = 1.0
NOISE_STOP = 10e3

# Comparator sweeps about VREF: a coarse one that holds the trip with its hysteresis offset, then
# a fine one about the gain peak
COARSE_SPAN = 25e-3
COARSE_STEP = 1e-3
FINE_SPAN = 1e-3
FINE_STEP = 0.05e-3
ABOVE_TRIP = 40e-3
HELD_RAIL_FRACTION = 0.1

# The noise copy must sit where the kit's resistors put the blocks
SAME_NODE = 1e-4

PLACED = {
    "sentil_core": ("xcore", "vdd vss r1p r1n vref pbias pbias nbias startbias absent"),
    "sentil_refres": ("xrefres", "r1p r1n vref vss"),
    "sentil_divider": ("xdivider", "vdd vss trim0 trim1 trim2 trim3 trim4 vtap vlow startbias"),
}
COMPARATOR_PLACED = ("xcomparator", "vdd vss inp inn pbias hold out")


class Placement:
    """Net and device names of the blocks as the block decks place them, in the form that
    sentil.noise reads resistor values with."""

    def __init__(self, cells_text, placed):
        ports = noise.subckts(cells_text)
        self.blocks = {}
        for cell, (instance, nodes) in placed.items():
            if cell not in ports:
                raise noise.NoiseError(f"the netlist defines no {cell}")
            nodes = nodes.split()
            if len(nodes) != len(ports[cell]):
                raise noise.NoiseError(f"{instance} has {len(nodes)} nodes, {cell} has {len(ports[cell])} ports")
            self.blocks[cell] = (instance, dict(zip(ports[cell], nodes)))

    def net(self, cell, net):
        if cell not in self.blocks:
            raise noise.NoiseError(f"{cell} is not placed in the block deck")
        instance, wiring = self.blocks[cell]
        return wiring.get(net, f"{instance}.{net}")

    def path(self, cell, name):
        return f"{self.blocks[cell][0]}.{name}"


def code_pins(code):
    return [f"rtrim{bit} trim{bit} {'vdd' if level else 'vss'} {deck.TRIM_RESISTANCE:g}"
            for bit, level in enumerate(deck.code_bits(code))]


def reference_body(supply):
    """Core, resistors and divider at code 16, the comparator's gates on vref and vtap."""
    body = [f"vsupply supply 0 dc {supply:.10g} ac 1",
            f"rsupply supply vdd {deck.SUPPLY_RESISTANCE}",
            "vground vss 0 0", ""]
    body += [f"{instance} {nodes} {cell}" for cell, (instance, nodes) in PLACED.items()]
    body += code_pins(MID_CODE)
    body += ["", "* comparator input gates", blocks.gate_load("xload_inn", "vref", "vdd"),
             blocks.gate_load("xload_inp", "vtap", "vdd"), "", "* wire load"]
    body += blocks.wire_caps(["r1p", "r1n", "vref", "pbias", "nbias", "startbias", "absent", "vtap", "vlow"])
    return body


def comparator_body(supply, inn, inp):
    """The comparator with both inputs on sources, biased by its own core.

    inn sits on a quiet source at the core's VREF, so the reference's noise, counted on its own,
    is not counted again in the comparator's.
    """
    body = [f"vsupply supply 0 dc {supply:.10g}",
            f"rsupply supply vdd {deck.SUPPLY_RESISTANCE}",
            "vground vss 0 0", ""]
    body += [f"{instance} {nodes} {cell}" for cell, (instance, nodes) in PLACED.items()]
    body += code_pins(MID_CODE)
    instance, nodes = COMPARATOR_PLACED
    body += ["", f"{instance} {nodes} {noise.COMPARATOR}",
             f"vinn inn vss dc {inn:.10g}",
             f"vinp inp vss dc {inp:.10g} ac 1",
             f"rhold hold vss {deck.TRIM_RESISTANCE:g}",
             "",
             "* driver input on out",
             "xload_out_p vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42",
             "xload_out_n vss out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42",
             "", "* wire load"]
    return body + blocks.wire_caps(["r1p", "r1n", "vref", "pbias", "nbias", "startbias", "absent", "vtap", "vlow",
                                    "out", "hold"])


def deck_text(title, includes, body, control, save=None):
    lines = [f"* Sentil {title}, written by {WRITER}", ""]
    lines += [f".include {path}" for path in includes]
    lines += [""] + body + ["", "* KLU gives wrong .noise results", ".option sparse"]
    if save:
        lines.append(".save " + " ".join(save))
    lines += ["", ".control", "set num_threads=1", "set numdgt=12", "unset sqrnoise"]
    lines += control + [".endc", ".end", ""]
    return "\n".join(lines)


def noise_steps(output, source, name, run=1):
    """The run-th .noise run of a deck, from 1 Hz to 10 kHz, its integrated totals printed under name.

    Each run writes a spectrum plot and then a plot of totals, so the n-th run's totals are in
    noise(2n).
    """
    return [f"noise v({output}) {source} dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1",
            f"setplot noise{2 * run}",
            f"let {name}_output = onoise_total",
            f"let {name}_input = inoise_total",
            f"print {name}_output {name}_input",
            "setplot const"]


def integrated(values, name, where):
    """The printed total of a noise run, in V rms, which must be a positive number."""
    value, = noise.take(values, [name], where)
    if not value > 0:
        raise noise.NoiseError(f"{where} gives {name} = {value!r}, expected a positive noise")
    return value


def run(folder, header, netlist, temperature, supply=blocks.SUPPLY, program="ngspice"):
    """{reference, divider, comparator: V rms}, the reference at vref, the divider at vtap and the
    comparator referred to its input, each integrated from 1 Hz to 10 kHz."""
    folder = Path(folder)
    blocks.Runner(folder, program)
    cells_text = "".join(Path(path).read_text() + "\n" for path in netlist)
    placement = Placement(cells_text, PLACED)
    resistors = [resistor for resistor in noise.kit_resistors(cells_text) if resistor.cell in PLACED]
    for cell in ("sentil_refres", "sentil_divider"):
        if not any(resistor.cell == cell and not resistor.shorted for resistor in resistors):
            raise noise.NoiseError(f"{cell} holds no {noise.KIT_RESISTOR} that carries current")
    includes = [str(header)] + [str(path) for path in netlist]

    # resistor values at the operating point
    probes = noise.resistor_probes(resistors, placement)
    text = deck_text("block noise: operating point", includes, reference_body(supply),
                     ["op", "print v(vdd) v(vref) v(vtap)"] + probes)
    values = noise.printed(noise.run_deck(folder, "operating_point", text, temperature, program))
    level, vref, vtap = noise.take(values, ["v(vdd)", "v(vref)", "v(vtap)"], "the operating point")
    noise.check_vref(vref, f"at {supply:g} V")
    ohms = noise.operating_values(values, resistors, placement, level, temperature)
    linear = folder / "linear.spice"
    linear.write_text(f"* Written by {WRITER}: the run's cells with each {noise.KIT_RESISTOR} that carries "
                      f"current a linear resistor of its value at {supply:g} V\n" + noise.linearize(cells_text, ohms))
    linear_includes = [str(header), str(linear)]

    # reference at vref and divider at vtap
    text = deck_text("block noise: reference and divider", linear_includes, reference_body(supply),
                     ["op", "print v(vref) v(vtap)"] + noise_steps("vref", "vsupply", "reference")
                     + noise_steps("vtap", "vsupply", "divider", run=2))
    values = noise.printed(noise.run_deck(folder, "reference", text, temperature, program))
    copy_vref, copy_vtap = noise.take(values, ["v(vref)", "v(vtap)"], "the reference noise run")
    if abs(copy_vref - vref) > SAME_NODE or abs(copy_vtap - vtap) > SAME_NODE:
        raise noise.NoiseError(f"the noise copy sits at VREF {copy_vref:.5f} V and vtap {copy_vtap:.5f} V, against "
                               f"{vref:.5f} V and {vtap:.5f} V with the kit's resistors")
    found = {"reference": integrated(values, "reference_output", "the reference noise run"),
             "divider": integrated(values, "divider_output", "the reference noise run")}

    # comparator steering levels, above its trip
    output = f"{COMPARATOR_PLACED[0]}.{noise.FIRST_STAGE_OUTPUT}"
    gates = {gate: (f"{COMPARATOR_PLACED[0]}.{gate}" if gate != "out" else "out", rail)
             for gate, _, rail in noise.STEERING}
    text = deck_text("block noise: comparator levels", linear_includes, comparator_body(supply, vref,
                     vref + ABOVE_TRIP), ["op", "print v(vdd) v(vss) " + " ".join(f"v({net})" for net, _ in gates.values())])
    values = noise.printed(noise.run_deck(folder, "comparator_levels", text, temperature, program))
    levels = {}
    for gate, (net, rail) in gates.items():
        gate_level, rail_level = noise.take(values, [f"v({net})", f"v({rail})"], "the comparator levels run")
        levels[gate] = gate_level - rail_level
        if abs(levels[gate]) > HELD_RAIL_FRACTION * supply:
            raise noise.NoiseError(f"{gate} sits {levels[gate]:.3f} V from {rail} with inp {ABOVE_TRIP * 1e3:g} mV "
                                   "above VREF, so the comparator is not in its high state")
    held = folder / "held.spice"
    held.write_text(f"* Written by {WRITER}: {linear.name} with the comparator's steering gates held\n"
                    + noise.hold_steering(linear.read_text(), levels))
    held_includes = [str(header), str(held)]

    # gain peak on the falling side, then noise there
    trip = vref
    for name, span, step in (("coarse", COARSE_SPAN, COARSE_STEP), ("fine", FINE_SPAN, FINE_STEP)):
        top, bottom = trip + span, trip - span
        text = deck_text(f"block noise: comparator sweep, {name}", held_includes,
                         comparator_body(supply, vref, top),
                         [f"dc vinp {top:.7f} {bottom:.7f} {-step:g}", "set wr_singlescale", "set wr_vecnames",
                          f"wrdata comparator_{name}.txt v({output})"], save=[f"v({output})"])
        noise.run_deck(folder, f"comparator_{name}", text, temperature, program)
        swept, columns = noise.read_columns(folder / f"comparator_{name}.txt", [f"v({output})"])
        trip, _ = noise.gain_peak(swept, columns[f"v({output})"])
    text = deck_text("block noise: comparator", held_includes, comparator_body(supply, vref, trip),
                     ["op"] + noise_steps(output, "vinp", "comparator"))
    values = noise.printed(noise.run_deck(folder, "comparator", text, temperature, program))
    found["comparator"] = integrated(values, "comparator_input", "the comparator noise run")
    return found


def supply_referred(parts, gain):
    """Each block's noise at the comparator's input times the threshold's gain from there."""
    if isinstance(gain, bool) or not isinstance(gain, (int, float)) or not math.isfinite(gain) or gain <= 0:
        raise SimulationError(f"threshold gain is {gain!r}")
    return {name: gain * value for name, value in parts.items()}
