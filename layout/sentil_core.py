#!/usr/bin/env python3
"""Layout of sentil_core, the Delta-Vth reference with its error amplifier and start-up."""

import argparse
from pathlib import Path

import gdstk
import numpy as np

# devices: model, w, l, drain, gate (um); every source is vss (nfet) or vdd (pfet)
DEVICES = {
    "m1": ("nfet_01v8_lvt", 2.0, 4.0, "r1n", "r1n"),
    "m2": ("nfet_01v8", 2.0, 4.0, "nbias", "nbias"),
    "ma1": ("nfet_01v8", 2.0, 4.0, "d1", "r1p"),
    "ma2": ("nfet_01v8", 2.0, 4.0, "eaout", "nbias"),
    "ms1": ("nfet_01v8_lvt", 2.0, 4.0, "absent", "r1n"),
    "pair_dummy": ("nfet_01v8_lvt", 2.0, 4.0, "vss", "vss"),
    "m3": ("pfet_01v8_lvt", 4.0, 10.0, "r1p", "pbias"),
    "m4": ("pfet_01v8_lvt", 4.0, 10.0, "nbias", "pbias"),
    "m5": ("pfet_01v8_lvt", 4.0, 10.0, "vref", "pbias"),
    "ma3": ("pfet_01v8_lvt", 4.0, 10.0, "d1", "d1"),
    "ma4": ("pfet_01v8_lvt", 4.0, 10.0, "eaout", "d1"),
    "mirror_dummy": ("pfet_01v8_lvt", 4.0, 10.0, "vdd", "vdd"),
    "ms3": ("pfet_01v8_lvt", 0.42, 4.0, "absent", "startbias"),
    "ms5": ("nfet_01v8_lvt", 1.0, 4.0, "kick", "absent"),
    "ms7": ("pfet_01v8_lvt", 4.0, 2.0, "kick", "kick"),
    "ms8": ("pfet_01v8_lvt", 1.9, 20.0, "nbias", "kick"),
}

# MIM capacitors: w, l (um), top plate, bottom plate
CAPACITORS = {
    "cvref": (15.0, 15.0, "vref", "vss"),
    "cu": (6.0, 6.0, "vdd", "absent"),
    "cc": (30.0, 30.0, "vdd", "pbias"),
}

# rows, left to right
PAIR_ROW = ["pair_dummy", "m1", "m1", "m2", "m1", "ma1", "m1", "ma2", "m1", "m2", "m1", "m1",
            "pair_dummy"]
MIRROR_ROW = ["mirror_dummy", "m5", "m4", "ma3", "m3", "m5", "m4", "m5", "m3", "ma4", "m4", "m5",
              "mirror_dummy"]
STARTUP_N = ["ms1", "ms1", "ms1", "ms5"]
STARTUP_P = ["ms3", "ms7", "ms8"]

# routing tracks, from the row outwards
# r1p and vref have only start-up tracks beside them, which run at the far end of the rows alone,
# and a vss shield parts d1 from nbias. A few fF on r1p or absent moved the start-up time at
# ss_cold by 15 to 25 us.
CHANNEL_N = ["r1n", "r1p", "d1", "eaout", "kick", "absent", "nbias"]
CHANNEL_P = ["pbias", "eaout", "startbias", "vref", "kick", "r1p", "absent", "d1", "vss", "nbias"]
LINKS = ["absent", "kick", "nbias", "eaout", "d1", "r1p"]

PORTS = ["vdd", "vss", "r1p", "r1n", "vref", "eaout", "pbias", "nbias", "startbias", "absent"]

# GDS layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
PIN = {MET1: (68, 16), MET2: (69, 16)}
TEXT = {MET1: (68, 5), MET2: (69, 5)}

# drawing rules in use (um)
GRID = 0.005
CUT = 0.17
CUT_PITCH = 0.36
SOURCE_DRAIN = 0.29
UNIT_GAP = 0.5
HEAD_GAP = 0.30
STRAP = 0.29
TRACK = 0.32
TRACK_PITCH = 1.0
VIA = 0.15
VIA_UPPER = 0.2

cell = gdstk.Cell("sentil_core")


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    """Square cut with its lower left corner on the grid, so its size stays exact."""
    x0, y0 = snap(x - size / 2), snap(y - size / 2)
    cell.add(gdstk.rectangle((x0, y0), (x0 + size, y0 + size), layer=layer[0], datatype=layer[1]))


def cut_positions(start, stop, size=CUT, pitch=CUT_PITCH, most=None):
    """Centres of as many cuts as fit between start and stop, centred."""
    count = int((stop - start - size) / pitch + 1e-9) + 1
    if most:
        count = min(count, most)
    span = size + (count - 1) * pitch
    first = (start + stop - span) / 2 + size / 2
    return [first + i * pitch for i in range(count)]


