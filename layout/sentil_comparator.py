#!/usr/bin/env python3
"""Layout of sentil_comparator, the two-stage comparator with hysteresis."""

import argparse
from pathlib import Path

import numpy as np

from primitives import (HEAD_GAP, MET1, MET2, NSDM, NWELL, PSDM, SOURCE_DRAIN, STRAP, TRACK, TRACK_PITCH,
                        UNIT_GAP, Channel, Drawing, free_x)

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
# inp and inn are nearest the pair and run over it alone; out, stage2 and hold run over the
# switches alone, and on the far side of the channel.
CHANNEL_LOW = ["inp", "inn", "drain_p", "drain_n", "tail", "hyst", "pullup", "enable", "hold", "out", "stage2"]
CHANNEL_HIGH = ["pbias", "tail", "hyst", "pullup", "stage2"]
LINKS = ["tail", "hyst", "pullup", "stage2"]

# well gap between the nfet and pfet halves of the lower band
WELL_GAP = 3.0


class Joined:
    """Stands in for a row's channel: nets named here stop on their pads and are joined by a bar."""

    def __init__(self, drawing, channel, nets, y):
        self.drawing = drawing
        self.channel = channel
        self.y = y
        self.pads = {net: [] for net in nets}

    def edge(self, net, toward_row):
        return self.y if net in self.pads else self.channel.edge(net, toward_row)

    def connect(self, net, x):
        if net in self.pads:
            self.pads[net].append(x)
        else:
            self.channel.connect(net, x)

    def draw(self):
        for xs in self.pads.values():
            self.drawing.rect(MET1, min(xs) - STRAP / 2, self.y - STRAP / 2, max(xs) + STRAP / 2,
                              self.y + STRAP / 2)


def row_width(names):
    return sum(2 * SOURCE_DRAIN + DEVICES[name][2] for name in names) + UNIT_GAP * (len(names) - 1)


def place(drawing, names, x, y, head_up, rail_y, channel):
    """Devices named from the table, left to right from x; returns their outlines.

    Dummies are drawn as in the core, with their heads towards the rail, and every other unit with
    one gate contact and its own source.
    """
    placed = []
    for name in names:
        device, source = DEVICES[name][:5], DEVICES[name][5]
        if name.endswith("dummy"):
            outline = drawing.transistor(device, x, y, not head_up, rail_y, channel)
        else:
            outline = drawing.transistor(device, x, y, head_up, rail_y, channel, source=source, single_contact=True)
        placed.append(outline)
        x = outline[2] + UNIT_GAP
    return placed


def build(path):
    drawing = Drawing("sentil_comparator")
    rect = drawing.rect

    # vertical plan, from the lower rails up
    rail_y = 0.0
    band_y = 1.2
    tallest = max(DEVICES[name][1] for name in PAIR_ROW + MIRROR_ROW)
    channel_low = Channel(drawing, CHANNEL_LOW, band_y + tallest + HEAD_GAP + 0.33 + 0.8, upward=True)
    channel_high_bottom = max(channel_low.y.values()) + 1.5
    channel_high_top = channel_high_bottom + (len(CHANNEL_HIGH) - 1) * TRACK_PITCH
    channel_high = Channel(drawing, CHANNEL_HIGH, channel_high_top, upward=False)
    bias_y = channel_high_top + TRACK / 2 + 0.6 + HEAD_GAP + 0.33
    vdd_y = bias_y + 4.0 + 1.2

    # bias row under the upper vdd rail
    joined_bias = Joined(drawing, channel_high, JOINED_BIAS, bias_y + 2.0)
    bias = place(drawing, BIAS_ROW, 0.0, bias_y, False, vdd_y, joined_bias)
    bias_extent = drawing.implants(bias, PSDM)
    right = bias_extent[2]

    # lower band, right-aligned under the tail units: pfets on the right, nfets left of the well gap
    p_x = right - row_width(SWITCHES_P + PAIR_ROW)
    n_x = p_x - WELL_GAP - row_width(MIRROR_ROW + SWITCHES_N)
    joined_n = Joined(drawing, channel_low, JOINED_N, band_y + 0.21)
    band_n = place(drawing, MIRROR_ROW + SWITCHES_N, n_x, band_y, True, rail_y, joined_n)
    band_p = place(drawing, SWITCHES_P + PAIR_ROW, p_x, band_y, True, rail_y, channel_low)
    n_extent = drawing.implants(band_n, NSDM)
    p_extent = drawing.implants(band_p, PSDM)

    # ties, rails and wells
    # The lower vdd rail meets the upper one right of the rows.
    drawing.tap_strip(0.0, right, vdd_y, NSDM, "vdd", right + 2.0)
    drawing.tap_strip(p_x, right, rail_y, NSDM, "vdd", right + 2.0, p_x - 0.5)
    drawing.tap_strip(n_x, n_extent[2], rail_y, PSDM, "vss", n_extent[2] + 0.5)
    rect(MET1, right + 1.0, rail_y, right + 2.0, vdd_y)
    rect(NWELL, -1.0, bias_extent[1] - 0.5, right + 1.0, vdd_y + 0.9)
    rect(NWELL, p_x - 1.0, rail_y - 0.9, right + 1.0, p_extent[3] + 0.5)

    # links between the channels, near the middle of their devices, where neither channel has a strap
    for net in LINKS:
        ends = [x for channel in (channel_low, channel_high) for x in channel.span.get(net, ())]
        x = free_x(float(np.median(ends)), (channel_low, channel_high))
        channel_low.connect(net, x)
        channel_high.connect(net, x)
        rect(MET1, x - STRAP / 2, channel_low.edge(net, True), x + STRAP / 2, channel_high.edge(net, True))

    # ports: inp and inn at the right end of their tracks, the others at the left end
    for net, channel in (("inp", channel_low), ("inn", channel_low), ("hold", channel_low), ("out", channel_low),
                         ("pbias", channel_high)):
        y = channel.y[net]
        low, high = channel.span[net]
        x = high - 0.2 if net in ("inp", "inn") else low - 0.4
        drawing.label(MET2, net, x, y - TRACK / 2, x + 0.6, y + TRACK / 2)

    joined_bias.draw()
    joined_n.draw()
    channel_low.draw()
    channel_high.draw()

    drawing.write(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/gds/sentil_comparator.gds"))
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
