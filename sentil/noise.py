import math
import re
import subprocess
from typing import NamedTuple

import numpy as np

from . import deck
from .resistor_tc import KIT_RESISTOR, hand_resistance, is_kit_resistor, kit_resistor_width
from .session import VALUE_LINE, SimulationError, check_lines, check_temperature

PARASITIC_CAP = "sky130_fd_pr__model__parasitic__cap_p2ps"

# The kit's res_xhigh_po subcircuit: its first head, and the size of its parasitic capacitors
KIT_HEAD = "rend1"
KIT_WIDTH_LOSS = "0.056"
KIT_CAP_EXTRA_LENGTH = "2.08"

# Magic extracts each unit as one of the kit's fixed-width cells (res_xhigh_po_0p35 and so on),
# which places the res_xhigh_po itself as x0
KIT_FIXED_WIDTH_INSTANCE = "x0"

# Steering switches of the comparator: gate net, drain net, rail its held level is taken from.
# Both have their source on the hysteresis stack.
COMPARATOR = "sentil_comparator"
FIRST_STAGE_OUTPUT = "drain_n"
HYSTERESIS = "hyst"
STEERING = (("stage2", "drain_n", "vss"), ("out", "drain_p", "vdd"))
PFET = re.compile(r"sky130_fd_pr__pfet_\w+")

TOP_CELL = "sentil"
DUT = "xdut"
TRIM_CODE = 16

VREF_DESIGN = 0.30
VREF_WINDOW = 0.10

# Plausible res_xhigh_po value against the hand value at tt and the run's temperature: the res
# corners move the sheet by 15 % and the voltage coefficients add a little, while a false
# operating point lands far away.
RESISTANCE_WINDOW = (0.7, 1.4)
RAIL_MARGIN = 0.05

EXTRA_ERRORS = (
    re.compile(r"not available", re.IGNORECASE),
    re.compile(r"analysis not run", re.IGNORECASE),
    re.compile(r"no data saved", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"no such plot", re.IGNORECASE),
)

NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class NoiseError(SimulationError):
    pass


# Netlist reading

def statements(text):
    """Physical lines grouped into statements: (first line index, line count, joined text).

    Comments and blank lines are statements of their own, so they come back unchanged.
    """
    lines = text.splitlines()
    found = []
    index = 0
    while index < len(lines):
        line = lines[index]
        count = 1
        joined = line
        if line.strip() and not line.lstrip().startswith("*"):
            while index + count < len(lines) and lines[index + count].startswith("+"):
                joined += " " + lines[index + count][1:].strip()
                count += 1
        found.append((index, count, joined))
        index += count
    return lines, found


def words_of(statement):
    return statement.split(";", 1)[0].split()


def walk(found):
    """Statements with their words, first word and the subcircuit they stand in."""
    inside = None
    for index, count, statement in found:
        words = words_of(statement)
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = words[1].lower()
        yield index, count, words, head, inside
        if head == ".ends":
            inside = None


def split_instance(words):
    """Nodes, subcircuit and parameters of an X line."""
    params = {}
    plain = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
        else:
            plain.append(word)
    if len(plain) < 2:
        raise NoiseError(f"instance '{' '.join(words)}' has no subcircuit")
    return plain[:-1], plain[-1], params


