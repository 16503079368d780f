#!/usr/bin/env python3
"""Layout of sentil_driver, the reset driver with its senses, start-up delay and deglitch filter."""

import argparse
from pathlib import Path
from statistics import median

from primitives import (HEAD_GAP, LI, LICON, MCON, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, SOURCE_DRAIN,
                        STRAP, TAP, TRACK, TRACK_PITCH, UNIT_GAP, VIA, VIA1, VIA2, VIA3, VIA_UPPER, Channel,
                        Drawing, free_x, total)

# devices: model, w, l, drain, gate, source (um)
# Source and drain are swapped against the schematic where that puts a series node next to its
# neighbour; LVS permutes them.
DEVICES = {
    # supply-low sense
    "p_low": ("pfet_01v8_lvt", 0.42, 5.0, "supply_low", "pbias", "vdd"),
    "low_1": ("nfet_01v8", 0.5, 20.0, "supply_low", "vlow", "sense_1"),
    "low_2": ("nfet_01v8", 0.5, 20.0, "sense_2", "vlow", "sense_1"),
    "low_3": ("nfet_01v8", 0.5, 20.0, "sense_2", "vlow", "sense_3"),
    "low_4": ("nfet_01v8", 0.5, 20.0, "sense_4", "vlow", "sense_3"),
    "low_5": ("nfet_01v8", 0.5, 20.0, "sense_4", "vlow", "vss"),

    # bias-present sense
    "p_bias": ("pfet_01v8_lvt", 1.0, 4.0, "bias_sense", "startbias", "vdd"),
    "n_bias": ("nfet_01v8_lvt", 2.0, 4.0, "bias_sense", "r1n", "vss"),
    "p_bias_present": ("pfet_01v8_lvt", 1.0, 8.0, "bias_present", "startbias", "vdd"),
    "n_bias_present": ("nfet_01v8_lvt", 0.42, 0.5, "bias_present", "bias_sense", "vss"),

    # sense buffers and halt
    "p_supply_ok": ("pfet_01v8", 0.42, 1.0, "supply_ok", "supply_low", "vdd"),
    "n_supply_ok": ("nfet_01v8", 0.42, 1.0, "supply_ok", "supply_low", "vss"),
    "p_bias_absent": ("pfet_01v8", 0.42, 0.15, "bias_absent", "bias_present", "vdd"),
    "n_bias_absent": ("nfet_01v8", 0.42, 0.15, "bias_absent", "bias_present", "vss"),
    "p_bias_ok": ("pfet_01v8", 0.42, 1.0, "bias_ok", "bias_absent", "vdd"),
    "n_bias_ok": ("nfet_01v8", 0.42, 1.0, "bias_ok", "bias_absent", "vss"),
    "p_halt_a": ("pfet_01v8_lvt", 0.42, 1.0, "halt", "supply_ok", "vdd"),
    "p_halt_b": ("pfet_01v8_lvt", 0.42, 1.0, "halt", "bias_ok", "vdd"),
    "n_halt_a": ("nfet_01v8", 0.42, 1.0, "halt", "supply_ok", "halt_m"),
    "n_halt_b": ("nfet_01v8", 0.42, 1.0, "halt_m", "bias_ok", "vss"),

    # start-up delay and its detector
    "p_charge": ("pfet_01v8_lvt", 4.0, 10.0, "delay", "pbias", "vdd"),
    "n_clear": ("nfet_01v8", 0.42, 1.0, "delay", "halt", "vss"),
    "p_waiting": ("pfet_01v8_lvt", 1.0, 1.0, "waiting", "delay", "vdd"),
    "n_waiting": ("nfet_01v8", 1.0, 1.0, "waiting", "delay", "vss"),

    # comparator hold
    "p_hold_n": ("pfet_01v8_lvt", 0.42, 1.0, "hold_n", "waiting", "vdd"),
    "n_hold_n": ("nfet_01v8", 0.42, 1.0, "hold_n", "waiting", "vss"),
    "p_hold": ("pfet_01v8_lvt", 0.42, 1.0, "hold", "hold_n", "vdd"),
    "n_hold": ("nfet_01v8", 0.42, 1.0, "hold", "hold_n", "vss"),

    # deglitch
    "p_filter": ("pfet_01v8", 0.42, 1.0, "cmp_slow", "cmp", "filter_up"),
    "p_filter_source": ("pfet_01v8_lvt", 4.0, 10.0, "filter_up", "pbias", "vdd"),
    "n_filter": ("nfet_01v8", 0.42, 1.0, "cmp_slow", "cmp", "filter_down"),
    "n_filter_sink": ("nfet_01v8", 2.0, 4.0, "filter_down", "nbias", "vss"),

    # output
    "p_out_a": ("pfet_01v8", 1.0, 0.15, "out_1", "halt", "vdd"),
    "p_out_b": ("pfet_01v8", 1.0, 0.15, "out_2", "waiting", "out_1"),
    "p_out_c": ("pfet_01v8", 1.0, 0.15, "rst_n", "cmp_slow", "out_2"),
    "n_out_a": ("nfet_01v8_lvt", 0.42, 0.15, "rst_n", "halt", "vss"),
    "n_out_b": ("nfet_01v8_lvt", 0.42, 0.15, "rst_n", "waiting", "vss"),
    "n_out_c": ("nfet_01v8_lvt", 0.42, 0.15, "rst_n", "cmp_slow", "vss"),
    "p_keep": ("pfet_01v8_lvt", 1.0, 4.0, "rst_n", "pbias", "vdd"),

    # supply collapse; the two pfets stand on a well of their own, which is peak
    "p_peak": ("pfet_01v8_lvt", 0.42, 1.0, "peak", "peak", "vdd"),
    "p_collapse": ("pfet_01v8_lvt", 0.42, 8.0, "collapse", "vdd", "peak"),
    "n_collapse": ("nfet_01v8", 0.42, 8.0, "collapse", "nbias", "vss"),
    "n_flush": ("nfet_01v8", 0.42, 1.0, "delay", "collapse", "vss"),
    "n_out_d": ("nfet_01v8_lvt", 0.42, 0.15, "rst_n", "collapse", "vss"),
    "n_peak": ("nfet_01v8", 4.0, 6.0, "vss", "peak", "vss"),
}

