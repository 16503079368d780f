import importlib.util
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "views_sentil.spice"

loader = importlib.util.spec_from_file_location("views", ROOT / "layout" / "views.py")
views = importlib.util.module_from_spec(loader)
loader.loader.exec_module(views)

# gate and drain areas of tests/cases/views_sentil.spice, summed by hand (um²)
GATE = {"trim0": 0.6, "trim1": 1.45, "trim2": 0.9, "trim3": 0.42, "trim4": 0.6}
DIFFUSION = {"trim3": 1.45, "rst_n": 0.61}

DIRECTIONS = {"vdd": "inout", "vss": "inout", "trim0": "input", "trim1": "input", "trim2": "input",
              "trim3": "input", "trim4": "input", "rst_n": "output"}

# pin shapes: layer, rectangle (um); the top cell labels rst_n on a pin shape of a subcell placed
# at (30, 8), which labels an rst_n port of its own further in
PIN_SHAPES = {
    "vdd": [(68, (-1.0, 17.5, 1.0, 19.5)), (68, (37.0, 17.5, 39.0, 19.5))],
    "vss": [(68, (-1.0, -0.5, 1.0, 1.5))],
    "trim0": [(69, (4.0, -0.5, 4.5, 0.5))],
    "trim1": [(69, (8.0, -0.5, 8.5, 0.5))],
    "trim2": [(69, (12.0, -0.5, 12.5, 0.5))],
    "trim3": [(69, (16.0, -0.5, 16.5, 0.5))],
    "trim4": [(70, (20.0, -0.5, 21.0, 0.5))],
}
RST_N_SHAPE = (0.0, 0.0, 9.0, 1.0)
RST_N_OFFSET = (30.0, 8.0)
BLOCK_PORT = (0.0, 0.0, 1.0, 1.0)


def rectangle(box, layer, datatype):
    return gdstk.rectangle(box[:2], box[2:], layer=layer, datatype=datatype)


def write_layout(path, leave_out=(), bare_labels=()):
    """A macro of 40 x 20 um from (-1, -0.5), with metal, pin shapes and labels."""
    top = gdstk.Cell("sentil")
    top.add(rectangle((-1.0, -0.5, 39.0, 19.5), 67, 20))
    top.add(rectangle((-1.0, -0.5, 39.0, 1.5), 68, 20))
    top.add(rectangle((-1.0, 17.5, 39.0, 19.5), 68, 20))
    top.add(rectangle((4.0, -0.5, 21.0, 10.0), 69, 20))
    top.add(rectangle((20.0, -0.5, 39.0, 9.0), 70, 20))
    for name, shapes in PIN_SHAPES.items():
        if name in leave_out:
            continue
        for layer, box in shapes:
            if name not in bare_labels:
                top.add(rectangle(box, layer, 16))
            top.add(gdstk.Label(name, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2), layer=layer, texttype=5))

    output = gdstk.Cell("output")
    output.add(rectangle(RST_N_SHAPE, 70, 20))
    output.add(rectangle(RST_N_SHAPE, 70, 16))
    output.add(rectangle(BLOCK_PORT, 69, 16))
    output.add(gdstk.Label("rst_n", (0.5, 0.5), layer=69, texttype=5))
    top.add(gdstk.Reference(output, RST_N_OFFSET))
    if "rst_n" not in leave_out:
        top.add(gdstk.Label("rst_n", (RST_N_OFFSET[0] + 8.5, RST_N_OFFSET[1] + 0.5), layer=70, texttype=5))

    library = gdstk.Library()
    library.add(top, output)
    library.write_gds(path)
    return path


@pytest.fixture
def built(tmp_path):
    gds = write_layout(tmp_path / "sentil.gds")
    out = tmp_path / "views"
    views.build(gds, [NETLIST], out)
    return out


def read(out, name):
    return (out / name).read_text()


def lef_rectangles(text, section):
    """Rectangles per layer of one PIN or of the OBS of a LEF."""
    lines = text.splitlines()
    start = lines.index(f"  PIN {section}" if section != "OBS" else "  OBS")
    shapes, layer = {}, None
    for line in lines[start + 1:]:
        words = line.split()
        if words[0] == "END":
            if section == "OBS" or words[1:] == [section]:
                break
            continue
        if words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            shapes.setdefault(layer, []).append(tuple(float(w) for w in words[1:5]))
    return shapes


