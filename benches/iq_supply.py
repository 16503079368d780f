import argparse
import datetime
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sentil import spec  # noqa: E402
from sentil.rst import simple_table, wrap  # noqa: E402
from sentil.session import analysis_temperatures  # noqa: E402

CONFIG = "signoff/sentil.toml"
SOURCE = "benches/iq.sp"
WORK = "build/iq_supply"
TABLE = "doc/iq_supply.rst"
PLOT = "doc/iq_supply.png"
COMMAND = "make iq-supply"
SCRIPT = "python3 benches/iq_supply.py"
BENCH = "iq_supply"
LAYOUT = "build/gds/sentil_core.gds"
WORKERS = 3

CORNERS = ("tt", "ss_cold", "ff_hot")
LEVELS = tuple(sorted({round(0.6 + 0.1 * step, 2) for step in range(14)} | {1.62, 1.98}))
LIMIT_ROW = "iq_typ"
LIMIT_CORNER = "tt"

# Block ammeters of the source deck, each in series with one block's vdd
AMMETERS = {"core": "vcore", "divider": "vdivider", "comparator": "vcomparator", "driver": "vdriver"}
SUPPLY_SOURCE = "vsupply"
TRIM_PINS = 5

# Core biased: VREF within 10% of 0.30 V, the test of the source deck
VREF_DESIGN = 0.30
VREF_SPREAD = 0.1

# Logic levels, as fractions of the supply
HIGH = 0.7
LOW = 0.3

# Settled: the two halves of the window agree within 1% or 0.2 nA
SETTLE_RELATIVE = 0.01
SETTLE_ABSOLUTE = 0.2

SUPPLY_TOLERANCE = 0.01

PROBES = {"supply_v": "v(vdd)", "vref_v": "v(vref)", "cmp_v": "v(cmp)",
          "supply_ok_v": "v(xdriver.supply_ok)", "bias_ok_v": "v(xdriver.bias_ok)"}
CURRENTS = ("iq_na",) + tuple(f"{block}_na" for block in AMMETERS) + ("early_na", "late_na")
FIGURES = tuple(PROBES) + ("reset_low_v", "reset_high_v") + CURRENTS

STATES = ("core off", "supply low", "below threshold", "above threshold")
MARKERS = {"core off": "v", "supply low": "s", "below threshold": "D", "above threshold": "o"}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$")


class RunError(RuntimeError):
    pass


@dataclass
class Timing:
    step: float
    stop: float
    ramp: float
    start: float
    end: float

    @property
    def middle(self):
        return (self.start + self.end) / 2


@dataclass
class Source:
    netlist: list
    timing: Timing
    code: int


@dataclass
class Run:
    corner: str
    vdd: float

    @property
    def label(self):
        return f"{self.corner}_{self.vdd:.2f}".replace(".", "v")


@dataclass
class Point:
    corner: str
    vdd: float
    values: dict = field(default_factory=dict)
    error: str = None

    @property
    def failed(self):
        return self.error is not None

    def current(self, block="iq"):
        return self.values[f"{block}_na"]


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise RunError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def read_source(text):
    """Netlist lines of the iq deck, its timing and its trim code."""
    lines = text.splitlines()
    try:
        control = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    except StopIteration:
        raise RunError(f"{SOURCE} has no .control section") from None
    netlist = [line for line in lines[1:control] if line.strip().lower() != ".end"]
    body = "\n".join(lines[control:])

    names = {line.split()[0].lower() for line in netlist if line.strip() and not line.startswith("*")}
    missing = [name for name in (SUPPLY_SOURCE, *AMMETERS.values()) if name not in names]
    if missing:
        raise RunError(f"{SOURCE} has no {', '.join(missing)}")

    ramp = re.search(rf"^{SUPPLY_SOURCE}\s+\S+\s+\S+\s+pwl\(\s*0\s+0\s+(\S+)\s+\{{vdd\}}\s*\)", "\n".join(netlist),
                     re.MULTILINE | re.IGNORECASE)
    if not ramp:
        raise RunError(f"{SOURCE}: {SUPPLY_SOURCE} is not one ramp from 0 V to {{vdd}}")
    transient = re.findall(r"^\s*tran\s+(\S+)\s+(\S+)\s+uic\s*$", body, re.MULTILINE | re.IGNORECASE)
    if len(transient) != 1:
        raise RunError(f"{SOURCE} has {len(transient)} cold transients, expected one")
    windows = set(re.findall(r"^\s*meas\s+tran\s+\S+\s+avg\s+.*?from=(\S+)\s+to=(\S+)", body,
                             re.MULTILINE | re.IGNORECASE))
    if len(windows) != 1:
        raise RunError(f"{SOURCE} averages over {len(windows)} windows, expected one")
    (start, end), = windows
    timing = Timing(spice_number(transient[0][0]), spice_number(transient[0][1]), spice_number(ramp.group(1)),
                    spice_number(start), spice_number(end))
    if not timing.ramp < timing.start < timing.end <= timing.stop:
        raise RunError(f"{SOURCE}: window {start} to {end} does not lie between the ramp and the end of the run")
    return Source(netlist, timing, trim_code(netlist))


