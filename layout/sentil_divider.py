#!/usr/bin/env python3
"""Layout of sentil_divider, the trimmed supply divider with its switches and the vlow string."""

import argparse
from pathlib import Path

from primitives import (CUT, DIFF, HEAD_GAP, LI, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM,
                        RESISTOR_HEAD, SOURCE_DRAIN, STRAP, TAP, TRACK, TRACK_PITCH, UNIT_GAP, VIA, VIA1,
                        Channel, Drawing)

# unit counts and the vlow tap; a double unit is two units in series
LOWER_DOUBLES = 7
UPPER_DOUBLES = 23
UNIT_L = 31.5
VLOW_UNITS = 20
VLOW_TAP = 12
VLOW_L = 500.0

# Every vlow unit is drawn as an even number of pieces, so each unit boundary, and with it every
# tap, lands on the bottom heads of the vlow array.
VLOW_PIECES = 4

# units on each side of the main array's centre, innermost first; bit0's one unit is the centre
HALVES = [("lower", LOWER_DOUBLES), ("bit1", 1), ("bit2", 2), ("bit3", 4), ("bit4", 8),
          ("upper", UPPER_DOUBLES)]

# the string from vss up: group, half, and the way the half is walked
WALK = [("lower", "left", "inwards"), ("lower", "right", "outwards"), ("bit0", "centre", ""),
        ("bit1", "left", ""), ("bit1", "right", ""),
        ("bit2", "right", "outwards"), ("bit2", "left", "outwards"),
        ("bit3", "left", "outwards"), ("bit3", "right", "outwards"),
        ("bit4", "right", "outwards"), ("bit4", "left", "outwards"),
        ("upper", "left", "outwards"), ("upper", "right", "outwards")]
TOPS = {"lower": "vtap", "upper": "vdd"}

# devices: model, w, l, drain, gate (um); the diode sources are vdd
DIODE = ("pfet_01v8_lvt", 4.0, 2.0, "startbias", "startbias")
SWITCH_W, SWITCH_L = 4.0, 0.15

# trim switches, left to right: gate, source, drain
SWITCHES = [("trim0", "vtap", "bit0_top"), ("trim1", "bit0_top", "bit1_top"),
            ("trim2", "bit1_top", "bit2_top"), ("trim3", "bit2_top", "bit3_top"),
            ("trim4", "bit3_top", "bit4_top")]

# routing tracks, from the main array outwards
BOTTOM_TRACKS = ["vtap", "bit1_cross", "upper_cross"]
TOP_TRACKS = ["bit2_cross", "bit3_cross", "bit4_cross", "bit4_top", "bit3_top", "bit2_top", "bit1_top",
              "bit0_top", "vtap", "vdd", "vss", "vlow", "startbias"]


def main_plan():
    """Main array positions in string order from vss, each with its group, and the unit count."""
    centre = sum(count for _, count in HALVES)
    halves = {("bit0", "centre"): [centre]}
    offset = 0
    for group, count in HALVES:
        halves[group, "left"] = list(range(centre - offset - count, centre - offset))
        halves[group, "right"] = list(range(centre + offset + 1, centre + offset + count + 1))
        offset += count

    walk = []
    for group, half, way in WALK:
        positions = halves[group, half]
        if (half == "left") == (way == "outwards"):
            positions = positions[::-1]
        walk += [(position, group) for position in positions]
    return walk, 2 * centre + 1


def node_name(below, above):
    """Net between two groups of the walk, or between the two halves of one group."""
    if below is None:
        return "vss"
    if below == above:
        return f"{below}_cross"
    return TOPS.get(below, f"{below}_top")


class Array:
    """A row of resistor units at a 1 um pitch, the first at x = 0, and the met1 on their heads."""

    def __init__(self, drawing, y, length):
        self.drawing = drawing
        self.y = y
        self.length = length
        self.height = 2 * RESISTOR_HEAD + length

    def unit(self, x):
        self.drawing.resistor(x, self.y, self.length)

    def dummy(self, x):
        """A unit with its heads joined over the body, which LVS drops."""
        self.unit(x)
        self.drawing.rect(MET1, x - 0.125, self.y + 0.03, x + 0.125, self.y + self.height - 0.03)

    def head(self, side):
        """Outer and inner met1 ends of the heads on one side."""
        if side == "bottom":
            return self.y + 0.03, self.y + RESISTOR_HEAD + 0.055
        return self.y + self.height - 0.03, self.y + self.height - RESISTOR_HEAD - 0.055

    def jumper(self, x0, x1, side):
        outer, _ = self.head(side)
        inner = outer + (0.3 if side == "bottom" else -0.3)
        self.drawing.rect(MET1, x0 - 0.125, outer, x1 + 0.125, inner)

    def strap(self, x, side, target):
        _, inner = self.head(side)
        self.drawing.rect(MET1, x - STRAP / 2, inner, x + STRAP / 2, target)

    def bridge(self, x0, x1, side):
        """met2 between two heads, over whatever head lies between them."""
        y = sum(self.head(side)) / 2
        for x in (x0, x1):
            self.drawing.rect(MET1, x - STRAP / 2, y - 0.2, x + STRAP / 2, y + 0.2)
            self.drawing.square(VIA1, x, y, VIA)
        self.drawing.rect(MET2, x0 - 0.2, y - TRACK / 2, x1 + 0.2, y + TRACK / 2)