# Antenna areas

def test_antenna_areas_known_answer(built):
    _, _, antenna = views.parse_lef(read(built, "sentil.lef"))
    for name in DIRECTIONS:
        gate, diffusion = antenna[name]
        assert gate == pytest.approx(GATE.get(name, 0.0), abs=1e-6), name
        assert diffusion == pytest.approx(DIFFUSION.get(name, 0.0), abs=1e-6), name


def test_antenna_areas_of_the_schematic():
    subcircuits = views.read_netlist([ROOT / "netlist"])
    for bit in range(5):
        gate, diffusion = views.pin_areas(subcircuits, "sentil", f"trim{bit}")
        assert (gate, diffusion) == (pytest.approx(0.6), 0.0)


def test_input_that_reaches_no_gate_fails(tmp_path):
    netlist = tmp_path / "sentil.spice"
    text = NETLIST.read_text().replace("xm0 bit0 sel0 tap", "xm0 bit0 tap sel0")
    netlist.write_text(text)
    (tmp_path / "views_cells.spice").write_text((CASES / "views_cells.spice").read_text())
    with pytest.raises(views.ViewsError, match="input trim0 reaches no gate"):
        views.build(write_layout(tmp_path / "sentil.gds"), [netlist], tmp_path / "views")


# Agreement of the views

def test_views_agree_on_pins(built):
    macro, lef, _ = views.parse_lef(read(built, "sentil.lef"))
    module, verilog = views.parse_verilog(read(built, "sentil.v"))
    assert macro == module == "sentil"
    assert {name: pin.direction for name, pin in lef.items()} == DIRECTIONS
    assert {name: pin.direction for name, pin in verilog.items()} == DIRECTIONS
    assert lef["vdd"].use == "power" and lef["vss"].use == "ground"
    for corner in ("ss", "ff"):
        cell, liberty, attributes = views.parse_liberty(read(built, f"sentil_{corner}.lib"))
        assert cell == "sentil"
        assert liberty == lef
        assert attributes["is_macro_cell"] == "true" and attributes["dont_touch"] == "true"
        views.compare_pins({"lef": lef, "liberty": liberty, "verilog": verilog})


def test_liberty_corners(built):
    slow, fast = read(built, "sentil_ss.lib"), read(built, "sentil_ff.lib")
    assert "voltage : 1.55 ;" in slow and "temperature : 0.0 ;" in slow
    assert "voltage : 1.98 ;" in fast and "temperature : 70.0 ;" in fast
    assert "voltage_map (vdd, 1.55) ;" in slow


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("change, message", [
    ({"rst_n": None, "reset_n": views.Pin("output")}, "rst_n only in"),
    ({"rst_n": views.Pin("input")}, "rst_n is "),
    ({"vdd": views.Pin("inout", "ground")}, "vdd is "),
])
def test_compare_pins_fails_on_a_difference(order, change, message):
    pins = {name: views.Pin(direction) for name, direction in DIRECTIONS.items()}
    pins["vdd"] = views.Pin("inout", "power")
    other = dict(pins)
    for name, pin in change.items():
        if pin is None:
            del other[name]
        else:
            other[name] = pin
    pair = [("first", pins), ("second", other)]
    if order:
        pair.reverse()
    with pytest.raises(views.ViewsError, match=message):
        views.compare_pins(dict(pair))


def test_build_refuses_views_that_disagree(tmp_path, monkeypatch):
    writer = views.verilog_text
    monkeypatch.setattr(views, "verilog_text", lambda *a: writer(*a).replace("output rst_n", "input rst_n"))
    out = tmp_path / "views"
    with pytest.raises(views.ViewsError, match="rst_n is output in lef and input in verilog"):
        views.build(write_layout(tmp_path / "sentil.gds"), [NETLIST], out)
    assert not out.exists() or not any(out.iterdir())


# Shapes

def test_size_origin_and_area(built):
    lef = read(built, "sentil.lef")
    assert "  SIZE 40.000 BY 20.000 ;" in lef
    assert "  ORIGIN 1.000 0.500 ;" in lef
    assert "area : 800.000 ;" in read(built, "sentil_ss.lib")