# MIM capacitors: w, l (um); top plate delay and cmp_slow, bottom plate vss
CAPACITORS = {
    "delay": (18.0, 18.0),
    "filter": (4.0, 4.0),
}

# rows, left to right
# The bias-present sense stands as one column, its pfets over its nfets, which keeps bias_present
# short: it rises on a fraction of a nanoampere when the core starts.
P_ROW = ["p_low", "p_charge", "p_bias", "p_bias_present", "p_bias_absent", "p_bias_ok", "p_supply_ok",
         "p_halt_b", "p_halt_a", "p_waiting", "p_hold_n", "p_hold"]
P_ROW_OUTPUT = ["p_keep", "p_filter_source", "p_filter", "p_out_a", "p_out_b", "p_out_c"]
P_ROW_PEAK = ["p_peak", "p_collapse"]
N_ROW = ["n_bias", "n_bias", "n_bias_present", "n_bias_absent", "n_bias_ok", "n_supply_ok", "n_halt_b",
         "n_halt_a", "n_clear", "n_waiting", "n_hold_n", "n_hold"]
N_ROW_OUTPUT = ["n_filter_sink", "n_filter", "n_out_a", "n_out_b", "n_out_c"]

# n_out_d, n_flush and n_collapse end the nfet row under the peak well, with their straps up on
# the pfet channel, since the nfet channel is full there. n_peak, the gate capacitor on peak, lies
# under the delay capacitor.

# from the end of the output pfets to the peak well's first device: both wells' 1 um margins and
# the 1.27 um between wells of different nets
PEAK_WELL_GAP = 3.4

# room for the filter capacitor between the two groups of the nfet row
FILTER_GAP = 4.84

# supply-low chain, bottom row first, stacked at the left end of the nfet row
CHAIN = ["low_5", "low_4", "low_3", "low_2", "low_1"]
CHAIN_PITCH = 1.6

# series nodes joined by a met1 bar inside their row
JOINED_P = ["out_1", "out_2", "filter_up"]
JOINED_N = ["filter_down", "halt_m"]

# routing tracks, from the row outwards; nets on one track lie side by side, left to right
# pbias runs next to the pfet gates, with startbias and a vdd shield beside it, so that no
# switching net runs along it.
CHANNEL_N = ["vlow bias_present bias_ok delay hold nbias cmp rst_n", "r1n supply_low halt",
             "bias_sense supply_ok waiting", "bias_absent hold_n cmp_slow"]
