import os
import re

CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BUFFER_CELL = "sky130_fd_sc_hd__buf_2"
TRIM_BITS = 5
CODES = 2 ** TRIM_BITS
SUPPLY_RESISTANCE = 10
TRIM_RESISTANCE = 1e3
RESET_WIRE_CAP = 200e-15

# Ripple square wave, 1 MHz with 10 ns edges
RIPPLE_PERIOD = 1e-6
RIPPLE_EDGE = 10e-9


def code_bits(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"trim code {code!r} outside 0..{CODES - 1}")
    return [(code >> bit) & 1 for bit in range(TRIM_BITS)]


def code_params(code):
    return {f"b{bit}": level for bit, level in enumerate(code_bits(code))}


def extract_subckt(library, name):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", re.MULTILINE | re.DOTALL | re.IGNORECASE)
    try:
        with open(library) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read the cell library {library}: {error}") from error
    match = pattern.search(text)
    if not match:
        raise ValueError(f"{name} not found in {library}")
    return match.group(0) + "\n"


def defines_subckt(path, name):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s", re.MULTILINE | re.IGNORECASE)
    with open(path) as handle:
        return bool(pattern.search(handle.read()))


def write_buffer_cell(folder, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(folder, BUFFER_CELL + ".spice")
    with open(path, "w") as handle:
        handle.write(f"* {BUFFER_CELL} taken from the standard cell library\n")
        handle.write(extract_subckt(os.path.join(pdk_root, CELL_LIBRARY), BUFFER_CELL))
    return path


def supply_params(points, count):
    """Parameters st0..st{count-1} and sv0.. for a supply of count PWL corners.

    Unused corners repeat the last level one microsecond apart past the end,
    because ngspice wants strictly rising PWL times.
    """
    if not 2 <= len(points) <= count:
        raise ValueError(f"a supply needs 2 to {count} corners, got {len(points)}")
    times = [float(time) for time, _ in points]
    if times[0] != 0.0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("supply corners must start at 0 and rise strictly in time")
    params = {}
    last_time, last_level = times[-1], float(points[-1][1])
    for index in range(count):
        if index < len(points):
            time, level = times[index], float(points[index][1])
        else:
            time, level = last_time + 1e-6 * (index - len(points) + 1), last_level
        params[f"st{index}"] = time
        params[f"sv{index}"] = level
    return params


def ripple_params(amplitude, start, cycles):
    """Square ripple from 0 up to amplitude, starting with a rising edge at start.

    The pulse rests at 0 before start, so the supply corners drop by half the
    amplitude at start to centre the ripple on the level held before it.
    """
    return {"ripple_high": amplitude, "ripple_start": start, "ripple_cycles": cycles}


def format_value(value):
    return f"{value:.12g}" if isinstance(value, float) else f"{value}"


def deck_text(includes, supply_corners, code=0, ripple=False):
    """Deck around one sentil instance xdut, with every stimulus in parameters.

    A session changes the code, supply and ripple by alterparam and reset, so
    the netlist is parsed once and a mismatch draw holds for the whole run.
    """
    params = code_params(code)
    params.update(supply_params([(0.0, 0.0), (1e-6, 0.0)], supply_corners))
    params.update(ripple_params(0.0, 0.0, 1))

    lines = ["* sentil bench deck", ""]
    lines += [f".include {path}" for path in includes]
    lines.append("")

    lines.append("* stimulus parameters")
    lines += [f".param {name}={format_value(value)}" for name, value in params.items()]
    lines.append("")

    corners = " ".join(f"{{st{index}}} {{sv{index}}}" for index in range(supply_corners))
    lines.append("* supply through its source resistance")
    if ripple:
        width = RIPPLE_PERIOD / 2 - RIPPLE_EDGE
        lines += [f"vsupply supply_base 0 pwl({corners})",
                  f"vripple supply_src supply_base pulse(0 {{ripple_high}} {{ripple_start}} "
                  f"{RIPPLE_EDGE:g} {RIPPLE_EDGE:g} {width:g} {RIPPLE_PERIOD:g} {{ripple_cycles}})"]
    else:
        lines.append(f"vsupply supply_src 0 pwl({corners})")
    lines += [f"rsupply supply_src vdd {SUPPLY_RESISTANCE}", ""]

    lines.append("* trim pins, static levels through their pin resistance")
    for bit in range(TRIM_BITS):
        lines += [f"etrim{bit} trim{bit}_src 0 vdd 0 {{b{bit}}}",
                  f"rtrim{bit} trim{bit}_src trim{bit} {TRIM_RESISTANCE:g}"]
    lines.append("")

    lines += ["* part under test",
              "xdut vdd 0 trim0 trim1 trim2 trim3 trim4 rst_n sentil",
              "",
              "* rst_n load, one core buffer and the wire",
              f"creset rst_n 0 {RESET_WIRE_CAP:g}",
              f"xload rst_n 0 0 supply_src supply_src load_out {BUFFER_CELL}",
              "cload load_out 0 2f",
              "",
              ".save v(vdd) v(rst_n) v(xdut.vtap)",
              ".end",
              ""]
    return "\n".join(lines)
