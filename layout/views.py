#!/usr/bin/env python3
"""LEF, Liberty and Verilog views of the sentil macro, from its GDS and its schematic netlist."""

import argparse
import re
import shlex
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

CELL = "sentil"

# pins: direction and use, as the LEF names them
PINS = {
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
    "trim0": ("INPUT", "SIGNAL"),
    "trim1": ("INPUT", "SIGNAL"),
    "trim2": ("INPUT", "SIGNAL"),
    "trim3": ("INPUT", "SIGNAL"),
    "trim4": ("INPUT", "SIGNAL"),
    "rst_n": ("OUTPUT", "SIGNAL"),
}

# Liberty corners: file suffix, process, supply (V), temperature (C)
CORNERS = [("ss", "ss", 1.55, 0.0), ("ff", "ff", 1.98, 70.0)]

# The benches load rst_n with 200 fF of wire and one core buffer; that load is what we verified.
RST_N_MAX_CAPACITANCE_PF = 0.2

# kit layers: LEF name, GDS layer; drawing datatype 20, pin 16, label 5
METALS = [("li1", 67), ("met1", 68), ("met2", 69), ("met3", 70), ("met4", 71), ("met5", 72)]
PIN_LAYERS = {"met1", "met2", "met3", "met4"}
DRAWING, PIN, LABEL = 20, 16, 5
BOUNDARY = (235, 4)

# nm, so that shapes compare exactly
SCALE = 1000


class ViewsError(Exception):
    pass


# Netlist

@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


def spice_number(text, what):
    try:
        return float(text)
    except ValueError:
        raise ViewsError(f"{what} = {text!r} is not a plain number") from None


def netlist_lines(path):
    """Logical lines of one file: comments dropped, continuations joined, lower case."""
    joined = []
    for raw in path.read_text().splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if not line.lower().startswith(".inc"):
            line = line.lower()
        if line.startswith("+"):
            if not joined:
                raise ViewsError(f"{path}: continuation with nothing to continue")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def read_netlist(paths):
    """Subcircuits of the given files and folders, following .include."""
    files = []
    for path in map(Path, paths):
        if path.is_dir():
            files.extend(sorted(path.glob("*.spice")))
        elif path.is_file():
            files.append(path)
        else:
            raise ViewsError(f"no netlist at {path}")
    subcircuits = {}
    seen = set()
    while files:
        path = files.pop(0).resolve()
        if path in seen:
            continue
        seen.add(path)
        current = None
        for line in netlist_lines(path):
            words = line.split()
            if words[0].lower() in (".include", ".inc"):
                files.append(path.parent / shlex.split(line)[1])
            elif words[0] == ".subckt":
                if current:
                    raise ViewsError(f"{path}: .subckt {words[1:2]} inside {current.name}")
                if len(words) < 2:
                    raise ViewsError(f"{path}: .subckt without a name")
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                current = Subcircuit(words[1], ports)
                if current.name in subcircuits:
                    raise ViewsError(f"{path}: {current.name} defined twice")
            elif words[0] == ".ends":
                if not current:
                    raise ViewsError(f"{path}: .ends outside a subcircuit")
                subcircuits[current.name] = current
                current = None
            elif current and words[0][0] in "xm":
                current.elements.append(words)
        if current:
            raise ViewsError(f"{path}: {current.name} has no .ends")
    return subcircuits


def split_element(words):
    nodes, parameters = [], {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key] = value
        else:
            nodes.append(word)
    if not nodes:
        raise ViewsError(f"{words[0]}: no nodes")
    return nodes[:-1], nodes[-1], parameters


def is_transistor(model):
    return model.startswith("sky130_fd_pr__") and "fet" in model