CHANNEL_P = ["pbias cmp", "startbias vdd nbias", "supply_low waiting peak", "halt collapse", "delay",
             "bias_sense bias_present bias_ok hold_n cmp_slow", "bias_absent supply_ok hold rst_n"]

# ports inside the block, on the named channel's track
INNER_PORTS = [("hold", "p"), ("nbias", "n"), ("cmp", "n"), ("rst_n", "n")]


class Routes:
    """Stands in for a channel: joined nets stop at a y of their own, the others go to their channel.

    With beyond, straps come from the far side of the channel, as the chain's do.
    """

    def __init__(self, channels, joined, beyond=False):
        self.channels = channels
        self.joined = joined
        self.beyond = beyond
        self.pads = {net: [] for net in joined}

    def edge(self, net, toward_row):
        if net in self.joined:
            return self.joined[net]
        return next(c for c in self.channels if net in c.y).edge(net, toward_row != self.beyond)

    def connect(self, net, x):
        if net in self.joined:
            self.pads[net].append(x)
        else:
            next(c for c in self.channels if net in c.y).connect(net, x)

    def draw(self, drawing):
        for net, xs in self.pads.items():
            if len(set(xs)) > 1:
                y = self.joined[net]
                drawing.rect(MET1, min(xs) - STRAP / 2, y - STRAP / 2, max(xs) + STRAP / 2, y + STRAP / 2)


def tracks(drawing, nets, y_first, upward):
    """A channel whose tracks may carry several nets each, written 'a b' in the list."""
    channel = Channel(drawing, [track.split()[0] for track in nets], y_first, upward)
    for index, track in enumerate(nets):
        for net in track.split():
            channel.y[net] = y_first + (1 if upward else -1) * index * TRACK_PITCH
    return channel


def check_tracks(channel):
    """Nets that share a track keep apart."""
    by_y = {}
    for net, span in channel.span.items():
        by_y.setdefault(channel.y[net], []).append((span, net))
    for spans in by_y.values():
        spans.sort()
        for (first, net_a), (second, net_b) in zip(spans, spans[1:]):
            if second[0] - first[1] < 1.0:
                raise RuntimeError(f"{net_a} and {net_b} overlap on one track")


def device_width(name):
    length = DEVICES[name][2]
    return length + 2 * (SOURCE_DRAIN if length >= 1.0 else max(SOURCE_DRAIN, 0.62 - length / 2))


def place(drawing, names, x, y, head_up, rail_y, routes):
    placed = []
    for name in names:
        model, width, length, drain, gate, source = DEVICES[name]
        device = (model, width, length, drain, gate)
        if length < 1.0:
            outline = drawing.short_transistor(device, x, y, head_up, rail_y, routes, source=source)
        else:
            outline = drawing.transistor(device, x, y, head_up, rail_y, routes, source=source,
                                         single_contact=True)
        placed.append(outline)
        x = outline[2] + UNIT_GAP
    return placed


