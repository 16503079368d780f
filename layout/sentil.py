#!/usr/bin/env python3
"""Layout of sentil, the macro that places the five drawn blocks and wires them together."""

import argparse
import math
from pathlib import Path

import gdstk

from primitives import MET1, MET2, MET3, MET4, PIN, TEXT, VIA1, VIA2, VIA3, snap

# placement: block, orientation, row from the bottom, left to right within a row
# Row 0 is aligned to its top and row 2 to its bottom, so every block has its pins towards the core.
PLACEMENT = [
    ("sentil_divider", "R90", 0),
    ("sentil_refres", "MX", 0),
    ("sentil_core", "MY", 1),
    ("sentil_driver", "R0", 2),
    ("sentil_comparator", "R0", 2),
]

# rotation in degrees, and reflection about the x axis before it
ORIENTATIONS = {"R0": (0, False), "R90": (90, False), "MX": (0, True), "MY": (180, True)}

# plan (um): gap between blocks in a row, channels under and over the core and over row 2, and
# the power straps at the right edge
BLOCK_GAP = 2.0
LOW_CHANNEL = 4.6
HIGH_CHANNEL = 11.3
TOP_CHANNEL = 1.6
STRAP_WIDTH = 2.0
STRAP_GAP = 1.0

# channel levels, 1 um apart, counted away from the row under the core and from the core over it
#   under the core: 1 vss, 2 startbias and vref's step, 3 vss, 4 vdd
#   over the core, left | right: 1 vss | vss, 2 startbias | vtap, 3 vss | vref, 4 r1n | vss,
#   5 vss, 6 vlow, 7 vss, 8 hold, 9 vss, 10 cmp

# wires: met3 runs across, met4 runs up and down, on a 1 um pitch
# met3 keeps 1.5 um from a block's capm, which covers capm.11 and the 1.2 um from the bottom
# plate of capm.2b.
WIRE = 0.4
PAD = 0.5
PITCH = 1.0
SPACING = 0.3
CAPM = (89, 44)
CAPM_CLEARANCE = 1.5

BLOCKS = Path(__file__).resolve().parent.parent / "build" / "gds"
BOUNDARY = (235, 4)


class Block:
    """One placed block: its reference, outline and the metal under each of its port labels."""

    def __init__(self, name, orientation):
        path = BLOCKS / f"{name}.gds"
        if not path.exists():
            raise SystemExit(f"{path} is missing: {name} must be drawn before the macro (make layout)")
        self.cell = gdstk.read_gds(path)[name]
        rotation, self.reflection = ORIENTATIONS[orientation]
        self.rotation = math.radians(rotation)
        self.move(0.0, 0.0)

    def move(self, x, y):
        """Puts the block's lower left corner at (x, y)."""
        probe = gdstk.Reference(self.cell, (0, 0), self.rotation, x_reflection=self.reflection)
        (x0, y0), _ = probe.bounding_box()
        self.reference = gdstk.Reference(self.cell, (snap(x - x0), snap(y - y0)), self.rotation,
                                         x_reflection=self.reflection)
        (x0, y0), (x1, y1) = self.reference.bounding_box()
        self.x0, self.y0, self.x1, self.y1 = snap(x0), snap(y0), snap(x1), snap(y1)

    def port(self, net, layer=None):
        """The drawn metal under the label of net, in the macro's frame.

        Where a block labels a net twice, layer picks the piece, or else the first is taken.
        """
        for label in self.reference.get_labels(depth=0):
            if label.text != net or (layer and label.layer != layer[0]):
                continue
            shapes = [polygon for polygon in self.reference.get_polygons(depth=0, layer=label.layer, datatype=20)
                      if polygon.contain(label.origin)]
            if not shapes:
                raise SystemExit(f"{self.cell.name}: label {net} lies on no metal")
            (x0, y0), (x1, y1) = max(shapes, key=lambda polygon: polygon.area()).bounding_box()
            return Port(self.cell.name, net, (label.layer, 20), (snap(x0), snap(y0), snap(x1), snap(y1)),
                        (snap(label.origin[0]), snap(label.origin[1])))
        raise SystemExit(f"{self.cell.name} has no port {net}")

    def metal(self, layer):
        """Outlines of the block's own shapes on one layer."""
        return [(x0, y0, x1, y1) for (x0, y0), (x1, y1) in
                (polygon.bounding_box() for polygon in self.reference.get_polygons(depth=0, layer=layer[0],
                                                                                     datatype=layer[1]))]


