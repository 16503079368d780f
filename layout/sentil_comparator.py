#!/usr/bin/env python3
"""Layout of sentil_comparator, the two-stage comparator with hysteresis."""

import argparse
from pathlib import Path

import numpy as np

from primitives import (HEAD_GAP, MET1, MET2, NSDM, NWELL, PSDM, SOURCE_DRAIN, STRAP, TRACK, TRACK_PITCH,
                        UNIT_GAP, Channel, Drawing, free_x, total)

# devices: model, w, l, drain, gate, source (um)
DEVICES = {
    "inp": ("pfet_01v8_lvt", 5.0, 4.0, "drain_p", "inp", "tail"),
    "inn": ("pfet_01v8_lvt", 5.0, 4.0, "drain_n", "inn", "tail"),
    "pair_dummy": ("pfet_01v8_lvt", 5.0, 4.0, "vdd", "vdd", "vdd"),
    "mirror_in": ("nfet_01v8", 2.0, 4.0, "drain_p", "drain_p", "vss"),
    "mirror_out": ("nfet_01v8", 2.0, 4.0, "drain_n", "drain_p", "vss"),
    "mirror_dummy": ("nfet_01v8", 2.0, 4.0, "vss", "vss", "vss"),
    "tail": ("pfet_01v8_lvt", 4.0, 10.0, "tail", "pbias", "vdd"),
    "hyst1": ("pfet_01v8_lvt", 4.0, 10.0, "hyst_1", "pbias", "vdd"),
    "hyst2": ("pfet_01v8_lvt", 4.0, 10.0, "hyst_2", "pbias", "hyst_1"),
    "hyst3": ("pfet_01v8_lvt", 4.0, 10.0, "hyst_3", "pbias", "hyst_2"),
    "hyst4": ("pfet_01v8_lvt", 4.0, 10.0, "hyst_4", "pbias", "hyst_3"),
    "hyst5": ("pfet_01v8_lvt", 4.0, 10.0, "hyst_5", "pbias", "hyst_4"),
    "hyst6": ("pfet_01v8_lvt", 4.0, 10.0, "hyst", "pbias", "hyst_5"),
    "source": ("pfet_01v8_lvt", 4.0, 10.0, "stage2", "pbias", "vdd"),
    "starve": ("pfet_01v8_lvt", 4.0, 10.0, "pullup", "pbias", "vdd"),
    "hold_n": ("pfet_01v8_lvt", 0.42, 1.0, "drain_n", "stage2", "hyst"),
    "hold_p": ("pfet_01v8_lvt", 0.42, 1.0, "drain_p", "out", "hyst"),
    "enable_p": ("pfet_01v8_lvt", 0.42, 1.0, "enable", "hold", "vdd"),
    "up": ("pfet_01v8", 0.42, 1.0, "out", "stage2", "pullup"),
    "enable_n": ("nfet_01v8", 0.42, 1.0, "enable", "hold", "vss"),
    "enable": ("nfet_01v8", 0.42, 1.0, "stage2_foot", "enable", "vss"),
    "stage2": ("nfet_01v8", 0.42, 1.0, "stage2", "drain_n", "stage2_foot"),
    "down": ("nfet_01v8", 0.42, 1.0, "out", "stage2", "vss"),
}

# rows, left to right
# The pair and the mirror are ABBA with a dummy at both ends. The hysteresis stack runs in series
# order, so each inner node is one met1 bar from a drain to the next source.
BIAS_ROW = ["hyst1", "hyst2", "hyst3", "hyst4", "hyst5", "hyst6", "source", "starve", "tail", "tail", "tail",
            "tail"]
MIRROR_ROW = ["mirror_dummy", "mirror_in", "mirror_out", "mirror_out", "mirror_in", "mirror_dummy"]
SWITCHES_N = ["enable_n", "enable", "stage2", "down"]
SWITCHES_P = ["up", "enable_p", "hold_p", "hold_n"]
PAIR_ROW = ["pair_dummy", "inp", "inn", "inn", "inp", "pair_dummy"]
JOINED_BIAS = ["hyst_1", "hyst_2", "hyst_3", "hyst_4", "hyst_5"]
JOINED_N = ["stage2_foot"]