def pin_areas(subcircuits, cell, net, path=""):
    """Gate area and diffusion area (um²) that a net of cell reaches, down the hierarchy."""
    gate = diffusion = 0.0
    for words in subcircuits[cell].elements:
        name = path + words[0]
        nodes, model, parameters = split_element(words)
        if words[0].startswith("m") or is_transistor(model):
            if len(nodes) != 4:
                raise ViewsError(f"{name}: a transistor needs four nodes, found {len(nodes)}")
            drain, gate_node, source, _ = nodes
            count = spice_number(parameters.get("m", "1"), f"{name} m")
            if gate_node == net:
                width = spice_number(parameters.get("w", ""), f"{name} w")
                length = spice_number(parameters.get("l", ""), f"{name} l")
                gate += count * width * length
            for node, key in ((drain, "ad"), (source, "as")):
                if node == net:
                    diffusion += count * spice_number(parameters.get(key, ""), f"{name} {key}")
        elif model in subcircuits:
            child = subcircuits[model]
            if len(nodes) != len(child.ports):
                raise ViewsError(f"{name}: {len(nodes)} nodes for the {len(child.ports)} ports of {model}")
            for node, port in zip(nodes, child.ports):
                if node == net:
                    inner_gate, inner_diffusion = pin_areas(subcircuits, model, port, name + ".")
                    gate += inner_gate
                    diffusion += inner_diffusion
        elif not model.startswith("sky130_fd_pr__"):
            raise ViewsError(f"{name}: no subcircuit {model} in the netlist")
    return gate, diffusion


# Layout

@dataclass
class Layout:
    outline: tuple
    pins: dict
    layers: list


def nm(value):
    return int(round(value * SCALE))


def rectangle(polygon, what):
    points = [(nm(x), nm(y)) for x, y in polygon.points]
    xs = sorted({x for x, _ in points})
    ys = sorted({y for _, y in points})
    if len(points) != 4 or len(xs) != 2 or len(ys) != 2:
        raise ViewsError(f"{what} is not a rectangle")
    return xs[0], ys[0], xs[1], ys[1]


def read_layout(path, cell_name, pin_names):
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise ViewsError(f"{path}: not a readable GDS ({error})") from None
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise ViewsError(f"{path}: no cell {cell_name}")
    cell = cells[cell_name]
    polygons = cell.get_polygons(depth=None)
    if not polygons:
        raise ViewsError(f"{path}: {cell_name} is empty")

    # outline: the boundary shape if there is one, else everything drawn
    boundary = [p for p in polygons if (p.layer, p.datatype) == BOUNDARY] or polygons
    corners = [point for polygon in boundary for point in polygon.points]
    outline = (min(nm(x) for x, _ in corners), min(nm(y) for _, y in corners),
               max(nm(x) for x, _ in corners), max(nm(y) for _, y in corners))

    layers = [name for name, number in METALS
              if any(p.layer == number and p.datatype in (DRAWING, PIN) for p in polygons)]

    # pin shapes: each pin shape under a label of that pin, on the label's metal
    # Only the top cell's own labels name the macro's pins. A placed block labels its own ports,
    # some of them vdd, vss or rst_n, inside the macro.
    shapes = {name: [] for name in pin_names}
    for label in cell.get_labels(depth=0):
        if label.text not in shapes:
            continue
        layer = next((name for name, number in METALS
                      if number == label.layer and label.texttype == LABEL and name in PIN_LAYERS), None)
        if layer is None:
            continue
        found = False
        for polygon in polygons:
            if (polygon.layer, polygon.datatype) != (dict(METALS)[layer], PIN):
                continue
            if polygon.contain(label.origin):
                found = True
                box = rectangle(polygon, f"pin shape of {label.text} on {layer}")
                if (layer, box) not in shapes[label.text]:
                    shapes[label.text].append((layer, box))
        if not found:
            raise ViewsError(f"{path}: label {label.text} on {layer} has no pin shape under it")
    missing = [name for name, found in shapes.items() if not found]
    if missing:
        raise ViewsError(f"{path}: no pin shape for {', '.join(missing)}")
    return Layout(outline, shapes, layers)