def switch(drawing, x, y, gate, source, drain, channel):
    """Trim switch with its gate head up to its pin; source and drain drop onto the channel."""
    rect, square = drawing.rect, drawing.square
    total = 2 * SOURCE_DRAIN + SWITCH_L
    rect(DIFF, x, y, x + total, y + SWITCH_W)

    # The 0.15 um gate is narrower than a licon, so its head gets a poly pad of its own.
    gate_x = x + SOURCE_DRAIN + SWITCH_L / 2
    cut_y = y + SWITCH_W + HEAD_GAP + 0.08 + CUT / 2
    rect(POLY, gate_x - SWITCH_L / 2, y - 0.2, gate_x + SWITCH_L / 2, cut_y)
    rect(POLY, gate_x - CUT / 2 - 0.05, cut_y - CUT / 2 - 0.08, gate_x + CUT / 2 + 0.05, cut_y + CUT / 2 + 0.08)
    square(LICON, gate_x, cut_y, CUT)
    square(MCON, gate_x, cut_y, CUT)
    rect(NPC, gate_x - CUT / 2 - 0.1, cut_y - CUT / 2 - 0.1, gate_x + CUT / 2 + 0.1, cut_y + CUT / 2 + 0.1)
    rect(LI, gate_x - CUT / 2 - 0.08, cut_y - CUT / 2, gate_x + CUT / 2 + 0.08, cut_y + CUT / 2)
    pin_top = cut_y + 1.5
    rect(MET1, gate_x - STRAP / 2, cut_y - CUT / 2 - 0.06, gate_x + STRAP / 2, pin_top)
    drawing.label(MET1, gate, gate_x - STRAP / 2, pin_top - 0.6, gate_x + STRAP / 2, pin_top)

    for column_x, net in ((x + 0.06 + CUT / 2, source), (x + total - 0.06 - CUT / 2, drain)):
        _, high = drawing.diffusion_column(column_x, y, SWITCH_W)
        rect(MET1, column_x - STRAP / 2, channel.edge(net, toward_row=False), column_x + STRAP / 2, high)
        channel.connect(net, column_x)
    return x, y - 0.2, x + total, pin_top, "nfet_01v8"


def tie(drawing, x, y, height, select, net, channel):
    """Upright tap column beside a row, strapped down onto its net's track."""
    drawing.rect(TAP, x - 0.265, y, x + 0.265, y + height)
    drawing.rect(select, x - 0.39, y - 0.125, x + 0.39, y + height + 0.125)
    _, high = drawing.diffusion_column(x, y, height)
    drawing.rect(MET1, x - STRAP / 2, channel.edge(net, toward_row=False), x + STRAP / 2, high)
    channel.connect(net, x)


