import re
from pathlib import Path

KIT_LIBRARY = "sky130A/libs.tech/combined/continuous/models_resistors.spice"
KIT_RESISTOR = "sky130_fd_pr__res_xhigh_po"


def is_kit_resistor(model):
    """res_xhigh_po as a schematic writes it, or one of the kit's fixed-width cells that Magic
    extracts (sky130_fd_pr__res_xhigh_po_0p35 and the like)."""
    model = model.lower()
    return model == KIT_RESISTOR or re.fullmatch(rf"{KIT_RESISTOR}_\d+p\d+", model) is not None


def kit_resistor_width(model, params):
    """The body width of a kit resistor instance: its w, or the width its fixed-width cell names."""
    match = re.fullmatch(rf"{KIT_RESISTOR}_(\d+)p(\d+)", model.lower())
    if match:
        return f"{match.group(1)}.{match.group(2)}"
    return params.get("w")


class TransformError(ValueError):
    pass


def logical_lines(text):
    """SPICE lines as (text, offset of the first physical line), comments left out.

    A '+' line continues the last line that is no comment, and ';' starts a
    comment that runs to the end of its physical line.
    """
    lines = []
    offset = 0
    for line in text.splitlines(keepends=True):
        start, offset = offset, offset + len(line)
        bare = line.split(";", 1)[0].rstrip()
        if not bare.strip() or bare.lstrip().startswith("*"):
            continue
        if bare.startswith("+") and lines:
            lines[-1] = (lines[-1][0] + " " + bare[1:].strip(), lines[-1][1])
        else:
            lines.append((bare, start))
    return lines


def kit_subckt(text, name=KIT_RESISTOR):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", re.MULTILINE | re.DOTALL | re.IGNORECASE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise TransformError(f"{len(found)} definitions of {name} in the kit library, expected one")
    return found[0]


def braced(text, start):
    """The text between the brace at start and its partner, and the index past it."""
    if text[start] != "{":
        raise TransformError(f"no brace at {text[start:start + 20]!r}")
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:index], index + 1
    raise TransformError(f"unclosed brace in {text[start:start + 40]!r}")


def model_value(line, key):
    match = re.search(rf"\b{key}\s*=\s*", line, re.IGNORECASE)
    if not match:
        raise TransformError(f"no {key} in '{line.strip()}'")
    rest = match.end()
    if line[rest] == "{":
        value, _ = braced(line, rest)
        return value.strip()
    return line[rest:].split()[0]


def body_line(lines):
    """The behavioural body, the one resistor whose value reads a node voltage."""
    found = [(line, start) for line, start in lines
             if re.match(r"^r\S*\s", line, re.IGNORECASE) and re.search(r"\br\s*=\s*\{.*\bv\(", line, re.IGNORECASE)]
    if len(found) != 1:
        raise TransformError(f"{len(found)} behavioural resistors in the subcircuit, expected one")
    return found[0]


def body_tc(subckt):
    """tc1, tc2 and tnom of the body's model, as the kit writes them."""
    lines = logical_lines(subckt)
    model = body_line(lines)[0].split()[3]
    models = [line for line, _ in lines if re.match(rf"^\.model\s+{re.escape(model)}\s", line, re.IGNORECASE)]
    if len(models) != 1:
        raise TransformError(f"{len(models)} models named {model} in the subcircuit, expected one")
    return {key: model_value(models[0], key) for key in ("tc1", "tc2", "tnom")}


def tc_factor(tc):
    delta = f"(temper - {tc['tnom']})"
    return f"(1 + ({tc['tc1']})*{delta} + ({tc['tc2']})*{delta}*{delta})"