def obstruction(outline, pins):
    """Rectangles that cover outline less the pin rectangles, merged along x."""
    x0, y0, x1, y1 = outline
    edges = sorted({x0, x1} | {x for box in pins for x in (box[0], box[2]) if x0 < x < x1})
    slabs = []
    for left, right in zip(edges, edges[1:]):
        cuts = sorted((box[1], box[3]) for box in pins if box[0] < right and box[2] > left)
        free, bottom = [], y0
        for low, high in cuts:
            if low > bottom:
                free.append((bottom, min(low, y1)))
            bottom = max(bottom, high)
        if bottom < y1:
            free.append((bottom, y1))
        slabs.append((left, right, free))

    rectangles, open_runs = [], {}
    for left, right, free in slabs:
        runs = {}
        for span in free:
            start = open_runs.pop(span, left)
            runs[span] = start
        for span, start in open_runs.items():
            rectangles.append((start, span[0], left, span[1]))
        open_runs = runs
    for span, start in open_runs.items():
        rectangles.append((start, span[0], x1, span[1]))
    return sorted(rectangles)


# Writers

def um(value):
    return f"{value / SCALE:.3f}"


def lef_text(cell, layout, areas):
    x0, y0, x1, y1 = layout.outline
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell} ;",
             f"  ORIGIN {um(-x0)} {um(-y0)} ;",
             f"  SIZE {um(x1 - x0)} BY {um(y1 - y0)} ;",
             "  SYMMETRY X Y ;"]
    for name, (direction, use) in PINS.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        gate, diffusion = areas[name]
        if use == "SIGNAL" and gate:
            lines.append(f"    ANTENNAGATEAREA {gate:.4f} ;")
        if use == "SIGNAL" and diffusion:
            lines.append(f"    ANTENNADIFFAREA {diffusion:.4f} ;")
        lines.append("    PORT")
        for metal, _ in METALS:
            boxes = [box for layer, box in layout.pins[name] if layer == metal]
            if boxes:
                lines.append(f"      LAYER {metal} ;")
                lines += [f"        RECT {' '.join(map(um, box))} ;" for box in boxes]
        lines += ["    END", f"  END {name}"]

    # everything else on every metal in use, so the flow routes nothing through the macro
    lines.append("  OBS")
    for metal in layout.layers:
        pins = [box for shapes in layout.pins.values() for layer, box in shapes if layer == metal]
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      RECT {' '.join(map(um, box))} ;" for box in obstruction(layout.outline, pins)]
    lines += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def liberty_text(cell, area, corner):
    suffix, process, voltage, temperature = corner
    conditions = f"{process}_{temperature:g}C_{voltage:g}v".replace(".", "p")
    pins = []
    for name, (direction, use) in PINS.items():
        if use != "SIGNAL":
            kind = "primary_power" if use == "POWER" else "primary_ground"
            pins += [f"    pg_pin ({name}) {{", f"      voltage_name : {name} ;", f"      pg_type : {kind} ;",
                     f"      direction : {direction.lower()} ;", "    }"]
            continue
        pins += [f"    pin ({name}) {{", f"      direction : {direction.lower()} ;",
                 "      related_power_pin : vdd ;", "      related_ground_pin : vss ;"]
        if name == "rst_n":
            pins.append(f"      max_capacitance : {RST_N_MAX_CAPACITANCE_PF} ;")
        pins.append("    }")
    lines = [f"/* {cell} at {suffix}, pins only, written by layout/views.py */",
             f"library ({cell}_{conditions}) {{",
             "  delay_model : table_lookup ;",
             '  time_unit : "1ns" ;',
             '  voltage_unit : "1V" ;',
             '  current_unit : "1uA" ;',
             '  pulling_resistance_unit : "1kohm" ;',
             '  leakage_power_unit : "1nW" ;',
             "  capacitive_load_unit (1, pf) ;",
             "  nom_process : 1.0 ;",
             f"  nom_voltage : {voltage} ;",
             f"  nom_temperature : {temperature} ;",
             f"  operating_conditions ({conditions}) {{",
             "    process : 1.0 ;",
             f"    voltage : {voltage} ;",
             f"    temperature : {temperature} ;",
             "  }",
             f"  default_operating_conditions : {conditions} ;",
             f"  voltage_map (vdd, {voltage}) ;",
             "  voltage_map (vss, 0.0) ;",
             f"  cell ({cell}) {{",
             f"    area : {area:.3f} ;",
             "    is_macro_cell : true ;",
             "    dont_touch : true ;",
             "    dont_use : true ;",
             *pins,
             "  }",
             "}",
             ""]
    return "\n".join(lines)


