#!/usr/bin/env python3
"""Layout of sentil_core, the Delta-Vth reference with its error amplifier and start-up."""

import argparse
from pathlib import Path

import numpy as np

from primitives import (HEAD_GAP, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, STRAP, TRACK, TRACK_PITCH,
                        VIA, VIA1, VIA2, VIA3, VIA_UPPER, Channel, Drawing, free_x)

# devices: model, w, l, drain, gate (um); every source is vss (nfet) or vdd (pfet)
DEVICES = {
    "m1": ("nfet_01v8_lvt", 2.0, 4.0, "r1n", "r1n"),
    "m2": ("nfet_01v8", 2.0, 4.0, "nbias", "nbias"),
    "ma1": ("nfet_01v8", 1.0, 4.0, "d1", "r1p"),
    "ma2": ("nfet_01v8", 1.0, 4.0, "eaout", "nbias"),
    "ms1": ("nfet_01v8_lvt", 2.0, 4.0, "absent", "r1n"),
    "pair_dummy": ("nfet_01v8_lvt", 2.0, 4.0, "vss", "vss"),
    "m3": ("pfet_01v8_lvt", 4.0, 10.0, "r1p", "pbias"),
    "m4": ("pfet_01v8_lvt", 4.0, 10.0, "nbias", "pbias"),
    "m5": ("pfet_01v8_lvt", 4.0, 10.0, "vref", "pbias"),
    "ma3": ("pfet_01v8_lvt", 2.0, 10.0, "d1", "d1"),
    "ma4": ("pfet_01v8_lvt", 2.0, 10.0, "eaout", "d1"),
    "mirror_dummy": ("pfet_01v8_lvt", 4.0, 10.0, "vdd", "vdd"),
    "ms3": ("pfet_01v8_lvt", 0.42, 4.0, "absent", "startbias"),
    "ms5": ("nfet_01v8_lvt", 1.0, 4.0, "kick", "absent"),
    "ms7": ("pfet_01v8_lvt", 4.0, 2.0, "kick", "kick"),
    "ms8": ("pfet_01v8_lvt", 1.9, 20.0, "nbias", "kick"),
}

# MIM capacitors: w, l (um); top plate vref, vdd and vdd, bottom plate vss, absent and pbias
CAPACITORS = {
    "cvref": (15.0, 15.0),
    "cu": (6.0, 6.0),
    "cc": (30.0, 30.0),
}

# rows, left to right
# Each EA device is two half-width units, ABBA about the row's centre (position 7), so that every
# pair in both rows has its centroid there.
PAIR_ROW = ["pair_dummy", "m1", "m1", "m2", "m1", "ma2", "ma1", "m1", "ma1", "ma2", "m1", "m2", "m1",
            "m1", "pair_dummy"]
MIRROR_ROW = ["mirror_dummy", "m5", "m4", "ma3", "ma4", "m3", "m5", "m4", "m5", "m3", "ma4", "ma3",
              "m4", "m5", "mirror_dummy"]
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

