import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sentil import bench, deck, noise  # noqa: E402

# Held levels are read above the rising threshold, where the comparator has one state
ABOVE = 1.8
HELD_RAIL_FRACTION = 0.1

# Coarse sweep, then a fine one around its gain peak. Under ngbehavior=hsa, which sign-off sets,
# every DC point of the monitor takes a gmin-stepping run, so the sweeps are kept short.
SWEEP_TOP = 1.8
SWEEP_BOTTOM = 1.3
COARSE_STEP = 5e-3
FINE_SPAN = 4e-3
FINE_STEP = 0.1e-3

NOISE_POINTS = 20
NOISE_START = 1.0
NOISE_STOP = 10e3

# The noise copy must land on the operating point it was made from
SAME_VREF = 1e-4
SAME_OUTPUT = 0.01
SUM_TOLERANCE = 0.02

CORE = "sentil_core"


def includes(environment, cells):
    paths = [bench.check_path(environment.header)] + [bench.check_path(path) for path in cells]
    paths.append(bench.check_path(bench.WIRE_LOAD))
    if not deck.defines_subckt(environment.netlist, deck.BUFFER_CELL):
        paths.append(bench.check_path(Path(deck.write_buffer_cell(str(environment.folder)))))
    return [str(path) for path in paths]


def run(environment):
    folder = environment.folder
    folder.mkdir(parents=True, exist_ok=True)
    temperature = environment.temperature

    # the run's netlist and the schematics of the blocks it leaves out, which the copies hold too
    cells = [bench.check_path(environment.netlist)] + bench.schematics_missing(environment.netlist)
    cells_text = "".join(bench.check_path(path).read_text() + "\n" for path in cells)
    hierarchy = noise.Hierarchy(cells_text, bench.TOP_LEVEL.read_text())
    resistors = noise.kit_resistors(cells_text)
    schematics = {cell: bench.check_path(bench.ROOT / "netlist" / f"{cell}.spice").read_text()
                  for cell in hierarchy.blocks}

    # both rewrites checked before any run
    noise.check_against_schematics(resistors, schematics)
    if all(resistor.shorted for resistor in resistors):
        raise noise.NoiseError(f"no {noise.KIT_RESISTOR} that carries current in {environment.netlist}")
    noise.steering_switches(cells_text)

    vref = hierarchy.net(CORE, "vref")
    output = hierarchy.net(noise.COMPARATOR, noise.FIRST_STAGE_OUTPUT)
    gates = {gate: (hierarchy.net(noise.COMPARATOR, gate), hierarchy.net(noise.COMPARATOR, rail))
             for gate, _, rail in noise.STEERING}

    # steering levels, comparator high above its rising threshold
    probes = sorted({f"v({net})" for pair in gates.values() for net in pair} | {"v(vdd)", f"v({vref})"})
    text = noise.deck_text("Written by benches/noise.py: steering levels", includes(environment, cells),
                           ABOVE, ["op", "print " + " ".join(probes)])
    values = noise.printed(noise.run_deck(folder, "levels", text, temperature))
    supply, reference = noise.take(values, ["v(vdd)", f"v({vref})"], "the levels run")
    noise.check_vref(reference, f"at {ABOVE} V")
    levels = {}
    for gate, (net, rail) in gates.items():
        level, rail_level = noise.take(values, [f"v({net})", f"v({rail})"], "the levels run")
        levels[gate] = level - rail_level
        if abs(levels[gate]) > HELD_RAIL_FRACTION * supply:
            raise noise.NoiseError(f"{gate} sits {levels[gate]:.3f} V from {rail} at {ABOVE} V, so the comparator "
                                   "is not in its high state there")
    held = folder / "held.spice"
    held.write_text(f"* Written by benches/noise.py: {', '.join(path.name for path in cells)} with the "
                    "comparator's steering gates held\n" + noise.hold_steering(cells_text, levels))

    # first-stage gain on the falling side
    trip = None
    for name, top, bottom, step in (("coarse", SWEEP_TOP, SWEEP_BOTTOM, COARSE_STEP), ("fine", None, None, FINE_STEP)):
        if top is None:
            top, bottom = trip + FINE_SPAN, trip - FINE_SPAN
        text = noise.deck_text(f"Written by benches/noise.py: first-stage sweep, {name}",
                               includes(environment, [held]), top,
                               [f"dc vsupply {top:.6f} {bottom:.6f} {-step:g}",
                                "set wr_singlescale", "set wr_vecnames",
                                f"wrdata {name}.txt v({output}) v({vref})"],
                               save=[f"v({output})", f"v({vref})"])
        noise.run_deck(folder, name, text, temperature)
        swept, columns = noise.read_columns(folder / f"{name}.txt", [f"v({output})", f"v({vref})"])
        trip, gain = noise.gain_peak(swept, columns[f"v({output})"])
        order = np.argsort(swept)
        noise.check_vref(float(np.interp(trip, swept[order], columns[f"v({vref})"][order])), f"at {trip:.4f} V")

    # resistor values at the trip
    text = noise.deck_text("Written by benches/noise.py: operating point at the falling trip",
                           includes(environment, [held]), trip, ["op", f"print v(vdd) v({vref}) v({output})"]
                           + noise.resistor_probes(resistors, hierarchy))
    values = noise.printed(noise.run_deck(folder, "trip", text, temperature))
    supply, reference, level = noise.take(values, ["v(vdd)", f"v({vref})", f"v({output})"], "the trip run")
    noise.check_vref(reference, f"at the falling trip, {trip:.4f} V")
    ohms = noise.operating_values(values, resistors, hierarchy, supply, temperature)
    linear = folder / "noise.spice"
    linear.write_text(f"* Written by benches/noise.py: {held.name} with each {noise.KIT_RESISTOR} a linear "
                      f"resistor of its value at {trip:.5f} V\n" + noise.linearize(held.read_text(), ohms))

    # .noise keeps its per-device vectors only under ngspice's default save, so this deck saves all
    spectrum_file = "spectrum.txt"
    text = noise.deck_text("Written by benches/noise.py: supply-referred noise", includes(environment, [linear]), trip,
                           ["op", f"print v(vdd) v({vref}) v({output})",
                            f"noise v({output}) vsupply dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1",
                            "setplot noise2", "print all",
                            "setplot noise1", "set wr_singlescale", "set wr_vecnames",
                            f"wrdata {spectrum_file} inoise_spectrum onoise_spectrum"])
    values = noise.printed(noise.run_deck(folder, "noise", text, temperature))
    _, noise_reference, noise_level = noise.take(values, ["v(vdd)", f"v({vref})", f"v({output})"], "the noise run")
    noise.check_vref(noise_reference, "in the noise copy")
    if abs(noise_reference - reference) > SAME_VREF or abs(noise_level - level) > SAME_OUTPUT:
        raise noise.NoiseError(f"the noise copy sits at VREF {noise_reference:.5f} V and {noise.FIRST_STAGE_OUTPUT} "
                               f"{noise_level:.4f} V, against {reference:.5f} V and {level:.4f} V with the kit's "
                               "resistors")
    noise.read_columns(folder / spectrum_file, ["inoise_spectrum", "onoise_spectrum"])

    total, devices = noise.device_totals(values)
    blocks = noise.split_by_block(devices, hierarchy)
    summed = math.sqrt(sum(value ** 2 for value in blocks.values()))
    if not total > 0 or abs(summed / total - 1) > SUM_TOLERANCE:
        raise noise.NoiseError(f"the blocks add up to {summed * 1e3:.4g} mV rms, against {total * 1e3:.4g} mV rms "
                               "for the whole")

    bench.report("vref_v", noise_reference)
    bench.report("trip_v", trip)
    bench.report("stage_gain", gain, 4)
    bench.report("linear_resistors", len(ohms))
    bench.report("vth_noise_mv", total * 1e3, 4)
    for cell in sorted(hierarchy.blocks):
        bench.report(f"noise_{cell.removeprefix('sentil_')}_mv", blocks.get(cell, 0.0) * 1e3, 4)
    bench.report("noise_bench_mv", blocks.get(None, 0.0) * 1e3, 4)


if __name__ == "__main__":
    sys.exit(bench.main(run))
