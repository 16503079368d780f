import math
import re
import subprocess

import numpy as np

from . import deck
from .resistor_tc import KIT_RESISTOR, hand_resistance
from .session import VALUE_LINE, SimulationError, check_lines, check_temperature

PARASITIC_CAP = "sky130_fd_pr__model__parasitic__cap_p2ps"

# The kit's res_xhigh_po subcircuit: its first head, and the size of its parasitic capacitors
KIT_HEAD = "rend1"
KIT_WIDTH_LOSS = "0.056"
KIT_CAP_EXTRA_LENGTH = "2.08"

# Steering switches of the comparator: instance, gate net, rail its held level is taken from
COMPARATOR = "sentil_comparator"
FIRST_STAGE_OUTPUT = "drain_n"
STEERING = (("xm_hold_n", "stage2", "vss"), ("xm_hold_p", "out", "vdd"))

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

def kit_resistor(cell, words):
    """(cell, instance, first node, second node, substrate node, w, l) of one res_xhigh_po line."""
    nodes, _, params = split_instance(words)
    name = words[0].lower()
    if cell is None:
        raise NoiseError(f"{name} sits outside any subcircuit")
    if len(nodes) != 3:
        raise NoiseError(f"{name} has {len(nodes)} nodes, {KIT_RESISTOR} has 3")
    extra = sorted(key for key in params if key not in ("w", "l"))
    if extra:
        raise NoiseError(f"{name} sets {', '.join(extra)}, which the noise copy does not carry")
    if "w" not in params or "l" not in params:
        raise NoiseError(f"{name} gives no w or no l")
    return (cell, name, *[node.lower() for node in nodes], params["w"], params["l"])


def kit_resistors(text):
    """Every res_xhigh_po instance of a netlist, as kit_resistor gives it."""
    found = []
    for _, _, words, head, inside in walk(statements(text)[1]):
        if head.startswith("x") and split_instance(words)[1].lower() == KIT_RESISTOR:
            found.append(kit_resistor(inside, words))
    return found


def linear_lines(name, nodes, width, length, ohms):
    """A linear resistor of the operating-point value and the kit's two parasitic capacitors."""
    first, second, substrate = nodes
    cap_width = f"{{{width}-{KIT_WIDTH_LOSS}+2*sw_polycd}}"
    cap_length = f"{{{length}+{KIT_CAP_EXTRA_LENGTH}}}"
    return [f"* {name} at its operating point",
            f"r{name} {first} {second} {ohms:.10g}",
            f"x{name}_c0 {first} {substrate} {PARASITIC_CAP} w={cap_width} l={cap_length} m=0.5",
            f"x{name}_c1 {second} {substrate} {PARASITIC_CAP} w={cap_width} l={cap_length} m=0.5"]


def linearize(text, values):
    """The netlist with each res_xhigh_po instance made a linear resistor of values[(cell, instance)].

    Every other line is kept as it is. An instance without a value, a value that is not a
    positive finite number, or a value for an instance that is not there is an error.
    """
    lines, found = statements(text)
    wanted = {(cell.lower(), name.lower()): ohms for (cell, name), ohms in values.items()}
    used = set()
    out = []
    for index, count, words, head, inside in walk(found):
        if head.startswith("x") and split_instance(words)[1].lower() == KIT_RESISTOR:
            cell, name, _, _, _, width, length = kit_resistor(inside, words)
            nodes = split_instance(words)[0]
            if (cell, name) not in wanted:
                raise NoiseError(f"no operating-point value for {name} in {cell}")
            ohms = wanted[(cell, name)]
            if isinstance(ohms, bool) or not isinstance(ohms, (int, float)) or not math.isfinite(ohms) or ohms <= 0:
                raise NoiseError(f"operating-point value of {name} in {cell} is {ohms!r}")
            used.add((cell, name))
            out += linear_lines(words[0], nodes, width, length, float(ohms))
            continue
        out += lines[index:index + count]
    stale = sorted(set(wanted) - used)
    if stale:
        raise NoiseError("values for instances that are not in the netlist: "
                         + ", ".join(f"{name} in {cell}" for cell, name in stale))
    return "\n".join(out) + "\n"


def hold_steering(text, levels):
    """The comparator with its steering gates on fixed sources instead of out and stage2.

    levels maps each gate net to its voltage above the rail named in STEERING.
    """
    lines, found = statements(text)
    out = []
    held = set()
    for index, count, words, head, inside in walk(found):
        if inside == COMPARATOR and head == ".ends":
            out.append("* steering gates held at their levels above the falling trip")
            for instance, gate, rail in STEERING:
                if gate not in levels:
                    raise NoiseError(f"no held level for {gate}")
                out.append(f"vheld_{gate} held_{gate} {rail} dc {levels[gate]:.10g}")
        if inside == COMPARATOR and head.startswith("x"):
            match = [item for item in STEERING if item[0] == head]
            if match:
                _, gate, _ = match[0]
                if len(words) < 3 or words[2].lower() != gate:
                    found = words[2] if len(words) > 2 else "nothing"
                    raise NoiseError(f"{head} has its gate on {found}, expected {gate}")
                if count != 1:
                    raise NoiseError(f"{head} spans continuation lines")
                out.append(" ".join([words[0], words[1], f"held_{gate}"] + words[3:]))
                held.add(head)
                continue
        out += lines[index:index + count]
    missing = sorted({instance for instance, _, _ in STEERING} - held)
    if missing:
        raise NoiseError(f"steering switches not found in {COMPARATOR}: {', '.join(missing)}")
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
    """V/I of each res_xhigh_po at the operating point, checked against its hand value.

    Returns {(cell, instance): ohms}. log_values are the printed terminal voltages and the
    current of each instance's first head.
    """
    values = {}
    for cell, name, first, second, _, width, length in resistors:
        nets = [hierarchy.net(cell, first), hierarchy.net(cell, second)]
        current_name = f"@r.{hierarchy.path(cell, name)}.{KIT_HEAD}[i]"
        high, low, current = take(log_values, [f"v({nets[0]})", f"v({nets[1]})", current_name], "the operating point")
        for level in (high, low):
            if not -RAIL_MARGIN <= level <= supply + RAIL_MARGIN:
                raise NoiseError(f"{name} in {cell} has a terminal at {level:.4g} V, beyond the supply of "
                                 f"{supply:.4f} V: a false operating point")
        if current == 0:
            raise NoiseError(f"{name} in {cell} carries no current")
        ohms = (high - low) / current
        try:
            expected = hand_resistance(float(width), float(length), temperature, body_tc=False)
        except ValueError as error:
            raise NoiseError(f"{name} in {cell} has a size that is not a number") from error
        if not RESISTANCE_WINDOW[0] * expected <= ohms <= RESISTANCE_WINDOW[1] * expected:
            raise NoiseError(f"{name} in {cell} reads {ohms:.4g} ohm at the operating point, against about "
                             f"{expected:.4g} ohm: a false operating point")
        values[(cell, name)] = ohms
    return values


def resistor_probes(resistors, hierarchy):
    """print lines for the terminal voltages and head current of each res_xhigh_po."""
    lines = []
    for cell, name, first, second, _, _, _ in resistors:
        lines.append(f"print v({hierarchy.net(cell, first)}) v({hierarchy.net(cell, second)}) "
                     f"@r.{hierarchy.path(cell, name)}.{KIT_HEAD}[i]")
    return lines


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