def test_pin_shapes_on_their_metal(built):
    lef = read(built, "sentil.lef")
    assert lef_rectangles(lef, "vdd") == {"met1": [box for _, box in PIN_SHAPES["vdd"]]}
    assert lef_rectangles(lef, "trim4") == {"met3": [PIN_SHAPES["trim4"][0][1]]}
    x, y = RST_N_OFFSET
    box = RST_N_SHAPE
    assert lef_rectangles(lef, "rst_n") == {"met3": [(box[0] + x, box[1] + y, box[2] + x, box[3] + y)]}


def test_obstruction_covers_the_rest_of_each_metal(built):
    lef = read(built, "sentil.lef")
    obstruction = lef_rectangles(lef, "OBS")
    assert sorted(obstruction) == ["li1", "met1", "met2", "met3"]
    pins = {}
    for name in DIRECTIONS:
        for layer, boxes in lef_rectangles(lef, name).items():
            pins.setdefault(layer, []).extend(boxes)

    def area(box):
        return (box[2] - box[0]) * (box[3] - box[1])

    def overlap(a, b):
        return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])

    for layer, boxes in obstruction.items():
        shapes = boxes + pins.get(layer, [])
        assert not any(overlap(a, b) for i, a in enumerate(shapes) for b in shapes[i + 1:]), layer
        assert sum(map(area, shapes)) == pytest.approx(800.0), layer


# Bad inputs

def test_pin_missing_from_layout_fails(tmp_path):
    out = tmp_path / "views"
    with pytest.raises(views.ViewsError, match="no pin shape for rst_n"):
        views.build(write_layout(tmp_path / "sentil.gds", leave_out={"rst_n"}), [NETLIST], out)
    assert not out.exists()


def test_label_without_pin_shape_fails(tmp_path):
    with pytest.raises(views.ViewsError, match="label trim2 on met2 has no pin shape"):
        views.build(write_layout(tmp_path / "sentil.gds", bare_labels={"trim2"}), [NETLIST], tmp_path / "views")


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "sentil.gds"
    gds.write_bytes(write_layout(gds).read_bytes()[:300])
    with pytest.raises(views.ViewsError, match="not a readable GDS"):
        views.build(gds, [NETLIST], tmp_path / "views")


def test_layout_without_the_cell_fails(tmp_path):
    gds = tmp_path / "other.gds"
    library = gdstk.Library()
    library.add(gdstk.Cell("other"))
    library.write_gds(gds)
    with pytest.raises(views.ViewsError, match="no cell sentil"):
        views.build(gds, [NETLIST], tmp_path / "views")


@pytest.mark.parametrize("old, new, message", [
    ("w=4 l=0.15", "w=4x l=0.15", "xdivider.xm0 w = '4x' is not a plain number"),
    ("xm1a bit1 sel1 bit0 vss", "xm1a bit1 sel1 vss", "xdivider.xm1a: a transistor needs four nodes"),
    (".ends driver", "", "driver has no .ends"),
    ("xs2a bit2 sel2 bit1 vss switch", "xs2a bit2 sel2 bit1 vss swich", "no subcircuit swich"),
    ("xdriver vdd vss tap rst_n driver", "xdriver vdd vss rst_n driver", "3 nodes for the 4 ports"),
    ("trim3 trim4 rst_n\n", "trim3 trim4 reset_n\n", "sentil has ports"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    text = NETLIST.read_text()
    assert old in text
    netlist = tmp_path / "sentil.spice"
    netlist.write_text(text.replace(old, new, 1))
    (tmp_path / "views_cells.spice").write_text((CASES / "views_cells.spice").read_text())
    out = tmp_path / "views"
    with pytest.raises(views.ViewsError, match=message):
        views.build(write_layout(tmp_path / "sentil.gds"), [netlist], out)
    assert not out.exists()


@pytest.mark.parametrize("text, message", [
    ("library (x) { cell (sentil) { pin (a) { direction : input ; } }", "braces do not pair"),
    ("library (x) { cell (sentil) { pin (a) { capacitance : 1 ; } } }", "pin a has no direction"),
])
def test_garbled_liberty_fails(text, message):
    with pytest.raises(views.ViewsError, match=message):
        views.parse_liberty(text)