def subckts(text):
    """{name: port list} of every .subckt in a netlist."""
    found = {}
    for _, _, statement in statements(text)[1]:
        words = words_of(statement)
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NoiseError(f"'{statement.strip()}' names no subcircuit")
            found[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return found


def instances(text):
    """(subcircuit it sits in, instance name, nodes, subcircuit called, parameters) of every X line."""
    found = []
    inside = None
    for _, _, statement in statements(text)[1]:
        words = words_of(statement)
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower()
        elif head == ".ends":
            inside = None
        elif head[0] == "x":
            nodes, called, params = split_instance(words)
            found.append((inside, words[0].lower(), [node.lower() for node in nodes], called.lower(), params))
    return found


class Hierarchy:
    """Names that ngspice gives to nets of the cells, as seen from the bench deck.

    The bench places the top cell once as xdut with its ports on nets of the same names,
    and the top cell places each block once.
    """

    def __init__(self, cells_text, top_text):
        self.ports = subckts(cells_text)
        self.ports.update(subckts(top_text))
        if TOP_CELL not in self.ports:
            raise NoiseError(f"no .subckt {TOP_CELL} in the top level")
        self.blocks = {}
        for inside, name, nodes, called, _ in instances(top_text):
            if inside != TOP_CELL or called not in self.ports:
                continue
            if called in self.blocks:
                raise NoiseError(f"{called} is placed twice in {TOP_CELL}, so one noise copy cannot hold both")
            if len(nodes) != len(self.ports[called]):
                raise NoiseError(f"{name} has {len(nodes)} nodes, {called} has {len(self.ports[called])} ports")
            self.blocks[called] = (name, dict(zip(self.ports[called], nodes)))

    def instance(self, cell):
        if cell not in self.blocks:
            raise NoiseError(f"{cell} is not placed in {TOP_CELL}")
        return self.blocks[cell][0]

    def cell_of(self, instance):
        for cell, (name, _) in self.blocks.items():
            if name == instance:
                return cell
        return None

    def net(self, cell, net):
        name, wiring = self.blocks.get(cell, (None, None))
        if name is None:
            raise NoiseError(f"{cell} is not placed in {TOP_CELL}")
        if net not in wiring:
            return f"{DUT}.{name}.{net}"
        outer = wiring[net]
        return outer if outer in self.ports[TOP_CELL] else f"{DUT}.{outer}"

    def path(self, cell, instance):
        return f"{DUT}.{self.instance(cell)}.{instance}"


# Kit resistors

class KitResistor(NamedTuple):
    """One res_xhigh_po instance: names and nodes in lower case, w and l as written, and the
    path of its first head below the instance."""
    cell: str
    name: str
    first: str
    second: str
    substrate: str
    width: str
    length: str
    head: str

    @property
    def shorted(self):
        return self.first == self.second


def kit_model(words):
    """The subcircuit of an X line if it is a res_xhigh_po in either form, else None."""
    called = split_instance(words)[1].lower()
    if is_kit_resistor(called):
        return called
    if called.startswith(KIT_RESISTOR):
        raise NoiseError(f"{words[0]} calls {called}, which is no form of {KIT_RESISTOR} that the noise copy knows")
    return None


def kit_resistor(cell, words):
    """One res_xhigh_po line, as a schematic writes it (w and l) or as Magic extracts it (a
    fixed-width cell and l)."""
    nodes, called, params = split_instance(words)
    name = words[0].lower()
    called = called.lower()
    fixed = called != KIT_RESISTOR
    if cell is None:
        raise NoiseError(f"{name} sits outside any subcircuit")
    if len(nodes) != 3:
        raise NoiseError(f"{name} has {len(nodes)} nodes, {called} has 3")
    if fixed and "w" in params:
        raise NoiseError(f"{name} sets w on {called}, whose width is fixed")
    extra = sorted(key for key in params if key not in ("w", "l"))
    if extra:
        raise NoiseError(f"{name} sets {', '.join(extra)}, which the noise copy does not carry")
    width = kit_resistor_width(called, params)
    if width is None or "l" not in params:
        raise NoiseError(f"{name} gives no w or no l")
    head = f"{KIT_FIXED_WIDTH_INSTANCE}.{KIT_HEAD}" if fixed else KIT_HEAD
    return KitResistor(cell, name, *[node.lower() for node in nodes], width, params["l"], head)


def kit_resistors(text):
    """Every res_xhigh_po instance of a netlist, as kit_resistor gives it."""
    found = []
    for _, _, words, head, inside in walk(statements(text)[1]):
        if head.startswith("x") and kit_model(words):
            found.append(kit_resistor(inside, words))
    return found


def check_against_schematics(resistors, schematics):
    """Each block whose schematic holds res_xhigh_po units must hold some in the run's netlist.

    schematics maps a block to its schematic's text. A block that comes without any would
    otherwise lose the noise of its resistors without a word.
    """
    for cell, text in sorted(schematics.items()):
        drawn = [resistor for resistor in kit_resistors(text) if resistor.cell == cell]
        found = [resistor for resistor in resistors if resistor.cell == cell and not resistor.shorted]
        if drawn and not found:
            raise NoiseError(f"{cell} holds no {KIT_RESISTOR} that carries current in the run's netlist, "
                             f"against {len(drawn)} in its schematic")


def capacitor_lines(name, first, second, substrate, width, length):
    """The kit's two parasitic capacitors of one res_xhigh_po, half its body to each end."""
    cap_width = f"{{{width}-{KIT_WIDTH_LOSS}+2*sw_polycd}}"
    cap_length = f"{{{length}+{KIT_CAP_EXTRA_LENGTH}}}"
    return [f"x{name}_c0 {first} {substrate} {PARASITIC_CAP} w={cap_width} l={cap_length} m=0.5",
            f"x{name}_c1 {second} {substrate} {PARASITIC_CAP} w={cap_width} l={cap_length} m=0.5"]


def linear_lines(name, nodes, width, length, ohms):
    """A linear resistor of the operating-point value and the kit's two parasitic capacitors."""
    first, second, substrate = nodes
    return ([f"* {name} at its operating point", f"r{name} {first} {second} {ohms:.10g}"]
            + capacitor_lines(name, first, second, substrate, width, length))


def shorted_lines(name, nodes, width, length):
    """A unit with both ends on one net, such as a layout's dummy: no resistor, since it carries no
    current and makes no noise, and its capacitors only where its substrate is another net."""
    first, _, substrate = nodes
    lines = [f"* {name} has both ends on {first}: no current, no noise"]
    if substrate.lower() != first.lower():
        lines += capacitor_lines(name, first, first, substrate, width, length)
    return lines


def linearize(text, values):
    """The netlist with each res_xhigh_po instance made a linear resistor of values[(cell, instance)].

    A unit with both ends on one net takes no value and becomes shorted_lines. Every other line
    is kept as it is. A unit that carries current without a value, a value that is not a positive
    finite number, or a value for an instance that is not there or is shorted, is an error.
    """
    lines, found = statements(text)
    wanted = {(cell.lower(), name.lower()): ohms for (cell, name), ohms in values.items()}
    used = set()
    out = []
    for index, count, words, head, inside in walk(found):
        if head.startswith("x") and kit_model(words):
            resistor = kit_resistor(inside, words)
            key = (resistor.cell, resistor.name)
            nodes = split_instance(words)[0]
            if resistor.shorted:
                if key in wanted:
                    raise NoiseError(f"{resistor.name} in {resistor.cell} has both ends on {resistor.first}, "
                                     "so it takes no operating-point value")
                out += shorted_lines(words[0], nodes, resistor.width, resistor.length)
                continue
            if key not in wanted:
                raise NoiseError(f"no operating-point value for {resistor.name} in {resistor.cell}")
            ohms = wanted[key]
            if isinstance(ohms, bool) or not isinstance(ohms, (int, float)) or not math.isfinite(ohms) or ohms <= 0:
                raise NoiseError(f"operating-point value of {resistor.name} in {resistor.cell} is {ohms!r}")
            used.add(key)
            out += linear_lines(words[0], nodes, resistor.width, resistor.length, float(ohms))
            continue
        out += lines[index:index + count]
    stale = sorted(set(wanted) - used)
    if stale:
        raise NoiseError("values for instances that are not in the netlist: "
                         + ", ".join(f"{name} in {cell}" for cell, name in stale))
    return "\n".join(out) + "\n"


# Steering switches

def steering_switches(text):
    """{gate net: instance} of the comparator's two steering switches, found by their terminals.

    Magic renumbers the devices, so each switch is the one pfet of the comparator with its gate on
    the gate net and a diffusion on hyst. Either diffusion may be written first, since Magic does
    not keep the schematic's order of drain and source; the other one must be the drain net.
    """
    candidates = {gate: [] for gate, _, _ in STEERING}
    for _, _, words, head, inside in walk(statements(text)[1]):
        if inside != COMPARATOR or not head.startswith("x"):
            continue
        nodes, called, _ = split_instance(words)
        nodes = [node.lower() for node in nodes]
        if len(nodes) == 4 and PFET.fullmatch(called.lower()) and nodes[1] in candidates \
                and HYSTERESIS in (nodes[0], nodes[2]):
            candidates[nodes[1]].append((head, nodes))
    switches = {}
    for gate, drain, _ in STEERING:
        found = candidates[gate]
        if len(found) != 1:
            names = ", ".join(name for name, _ in found) or "none"
            raise NoiseError(f"{len(found)} pfets in {COMPARATOR} have the gate on {gate} and a diffusion on "
                             f"{HYSTERESIS} ({names}), expected one steering switch")
        name, nodes = found[0]
        other = nodes[2] if nodes[0] == HYSTERESIS else nodes[0]
        if other != drain:
            raise NoiseError(f"{name} in {COMPARATOR} has its gate on {gate} and its drain on {other}, "
                             f"expected {drain}")
        switches[gate] = name
    return switches


def hold_steering(text, levels):
    """The comparator with its steering gates on fixed sources instead of out and stage2.

    levels maps each gate net to its voltage above the rail named in STEERING.
    """
    held = {name: gate for gate, name in steering_switches(text).items()}
    lines, found = statements(text)
    out = []
    for index, count, words, head, inside in walk(found):
        if inside == COMPARATOR and head == ".ends":
            out.append("* steering gates held at their levels above the falling trip")
            for gate, _, rail in STEERING:
                if gate not in levels:
                    raise NoiseError(f"no held level for {gate}")
                out.append(f"vheld_{gate} held_{gate} {rail} dc {levels[gate]:.10g}")
        if inside == COMPARATOR and head in held:
            if count != 1:
                raise NoiseError(f"{head} spans continuation lines")
            out.append(" ".join([words[0], words[1], f"held_{held[head]}"] + words[3:]))
            continue
        out += lines[index:index + count]
    return "\n".join(out) + "\n"


# Decks

def deck_text(title, includes, supply, control, save=None):
    """Whole monitor at code 16, pins through their fuse resistance, supply through 10 ohm."""
    lines = [f"* {title}", ""]
    lines += [f".include {path}" for path in includes]
    lines += ["", "* trim pins at code 16, each through its fuse resistance"]
    for bit, level in enumerate(deck.code_bits(TRIM_CODE)):
        lines.append(f"rtrim{bit} trim{bit} {'vdd' if level else 'vss'} {deck.TRIM_RESISTANCE:g}")
    lines += ["",
              f"{DUT} vdd vss trim0 trim1 trim2 trim3 trim4 rst_n {TOP_CELL}",
              "",
              "* rst_n load, one core buffer on a copy of the supply",
              f"creset rst_n vss {deck.RESET_WIRE_CAP:g}",
              "ebuffer buffer_vdd vss vdd vss 1",
              f"xbuffer rst_n vss vss buffer_vdd buffer_vdd buffer_out {deck.BUFFER_CELL}",
              "cbuffer buffer_out vss 2f",
              "vground vss 0 0",
              "",
              "* supply through its source resistance, the noise input",
              f"vsupply supply 0 dc {supply:.10g} ac 1",
              f"rsupply supply vdd {deck.SUPPLY_RESISTANCE}",
              "",
              "* KLU gives wrong .noise results",
              ".option sparse"]
    if save:
        lines.append(".save " + " ".join(save))
    lines += ["", ".control", "set num_threads=1", "set numdgt=12", "unset sqrnoise"]
    lines += control
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_log(text, temperature):
    lines = text.splitlines()
    check_lines(lines, "ngspice -b")
    for line in lines:
        for pattern in EXTRA_ERRORS:
            if pattern.search(line):
                raise NoiseError(f"ngspice reported '{line.strip()}'")
    solvers = [line for line in lines if line.startswith("Using ") and "Direct Linear Solver" in line]
    if not solvers or any("SPARSE" not in line for line in solvers):
        raise NoiseError(f"ngspice used {solvers[:1] or 'no reported'} solver, wanted SPARSE")
    check_temperature(lines, temperature)


def run_deck(folder, name, text, temperature, program="ngspice"):
    """One batch run of a deck in folder; returns its log text."""
    path = folder / f"{name}.cir"
    path.write_text(text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run([program, "-b", path.name], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except OSError as error:
        raise NoiseError(f"cannot start {program}: {error}") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise NoiseError(f"ngspice ended with code {result.returncode} on {path.name}, see {log}")
    try:
        check_log(output, temperature)
    except SimulationError as error:
        raise NoiseError(f"{path.name}: {error}") from error
    return output


# Reading results

def printed(text):
    """{name: value} of the 'name = number' lines of a log, names in lower case."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def take(values, names, where):
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise NoiseError(f"{where} printed no value for {', '.join(missing)}")
    picked = [values[name.lower()] for name in names]
    if not all(math.isfinite(value) for value in picked):
        raise NoiseError(f"{where} printed a value that is not finite")
    return picked


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, scale first."""
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    if len(rows) < 4:
        raise NoiseError(f"{path} holds no sweep")
    header = [name.lower() for name in rows[0]]
    if header[1:] != [name.lower() for name in names]:
        raise NoiseError(f"{path} has columns {header}, expected a scale and {names}")
    if any(len(row) != len(header) or not all(NUMBER.match(field) for field in row) for row in rows[1:]):
        raise NoiseError(f"{path} holds a short or garbled row")
    data = np.array([[float(field) for field in row] for row in rows[1:]])
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path} holds a value that is not finite")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def check_vref(vref, where):
    if not abs(vref - VREF_DESIGN) <= VREF_WINDOW * VREF_DESIGN:
        raise NoiseError(f"VREF is {vref:.4f} V {where}, outside 10% of {VREF_DESIGN} V: the core is not running")


def gain_peak(supply, output):
    """Supply where d(output)/d(supply) peaks, refined by a parabola through the top three points."""
    order = np.argsort(supply)
    supply = np.asarray(supply, dtype=float)[order]
    output = np.asarray(output, dtype=float)[order]
    if np.any(np.diff(supply) <= 0):
        raise NoiseError("the sweep repeats a supply level")
    gain = np.gradient(output, supply)
    peak = int(np.argmax(gain))
    if peak < 2 or peak > len(gain) - 3:
        raise NoiseError(f"the first-stage gain peaks at the end of the sweep ({supply[peak]:.4f} V)")
    if gain[peak] <= 1:
        raise NoiseError(f"the first stage never amplifies the supply (peak gain {gain[peak]:.3g})")
    left, middle, right = gain[peak - 1:peak + 2]
    curvature = left - 2 * middle + right
    shift = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    step = 0.5 * (supply[peak + 1] - supply[peak - 1])
    return float(supply[peak] + shift * step), float(middle)


def operating_values(log_values, resistors, hierarchy, supply, temperature=27.0):
    """V/I of each res_xhigh_po that carries current at the operating point, checked against its
    hand value.

    Returns {(cell, instance): ohms}. log_values are the printed terminal voltages and the
    current of each instance's first head. A unit with both ends on one net is left out.
    """
    values = {}
    for resistor in resistors:
        if resistor.shorted:
            continue
        cell, name = resistor.cell, resistor.name
        nets = [hierarchy.net(cell, resistor.first), hierarchy.net(cell, resistor.second)]
        current_name = head_current(resistor, hierarchy)
        high, low, current = take(log_values, [f"v({nets[0]})", f"v({nets[1]})", current_name], "the operating point")
        for level in (high, low):
            if not -RAIL_MARGIN <= level <= supply + RAIL_MARGIN:
                raise NoiseError(f"{name} in {cell} has a terminal at {level:.4g} V, beyond the supply of "
                                 f"{supply:.4f} V: a false operating point")
        if current == 0:
            raise NoiseError(f"{name} in {cell} carries no current")
        ohms = (high - low) / current
        try:
            expected = hand_resistance(float(resistor.width), float(resistor.length), temperature, body_tc=False)
        except ValueError as error:
            raise NoiseError(f"{name} in {cell} has a size that is not a number") from error
        if not RESISTANCE_WINDOW[0] * expected <= ohms <= RESISTANCE_WINDOW[1] * expected:
            raise NoiseError(f"{name} in {cell} reads {ohms:.4g} ohm at the operating point, against about "
                             f"{expected:.4g} ohm: a false operating point")
        values[(cell, name)] = ohms
    return values


def head_current(resistor, hierarchy):
    return f"@r.{hierarchy.path(resistor.cell, resistor.name)}.{resistor.head}[i]"


def resistor_probes(resistors, hierarchy):
    """print lines for the terminal voltages and head current of each res_xhigh_po that carries current."""
    return [f"print v({hierarchy.net(resistor.cell, resistor.first)}) "
            f"v({hierarchy.net(resistor.cell, resistor.second)}) {head_current(resistor, hierarchy)}"
            for resistor in resistors if not resistor.shorted]


# Noise split

def device_totals(values, prefix="inoise_total"):
    """Integrated noise of each device from ngspice's noise2 plot, without its generators.

    ngspice names a device's total prefix.DEVICE or prefix_DEVICE and each of its generators
    DEVICE.GENERATOR or DEVICE_GENERATOR, so a name whose head is another device is a generator.
    """
    total = None
    devices = {}
    for name, value in values.items():
        if name == prefix:
            total = value
        elif name.startswith(prefix) and name[len(prefix):len(prefix) + 1] in "._":
            devices[name[len(prefix) + 1:]] = value
    if total is None:
        raise NoiseError(f"ngspice printed no {prefix}")
    if not devices:
        raise NoiseError("ngspice printed no noise per device")
    generators = set()
    for name in devices:
        for separator in "._":
            head, found, _ = name.rpartition(separator)
            if found and head in devices:
                generators.add(name)
    return total, {name: value for name, value in devices.items() if name not in generators}


def block_of(device, hierarchy):
    """The block a device sits in, from its path below xdut, or None for the bench's own."""
    parts = device.split(".")
    if len(parts) >= 3 and parts[1] == DUT:
        return hierarchy.cell_of(parts[2])
    return None


def split_by_block(devices, hierarchy):
    """{cell or None: root sum of squares of its devices' noise}."""
    squares = {}
    for device, value in devices.items():
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"noise of {device} is {value!r}")
        block = block_of(device, hierarchy)
        squares[block] = squares.get(block, 0.0) + value ** 2
    return {block: math.sqrt(square) for block, square in squares.items()}