# routing tracks, from the row outwards
# The inputs and pbias run between their row's gate heads and its rail, where no strap of a
# switching node crosses them. In the lower channel a vdd shield parts the pair from the tracks
# above it, and out and stage2 run lowest, over the switches alone, to keep their straps short.
INPUTS = ["inn", "inp"]
GATES = ["pbias"]
CHANNEL_LOW = ["vdd", "out", "enable", "stage2", "hold", "pullup", "drain_p", "drain_n", "hyst", "tail"]
CHANNEL_HIGH = ["tail", "hyst", "pullup", "stage2"]
LINKS = ["tail", "hyst", "pullup", "stage2"]

# nets whose columns have one contact, at the track end
# A full contact column beside a 4 um wide pbias gate adds about 0.35 fF to it, and 0.6 fF from
# stage2 to pbias kicked VREF by 0.3% when the second stage came on. At nanoamperes the
# diffusion's own resistance does not matter. hyst keeps full columns: it rises at release, and
# its coupling to pbias takes back part of the kick.
END_CONTACT = ["drain_p", "drain_n", "tail", "stage2", "pullup"]

# well gap between the nfet and pfet halves of the lower band
WELL_GAP = 3.0


class Routes:
    """Stands in for a row's channel: each net goes to the channel with its track, and nets named
    in joined stop on their pads at y and are joined by a bar."""

    def __init__(self, drawing, channels, joined=(), y=None):
        self.drawing = drawing
        self.channels = channels
        self.y = y
        self.pads = {net: [] for net in joined}

    def channel(self, net):
        return next(channel for channel in self.channels if net in channel.y)

    def edge(self, net, toward_row):
        return self.y if net in self.pads else self.channel(net).edge(net, toward_row)

    def connect(self, net, x):
        if net in self.pads:
            self.pads[net].append(x)
        else:
            self.channel(net).connect(net, x)

    def draw(self):
        for xs in self.pads.values():
            self.drawing.rect(MET1, min(xs) - STRAP / 2, self.y - STRAP / 2, max(xs) + STRAP / 2,
                              self.y + STRAP / 2)


def row_width(names):
    return total(2 * SOURCE_DRAIN + DEVICES[name][2] for name in names) + UNIT_GAP * (len(names) - 1)


def place(drawing, names, x, y, head_up, rail_y, channel):
    """Devices named from the table, left to right from x; returns their outlines.

    Dummies are drawn as in the core, with their heads towards the rail, and every other unit with
    one gate contact and its own source.
    """
    placed = []
    for name in names:
        device, source = DEVICES[name][:5], DEVICES[name][5]
        if name.endswith("dummy"):
            outline = drawing.transistor(device, x, y, rail_y > y, rail_y, channel)
        else:
            outline = drawing.transistor(device, x, y, head_up, rail_y, channel, source=source, single_contact=True,
                                         end_contact=END_CONTACT)
        placed.append(outline)
        x = outline[2] + UNIT_GAP
    return placed