def label(layer, net, x0, y0, x1, y1):
    rect(PIN[layer], x0, y0, x1, y1)
    text = TEXT[layer]
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=text[0], texttype=text[1]))


class Channel:
    """Horizontal met2 tracks; met1 straps drop onto them through one via each."""

    def __init__(self, nets, y_first, upward):
        self.sign = 1 if upward else -1
        step = self.sign * TRACK_PITCH
        self.y = {net: y_first + i * step for i, net in enumerate(nets)}
        self.span = {}
        self.straps = []

    def connect(self, net, x):
        square(VIA1, x, self.y[net], VIA)
        self.straps.append(x)
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def reach(self, net, x):
        """Lets a track run out to x without a via, for a via2 from above."""
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def edge(self, net, toward_row):
        return self.y[net] + (-1 if toward_row else 1) * self.sign * TRACK / 2

    def draw(self):
        for net, (low, high) in self.span.items():
            y = self.y[net]
            rect(MET2, low - 0.4, y - TRACK / 2, high + 0.4, y + TRACK / 2)


def free_x(target, channels, clearance=0.5):
    """Nearest x to target that no strap of the channels comes within clearance of."""
    taken = [x for channel in channels for x in channel.straps]
    for step in range(4000):
        for x in (target + step * GRID, target - step * GRID):
            if all(abs(x - other) >= clearance for other in taken):
                return snap(x)
    raise RuntimeError(f"no free column near x = {target}")


def diffusion_column(x_centre, y_bottom, width):
    """Contacts of one source or drain, up to met1; returns the met1 pad's y extent."""
    rows = cut_positions(y_bottom + 0.06, y_bottom + width - 0.06)
    for y in rows:
        square(LICON, x_centre, y, CUT)
        square(MCON, x_centre, y, CUT)
    rect(LI, x_centre - CUT / 2, rows[0] - CUT / 2 - 0.1, x_centre + CUT / 2, rows[-1] + CUT / 2 + 0.1)
    return rows[0] - CUT / 2 - 0.06, rows[-1] + CUT / 2 + 0.06


def transistor(name, x, y, head_up, rail_y, channel):
    """One single-finger device with its diffusion at (x, y); returns its outline."""
    model, width, length, drain, gate = DEVICES[name]
    source = "vss" if model.startswith("nfet") else "vdd"
    total = 2 * SOURCE_DRAIN + length
    rect(DIFF, x, y, x + total, y + width)

    # gate and its contact head
    gate_x0, gate_x1 = x + SOURCE_DRAIN, x + SOURCE_DRAIN + length
    side = 1 if head_up else -1
    near = y + width if head_up else y
    far = y if head_up else y + width
    cut_y = near + side * (HEAD_GAP + 0.08 + CUT / 2)
    head_end = cut_y + side * (CUT / 2 + 0.08)
    rect(POLY, gate_x0, far - side * 0.2, gate_x1, head_end)
    columns = cut_positions(gate_x0 + 0.05, gate_x1 - 0.05, most=3)
    for cx in columns:
        square(LICON, cx, cut_y, CUT)
        square(MCON, cx, cut_y, CUT)
    rect(NPC, columns[0] - CUT / 2 - 0.1, cut_y - CUT / 2 - 0.1, columns[-1] + CUT / 2 + 0.1,
         cut_y + CUT / 2 + 0.1)
    rect(LI, columns[0] - CUT / 2 - 0.08, cut_y - CUT / 2, columns[-1] + CUT / 2 + 0.08, cut_y + CUT / 2)
    rect(MET1, columns[0] - CUT / 2 - 0.06, cut_y - CUT / 2 - 0.06, columns[-1] + CUT / 2 + 0.06,
         cut_y + CUT / 2 + 0.06)

    # source and drain columns
    source_x = x + 0.06 + CUT / 2
    drain_x = x + total - 0.06 - CUT / 2
    source_pad = diffusion_column(source_x, y, width)
    drain_pad = diffusion_column(drain_x, y, width)

    # straps: to the rail, or onto a track
    # A dummy's gate pad joins its rail at full width, so no met1 notch is left beside the strap.
    gate_half = (columns[-1] - columns[0] + CUT) / 2 + 0.06
    terminals = [(source_x, source_pad, source, STRAP / 2), (drain_x, drain_pad, drain, STRAP / 2),
                 ((gate_x0 + gate_x1) / 2, (cut_y - 0.145, cut_y + 0.145), gate, gate_half)]
    for tx, (pad_low, pad_high), net, half in terminals:
        if net == source:
            target = rail_y
        else:
            target = channel.edge(net, toward_row=False)
            channel.connect(net, tx)
            half = STRAP / 2
        rect(MET1, tx - half, min(pad_low, target), tx + half, max(pad_high, target))

    lowest = min(y, head_end) if not head_up else y - 0.2
    highest = max(y + width, head_end) if head_up else y + width + 0.2
    return x, lowest, x + total, highest, model