class Port:
    """A block's track, rail or pad under a port label, and the place of the label."""

    def __init__(self, block, net, layer, outline, label):
        self.block, self.net, self.layer = block, net, layer
        self.x0, self.y0, self.x1, self.y1 = outline
        self.label = label

    def at(self, x=None, y=None):
        """The landing nearest to (x, y), kept clear of the piece's ends; the label's place by default."""
        x = self.label[0] if x is None else x
        y = self.label[1] if y is None else y
        margin = 0.3 if self.layer == MET2 else 0.25
        if self.x1 - self.x0 >= self.y1 - self.y0:
            x = min(max(x, self.x0 + margin), self.x1 - margin)
            y = (self.y0 + self.y1) / 2
        else:
            x = (self.x0 + self.x1) / 2
            y = min(max(y, self.y0 + margin), self.y1 - margin)
        return snap(x), snap(y)

    def over(self, x):
        """x itself, if the piece reaches under it."""
        if self.at(x)[0] != snap(x):
            raise SystemExit(f"{self.block}'s {self.net} does not reach x = {x:.2f}")
        return snap(x)


class Macro:
    """The top cell; every wire is kept with its net for the clearance check."""

    def __init__(self):
        self.cell = gdstk.Cell("sentil")
        self.shapes = []

    def rect(self, net, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        self.shapes.append((net, layer, (x0, y0, x1, y1)))

    def cut(self, layer, x, y, size):
        x0, y0 = snap(x - size / 2), snap(y - size / 2)
        self.cell.add(gdstk.rectangle((x0, y0), (x0 + size, y0 + size), layer=layer[0], datatype=layer[1]))

    def pad(self, net, layer, x, y):
        self.rect(net, layer, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def wire(self, net, points):
        """met4 for the upright legs and met3 for the level ones, with a via3 at every corner."""
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 == x1:
                self.rect(net, MET4, x0 - WIRE / 2, min(y0, y1) - PAD / 2, x0 + WIRE / 2, max(y0, y1) + PAD / 2)
            elif y0 == y1:
                self.rect(net, MET3, min(x0, x1) - PAD / 2, y0 - WIRE / 2, max(x0, x1) + PAD / 2, y0 + WIRE / 2)
            else:
                raise SystemExit(f"{net}: a leg from ({x0}, {y0}) to ({x1}, {y1}) is not straight")
        for before, (x, y), after in zip(points, points[1:], points[2:]):
            if (before[0] == x) != (after[0] == x):
                self.cut(VIA3, x, y, 0.2)
                self.pad(net, MET3, x, y)
                self.pad(net, MET4, x, y)

    def tie(self, net, x, y):
        """via3 from a met4 run down onto a met3 run it crosses."""
        self.cut(VIA3, x, y, 0.2)
        self.pad(net, MET3, x, y)
        self.pad(net, MET4, x, y)

    def drop(self, port, x, y, top=MET4, net=None):
        """Vias from a block's met1 or met2 at (x, y) up to met3 or met4, on the macro's net."""
        net = net or port.net
        if port.layer == MET1:
            self.cut(VIA1, x, y, 0.15)
            self.pad(net, MET2, x, y)
        self.cut(VIA2, x, y, 0.2)
        self.pad(net, MET3, x, y)
        if top == MET4:
            self.cut(VIA3, x, y, 0.2)
            self.pad(net, MET4, x, y)

    def pin(self, net, layer, x0, y0, x1, y1):
        """A macro pin: its metal, a pin shape over it and a label in the middle."""
        self.rect(net, layer, x0, y0, x1, y1)
        self.rect(net, PIN[layer], x0, y0, x1, y1)
        text = TEXT[layer]
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=text[0],
                                  texttype=text[1]))

    def check(self, blocks):
        """Wires of different nets keep apart, and from the blocks' own metal and capacitors."""
        rules = ((MET2, MET2, 0.14), (MET3, MET3, SPACING), (MET4, MET4, SPACING), (MET3, CAPM, CAPM_CLEARANCE))
        for layer, block_layer, spacing in rules:
            shapes = [(box, net, True) for net, shape_layer, box in self.shapes if shape_layer == layer]
            shapes += [(box, block.cell.name, False) for block in blocks for box in block.metal(block_layer)]
            shapes.sort()
            for index, (box, net, mine) in enumerate(shapes):
                for box_other, other, other_mine in shapes[index + 1:]:
                    if box_other[0] >= box[2] + spacing:
                        break
                    if net == other or not (mine or other_mine) or (mine and other_mine and layer != block_layer):
                        continue
                    apart = max(box_other[0] - box[2], box[0] - box_other[2], box_other[1] - box[3],
                                box[1] - box_other[3])
                    if apart < spacing - 1e-6:
                        raise SystemExit(f"{net} and {other} come within {apart:.3f} um of each other on "
                                         f"{block_layer} near ({box[0]:.2f}, {box[1]:.2f})")


