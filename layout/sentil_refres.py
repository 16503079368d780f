#!/usr/bin/env python3
"""Layout of sentil_refres, the R1 and R0 strings of the reference."""

import argparse
from pathlib import Path

from primitives import (MET1, MET2, MET3, PSDM, RESISTOR_HEAD, RESISTOR_PAD, STRAP, TRACK, VIA, VIA1, VIA2,
                        VIA_UPPER, Drawing)

# unit: res_xhigh_po of w = 0.35 um as Drawing.resistor draws it; l and pitch (um)
LENGTH = 70.0
PITCH = 1.0

# array, left to right: 1 for an R1 unit, 0 for an R0 unit, d for a dummy
# The 40 units leave no slot at a half-integer centre that both odd counts could share, so a third
# dummy takes the middle slot and both centroids land on it.
ARRAY = "d" + "01101010101010101011" + "d" + "01001101010101010110" + "d"

# vertical plan (um)
RAIL_Y = 0.0
PORT_Y = 1.5
ARRAY_Y = 4.27
TRACK_GAP = 0.8


def chain(kind):
    """Slots of one string in series order, left to right."""
    return [slot for slot, unit in enumerate(ARRAY) if unit == kind]


def links(slots):
    """Series links as (left, right, side); the first unit runs upwards, so they alternate."""
    return [(slots[i], slots[i + 1], "top" if i % 2 == 0 else "bottom") for i in range(len(slots) - 1)]


def build(path):
    drawing = Drawing("sentil_refres")
    rect, square = drawing.rect, drawing.square
    r1, r0 = chain("1"), chain("0")
    dummies = chain("d")

    # both centroids on the middle slot
    centre = (len(ARRAY) - 1) / 2
    assert (len(r1), len(r0)) == (21, 19)
    assert sum(r1) == centre * len(r1) and sum(r0) == centre * len(r0)

    # units
    for slot in range(len(ARRAY)):
        _, (_, top_pad_y) = drawing.resistor(slot * PITCH, ARRAY_Y, LENGTH)
    pad_low = ARRAY_Y + 0.03
    pad_high = ARRAY_Y + 2 * RESISTOR_HEAD + LENGTH - 0.03
    track_y = {("top", "inner"): pad_high + TRACK_GAP, ("top", "outer"): pad_high + TRACK_GAP + 1.0,
               ("bottom", "inner"): pad_low - TRACK_GAP, ("bottom", "outer"): pad_low - TRACK_GAP - 1.0}

    def strap(slot, side, y):
        x = slot * PITCH
        end = pad_high if side == "top" else pad_low
        rect(MET1, x - STRAP / 2, end, x + STRAP / 2, y)

    def far(side, y):
        return y + TRACK / 2 if side == "top" else y - TRACK / 2

    # series links: R0 on met2 tracks next to the array, R1 on met1 tracks beyond them
    # R1's straps cross the R0 tracks, so R0 takes met2. R1 has an odd count left of the middle, so
    # the link that crosses the middle is on top and the bottom met1 track leaves the dummies' straps free.
    for left, right, side in links(r0):
        y = track_y[(side, "inner")]
        for slot in (left, right):
            strap(slot, side, far(side, y))
            square(VIA1, slot * PITCH, y, VIA)
        rect(MET2, left * PITCH - 0.2, y - TRACK / 2, right * PITCH + 0.2, y + TRACK / 2)
    for left, right, side in links(r1):
        y = track_y[(side, "outer")]
        for slot in (left, right):
            strap(slot, side, far(side, y))
        rect(MET1, left * PITCH - STRAP / 2, y - TRACK / 2, right * PITCH + STRAP / 2, y + TRACK / 2)

    # substrate tie under the array
    drawing.tap_strip(-0.5, (len(ARRAY) - 1) * PITCH + 0.5, RAIL_Y, PSDM, "vss",
                      (len(ARRAY) - 1) * PITCH + 1.0, rail_start=-1.0)

    # dummies: heads joined over the body, then down to the rail
    for slot in dummies:
        x = slot * PITCH
        rect(MET1, x - RESISTOR_PAD / 2, pad_low, x + RESISTOR_PAD / 2, pad_high)
        rect(MET1, x - STRAP / 2, RAIL_Y, x + STRAP / 2, pad_low + 0.5)

    # R0's far end to vss through the right dummy's head beside it
    end = r0[-1]
    assert ARRAY[end + 1] == "d"
    rect(MET1, end * PITCH - RESISTOR_PAD / 2, top_pad_y - 0.2, (end + 1) * PITCH + RESISTOR_PAD / 2,
         top_pad_y + 0.2)

    # ports on met2 pads at the bottom edge; r1p and vref straight down, r1n back down on met3
    def port(net, x):
        rect(MET2, x - 0.3, RAIL_Y - 0.5, x + 0.3, PORT_Y + 0.3)
        drawing.label(MET2, net, x - 0.3, RAIL_Y - 0.5, x + 0.3, RAIL_Y + 0.1)

    for net, slot in (("r1p", r1[0]), ("vref", r0[0])):
        strap(slot, "bottom", PORT_Y - TRACK / 2)
        square(VIA1, slot * PITCH, PORT_Y, VIA)
        port(net, slot * PITCH)

    x = r1[-1] * PITCH
    y = track_y[("top", "outer")]
    strap(r1[-1], "top", y + TRACK / 2)
    drawing.via_stack(x, y, 3)
    rect(MET3, x - 0.2, PORT_Y, x + 0.2, y)
    rect(MET3, x - 0.4, PORT_Y - 0.4, x + 0.4, PORT_Y + 0.4)
    square(VIA2, x, PORT_Y, VIA_UPPER)
    port("r1n", x)

    drawing.write(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/gds/sentil_refres.gds"))
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