def build(path):
    drawing = Drawing("sentil_divider")
    rect = drawing.rect
    walk, positions = main_plan()

    # vertical plan, from the substrate rail up
    # Both channels count down from the row above them, so edge(net, False) is a track's lower edge.
    vss_y = 0.0
    main = Array(drawing, vss_y + 1.2 + len(BOTTOM_TRACKS) * TRACK_PITCH + 0.8, UNIT_L)
    bottom = Channel(drawing, BOTTOM_TRACKS, main.y - 0.8, upward=False)
    top_first = main.y + main.height + 0.8 + (len(TOP_TRACKS) - 1) * TRACK_PITCH
    top = Channel(drawing, TOP_TRACKS[::-1], top_first, upward=False)
    vlow = Array(drawing, top_first + 0.8, VLOW_L / VLOW_PIECES)
    row_y = top_first + 1.2
    channels = {"bottom": bottom, "top": top}
    pieces = VLOW_UNITS * VLOW_PIECES

    # main array: dummy, units, dummy; the left dummy carries vss up to the top channel
    # Its right end keeps its place beside the switches whatever the unit counts, so the upper
    # leg's vdd strap never runs under the switch row.
    left = pieces + 12.0 - positions - 1
    for position in range(positions):
        main.unit(left + position + 1)
    for x in (left, left + positions + 1):
        main.dummy(x)
        main.strap(x, "bottom", vss_y)
    main.strap(left, "top", top.edge("vss", toward_row=True))
    top.connect("vss", left)

    # the string: serpentine within a half, a track between halves and groups
    # The first unit enters at its bottom head, so the node after n units lies on the bottom heads
    # for even n and on the top heads for odd n.
    for index in range(len(walk) + 1):
        side = "bottom" if index % 2 == 0 else "top"
        below = walk[index - 1] if index > 0 else None
        above = walk[index] if index < len(walk) else None
        ends = [left + unit[0] + 1 for unit in (below, above) if unit]
        net = node_name(below[1] if below else None, above[1] if above else None)
        if net == "vss":
            main.strap(ends[0], side, vss_y)
        elif len(ends) == 2 and below[1] == above[1] and abs(ends[1] - ends[0]) == 1:
            main.jumper(min(ends), max(ends), side)
        elif net == "lower_cross":
            main.bridge(min(ends), max(ends), side)
        else:
            channel = channels[side]
            if net not in channel.y:
                raise RuntimeError(f"{net} lands on the {side} heads, where no track is planned for it")
            for x in ends:
                main.strap(x, side, channel.edge(net, toward_row=side == "top"))
                channel.connect(net, x)

    # vtap up to the switches, right of the main array
    # bit0 is a single unit, so vtap and bit0_top always land on opposite heads.
    link_x = left + positions + 2.5
    rect(MET1, link_x - STRAP / 2, bottom.edge("vtap", toward_row=False), link_x + STRAP / 2,
         top.edge("vtap", toward_row=True))
    bottom.connect("vtap", link_x)
    top.connect("vtap", link_x)

    # vlow array: dummy, pieces, dummy, one serpentine from vss
    # A dummy strap needs a via of its own unless it meets the main array's left dummy at one x.
    # Without it the dummy floats, which LVS does not see (it drops shorted dummies) and ngspice
    # reports as a singular matrix.
    taps = {0: "vss", VLOW_TAP * VLOW_PIECES: "vlow", pieces: "startbias"}
    for piece in range(pieces):
        vlow.unit(piece + 1.0)
    for x in (0.0, pieces + 1.0):
        vlow.dummy(x)
        vlow.strap(x, "bottom", top.edge("vss", toward_row=False))
        if x != left:
            top.connect("vss", x)
    for node in range(pieces + 1):
        side = "bottom" if node % 2 == 0 else "top"
        if 0 < node < pieces:
            vlow.jumper(node, node + 1.0, side)
        if node in taps:
            if side != "bottom":
                raise RuntimeError(f"{taps[node]} lands on a top head of the vlow array")
            x = max(node, 1.0)
            vlow.strap(x, side, top.edge(taps[node], toward_row=False))
            top.connect(taps[node], x)

    # trim switches beside the vlow array, with their substrate tie
    x = pieces + 3.4
    tie(drawing, x, row_y, SWITCH_W, PSDM, "vss", top)
    x += 1.1
    placed = []
    for gate, source, drain in SWITCHES:
        placed.append(switch(drawing, x, row_y, gate, source, drain, top))
        x = placed[-1][2] + UNIT_GAP
    drawing.implants(placed, NSDM)

    # startbias diode and its well tie, in one n-well
    # The diode's first source strap keeps 0.3 um from the upper leg's vdd strap below it.
    diode_x = placed[-1][2] + 1.45
    diodes = drawing.row({"diode": DIODE}, ["diode", "diode"], diode_x, row_y, False,
                         top.edge("vdd", toward_row=False), top, False)
    for outline in diodes:
        top.connect("vdd", outline[0] + 0.06 + CUT / 2)
    extent = drawing.implants(diodes, PSDM)
    well_tie_x = extent[2] + 0.6
    tie(drawing, well_tie_x, row_y, DIODE[1], NSDM, "vdd", top)
    right = well_tie_x + 0.8
    rect(NWELL, diode_x - 0.6, extent[1] - 0.4, right, row_y + DIODE[1] + 0.8)

    # substrate tie under the vss rail
    drawing.tap_strip(left - 0.5, left + positions + 1.5, vss_y, PSDM, "vss", left + positions + 1.5,
                      min(left, 0.0) - 1.5)

    # ports on the tracks' outer ends
    for channel, net, end in ((bottom, "vtap", right), (top, "vlow", -1.5), (top, "vdd", right),
                              (top, "startbias", right)):
        inward = -1 if end > 0 else 1
        channel.reach(net, end + 0.4 * inward)
        y = channel.y[net]
        drawing.label(MET2, net, end, y - TRACK / 2, end + 0.6 * inward, y + TRACK / 2)

    bottom.draw()
    top.draw()
    drawing.write(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/gds/sentil_divider.gds"))
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