def row(names, x, y, head_up, rail_y, channel, dummy_head_up):
    placed = []
    for name in names:
        dummy = name.endswith("dummy")
        outline = transistor(name, x, y, dummy_head_up if dummy else head_up, rail_y, channel)
        placed.append(outline)
        x = outline[2] + UNIT_GAP
    return placed


def implants(placed, select):
    """Select implant over a group of devices and lvtn over each run of lvt ones; returns the outline."""
    x0 = min(p[0] for p in placed)
    x1 = max(p[2] for p in placed)
    y0 = min(p[1] for p in placed)
    y1 = max(p[3] for p in placed)
    rect(select, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    run = []
    for outline in placed + [None]:
        if outline and outline[4].endswith("lvt"):
            run.append(outline)
            continue
        if run:
            rect(LVTN, run[0][0] - 0.18, y0 - 0.18, run[-1][2] + 0.18, y1 + 0.18)
            run = []
    return x0, y0, x1, y1


def tap_strip(x0, x1, y, select, net, rail_end):
    """Substrate or well tie under a met1 rail, which runs on to rail_end."""
    rect(TAP, x0, y - 0.265, x1, y + 0.265)
    rect(select, x0 - 0.125, y - 0.39, x1 + 0.125, y + 0.39)
    columns = cut_positions(x0 + 0.12, x1 - 0.12)
    for cx in columns:
        square(LICON, cx, y, CUT)
        square(MCON, cx, y, CUT)
    rect(LI, columns[0] - CUT / 2 - 0.08, y - CUT / 2, columns[-1] + CUT / 2 + 0.08, y + CUT / 2)
    rect(MET1, x0 - 1.0, y - 0.5, rail_end, y + 0.5)
    label(MET1, net, x0 - 1.0, y - 0.5, x0 + 0.5, y + 0.5)


def via_stack(x, y, top):
    """Vias from met1 up to `top` (2, 3 or 4) at one spot, each with its own landing."""
    square(VIA1, x, y, VIA)
    rect(MET2, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    if top >= 3:
        square(VIA2, x, y, VIA_UPPER)
        rect(MET3, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    if top >= 4:
        square(VIA3, x, y, VIA_UPPER)
        rect(MET4, x - 0.4, y - 0.4, x + 0.4, y + 0.4)


def capacitor(name, x, y_bottom, bar_y):
    """MIM capacitor with its capm's lower left corner at (x, y_bottom); returns the capm outline."""
    width, length, _, _ = CAPACITORS[name]
    x0, y0, x1, y1 = x, y_bottom, x + width, y_bottom + length
    rect(CAPM, x0, y0, x1, y1)
    rect(MET3, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)

    # The top plate is reached by one met4 bar, not a full met4 sheet. Magic adds the met4 to met3
    # overlap of a sheet on top of the MIM (about 100 fF on cc), and nA currents need no more vias.
    rect(MET4, x0 + 0.2, bar_y - 0.4, x1 - 0.2, bar_y + 0.4)
    for cx in cut_positions(x0 + 0.3, x1 - 0.3, VIA_UPPER, 1.0):
        square(VIA3, cx, bar_y, VIA_UPPER)
    return x0, y0, x1, y1


def plate_via(capacitor_outline, y):
    """Bottom plate down to met2 beside the capm, through a met3 tab on its left side."""
    x0 = capacitor_outline[0]
    rect(MET3, x0 - 1.0, y - 0.4, x0, y + 0.4)
    square(VIA2, x0 - 0.6, y, VIA_UPPER)
    return x0 - 0.6


def build(path):
    # vertical plan, from the substrate rail up
    vss_y = 0.0
    pair_y = vss_y + 1.2
    channel_n = Channel(CHANNEL_N, pair_y + 2.0 + HEAD_GAP + 0.33 + 0.8, upward=True)
    channel_n_top = max(channel_n.y.values())
    channel_p_bottom = channel_n_top + 1.5
    channel_p_top = channel_p_bottom + (len(CHANNEL_P) - 1) * TRACK_PITCH
    channel_p = Channel(CHANNEL_P, channel_p_top, upward=False)
    mirror_y = channel_p_top + TRACK / 2 + 0.6 + HEAD_GAP + 0.33
    vdd_y = mirror_y + 4.0 + 1.2

    # mirror row and the start-up pfets, in one n-well
    mirror = row(MIRROR_ROW, 0.0, mirror_y, False, vdd_y, channel_p, dummy_head_up=True)
    startup_p = row(STARTUP_P, mirror[-1][2] + 2.0, mirror_y, False, vdd_y, channel_p, True)
    p_extent = implants(mirror + startup_p, PSDM)

    # pair row, and the start-up nfets below the start-up pfets to keep kick and absent short
    pair = row(PAIR_ROW, 0.0, pair_y, True, vss_y, channel_n, dummy_head_up=False)
    implants(pair, NSDM)
    startup_n = row(STARTUP_N, startup_p[0][0], pair_y, True, vss_y, channel_n, False)
    n_extent = implants(startup_n, NSDM)
    devices_right = max(n_extent[2], p_extent[2])

    # capacitors right of the rows: cvref under cu, then cc
    # Met3 landings of other nets keep at least 1.34 um from a capm (capm.11), which sets the 6 um
    # lane beside the rows and the 4.5 um gap between the capacitors.
    lane_x = devices_right + 1.5
    column_x = devices_right + 6.0
    vref_y = channel_p.y["vref"]
    cvref = capacitor("cvref", column_x, vref_y + 1.2 - CAPACITORS["cvref"][1], vref_y + 0.6)
    cu = capacitor("cu", cvref[2] - CAPACITORS["cu"][0], vdd_y + 0.5 - CAPACITORS["cu"][1], vdd_y)
    middle = (vss_y + vdd_y) / 2
    cc = capacitor("cc", cvref[2] + 4.5, middle - CAPACITORS["cc"][1] / 2, vdd_y)
    gap_x = (cvref[2] + cc[0]) / 2

    # ties and rails
    tap_strip(-6.0, devices_right, vss_y, PSDM, "vss", column_x)
    tap_strip(-6.0, devices_right, vdd_y, NSDM, "vdd", gap_x + 0.5)
    rect(NWELL, -7.0, p_extent[1] - 0.5, devices_right + 1.0, vdd_y + 0.9)

    # top plates of cu and cc meet in the gap, down to the vdd rail
    rect(MET4, cu[2] - 1.0, vdd_y - 0.4, cc[0] + 1.0, vdd_y + 0.4)
    via_stack(gap_x, vdd_y, 4)

    # vref top plate onto its track in the lane
    vref_x = devices_right + 3.2
    rect(MET4, vref_x - 0.4, vref_y + 0.2, cvref[0] + 1.0, vref_y + 1.0)
    square(VIA3, vref_x, vref_y + 0.6, VIA_UPPER)
    rect(MET3, vref_x - 0.4, vref_y - 0.3, vref_x + 0.4, vref_y + 1.0)
    square(VIA2, vref_x, vref_y, VIA_UPPER)
    channel_p.reach("vref", vref_x)

    # vss bottom plate down to the substrate rail
    rect(MET3, cvref[0] - 1.0, cvref[1] - 0.3, cvref[0], vss_y + 0.4)
    x = plate_via(cvref, vss_y)
    rect(MET2, x - 0.3, vss_y - 0.3, x + 0.3, vss_y + 0.3)
    square(VIA1, x, vss_y, VIA)

    # pbias bottom plate onto its track, which runs under cvref
    x = plate_via(cc, channel_p.y["pbias"])
    channel_p.reach("pbias", x)

    # absent bottom plate across to the lane, down to its track
    absent_y = (cu[1] + cu[3]) / 2
    x = plate_via(cu, absent_y)
    rect(MET2, lane_x - 0.3, absent_y - TRACK / 2, x + 0.3, absent_y + TRACK / 2)
    square(VIA1, lane_x, absent_y, VIA)
    channel_p.connect("absent", lane_x)
    rect(MET1, lane_x - STRAP / 2, channel_p.y["absent"] - TRACK / 2, lane_x + STRAP / 2,
         absent_y + TRACK / 2)

    # links between the channels, near the middle of their devices, where neither channel has a strap
    for net in LINKS:
        ends = [x for channel in (channel_n, channel_p) for x in channel.span.get(net, ())]
        x = free_x(float(np.median(ends)), (channel_n, channel_p))
        channel_n.connect(net, x)
        channel_p.connect(net, x)
        rect(MET1, x - STRAP / 2, channel_n.edge(net, True), x + STRAP / 2, channel_p.edge(net, True))

    # shield track between d1 and nbias, tied down to the substrate rail left of the rows
    shield_x = -1.0
    channel_p.connect("vss", shield_x)
    channel_p.reach("vss", channel_p.span["d1"][1])
    rect(MET1, shield_x - STRAP / 2, vss_y, shield_x + STRAP / 2, channel_p.edge("vss", True))

    # ports on the tracks' left ends
    for net in PORTS:
        if net in ("vdd", "vss"):
            continue
        channel = channel_p if net in channel_p.span else channel_n
        y = channel.y[net]
        x = channel.span[net][0] - 0.4
        label(MET2, net, x, y - TRACK / 2, x + 0.6, y + TRACK / 2)

    channel_n.draw()
    channel_p.draw()

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/gds/sentil_core.gds"))
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