def trim_code(netlist):
    """Code of the trim pins, each tied to vdd (1) or vss (0) through its resistor."""
    code = 0
    for bit in range(TRIM_PINS):
        found = [line.split() for line in netlist if line.split()[:2] == [f"rtrim{bit}", f"trim{bit}"]]
        if len(found) != 1 or len(found[0]) < 3 or found[0][2] not in ("vdd", "vss"):
            raise RunError(f"{SOURCE}: trim{bit} is not tied to vdd or vss through rtrim{bit}")
        code |= (found[0][2] == "vdd") << bit
    return code


def deck_text(source):
    timing = source.timing
    window = f"from={timing.start:g} to={timing.end:g}"
    lines = ["* Sentil supply current after a cold power-up to {vdd}",
             f"* Generated by {SCRIPT} from {SOURCE}, do not edit by hand", ""]
    lines += source.netlist
    lines += [".control", f"tran {timing.step:g} {timing.stop:g} uic", ""]

    lines.append("* levels and states over the window")
    lines += [f"meas tran {name} avg {probe} {window}" for name, probe in PROBES.items()]
    lines += [f"meas tran reset_low_v min v(rst_n) {window}", f"meas tran reset_high_v max v(rst_n) {window}", ""]

    lines.append("* currents over the window and its halves")
    lines.append(f"meas tran supply_current avg i({SUPPLY_SOURCE}) {window}")
    lines += [f"meas tran {block}_current avg i({ammeter}) {window}" for block, ammeter in AMMETERS.items()]
    lines += [f"meas tran early_current avg i({SUPPLY_SOURCE}) from={timing.start:g} to={timing.middle:g}",
              f"meas tran late_current avg i({SUPPLY_SOURCE}) from={timing.middle:g} to={timing.end:g}",
              "let iq_na = -supply_current*1e9"]
    lines += [f"let {block}_na = {block}_current*1e9" for block in AMMETERS]
    lines += ["let early_na = -early_current*1e9", "let late_na = -late_current*1e9",
              "print " + " ".join(CURRENTS), ".endc", "", ".end", ""]
    return "\n".join(lines)


def config_text(deck):
    return "\n".join([f"# Generated by {SCRIPT}: {CONFIG} with the supply sweep deck as one more bench", "",
                      f'include = "{CONFIG}"', "", "[[bench]]", f'name = "{BENCH}"', f'deck = "{deck}"', ""])


def read_run(text, vdd, temp):
    """Figures of one run log, checked against the run's supply and temperature."""
    printed = spec.printed_values(text)
    missing = [name for name in FIGURES if name not in printed]
    if missing:
        raise RunError("not printed: " + ", ".join(missing))
    values = {name: printed[name][-1] for name in FIGURES}

    seen = analysis_temperatures(text.splitlines())
    if not seen or any(abs(degrees - temp) > 1e-6 for degrees in seen):
        raise RunError(f"ran at {seen or 'no reported temperature'}, wanted {temp:g} C")
    if abs(values["supply_v"] - vdd) > SUPPLY_TOLERANCE * vdd:
        raise RunError(f"the supply sat at {values['supply_v']:.4f} V, wanted {vdd:g} V")
    early, late = values["early_na"], values["late_na"]
    if abs(late - early) > max(SETTLE_RELATIVE * abs(late), SETTLE_ABSOLUTE):
        raise RunError(f"not settled: {early:.2f} nA in the first half of the window, {late:.2f} nA in the second")
    return values


