"""Drawing primitives shared by the Sentil block layouts."""

import gdstk

# GDS layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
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
URPM = (79, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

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

# res_xhigh_po unit of 0.35 um, as the kit's generator draws it
RESISTOR_WIDTH = 0.35
RESISTOR_HEAD = 2.08
RESISTOR_CONTACT = (0.19, 2.0)
RESISTOR_PAD = 0.25


def snap(value):
    return round(value / GRID) * GRID


def total(values):
    """Sum of lengths added left to right.

    Python 3.12 made sum() of floats compensated, which moved a few straps of the comparator by
    a grid step against the drawing signed off on Python 3.11, so we add in plain order and draw
    the same cell on every Python.
    """
    result = 0
    for value in values:
        result = result + value
    return result


def cut_positions(start, stop, size=CUT, pitch=CUT_PITCH, most=None):
    """Centres of as many cuts as fit between start and stop, centred."""
    count = int((stop - start - size) / pitch + 1e-9) + 1
    if most:
        count = min(count, most)
    span = size + (count - 1) * pitch
    first = (start + stop - span) / 2 + size / 2
    return [first + i * pitch for i in range(count)]


def free_x(target, channels, clearance=0.5):
    """Nearest x to target that no strap of the channels comes within clearance of."""
    taken = [x for channel in channels for x in channel.straps]
    for step in range(4000):
        for x in (target + step * GRID, target - step * GRID):
            if all(abs(x - other) >= clearance for other in taken):
                return snap(x)
    raise RuntimeError(f"no free column near x = {target}")


class Drawing:
    """One flat cell and the shapes that make its devices and wires."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        """Square cut with its lower left corner on the grid, so its size stays exact."""
        x0, y0 = snap(x - size / 2), snap(y - size / 2)
        self.cell.add(gdstk.rectangle((x0, y0), (x0 + size, y0 + size), layer=layer[0], datatype=layer[1]))

    def label(self, layer, net, x0, y0, x1, y1):
        self.rect(PIN[layer], x0, y0, x1, y1)
        text = TEXT[layer]
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=text[0], texttype=text[1]))

    def diffusion_column(self, x_centre, y_bottom, width, end=None):
        """Contacts of one source or drain, up to met1; returns the met1 pad's y extent.

        With end (1 for the top, -1 for the bottom) the column has one contact, at that end.
        """
        rows = cut_positions(y_bottom + 0.06, y_bottom + width - 0.06)
        if end:
            rows = rows[-1:] if end > 0 else rows[:1]
        for y in rows:
            self.square(LICON, x_centre, y, CUT)
            self.square(MCON, x_centre, y, CUT)
        self.rect(LI, x_centre - CUT / 2, rows[0] - CUT / 2 - 0.1, x_centre + CUT / 2,
                  rows[-1] + CUT / 2 + 0.1)
        return rows[0] - CUT / 2 - 0.06, rows[-1] + CUT / 2 + 0.06

    def transistor(self, device, x, y, head_up, rail_y, channel, source=None, single_contact=False, end_contact=()):
        """One single-finger device with its diffusion at (x, y); returns its outline.

        device is (model, w, l, drain, gate). The source is on the rail (vss for an nfet, vdd for a
        pfet) unless named. Terminals on the rail go to rail_y, the others onto their tracks. A
        single gate contact keeps the head of a 1 um gate clear of the source and drain straps,
        which the full head of up to three contacts reaches. Columns of the nets in end_contact have
        one contact, at the end towards their track or rail.
        """
        model, width, length, drain, gate = device
        rail = "vss" if model.startswith("nfet") else "vdd"
        source = rail if source is None else source
        total = 2 * SOURCE_DRAIN + length
        self.rect(DIFF, x, y, x + total, y + width)

        # gate and its contact head
        gate_x0, gate_x1 = x + SOURCE_DRAIN, x + SOURCE_DRAIN + length
        gate_x = (gate_x0 + gate_x1) / 2
        side = 1 if head_up else -1
        near = y + width if head_up else y
        far = y if head_up else y + width
        cut_y = near + side * (HEAD_GAP + 0.08 + CUT / 2)
        head_end = cut_y + side * (CUT / 2 + 0.08)
        self.rect(POLY, gate_x0, far - side * 0.2, gate_x1, head_end)
        columns = [gate_x] if single_contact else cut_positions(gate_x0 + 0.05, gate_x1 - 0.05, most=3)
        for cx in columns:
            self.square(LICON, cx, cut_y, CUT)
            self.square(MCON, cx, cut_y, CUT)
        self.rect(NPC, columns[0] - CUT / 2 - 0.1, cut_y - CUT / 2 - 0.1, columns[-1] + CUT / 2 + 0.1,
                  cut_y + CUT / 2 + 0.1)
        li_extra = 0.04 if single_contact else 0.0
        self.rect(LI, columns[0] - CUT / 2 - 0.08, cut_y - CUT / 2 - li_extra, columns[-1] + CUT / 2 + 0.08,
                  cut_y + CUT / 2 + li_extra)
        if not single_contact:
            self.rect(MET1, columns[0] - CUT / 2 - 0.06, cut_y - CUT / 2 - 0.06, columns[-1] + CUT / 2 + 0.06,
                      cut_y + CUT / 2 + 0.06)

        # source and drain columns
        def end(net):
            if net not in end_contact:
                return None
            target = rail_y if net == rail else channel.edge(net, toward_row=False)
            return 1 if target > y else -1

        source_x = x + 0.06 + CUT / 2
        drain_x = x + total - 0.06 - CUT / 2
        source_pad = self.diffusion_column(source_x, y, width, end(source))
        drain_pad = self.diffusion_column(drain_x, y, width, end(drain))

        # straps: to the rail, or onto a track
        # A dummy's gate pad joins its rail at full width, so no met1 notch is left beside the strap.
        gate_half = STRAP / 2 if single_contact else (columns[-1] - columns[0] + CUT) / 2 + 0.06
        terminals = [(source_x, source_pad, source, STRAP / 2), (drain_x, drain_pad, drain, STRAP / 2),
                     (gate_x, (cut_y - 0.145, cut_y + 0.145), gate, gate_half)]
        for tx, (pad_low, pad_high), net, half in terminals:
            if net == rail:
                target = rail_y
            else:
                target = channel.edge(net, toward_row=False)
                channel.connect(net, tx)
                half = STRAP / 2
            self.rect(MET1, tx - half, min(pad_low, target), tx + half, max(pad_high, target))

        lowest = min(y, head_end) if not head_up else y - 0.2
        highest = max(y + width, head_end) if head_up else y + width + 0.2
        return x, lowest, x + total, highest, model

    def row(self, devices, names, x, y, head_up, rail_y, channel, dummy_head_up):
        """Devices named from the table, left to right from x; returns their outlines."""
        placed = []
        for name in names:
            dummy = name.endswith("dummy")
            outline = self.transistor(devices[name], x, y, dummy_head_up if dummy else head_up, rail_y,
                                      channel)
            placed.append(outline)
            x = outline[2] + UNIT_GAP
        return placed

    def implants(self, placed, select):
        """Select implant over a group of devices and lvtn over each run of lvt ones; returns the outline."""
        x0 = min(p[0] for p in placed)
        x1 = max(p[2] for p in placed)
        y0 = min(p[1] for p in placed)
        y1 = max(p[3] for p in placed)
        self.rect(select, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        run = []
        for outline in placed + [None]:
            if outline and outline[4].endswith("lvt"):
                run.append(outline)
                continue
            if run:
                self.rect(LVTN, run[0][0] - 0.18, y0 - 0.18, run[-1][2] + 0.18, y1 + 0.18)
                run = []
        return x0, y0, x1, y1

    def tap_strip(self, x0, x1, y, select, net, rail_end, rail_start=None):
        """Substrate or well tie under a met1 rail, which runs on to rail_end."""
        rail_start = x0 - 1.0 if rail_start is None else rail_start
        self.rect(TAP, x0, y - 0.265, x1, y + 0.265)
        self.rect(select, x0 - 0.125, y - 0.39, x1 + 0.125, y + 0.39)
        columns = cut_positions(x0 + 0.12, x1 - 0.12)
        for cx in columns:
            self.square(LICON, cx, y, CUT)
            self.square(MCON, cx, y, CUT)
        self.rect(LI, columns[0] - CUT / 2 - 0.08, y - CUT / 2, columns[-1] + CUT / 2 + 0.08, y + CUT / 2)
        self.rect(MET1, rail_start, y - 0.5, rail_end, y + 0.5)
        self.label(MET1, net, rail_start, y - 0.5, rail_start + 1.5, y + 0.5)

    def via_stack(self, x, y, top):
        """Vias from met1 up to `top` (2, 3 or 4) at one spot, each with its own landing."""
        self.square(VIA1, x, y, VIA)
        self.rect(MET2, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        if top >= 3:
            self.square(VIA2, x, y, VIA_UPPER)
            self.rect(MET3, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        if top >= 4:
            self.square(VIA3, x, y, VIA_UPPER)
            self.rect(MET4, x - 0.4, y - 0.4, x + 0.4, y + 0.4)

    def capacitor(self, size, x, y_bottom, bar_y):
        """MIM capacitor of size (w, l) with its capm's lower left corner at (x, y_bottom).

        Returns the capm outline.
        """
        width, length = size
        x0, y0, x1, y1 = x, y_bottom, x + width, y_bottom + length
        self.rect(CAPM, x0, y0, x1, y1)
        self.rect(MET3, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)

        # The top plate is reached by one met4 bar, not a full met4 sheet. Magic adds the met4 to met3
        # overlap of a sheet on top of the MIM (about 100 fF on a 30 um capacitor), and nA currents
        # need no more vias.
        self.rect(MET4, x0 + 0.2, bar_y - 0.4, x1 - 0.2, bar_y + 0.4)
        for cx in cut_positions(x0 + 0.3, x1 - 0.3, VIA_UPPER, 1.0):
            self.square(VIA3, cx, bar_y, VIA_UPPER)
        return x0, y0, x1, y1

    def plate_via(self, capacitor_outline, y):
        """Bottom plate down to met2 beside the capm, through a met3 tab on its left side."""
        x0 = capacitor_outline[0]
        self.rect(MET3, x0 - 1.0, y - 0.4, x0, y + 0.4)
        self.square(VIA2, x0 - 0.6, y, VIA_UPPER)
        return x0 - 0.6

    def resistor(self, x_centre, y_bottom, length):
        """One vertical res_xhigh_po unit of 0.35 um, its poly starting at y_bottom.

        Returns the centres of its bottom and top met1 pads. The implants and urpm are the unit's
        own, so neighbours placed at the array pitch merge them into one sheet.
        """
        half = RESISTOR_WIDTH / 2
        body_y0 = y_bottom + RESISTOR_HEAD
        body_y1 = body_y0 + length
        top = body_y1 + RESISTOR_HEAD
        self.rect(POLY, x_centre - half, y_bottom, x_centre + half, top)
        self.rect(POLY_RESISTOR, x_centre - half, body_y0, x_centre + half, body_y1)
        self.rect(PSDM, x_centre - 0.285, y_bottom - 0.11, x_centre + 0.285, top + 0.11)
        self.rect(URPM, x_centre - 0.635, y_bottom - 0.2, x_centre + 0.635, top + 0.2)
        self.rect(NPC, x_centre - 0.27, y_bottom - 0.095, x_centre + 0.27, top + 0.095)

        # heads: one long licon from the body's end, an li pad and a column of mcons
        pads = []
        contact_width, contact_length = RESISTOR_CONTACT
        for edge, side in ((body_y0, -1), (body_y1, 1)):
            far = edge + side * contact_length
            self.rect(LICON, x_centre - contact_width / 2, edge, x_centre + contact_width / 2, far)
            self.rect(LI, x_centre - half, edge - side * 0.08, x_centre + half, edge + side * RESISTOR_HEAD)
            middle = edge + side * contact_length / 2
            low, high = sorted((edge + side * 0.01, far - side * 0.02))
            for y in cut_positions(low, high):
                self.square(MCON, x_centre, y, CUT)
            self.rect(MET1, x_centre - RESISTOR_PAD / 2, edge - side * 0.055, x_centre + RESISTOR_PAD / 2,
                      edge + side * 2.05)
            pads.append((x_centre, middle))
        return pads

    def short_transistor(self, device, x, y, head_up, rail_y, channel, source=None):
        """Single-finger device with a gate under 1 um, its contact on a poly pad; returns its outline.

        Source and drain are longer than SOURCE_DRAIN, so the gate strap clears the source and
        drain straps beside it by 0.18 um. The pad is wide enough for one contact on a 0.15 um gate.
        """
        model, width, length, drain, gate = device
        rail = "vss" if model.startswith("nfet") else "vdd"
        source = rail if source is None else source
        end = max(SOURCE_DRAIN, snap(0.62 - length / 2))
        total = 2 * end + length
        self.rect(DIFF, x, y, x + total, y + width)

        # gate, and the pad for its contact
        gate_x = x + end + length / 2
        side = 1 if head_up else -1
        near = y + width if head_up else y
        far = y if head_up else y + width
        cut_y = near + side * (HEAD_GAP + 0.08 + CUT / 2)
        head_end = cut_y + side * (CUT / 2 + 0.08)
        pad_half = max(length, CUT + 0.1) / 2
        self.rect(POLY, x + end, far - side * 0.2, x + end + length, head_end)
        self.rect(POLY, gate_x - pad_half, cut_y - side * (CUT / 2 + 0.08), gate_x + pad_half, head_end)
        self.square(LICON, gate_x, cut_y, CUT)
        self.square(MCON, gate_x, cut_y, CUT)
        self.rect(NPC, gate_x - CUT / 2 - 0.1, cut_y - CUT / 2 - 0.1, gate_x + CUT / 2 + 0.1, cut_y + CUT / 2 + 0.1)
        self.rect(LI, gate_x - CUT / 2 - 0.08, cut_y - CUT / 2 - 0.04, gate_x + CUT / 2 + 0.08,
                  cut_y + CUT / 2 + 0.04)

        # source and drain columns, then straps to the rail or onto a track
        source_x = x + 0.06 + CUT / 2
        drain_x = x + total - 0.06 - CUT / 2
        terminals = [(source_x, self.diffusion_column(source_x, y, width), source),
                     (drain_x, self.diffusion_column(drain_x, y, width), drain),
                     (gate_x, (cut_y - 0.145, cut_y + 0.145), gate)]
        for tx, (pad_low, pad_high), net in terminals:
            if net == rail:
                target = rail_y
            else:
                target = channel.edge(net, toward_row=False)
                channel.connect(net, tx)
            self.rect(MET1, tx - STRAP / 2, min(pad_low, target), tx + STRAP / 2, max(pad_high, target))

        lowest = min(y, head_end) if not head_up else y - 0.2
        highest = max(y + width, head_end) if head_up else y + width + 0.2
        return x, lowest, x + total, highest, model

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(path)


class Channel:
    """Horizontal met2 tracks; met1 straps drop onto them through one via each."""

    def __init__(self, drawing, nets, y_first, upward):
        self.drawing = drawing
        self.sign = 1 if upward else -1
        step = self.sign * TRACK_PITCH
        self.y = {net: y_first + i * step for i, net in enumerate(nets)}
        self.span = {}
        self.straps = []

    def connect(self, net, x):
        self.drawing.square(VIA1, x, self.y[net], VIA)
        self.straps.append(x)
        self.reach(net, x)

    def reach(self, net, x):
        """Lets a track run out to x without a via, for a via2 from above."""
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def edge(self, net, toward_row):
        return self.y[net] + (-1 if toward_row else 1) * self.sign * TRACK / 2

    def draw(self):
        for net, (low, high) in self.span.items():
            y = self.y[net]
            self.drawing.rect(MET2, low - 0.4, y - TRACK / 2, high + 0.4, y + TRACK / 2)