def verilog_text(cell, ports):
    power = [name for name in ports if PINS[name][1] != "SIGNAL"]
    signals = [name for name in ports if PINS[name][1] == "SIGNAL"]
    declarations = [f"    {PINS[name][0].lower()} {name}" for name in signals]
    lines = [f"// {cell} hard macro, written by layout/views.py", "(* blackbox *)", f"module {cell} (",
             "`ifdef USE_POWER_PINS"]
    lines += [f"    {PINS[name][0].lower()} {name}," for name in power]
    lines += ["`endif", ",\n".join(declarations), ");", "endmodule", ""]
    return "\n".join(lines)


# Readers of the written views

@dataclass(frozen=True)
class Pin:
    direction: str
    use: str = None


def parse_lef(text):
    words = re.sub(r"#.*", "", text).replace(";", " ; ").split()
    macro, pins, antenna = None, {}, {}
    index = 0
    while index < len(words):
        word = words[index]
        if word == "MACRO":
            if macro:
                raise ViewsError("LEF: more than one MACRO")
            macro = words[index + 1]
        elif word == "PIN":
            name = words[index + 1]
            end = next((i for i in range(index + 2, len(words) - 1)
                        if words[i] == "END" and words[i + 1] == name), None)
            if end is None:
                raise ViewsError(f"LEF: PIN {name} has no END")
            body = words[index + 2:end]
            values = {key: body[i + 1] for i, key in enumerate(body[:-1])
                      if key in ("DIRECTION", "USE", "ANTENNAGATEAREA", "ANTENNADIFFAREA")}
            if "DIRECTION" not in values:
                raise ViewsError(f"LEF: PIN {name} has no DIRECTION")
            pins[name] = Pin(values["DIRECTION"].lower(), values.get("USE", "SIGNAL").lower())
            antenna[name] = (float(values.get("ANTENNAGATEAREA", 0)), float(values.get("ANTENNADIFFAREA", 0)))
            index = end
        index += 1
    if not macro:
        raise ViewsError("LEF: no MACRO")
    return macro, pins, antenna