def check_netlists(output, schematic):
    """signoff's own word on which blocks ran from their schematics."""
    found = re.findall(r"^Not a sign-off\. Schematic of (.*?); runs in", output, re.MULTILINE)
    if len(found) != 1:
        raise RunError("signoff did not say which netlists it simulated")
    listed, more = re.subn(r" and \d+ more$", "", found[0])
    cells = {cell.strip() for cell in listed.split(",")}
    if more and "sentil_core" not in cells:
        raise RunError(f"signoff's list of schematics is cut short before sentil_core: {found[0]}")
    if ("sentil_core" in cells) != schematic:
        raise RunError(f"sentil_core ran from its {'schematic' if 'sentil_core' in cells else 'extraction'}")


def reset_state(values):
    supply = values["supply_v"]
    low, high = values["reset_low_v"], values["reset_high_v"]
    if low > HIGH * supply:
        return "released"
    if high < LOW * supply:
        return "held"
    if high > HIGH * supply and low < LOW * supply:
        return "toggling"
    return "undecided"


def supply_state(values):
    """Which sense holds reset, in the order the driver reads them."""
    half = values["supply_v"] / 2
    if values["bias_ok_v"] < half:
        return "core off"
    if values["supply_ok_v"] < half:
        return "supply low"
    if values["cmp_v"] < half:
        return "below threshold"
    return "above threshold"


def core_biased(values):
    return abs(values["vref_v"] - VREF_DESIGN) < VREF_SPREAD * VREF_DESIGN


def run_job(run, config_path, work, temp, schematic):
    out = work / "runs" / run.label
    log = work / "logs" / f"{run.label}.log"
    command = ["signoff", "sim", str(config_path.relative_to(ROOT)), BENCH, "--corner", run.corner,
               "--at", f"vdd={run.vdd:g}", "-j", "1", "--out", str(out.relative_to(ROOT))]
    if schematic:
        command.append("--schematic")
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    print(f"{run.label}: code {result.returncode}", flush=True)

    point = Point(run.corner, run.vdd)
    try:
        if result.returncode != 0:
            raise RunError(f"signoff sim ended with code {result.returncode}")
        check_netlists(log.read_text(errors="replace"), schematic)
        logs = sorted((out / "spec" / BENCH).glob("*/run.log"))
        if len(logs) != 1:
            raise RunError(f"{len(logs)} run logs, expected one")
        point.values = read_run(logs[0].read_text(errors="replace"), run.vdd, temp)
    except RunError as error:
        point.error = f"{error}, see {log.relative_to(ROOT)}"
    return point


def biased_text(points):
    good = [point for point in points if not point.failed]
    off = [point for point in good if not core_biased(point.values)]
    window = f"within {VREF_SPREAD * 100:g}% of {VREF_DESIGN:.2f} V"
    if not off:
        return f"VREF lies {window} at every level that gave a figure, so the core runs from the lowest level up."
    return (f"VREF lies outside {window.removeprefix('within ')} at " + ", ".join(
        f"{point.corner} {point.vdd:.2f} V ({point.values['vref_v']:.3f} V)" for point in off) + ".")


def number(value, digits=1):
    return f"{value:.{digits}f}"


def table_rows(points):
    rows = []
    for point in points:
        cells = [f"{point.vdd:.2f}"]
        if point.failed:
            rows.append(cells + ["no figure"] * (len(HEADER) - 1))
            continue
        cells += [number(point.current())] + [number(point.current(block)) for block in AMMETERS]
        cells += [number(point.values["vref_v"], 3), supply_state(point.values), reset_state(point.values)]
        rows.append(cells)
    return rows


HEADER = ["VDD, V", "Total, nA", "Core, nA", "Divider, nA", "Comparator, nA", "Driver, nA", "VREF, V", "State",
          "rst_n"]


def first_levels(points):
    """Lowest level at which each sense has come in, and rst_n released, or None.

    A sense has come in once the state has passed it in the driver's order.
    """
    good = sorted((point for point in points if not point.failed), key=lambda item: item.vdd)
    found = []
    for index in range(1, len(STATES)):
        levels = [point.vdd for point in good if STATES.index(supply_state(point.values)) >= index]
        found.append(levels[0] if levels else None)
    released = [point.vdd for point in good if reset_state(point.values) == "released"]
    return found + [released[0] if released else None]