def build(path):
    drawing = Drawing("sentil_comparator")
    rect = drawing.rect

    # vertical plan, from the lower rails up
    # The pair and the bias row have their heads towards their rails, over the input and pbias
    # tracks. The switches stand level with the top of the pair.
    rail_y = 0.0
    band_y = 1.2
    inputs = Channel(drawing, INPUTS, rail_y + 1.85, upward=False)
    pair_y = inputs.y["inn"] + TRACK / 2 + 0.2 + HEAD_GAP + 0.33
    pair_top = pair_y + DEVICES["inp"][1]
    switch_y = pair_top - 0.2 - DEVICES["up"][1]
    channel_low = Channel(drawing, CHANNEL_LOW, pair_top + 0.8, upward=True)
    channel_high_bottom = max(channel_low.y.values()) + 1.5
    channel_high_top = channel_high_bottom + (len(CHANNEL_HIGH) - 1) * TRACK_PITCH
    channel_high = Channel(drawing, CHANNEL_HIGH, channel_high_top, upward=False)
    bias_y = channel_high_top + TRACK / 2 + 0.8
    gates = Channel(drawing, GATES, bias_y + 4.0 + HEAD_GAP + 0.33 + 0.2 + TRACK / 2, upward=True)
    vdd_y = gates.y["pbias"] + TRACK / 2 + 0.7

    # bias row under the upper vdd rail
    routes_bias = Routes(drawing, (gates, channel_high), JOINED_BIAS, bias_y + 2.0)
    bias = place(drawing, BIAS_ROW, 0.0, bias_y, True, vdd_y, routes_bias)
    bias_extent = drawing.implants(bias, PSDM)
    right = bias_extent[2]

    # lower band, right-aligned under the tail units: pfets on the right, nfets left of the well gap
    p_x = right - row_width(SWITCHES_P + PAIR_ROW)
    n_x = p_x - WELL_GAP - row_width(MIRROR_ROW + SWITCHES_N)
    mirror = place(drawing, MIRROR_ROW, n_x, band_y, True, rail_y, channel_low)
    routes_n = Routes(drawing, (channel_low,), JOINED_N, switch_y + 0.21)
    switches_n = place(drawing, SWITCHES_N, mirror[-1][2] + UNIT_GAP, switch_y, True, rail_y, routes_n)
    switches_p = place(drawing, SWITCHES_P, p_x, switch_y, True, rail_y, channel_low)
    pair = place(drawing, PAIR_ROW, switches_p[-1][2] + UNIT_GAP, pair_y, False, rail_y,
                 Routes(drawing, (inputs, channel_low)))
    n_extent = drawing.implants(mirror + switches_n, NSDM)
    p_extent = drawing.implants(switches_p + pair, PSDM)

    # ties, rails and wells
    # The lower vdd rail meets the upper one right of the rows.
    drawing.tap_strip(0.0, right, vdd_y, NSDM, "vdd", right + 2.0)
    drawing.tap_strip(p_x, right, rail_y, NSDM, "vdd", right + 2.0, p_x - 0.5)
    drawing.tap_strip(n_x, n_extent[2], rail_y, PSDM, "vss", n_extent[2] + 0.5)
    rect(MET1, right + 1.0, rail_y, right + 2.0, vdd_y)
    rect(NWELL, -1.0, bias_extent[1] - 0.5, right + 1.0, vdd_y + 0.9)
    rect(NWELL, p_x - 1.0, rail_y - 0.9, right + 1.0, p_extent[3] + 0.5)

    # vdd shield over the pair, from the riser
    channel_low.connect("vdd", right + 1.5)
    channel_low.reach("vdd", pair[0][0])

    # links between the channels, near the middle of their devices, where neither channel has a strap
    for net in LINKS:
        ends = [x for channel in (channel_low, channel_high) for x in channel.span.get(net, ())]
        x = free_x(float(np.median(ends)), (channel_low, channel_high))
        channel_low.connect(net, x)
        channel_high.connect(net, x)
        rect(MET1, x - STRAP / 2, channel_low.edge(net, True), x + STRAP / 2, channel_high.edge(net, True))

    # ports: inp and inn at the right end of their tracks, the others at the left end
    for net, channel in (("inp", inputs), ("inn", inputs), ("hold", channel_low), ("out", channel_low),
                         ("pbias", gates)):
        y = channel.y[net]
        low, high = channel.span[net]
        x = high - 0.2 if net in ("inp", "inn") else low - 0.4
        drawing.label(MET2, net, x, y - TRACK / 2, x + 0.6, y + TRACK / 2)

    routes_bias.draw()
    routes_n.draw()
    for channel in (inputs, channel_low, channel_high, gates):
        channel.draw()

    drawing.write(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/gds/sentil_comparator.gds"))
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