def liberty_groups(text):
    """Groups of a Liberty file as (kind, argument, attributes, children)."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    tokens = re.findall(r'"[^"]*"|[^\s(){};,:"]+|[(){};,:]', text)

    def statements(position, top):
        attributes, children = {}, []
        while position < len(tokens) and tokens[position] != "}":
            name, mark = tokens[position], tokens[position + 1]
            if mark == ":":
                end = tokens.index(";", position)
                attributes[name] = " ".join(tokens[position + 2:end]).strip('"')
                position = end + 1
            elif mark == "(":
                close = tokens.index(")", position)
                argument = " ".join(t for t in tokens[position + 2:close] if t != ",")
                if tokens[close + 1] == "{":
                    inner_attributes, inner_children, position = statements(close + 2, False)
                    children.append((name, argument, inner_attributes, inner_children))
                elif tokens[close + 1] == ";":
                    position = close + 2
                else:
                    raise ViewsError(f"Liberty: {name} ( ) is followed by {tokens[close + 1]!r}")
            else:
                raise ViewsError(f"Liberty: {mark!r} after {name!r}")
        if top != (position >= len(tokens)):
            raise ViewsError("Liberty: braces do not pair")
        return attributes, children, position + 1

    try:
        return statements(0, True)[1]
    except (IndexError, ValueError):
        raise ViewsError("Liberty: unreadable") from None


def parse_liberty(text):
    top = liberty_groups(text)
    libraries = [g for g in top if g[0] == "library"]
    if len(libraries) != 1:
        raise ViewsError("Liberty: not one library")
    cells = [g for g in libraries[0][3] if g[0] == "cell"]
    if len(cells) != 1:
        raise ViewsError("Liberty: not one cell")
    _, cell, attributes, children = cells[0]
    pins = {}
    for kind, name, values, _ in children:
        if kind not in ("pin", "pg_pin"):
            continue
        if "direction" not in values:
            raise ViewsError(f"Liberty: {kind} {name} has no direction")
        use = {"primary_power": "power", "primary_ground": "ground"}.get(values.get("pg_type"), "signal")
        pins[name] = Pin(values["direction"], use)
    return cell, pins, attributes


def parse_verilog(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", "", text, flags=re.S)
    text = "\n".join(line for line in text.splitlines() if not line.strip().startswith("`"))
    found = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;", text, re.S)
    if not found:
        raise ViewsError("Verilog: no module header")
    pins = {}
    for declaration in found.group(2).split(","):
        words = declaration.split()
        if not words:
            continue
        if words[0] not in ("input", "output", "inout") or len(words) < 2:
            raise ViewsError(f"Verilog: port {declaration.strip()!r} has no direction")
        pins[words[-1]] = Pin(words[0])
    return found.group(1), pins


def compare_pins(views):
    """Raises unless every view names the same pins in the same directions.

    views maps a view's name to its pins (name to Pin); a use of None is not compared.
    """
    (first, reference), *others = views.items()
    problems = []
    for other, pins in others:
        for name in sorted(set(reference) ^ set(pins)):
            where = first if name in reference else other
            problems.append(f"{name} only in {where} of {first} and {other}")
        for name in sorted(set(reference) & set(pins)):
            a, b = reference[name], pins[name]
            if a.direction != b.direction:
                problems.append(f"{name} is {a.direction} in {first} and {b.direction} in {other}")
            if a.use and b.use and a.use != b.use:
                problems.append(f"{name} is {a.use} in {first} and {b.use} in {other}")
    if problems:
        raise ViewsError("views disagree: " + "; ".join(problems))


# Build

def build(gds, netlists, out, cell=CELL):
    subcircuits = read_netlist(netlists)
    if cell not in subcircuits:
        raise ViewsError(f"no subcircuit {cell} in the netlist")
    ports = subcircuits[cell].ports
    if sorted(ports) != sorted(PINS):
        raise ViewsError(f"{cell} has ports {' '.join(ports)}, the views have {' '.join(PINS)}")

    areas = {name: pin_areas(subcircuits, cell, name) for name in ports}
    for name, (direction, use) in PINS.items():
        if direction == "INPUT" and not areas[name][0]:
            raise ViewsError(f"input {name} reaches no gate")
        if direction == "OUTPUT" and not areas[name][1]:
            raise ViewsError(f"output {name} reaches no drain")

    layout = read_layout(gds, cell, ports)
    x0, y0, x1, y1 = layout.outline
    area = (x1 - x0) * (y1 - y0) / SCALE ** 2
    texts = {"lef": lef_text(cell, layout, areas), "verilog": verilog_text(cell, ports)}
    for corner in CORNERS:
        texts[corner[0]] = liberty_text(cell, area, corner)

    # the written views read back, and they must agree before any is written
    names = {}
    views = {}
    names["lef"], views["lef"], _ = parse_lef(texts["lef"])
    names["verilog"], views["verilog"] = parse_verilog(texts["verilog"])
    for corner in CORNERS:
        names[corner[0]], views[corner[0]], _ = parse_liberty(texts[corner[0]])
    views["netlist"] = {name: Pin(PINS[name][0].lower()) for name in ports}
    if set(names.values()) != {cell}:
        raise ViewsError(f"views name different cells: {names}")
    compare_pins(views)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    files = {"lef": f"{cell}.lef", "verilog": f"{cell}.v"}
    files.update({corner[0]: f"{cell}_{corner[0]}.lib" for corner in CORNERS})
    written = []
    for key, name in files.items():
        (out / name).write_text(texts[key])
        written.append(out / name)
    return written, areas


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=Path("build/gds/sentil.gds"))
    parser.add_argument("--netlist", type=Path, nargs="+", default=[Path("netlist")],
                        help="netlist files or folders")
    parser.add_argument("--out", type=Path, default=Path("build/views"))
    parser.add_argument("--cell", default=CELL)
    arguments = parser.parse_args()
    try:
        written, areas = build(arguments.gds, arguments.netlist, arguments.out, arguments.cell)
    except ViewsError as error:
        raise SystemExit(f"views: {error}")
    for name, (gate, diffusion) in areas.items():
        if gate or diffusion:
            print(f"{name}: gate {gate:.4f} um², diffusion {diffusion:.4f} um²")
    for path in written:
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