def write_plot(path, points, limit, limit_vdd, title, description):
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    for corner in CORNERS:
        good = sorted((point for point in points if point.corner == corner and not point.failed),
                      key=lambda item: item.vdd)
        if not good:
            continue
        colour = COLOURS[corner]
        axis.plot([point.vdd for point in good], [point.current() for point in good], color=colour, linewidth=1.2)
        for point in good:
            released = reset_state(point.values) == "released"
            axis.plot(point.vdd, point.current(), linestyle="none", marker=MARKERS[supply_state(point.values)],
                      markersize=5, markeredgecolor=colour, markerfacecolor=colour if released else "white")

    axis.plot([limit_vdd - 0.08, limit_vdd + 0.08], [limit, limit], color="black", linewidth=2)
    axis.annotate(f"{LIMIT_ROW}, at most {limit:g} nA at {limit_vdd:g} V", (limit_vdd - 0.08, limit),
                  xytext=(-6, 0), textcoords="offset points", ha="right", va="center", fontsize=8)

    corners = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    seen = {supply_state(point.values) for point in points if not point.failed}
    states = [Line2D([], [], linestyle="none", marker=MARKERS[state], color="gray", markerfacecolor="white",
                     label=state) for state in STATES if state in seen]
    states.append(Line2D([], [], linestyle="none", marker="o", color="gray", label="filled: rst_n released"))
    first = axis.legend(handles=corners, loc="upper left", fontsize=8)
    axis.add_artist(first)
    axis.legend(handles=states, loc="center left", fontsize=7, bbox_to_anchor=(1.0, 0.5), frameon=False)

    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("supply current (nA)")
    axis.set_ylim(0, limit * 1.12)
    axis.set_title(title, fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": description})
    plt.close(figure)


def write_table(path, plot, points, corners, source, started, minutes, workers, command, schematic, limit,
                limit_vdd):
    timing = source.timing
    failed = [point for point in points if point.failed]
    run_corners = [corner for corner in CORNERS if any(point.corner == corner for point in points)]
    drawn = [cell["name"] for cell in spec.load_config(CONFIG, ROOT)["cell"] if cell.get("layout")]
    if schematic or not drawn:
        core = "the schematics of every block"
    else:
        names = ", ".join(drawn[:-1]) + (" and " if len(drawn) > 1 else "") + drawn[-1]
        core = f"the extraction of the drawn {names} and the schematics of the other blocks"
    text = [f".. Generated by {COMMAND} ({SCRIPT}), do not edit by hand.", "",
            "Supply current against VDD", "==========================", "",
            f"This page and its plot are written by ``benches/iq_supply.py``. It powers the trimmed part "
            f"(code {source.code}) up cold to each supply level and takes its mean supply current, block by "
            f"block, with the blocks wired and metered as in ``{SOURCE}``: the supply ramps from 0 V to the level "
            f"in {timing.ramp * 1e6:g} us and the mean is taken from {timing.start * 1e3:g} to "
            f"{timing.end * 1e3:g} ms, well past the start-up delay and the core's start-up. We run it at "
            f"{', '.join(run_corners)}, with their process, temperature, resistors and capacitors and the supply "
            f"set to each level, through ``signoff sim`` on {core}, "
            f"with nominal devices. A run whose current moves by more than {SETTLE_RELATIVE * 100:g}% "
            f"(or {SETTLE_ABSOLUTE:g} nA) between the two halves of the window, or that prints no figure, "
            "fails.", "",
            f"Run by ``{command}`` on {started}, {minutes:.0f} min with {workers} workers: {len(points)} runs, "
            f"{len(failed)} of them failed.", "",
            f".. figure:: {Path(plot).name}", "",
            textwrap.fill(f"Total supply current against VDD from the run of {started}. The marker gives the "
                          f"state and a filled marker a released rst_n. The bar is the {LIMIT_ROW} limit, at "
                          f"most {limit:g} nA at {limit_vdd:g} V and {LIMIT_CORNER}.", width=100,
                          initial_indent="   ", subsequent_indent="   "), ""]

    text += ["States", "------", "",
             "The state names the first sense, in the driver's order, that holds reset once the window "
             "begins. rst_n is released when it stays above 70% of VDD through the window and held when it "
             "stays below 30%.", ""]
    text += simple_table(["State", "Read from", "Meaning"], [
        ["core off", "bias_ok in sentil_driver", "the bias-present sense finds no core current"],
        ["supply low", "supply_ok in sentil_driver", "the supply-low sense finds vlow under its trip"],
        ["below threshold", "cmp", "the comparator finds the supply under the threshold"],
        ["above threshold", "all three", "nothing holds reset"]])

    levels = [[corner] + [f"{level:.2f} V" if level is not None else "none"
                          for level in first_levels([point for point in points if point.corner == corner])]
              for corner in run_corners]
    text += ["The lowest level of the sweep from which each sense lets go of reset:", ""]
    text += simple_table(["Corner", "Bias present", "Supply not low", "Above threshold", "rst_n released"], levels)
    text += [f"Code {source.code} is one fixed code and not each corner's own trimmed code, so the comparator's "
             "step sits where that code puts the thresholds at each corner. "
             + biased_text(points), ""]

    if failed:
        text += ["Failures", "--------", ""]
        text += [f"- {point.corner} at {point.vdd:.2f} V: {point.error}" for point in failed] + [""]

    for corner in run_corners:
        setting = corners[corner]
        passives = f", resistors and capacitors {setting['res']}" if "res" in setting else ""
        text += [corner, "-" * len(corner), "",
                 f"Process {setting['process']}, {setting['temp']} C{passives}.", ""]
        text += simple_table(HEADER, table_rows(sorted((point for point in points if point.corner == corner),
                                                       key=lambda item: item.vdd)))
    Path(path).write_text("\n".join(wrap(line) for line in text))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply current against VDD at three corners, through signoff sim.")
    parser.add_argument("--work", default=WORK)
    parser.add_argument("--table", help=f"default {TABLE}, or the work folder for a partial run")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic of sentil_core")
    parser.add_argument("--corner", help="corner names, with commas, while working")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= WORKERS:
        parser.error(f"--workers takes 1 to {WORKERS}")
    chosen = args.corner.split(",") if args.corner else list(CORNERS)
    if set(chosen) - set(CORNERS):
        parser.error(f"--corner takes {', '.join(CORNERS)}")
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    os.chdir(ROOT)

    started = datetime.date.today().isoformat()
    clock = time.monotonic()
    work = ROOT / args.work
    table = Path(args.table or (f"{args.work}/iq_supply.rst" if args.corner else TABLE))
    plot = table.with_name(Path(PLOT).name) if args.table or args.corner else Path(PLOT)
    shutil.rmtree(work, ignore_errors=True)
    for folder in ("runs", "logs"):
        (work / folder).mkdir(parents=True)

    try:
        if shutil.which("signoff") is None:
            raise RunError("signoff is not on the PATH")
        if not args.schematic and not (ROOT / LAYOUT).is_file():
            raise RunError(f"{LAYOUT} is missing: run make layout, or pass --schematic")
        source = read_source((ROOT / SOURCE).read_text())
        deck = work / f"{BENCH}.sp"
        deck.write_text(deck_text(source))
        config_path = work / f"sentil_{BENCH}.toml"
        config_path.write_text(config_text(deck.relative_to(ROOT)))
        check = subprocess.run(["signoff", "validate", str(config_path.relative_to(ROOT))], cwd=ROOT,
                               capture_output=True, text=True)
        if check.returncode != 0:
            raise RunError(f"signoff does not take {config_path}:\n{check.stdout}{check.stderr}")

        config = spec.load_config(CONFIG, ROOT)
        corners = {corner["name"]: corner for corner in config["corner"]}
        if set(CORNERS) - set(corners):
            raise RunError(f"corners {sorted(set(CORNERS) - set(corners))} are not in {CONFIG}")
        limit = spec.row_named(config, LIMIT_ROW).max
        limit_vdd = corners[LIMIT_CORNER]["vdd"]
    except (OSError, RunError, spec.SpecError) as error:
        print(f"iq-supply: {error}", file=sys.stderr)
        return 2

    runs = [Run(corner, vdd) for corner in chosen for vdd in LEVELS]
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        points = list(pool.map(lambda run: run_job(run, config_path, work, corners[run.corner]["temp"],
                                                   args.schematic), runs))

    minutes = (time.monotonic() - clock) / 60
    command = " ".join([SCRIPT] + list(sys.argv[1:] if argv is None else argv))
    title = (f"Supply current after a cold power-up, code {source.code}, "
             f"{'schematic' if args.schematic else 'extracted'} core, {started}")
    description = f"Generated by {command} on {started}, runs in {args.work}; do not edit"
    write_plot(ROOT / plot, points, limit, limit_vdd, title, description)
    write_table(ROOT / table, plot, points, corners, source, started, minutes, args.workers, command,
                args.schematic, limit, limit_vdd)

    failed = [point for point in points if point.failed]
    for point in failed:
        print(f"FAILED {point.corner} {point.vdd:.2f} V: {point.error}")
    print(f"iq-supply: {len(runs)} runs in {minutes:.1f} min, {len(failed)} failed; table in {table}, plot in {plot}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