def build(path):
    drawing = Drawing("sentil_driver")
    rect = drawing.rect

    # vertical plan, from the substrate rail up
    vss_y = 0.0
    n_y = vss_y + 1.2
    channel_n = tracks(drawing, CHANNEL_N, n_y + 2.0 + HEAD_GAP + 0.33 + 0.8, upward=True)
    channel_n_top = max(channel_n.y.values())
    channel_p_top = channel_n_top + 1.5 + (len(CHANNEL_P) - 1) * TRACK_PITCH
    channel_p = tracks(drawing, CHANNEL_P, channel_p_top, upward=False)
    p_y = channel_p_top + TRACK / 2 + 0.6 + HEAD_GAP + 0.33
    vdd_y = p_y + 4.0 + 1.2

    # pfet row under the vdd rail
    routes_p = Routes([channel_p], {net: p_y + (0.5 if net.startswith("out") else 0.21) for net in JOINED_P})
    p_row = place(drawing, P_ROW, 0.0, p_y, False, vdd_y, routes_p)

    # The output groups of both rows end together, so the pfets' group starts far enough right that
    # the nfet row keeps the filter capacitor's gap below it.
    n_end = device_width(CHAIN[0]) + total(UNIT_GAP + device_width(name) for name in N_ROW)
    n_output = total(UNIT_GAP + device_width(name) for name in N_ROW_OUTPUT)
    p_output = total(UNIT_GAP + device_width(name) for name in P_ROW_OUTPUT)
    output_start = max(p_row[-1][2] + UNIT_GAP, n_end + FILTER_GAP + n_output - p_output)
    p_row += place(drawing, P_ROW_OUTPUT, output_start, p_y, False, vdd_y, routes_p)
    p_extent = drawing.implants(p_row, PSDM)
    output_right = p_extent[2]

    # peak well right of the output pfets
    peak_row = place(drawing, P_ROW_PEAK, output_right + PEAK_WELL_GAP, p_y, False, vdd_y, routes_p)
    peak_extent = drawing.implants(peak_row, PSDM)
    peak_tap(drawing, peak_row[0], p_y)

    # vdd shield beside pbias, tied to p_filter_source's source
    tie_x = p_row[(P_ROW + P_ROW_OUTPUT).index("p_filter_source")][0] + 0.06 + 0.085
    channel_p.connect("vdd", tie_x)
    channel_p.reach("vdd", channel_p.span["startbias"][1] + 1.0)
    channel_p.reach("vdd", channel_p.span["pbias"][1])
    rect(MET1, tie_x - STRAP / 2, channel_p.edge("vdd", False), tie_x + STRAP / 2, p_y + 1.0)

    # supply-low chain: a serpentine of five rows, its series nodes on straps at alternate ends
    # and every gate on one spine up the middle, which meets vlow's track
    joins = {f"sense_{4 - i}": n_y + i * CHAIN_PITCH + 1.05 for i in range(4)}
    joins["vlow"] = channel_n.y["vlow"]
    routes_chain = Routes([channel_p], joins, beyond=True)
    chain = []
    for row, name in enumerate(CHAIN):
        chain += place(drawing, [name], 0.0, n_y + row * CHAIN_PITCH, True, vss_y, routes_chain)
    chain_extent = drawing.implants(chain, NSDM)
    spine_x = routes_chain.pads["vlow"][0]
    channel_n.connect("vlow", spine_x)
    channel_n.straps += [x for xs in routes_chain.pads.values() for x in xs]

    # nfet row right of the chain, its output end under the output pfets
    routes_n = Routes([channel_n], {net: n_y + 0.21 for net in JOINED_N})
    n_row = place(drawing, N_ROW, chain[0][2] + UNIT_GAP, n_y, True, vss_y, routes_n)
    output_x = output_right - total(device_width(name) + UNIT_GAP for name in N_ROW_OUTPUT) + UNIT_GAP
    gap = n_row[-1][2], output_x
    n_row += place(drawing, N_ROW_OUTPUT, output_x, n_y, True, vss_y, routes_n)
    # n_collapse's gate strap rises past the peak well's straps to nbias's track, so its gate lies
    # right of the well's last device.
    routes_flush = Routes([channel_p], {}, beyond=True)
    n_row += place(drawing, ["n_out_d", "n_flush"], n_row[-1][2] + UNIT_GAP, n_y, True, vss_y, routes_flush)
    collapse_x = max(n_row[-1][2] + UNIT_GAP, peak_row[-1][2] + 0.6 - SOURCE_DRAIN - DEVICES["n_collapse"][2] / 2)
    n_row += place(drawing, ["n_collapse"], collapse_x, n_y, True, vss_y, routes_flush)
    n_extent = drawing.implants(n_row, NSDM)
    rows_right = max(n_extent[2], peak_extent[2])
    rect(NSDM, chain_extent[2], n_extent[1] - 0.125, n_extent[0], n_extent[3] + 0.125)

    # links between the channels, near the middle of their devices, where neither channel has a strap
    # nbias links beside the filter sink's gate, its one strap on the nfet channel, whose track
    # carries cmp and rst_n further right.
    for net in sorted(set(channel_n.span) & set(channel_p.span)):
        ends = [x for channel in (channel_n, channel_p) for x in channel.span[net]]
        target = channel_n.span[net][0] if net == "nbias" else median(ends)
        x = free_x(target, (channel_n, channel_p))
        channel_n.connect(net, x)
        channel_p.connect(net, x)
        rect(MET1, x - STRAP / 2, channel_n.edge(net, True), x + STRAP / 2, channel_p.edge(net, True))

    # ties, rails and the well
    cap_x = rows_right + 2.6
    right = cap_x + CAPACITORS["delay"][0] + 0.3
    drawing.tap_strip(0.0, right - 0.5, vss_y, PSDM, "vss", right)
    drawing.tap_strip(0.0, output_right, vdd_y, NSDM, "vdd", rows_right + 0.5)
    rect(NWELL, -1.0, p_extent[1] - 0.5, output_right + 1.0, vdd_y + 0.9)
    rect(NWELL, peak_extent[0] - 1.0, p_extent[1] - 0.5, peak_extent[2] + 1.0, vdd_y + 0.9)

    # filter capacitor in the gap of the nfet row, its top plate up onto cmp_slow's track
    size = CAPACITORS["filter"]
    middle = (gap[0] + gap[1]) / 2
    filter_y = vss_y + 0.9
    cfilter = drawing.capacitor(size, middle - size[0] / 2, filter_y, filter_y + size[1] - 0.6)
    land_x, land_y = middle, channel_n.y["cmp_slow"]
    rect(MET4, land_x - 0.4, cfilter[3] - 1.0, land_x + 0.4, land_y + 1.0)
    landing(drawing, land_x, land_y)
    channel_n.reach("cmp_slow", land_x)
    plate_down(drawing, cfilter, vss_y)

    # delay capacitor right of the rows, its top plate across the lane onto delay's track
    size = CAPACITORS["delay"]
    land_x, land_y = rows_right + 0.8, channel_p.y["delay"]
    delay_y = (vss_y - 0.5 + vdd_y + 0.9) / 2 - size[1] / 2
    cdelay = drawing.capacitor(size, cap_x, delay_y, land_y + 0.6)
    rect(MET4, land_x - 0.4, land_y + 0.2, cap_x + 1.0, land_y + 1.0)
    landing(drawing, land_x, land_y)
    channel_p.reach("delay", land_x)
    plate_down(drawing, cdelay, vss_y)

    # gate capacitor on peak under the delay capacitor, its gate strap up to peak's track
    routes_peak = Routes([channel_p], {}, beyond=True)
    n_peak = place(drawing, ["n_peak"], cap_x + 2.0, n_y, True, vss_y, routes_peak)
    drawing.implants(n_peak, NSDM)

    # ports: rails and the tracks that reach the left edge, then the inner ones
    edge_x = -1.0
    for net, channel in (("vlow", channel_n), ("r1n", channel_n), ("pbias", channel_p),
                         ("startbias", channel_p)):
        channel.reach(net, edge_x + 0.4)
        y = channel.y[net]
        drawing.label(MET2, net, edge_x, y - TRACK / 2, edge_x + 0.6, y + TRACK / 2)
    for net, name in INNER_PORTS:
        channel = channel_n if name == "n" else channel_p
        y = channel.y[net]
        low, high = channel.span[net]
        x = (low + high) / 2
        drawing.label(MET2, net, x - 0.3, y - TRACK / 2, x + 0.3, y + TRACK / 2)

    routes_p.draw(drawing)
    routes_n.draw(drawing)
    for channel in (channel_n, channel_p):
        check_tracks(channel)
        channel.draw()
    drawing.write(path)