def tc_subckt(kit_text, name, kit_name=KIT_RESISTOR):
    """The kit's resistor renamed, its body value multiplied by the model's TC factor."""
    subckt = kit_subckt(kit_text, kit_name)
    tc = body_tc(subckt)

    # ngspice turns a resistor whose value reads v() into a B source and drops its model's
    # tc1 and tc2, so the factor goes into the value, where temper follows the analysis.
    # The value spans a continuation line, so it is edited in the text as the kit wrote it.
    _, line_start = body_line(logical_lines(subckt))
    start = re.compile(r"\br\s*=\s*\{", re.IGNORECASE).search(subckt, line_start).end() - 1
    value, end = braced(subckt, start)
    subckt = f"{subckt[:start]}{{({value.strip()})*{tc_factor(tc)}}}{subckt[end:]}"

    header = re.compile(rf"^(\.subckt\s+){re.escape(kit_name)}\b", re.IGNORECASE | re.MULTILINE)
    footer = re.compile(rf"^(\.ends\s+){re.escape(kit_name)}\b", re.IGNORECASE | re.MULTILINE)
    renamed, headers = header.subn(rf"\g<1>{name}", subckt)
    renamed, footers = footer.subn(rf"\g<1>{name}", renamed)
    if headers != 1 or footers != 1:
        raise TransformError(f"cannot rename .subckt {kit_name}")
    return renamed + "\n", tc


def replace_instances(text, name, kit_name=KIT_RESISTOR):
    """Each subcircuit instance of the kit resistor made an instance of name; returns the count."""
    count = 0
    out = []
    for line in text.splitlines():
        words = line.split()
        lowered = [word.lower() for word in words]
        if words and words[0][0] in "xX" and kit_name in lowered:
            count += lowered.count(kit_name)
            line = " ".join(name if low == kit_name else word for word, low in zip(words, lowered))
        elif kit_name in line.lower() and not line.lstrip().startswith("*"):
            raise TransformError(f"{kit_name} in a line that is no instance: '{line.strip()}'")
        out.append(line)
    return "\n".join(out) + "\n", count


def transform_folder(source, target, kit_text, kit_name=KIT_RESISTOR):
    """Copy every .spice netlist of source into target with the TC resistor in place of the kit's.

    Each netlist that uses the resistor gets its own copy of the subcircuit under
    a name of its own, so concatenated cell netlists never define a name twice.
    Returns {file name: instances replaced}.
    """
    source, target = Path(source), Path(target)
    target.mkdir(parents=True, exist_ok=True)
    counts = {}
    for path in sorted(source.glob("*.spice")):
        name = f"{path.stem}__res_xhigh_po_tc"
        text, count = replace_instances(path.read_text(), name, kit_name)
        if count:
            subckt, _ = tc_subckt(kit_text, name, kit_name)
            text += f"\n* {kit_name} with its body TC applied\n{subckt}"
        (target / path.name).write_text(text)
        counts[path.name] = count
    if not counts:
        raise TransformError(f"no netlists in {source}")
    return counts


# Hand value for one resistor, from the kit's res_xhigh_po subcircuit at tt with nominal
# resistors, at a bias low enough that the voltage coefficients stay out
SHEET = 2000.0
HEAD = 188.2
WIDTH_LOSS = 0.056
LENGTH_LOSS = 0.0592
CROWDING = 0.0672
BODY_TC = (-1.47e-3 - 5e-7 * SHEET, 2.7e-6)
HEAD_TC = (-4.3e-4, -1.3e-5)
KIT_TNOM = 25.0


def hand_resistance(width, length, temperature, body_tc=True):
    effective_width = width - WIDTH_LOSS
    crowded = effective_width - CROWDING * max(0.69 - width, 0.0)
    body = SHEET * (length - LENGTH_LOSS) / crowded
    head = HEAD / (crowded + 1.41)
    delta = temperature - KIT_TNOM
    head_factor = 1 + HEAD_TC[0] * delta + HEAD_TC[1] * delta ** 2
    body_factor = 1 + BODY_TC[0] * delta + BODY_TC[1] * delta ** 2 if body_tc else 1.0
    return body * body_factor + 2 * head * head_factor