def place(blocks):
    """Rows from the bottom, with the channels between them."""
    rows = [[blocks[name] for name, _, row in PLACEMENT if row == index] for index in range(3)]
    height = max(block.y1 - block.y0 for block in rows[0])
    x = 0.0
    for block in rows[0]:
        block.move(x, height - (block.y1 - block.y0))
        x = block.x1 + BLOCK_GAP
    core = rows[1][0]
    core.move(0.0, height + LOW_CHANNEL)
    x = 0.0
    for block in rows[2]:
        block.move(x, core.y1 + HIGH_CHANNEL)
        x = block.x1 + BLOCK_GAP


def build(path):
    blocks = {name: Block(name, orientation) for name, orientation, _ in PLACEMENT}
    place(blocks)
    divider, refres, core = blocks["sentil_divider"], blocks["sentil_refres"], blocks["sentil_core"]
    driver, comparator = blocks["sentil_driver"], blocks["sentil_comparator"]
    macro = Macro()
    for block in blocks.values():
        macro.cell.add(block.reference)
    wire, drop, tie = macro.wire, macro.drop, macro.tie

    # outline, and the power straps at the right edge, vss outermost
    right = max(block.x1 for block in blocks.values())
    row_top = max(driver.y1, comparator.y1)
    top = snap(row_top + TOP_CHANNEL)
    vdd_x = snap(right + STRAP_GAP + STRAP_WIDTH / 2)
    vss_x = snap(vdd_x + STRAP_WIDTH + 0.6)
    width = snap(vss_x + STRAP_WIDTH / 2)
    macro.cell.add(gdstk.rectangle((0, 0), (width, top), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    strap = {"vdd": vdd_x, "vss": vss_x}
    for net, x in strap.items():
        macro.pin(net, MET4, x - STRAP_WIDTH / 2, 0, x + STRAP_WIDTH / 2, top)

    def feed(net, x, y):
        """A met3 run from (x, y) to the strap of net, with three via3 onto it."""
        end = strap[net] + STRAP_WIDTH / 2 - 0.05
        macro.rect(net, MET3, x - PAD / 2, y - WIRE / 2, end, y + WIRE / 2)
        for offset in (-0.6, 0.0, 0.6):
            macro.cut(VIA3, strap[net] + offset, y, 0.2)

    def shield(x, start, stop, ties):
        """A vss upright from start to stop, tied onto the vss runs it crosses at the levels in ties."""
        wire("vss", [(x, start), (x, stop)])
        for level in ties:
            tie("vss", x, level)

    # channel levels
    low = {level: snap(divider.y1 + 0.8 + (level - 1) * PITCH) for level in range(1, 5)}
    high = {level: snap(core.y1 + 1.5 + (level - 1) * PITCH) for level in range(1, 11)}
    supply_y = snap(row_top + TOP_CHANNEL / 2)

    # Supplies

    # core rails from their ends at the right edge, the divider's vss along the bottom
    for net in ("vss", "vdd"):
        port = core.port(net)
        drop(port, *port.label, MET3)
        feed(net, *port.label)
    port = divider.port("vss")
    x, y = port.at(y=divider.y0 + 0.75)
    drop(port, x, y, MET3)
    feed("vss", x, y)

    # vss under the core on levels 1 and 3, vdd on level 4
    port = refres.port("vss")
    drop(port, *port.label)
    wire("vss", [port.label, (port.label[0], low[1])])
    tie("vss", port.label[0], low[1])
    port = divider.port("vdd")
    x, y = port.at(y=divider.y1)
    drop(port, x, y)
    wire("vdd", [(x, y), (x, low[4])])
    tie("vdd", x, low[4])
    feed("vdd", x, low[4])

    # the comparator's upper rail and the driver's rail to the channel over row 2
    for block in (comparator, driver):
        port = block.port("vdd", MET1)
        x, y = port.at(port.x0)
        drop(port, x, y)
        wire("vdd", [(x, y), (x, supply_y)])
        tie("vdd", x, supply_y)
    feed("vdd", driver.port("vdd").at(driver.x0)[0], supply_y)

    # startbias: from the divider under the core to the core's pin, on through the core and over it
    # to the driver, between vss runs and uprights all the way
    # The landings on the driver's tracks keep the order of the rises out of the core, startbias,
    # r1n, vlow from left to right, so that none of the three crosses another.
    startbias_x = core.port("startbias").at()[0]
    vlow_land = driver.port("vlow").at(driver.x1)[0]
    r1n_land = driver.port("r1n").over(vlow_land - 1.5 * PITCH)
    startbias_land = driver.port("startbias").over(r1n_land - 2.5 * PITCH)

    port = divider.port("startbias")
    x, y = port.at(y=divider.y1)
    drop(port, x, y)
    target = driver.port("startbias")
    wire("startbias", [(x, y), (x, low[2]), (startbias_x, low[2]), (startbias_x, high[2]),
                       (startbias_land, high[2]), target.at(startbias_land)])
    drop(target, *target.at(startbias_land))
    drop(core.port("startbias"), *core.port("startbias").at())

    feed("vss", startbias_x - PITCH, low[1])
    r1p_x = refres.port("r1p").at()[0]
    wire("vss", [(startbias_x - PITCH, low[3]), (r1p_x + PITCH, low[3])])
    wire("vss", [(startbias_land - PITCH, high[1]), (startbias_x + PITCH, high[1])])
    wire("vss", [(startbias_land - PITCH, high[3]), (startbias_x + PITCH, high[3])])
    shield_top = target.at(startbias_land)[1] + PITCH
    shield(startbias_x - PITCH, low[1], high[1], (low[1], low[3], high[1]))
    shield(startbias_x + PITCH, low[3], high[3], (low[3], high[3]))
    shield(startbias_land - PITCH, high[1], shield_top, (high[1],))
    shield(startbias_land + PITCH, high[3], shield_top, (high[3],))

    # Reference resistors

    # r1p and r1n straight up into the core, r1p between vss uprights
    port = refres.port("r1p")
    x, y = port.at(y=refres.y1)
    target = core.port("r1p")
    drop(port, x, y)
    wire("r1p", [(x, y), target.at(target.over(x))])
    drop(target, *target.at(x))
    shield(x - PITCH, low[3], target.at(x)[1] + PITCH, (low[3],))
    shield(x + PITCH, low[1], target.at(x)[1] + PITCH, (low[1],))

    port = refres.port("r1n")
    x, y = port.at(y=refres.y1)
    target = core.port("r1n")
    drop(port, x, y)
    wire("r1n", [(x, y), target.at(target.over(x))])
    drop(target, *target.at(x))

    # vref from the resistors steps left under the core, clear of r1p's vss upright
    port = refres.port("vref")
    x, y = port.at(y=refres.y1)
    riser = x - 2.5 * PITCH
    target = core.port("vref")
    drop(port, x, y)
    wire("vref", [(x, y), (x, low[2]), (riser, low[2]), target.at(target.over(riser))])
    drop(target, *target.at(riser))

    # The comparator's pair

    # vtap rises from the divider through the core and vref joins it from the core's track. Both
    # turn along level 2 and 3 over the core, between vss runs on levels 1 and 4, and rise into
    # the comparator where its input tracks share a span, vref one pitch left of vtap so that
    # vref's run ends before vtap turns up.
    port = divider.port("vtap")
    vtap_x, y = port.at(y=divider.y1)
    drop(port, vtap_x, y)
    vref_x = core.port("vref").over(vtap_x - PITCH)
    drop(core.port("vref"), *core.port("vref").at(vref_x))
    inputs = {"vtap": comparator.port("inp"), "vref": comparator.port("inn")}
    shared = (max(port.x0 for port in inputs.values()), min(port.x1 for port in inputs.values()))
    column = {"vref": snap(max(shared[0] + 0.3, vtap_x + 2 * PITCH))}
    column["vtap"] = column["vref"] + PITCH
    if column["vtap"] > shared[1] - 0.3:
        raise SystemExit("the comparator's input tracks share no span right of the pair's rise")
    for net, (x, y), level in (("vtap", (vtap_x, y), high[2]),
                               ("vref", core.port("vref").at(vref_x), high[3])):
        landing = inputs[net].at(column[net])
        wire(net, [(x, y), (x, level), (column[net], level), landing])
        drop(inputs[net], *landing, net=net)

    # vss around the pair: runs under and over it, uprights on both sides
    underneath = comparator.y0 - PAD
    wire("vss", [(vtap_x + PITCH, high[1]), (column["vtap"] + PITCH, high[1])])
    wire("vss", [(vref_x - PITCH, high[4]), (column["vref"] - PITCH, high[4])])
    shield(vref_x - PITCH, low[1], high[4], (low[1], low[3], high[4]))
    shield(vtap_x + PITCH, low[1], high[1], (low[1], low[3], high[1]))
    shield(column["vref"] - PITCH, high[4], underneath, (high[4],))
    shield(column["vtap"] + PITCH, high[1], underneath, (high[1],))

    # the comparator's vss onto the run over the pair
    port = comparator.port("vss")
    comparator_vss_x, y = port.at(vtap_x + 3 * PITCH)
    drop(port, comparator_vss_x, y)
    shield(comparator_vss_x, y, high[4], (high[4],))

    # Bias and sense lines to the driver

    # r1n from the core, outside startbias on level 4, a vss run apart from vlow
    target = driver.port("r1n")
    source = core.port("r1n")
    r1n_x = source.over(startbias_x + 2.75 * PITCH)
    drop(source, *source.at(r1n_x))
    wire("r1n", [source.at(r1n_x), (r1n_x, high[4]), (r1n_land, high[4]), target.at(r1n_land)])
    drop(target, *target.at(r1n_land))

    # vlow from the divider's pin, up over its own track and through the core, outermost on level 6
    port = divider.port("vlow")
    vlow_x, y = port.at(y=divider.y0)
    drop(port, vlow_x, y)
    target = driver.port("vlow")
    wire("vlow", [(vlow_x, y), (vlow_x, high[6]), (vlow_land, high[6]), target.at(vlow_land)])
    drop(target, *target.at(vlow_land))

    # pbias: eaout meets pbias in the core; pbias rises right of the comparator to its track, and
    # left of hold's riser to the driver's track
    # pbias sets the core's currents, so an edge of hold or cmp on it kicks VREF. Neither riser
    # crosses the runs from the comparator to the driver, and a vss upright parts the driver's
    # riser from hold's.
    eaout, pbias = core.port("eaout"), core.port("pbias")
    x = pbias.over(eaout.x0 + 10.0)
    (_, eaout_y), (_, pbias_y) = eaout.at(x), pbias.at(x)
    for y in (eaout_y, pbias_y):
        macro.cut(VIA2, x, y, 0.2)
    macro.rect("pbias", MET3, x - PAD / 2, eaout_y - PAD / 2, x + PAD / 2, pbias_y + PAD / 2)

    # up from the right end of the core's track, clear of the end of its vref track
    target = comparator.port("pbias")
    x = pbias.at(pbias.x1)[0]
    landing = target.at(comparator.x1)
    drop(pbias, x, pbias_y)
    wire("pbias", [(x, pbias_y), (x, landing[1]), landing])
    drop(target, *landing, MET3)

    # The core's capacitors lie under the driver's left part, with met3 and met4 of their own, so
    # the driver's pbias leaves the core just right of them and steps left under the vss run on
    # level 1, to rise two pitches left of hold.
    target = driver.port("pbias")
    capacitors = max(box[2] for box in core.metal(MET4) if box[2] < driver.x1)
    x = pbias.over(capacitors + 1.3)
    step = snap(core.y1 + 0.5)
    hold_land = driver.port("hold").at(driver.x0)[0]
    riser = target.over(hold_land - 2 * PITCH)
    drop(pbias, x, pbias_y)
    wire("pbias", [(x, pbias_y), (x, step), (riser, step), target.at(riser)])
    drop(target, *target.at(riser))
    shield(hold_land - PITCH, high[7], target.at(riser)[1], (high[7], high[9]))

    # nbias straight up from the core
    target = driver.port("nbias")
    x = core.port("nbias").over(target.at()[0])
    drop(core.port("nbias"), *core.port("nbias").at(x))
    wire("nbias", [core.port("nbias").at(x), target.at(x)])
    drop(target, *target.at(x))

    # cmp and hold from the comparator, on levels 8 and 10 over everything else
    # hold's landings lie outside cmp's at both ends, so it takes the lower level. vss runs on
    # levels 7 and 9 part hold from vlow, which is a tap of a resistor string, and from cmp.
    hold, out = comparator.port("hold"), comparator.port("out")
    hold_x = hold.at(hold.x1)[0]
    out_x = out.over(hold_x - 1.5 * PITCH)
    for net, source, source_x, target, level in (("hold", hold, hold_x, driver.port("hold"), high[8]),
                                                 ("cmp", out, out_x, driver.port("cmp"), high[10])):
        landing = target.at(driver.x0)
        wire(net, [source.at(source_x), (source_x, level), (landing[0], level), landing])
        drop(source, *source.at(source_x), net=net)
        drop(target, *landing)

    # vss runs between the driver's lines on levels 5, 7 and 9, and the driver's vss down to them
    port = driver.port("vss")
    x, y = port.at((startbias_land + startbias_x) / 2)
    drop(port, x, y)
    wire("vss", [(vlow_land, high[5]), (r1n_x + PITCH, high[5])])
    wire("vss", [(x, high[7]), (vlow_x + PITCH, high[7])])
    wire("vss", [(x, high[9]), (out_x, high[9])])
    shield(x, y, high[3], (high[3], high[5], high[7], high[9]))
    tie("vss", comparator_vss_x, high[9])

    # Macro pins

    # trim pins at the left edge, each on its own met3 run
    for bit in range(5):
        port = divider.port(f"trim{bit}")
        x, y = port.label
        drop(port, x, y, MET3)
        macro.rect(port.net, MET3, 0.0, y - WIRE / 2, x + PAD / 2, y + WIRE / 2)
        macro.pin(port.net, MET3, 0.0, y - WIRE / 2, 1.0, y + WIRE / 2)

    # rst_n up through the driver to the top edge
    port = driver.port("rst_n")
    x, y = port.at(port.x0)
    drop(port, x, y)
    wire("rst_n", [(x, y), (x, top - 1.0)])
    macro.pin("rst_n", MET4, x - WIRE / 2, top - 1.0, x + WIRE / 2, top)

    macro.check(blocks.values())
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for block in blocks.values():
        library.add(block.cell)
    library.add(macro.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    return width, top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/gds/sentil.gds"))
    width, height = build(parser.parse_args().out)
    print(f"sentil: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")


if __name__ == "__main__":
    main()