def peak_tap(drawing, device, row_y):
    """The peak well's tie, over the drain of its diode, on the drain's strap down to peak's track."""
    x = device[2] - 0.06 - 0.085
    y = row_y + 1.4
    drawing.rect(TAP, x - 0.3, y - 0.265, x + 0.3, y + 0.265)
    drawing.rect(NSDM, x - 0.425, y - 0.39, x + 0.425, y + 0.39)
    drawing.square(LICON, x, y, 0.17)
    drawing.square(MCON, x, y, 0.17)
    drawing.rect(LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    drawing.rect(MET1, x - STRAP / 2, row_y, x + STRAP / 2, y + 0.23)


def landing(drawing, x, y):
    """Top plate down from met4 onto a met2 track at (x, y): via3 above, via2 on the track."""
    drawing.rect(MET3, x - 0.4, y - 0.4, x + 0.4, y + 1.0)
    drawing.square(VIA3, x, y + 0.6, VIA_UPPER)
    drawing.square(VIA2, x, y, VIA_UPPER)


def plate_down(drawing, outline, rail_y):
    """Bottom plate down its left side to the substrate rail, through met2 onto the met1 rail."""
    drawing.rect(MET3, outline[0] - 1.0, rail_y - 0.4, outline[0], outline[1] + 0.5)
    x = drawing.plate_via(outline, rail_y)
    drawing.rect(MET2, x - 0.3, rail_y - 0.3, x + 0.3, rail_y + 0.3)
    drawing.square(VIA1, x, rail_y, VIA)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/gds/sentil_driver.gds"))
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