def build(path):
    drawing = Drawing("sentil_core")
    rect, square = drawing.rect, drawing.square

    # vertical plan, from the substrate rail up
    vss_y = 0.0
    pair_y = vss_y + 1.2
    channel_n = Channel(drawing, CHANNEL_N, pair_y + 2.0 + HEAD_GAP + 0.33 + 0.8, upward=True)
    channel_n_top = max(channel_n.y.values())
    channel_p_bottom = channel_n_top + 1.5
    channel_p_top = channel_p_bottom + (len(CHANNEL_P) - 1) * TRACK_PITCH
    channel_p = Channel(drawing, CHANNEL_P, channel_p_top, upward=False)
    mirror_y = channel_p_top + TRACK / 2 + 0.6 + HEAD_GAP + 0.33
    vdd_y = mirror_y + 4.0 + 1.2

    # mirror row and the start-up pfets, in one n-well
    mirror = drawing.row(DEVICES, MIRROR_ROW, 0.0, mirror_y, False, vdd_y, channel_p,
                         dummy_head_up=True)
    startup_p = drawing.row(DEVICES, STARTUP_P, mirror[-1][2] + 2.0, mirror_y, False, vdd_y, channel_p,
                            True)
    p_extent = drawing.implants(mirror + startup_p, PSDM)

    # pair row, and the start-up nfets below the start-up pfets to keep kick and absent short
    pair = drawing.row(DEVICES, PAIR_ROW, 0.0, pair_y, True, vss_y, channel_n, dummy_head_up=False)
    drawing.implants(pair, NSDM)
    startup_n = drawing.row(DEVICES, STARTUP_N, startup_p[0][0], pair_y, True, vss_y, channel_n, False)
    n_extent = drawing.implants(startup_n, NSDM)
    devices_right = max(n_extent[2], p_extent[2])

    # capacitors right of the rows: cvref under cu, then cc
    # Met3 landings of other nets keep at least 1.34 um from a capm (capm.11), which sets the 6 um
    # lane beside the rows and the 4.5 um gap between the capacitors.
    lane_x = devices_right + 1.5
    column_x = devices_right + 6.0
    vref_y = channel_p.y["vref"]
    size = CAPACITORS["cvref"]
    cvref = drawing.capacitor(size, column_x, vref_y + 1.2 - size[1], vref_y + 0.6)
    size = CAPACITORS["cu"]
    cu = drawing.capacitor(size, cvref[2] - size[0], vdd_y + 0.5 - size[1], vdd_y)
    size = CAPACITORS["cc"]
    cc = drawing.capacitor(size, cvref[2] + 4.5, (vss_y + vdd_y) / 2 - size[1] / 2, vdd_y)
    gap_x = (cvref[2] + cc[0]) / 2

    # ties and rails
    drawing.tap_strip(-6.0, devices_right, vss_y, PSDM, "vss", column_x)
    drawing.tap_strip(-6.0, devices_right, vdd_y, NSDM, "vdd", gap_x + 0.5)
    rect(NWELL, -7.0, p_extent[1] - 0.5, devices_right + 1.0, vdd_y + 0.9)

    # top plates of cu and cc meet in the gap, down to the vdd rail
    rect(MET4, cu[2] - 1.0, vdd_y - 0.4, cc[0] + 1.0, vdd_y + 0.4)
    drawing.via_stack(gap_x, vdd_y, 4)

    # vref top plate onto its track in the lane
    vref_x = devices_right + 3.2
    rect(MET4, vref_x - 0.4, vref_y + 0.2, cvref[0] + 1.0, vref_y + 1.0)
    square(VIA3, vref_x, vref_y + 0.6, VIA_UPPER)
    rect(MET3, vref_x - 0.4, vref_y - 0.3, vref_x + 0.4, vref_y + 1.0)
    square(VIA2, vref_x, vref_y, VIA_UPPER)
    channel_p.reach("vref", vref_x)

    # vss bottom plate down to the substrate rail
    rect(MET3, cvref[0] - 1.0, cvref[1] - 0.3, cvref[0], vss_y + 0.4)
    x = drawing.plate_via(cvref, vss_y)
    rect(MET2, x - 0.3, vss_y - 0.3, x + 0.3, vss_y + 0.3)
    square(VIA1, x, vss_y, VIA)

    # pbias bottom plate onto its track, which runs under cvref
    x = drawing.plate_via(cc, channel_p.y["pbias"])
    channel_p.reach("pbias", x)

    # absent bottom plate across to the lane, down to its track
    absent_y = (cu[1] + cu[3]) / 2
    x = drawing.plate_via(cu, absent_y)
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
        drawing.label(MET2, net, x, y - TRACK / 2, x + 0.6, y + TRACK / 2)

    channel_n.draw()
    channel_p.draw()

    drawing.write(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/gds/sentil_core.gds"))
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
