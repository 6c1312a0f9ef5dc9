#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "layout" / "cdac_array.gds"

# sky130 layers
TAP = (65, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
CAPM = (89, 44)

# cell pitch
# Magic keeps met3 1.34 um from any capm but its own, so 2 um units sit 1.5 um apart across
# and 1.9 um apart up, which leaves room for each plate's 0.5 um tab to its via2
PITCH_X = 3.5
PITCH_Y = 3.9
COLUMNS = 16
HALF_GAP = 0.25

# unit sides in um
SIDE = {"binary": 2.0, "offset": 1.0}

# Each gain bit's track lead and port add about 0.62 fF to its load whatever its size (a fit of
# the gain_sweep capacitances at tt), so the smaller bits' units are drawn larger by that share
# to keep the steps binary. The MIM spreads by about 22 % between the corners, which leaves
# about 0.2 fF of it on bit 0
GAIN_SIDES = {"g0": 1.61, "g1": 1.55, "g2": 1.52, "g3": 1.51, "g4": 1.5, "g5": 1.5}

# bottom-plate tracks on met1 below their row's centre, partly under the row below
TRACK_OFFSETS = [-1.65, -2.11, -2.57, -3.03, -3.49]
TRACK_WIDTH = 0.32

# bus order from the array outwards. The gain bits have no bus: each gain row's track ends in its
# port beside the array, where that bit's switch sits
NETS = ["b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "dummy", "o5", "o4", "o3", "o2", "o1", "o0"]
BUS_START = -4.25
# each gain bit's port beside the ring, between it and the first bus, and the shield under each
# gain track, which a tab of the ring's dummy in column -1 ties to the substrate net
GAIN_PORT_X = -3.55
SHIELD_OFFSET = -2.3
SHIELD_WIDTH = 0.26
SHIELD_MET2_WIDTH = 0.5
BUS_SPACE = 0.3

# the three largest bits get wide buses doubled on met3, because their series resistance adds
# to the switches' and the c extraction leaves it out
BUS_WIDTHS = {"b8": 2.0, "b7": 1.0, "b6": 0.6}
PORT_DROP = 2.5


def bus_centres():
    centres = {}
    edge = BUS_START
    for net in NETS:
        width = BUS_WIDTHS.get(net, 0.5)
        centres[net] = edge - width / 2
        edge -= width + BUS_SPACE
    return centres


BUS_CENTRES = bus_centres()


def port_name(net, side):
    if net == "dummy":
        return f"dummy_{side}"
    kind = {"b": "bottom", "o": "offset", "g": "gain"}[net[0]]
    return f"{kind}_{side}{net[1:]}"


# centre row of the binary array, and the upper row of each split trim bit
def mixed_row(prefix):
    return ([prefix + "4"] * 4 + [prefix + "3"] * 2 + [prefix + "2", prefix + "1", prefix + "0"]
            + [prefix + "2"] + [prefix + "3"] * 2 + [prefix + "4"] * 4)


# the point mirror of a mixed row puts a dummy in place of the single unit of bit 0
def mirrored(row, dummy):
    return [dummy if net.endswith("0") else net for net in reversed(row)]


def floorplan():
    rows = {}
    outward = [8, 7, 8, 6, 8, 7, 8, 5, 8, 7, 8, 6, 8, 7, 8]
    for step, bit in enumerate(outward):
        rows[14 - step] = ("binary", [f"b{bit}"] * COLUMNS)
        rows[17 + step] = ("binary", [f"b{bit}"] * COLUMNS)
    rows[15] = ("binary", mixed_row("b"))
    rows[16] = ("binary", mirrored(mixed_row("b"), "dummy"))

    # offset rows above the array, each mirrored below about the centre
    above = {32: ("offset", mixed_row("o")), 33: ("offset", ["o5"] * COLUMNS)}
    for row, (kind, nets) in above.items():
        rows[row] = (kind, nets)
        rows[31 - row] = (kind, mirrored(nets, "short"))

    # gain rows below the offset rows, one bit a row from the array's edge, so that every unit of
    # every gain bit has the same wiring: its own 3.5 um of track, no track of another bit beside
    # it and a shield below, and each bit the same lead to its port. An unselected gain plate is
    # tied to the top plate, so any load of its wiring that does not scale with the bit makes the
    # code steps uneven, and the kit's MIM spreads by about 22 % between the corners while the
    # wiring does not. The trim procedure measures the gain steps, so they need no common centroid
    for row, bit in zip(range(-3, -10, -1), (5, 5, 4, 3, 2, 1, 0)):
        units = min(2 ** bit, COLUMNS)
        rows[row] = ("gain", [f"g{bit}"] * units + [None] * (COLUMNS - units))
    return rows


def check_floorplan(rows):
    expected = {f"b{k}": 2 ** k for k in range(9)}
    expected.update({f"o{k}": 2 ** k for k in range(6)})
    expected.update({f"g{k}": 2 ** k for k in range(6)})
    expected.update({"dummy": 1, "short": 1})
    counts = {}
    sums = {}
    for row, (kind, nets) in rows.items():
        for column, net in enumerate(nets):
            if net is None:
                continue
            counts[net] = counts.get(net, 0) + 1
            x, y = sums.get(net, (0.0, 0.0))
            sums[net] = (x + column - (COLUMNS - 1) / 2, y + row - 15.5)
    if counts != expected:
        sys.exit(f"unit counts {counts} differ from {expected}")

    # every weighted bit of the array and the offset trim but the single units centred exactly
    for net, (x, y) in sums.items():
        if net.endswith("0") or net.startswith("g") or net in ("dummy", "short"):
            continue
        if abs(x) > 1e-9 or abs(y) > 1e-9:
            sys.exit(f"{net} is not common-centroid ({x / counts[net]}, {y / counts[net]})")


class Half:
    def __init__(self, cell, side, mirror):
        self.cell = cell
        self.side = side
        self.mirror = mirror
        self.origin = (COLUMNS + 1) * PITCH_X + HALF_GAP

    def x(self, local):
        return local - self.origin if not self.mirror else self.origin - local

    def rect(self, layer, x0, y0, x1, y1):
        a, b = sorted((self.x(x0), self.x(x1)))
        self.cell.add(gdstk.rectangle((a, y0), (b, y1), layer=layer[0], datatype=layer[1]))

    def via(self, layer, xc, yc):
        size = 0.075 if layer == VIA1 else 0.1
        self.rect(layer, xc - size, yc - size, xc + size, yc + size)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (self.x(x), y), layer=layer[0], texttype=layer[1]))

    def unit(self, column, row, side_um):
        # capm with its met3 plate and a 2 x 2 via3 field, the same for every size
        xc = (column + 0.5) * PITCH_X
        yc = (row + 0.5) * PITCH_Y
        half = side_um / 2
        self.rect(CAPM, xc - half, yc - half, xc + half, yc + half)
        self.rect(MET3, xc - half - 0.14, yc - half - 0.14, xc + half + 0.14, yc + half + 0.14)
        for dx in (-0.2, 0.2):
            for dy in (-0.2, 0.2):
                self.via(VIA3, xc + dx, yc + dy)
        return xc, yc, half

    def short(self, xc, yc, half):
        # tab from the plate down to a via3 clear of the capm, under the met4 above
        bottom = yc - half
        self.rect(MET3, xc - 0.2, bottom - 0.4, xc + 0.2, bottom)
        self.via(VIA3, xc, bottom - 0.24)
        return bottom - 0.24

    def drop(self, xc, yc, half, track):
        # tab, via2, met2 stub and via1 onto the net's track
        bottom = yc - half
        self.rect(MET3, xc - 0.2, bottom - 0.5, xc + 0.2, bottom)
        self.via(VIA2, xc, bottom - 0.3)
        self.rect(MET2, xc - 0.2, track - 0.16, xc + 0.2, bottom)
        self.via(VIA1, xc, track)

    def gain_row(self, row, nets):
        # the bit's units from column 0, each dropping to the bit's track, which runs out to the
        # bit's port; below the track, a shield from the ring's dummy in column -1
        net = nets[0]
        side = GAIN_SIDES[net]
        yc = (row + 0.5) * PITCH_Y
        track = yc + TRACK_OFFSETS[0]
        x_end = 0.0
        for column, unit in enumerate(nets):
            if unit is None:
                continue
            if unit != net:
                sys.exit(f"gain row {row} holds {unit} after {net}")
            xc, _, half = self.unit(column, row, side)
            self.drop(xc, yc, half, track)
            x_end = xc
        self.rect(MET1, GAIN_PORT_X - 0.2, track - TRACK_WIDTH / 2, x_end + 0.2, track + TRACK_WIDTH / 2)
        self.via(VIA1, GAIN_PORT_X, track)

        shield = yc + SHIELD_OFFSET
        tab = -0.5 * PITCH_X + 0.75
        ring_bottom = yc - SIDE["binary"] / 2
        self.rect(MET3, tab - 0.2, ring_bottom - 0.5, tab + 0.2, ring_bottom)
        self.via(VIA2, tab, ring_bottom - 0.3)
        self.rect(MET2, tab - 0.2, shield - 0.2, tab + 0.2, ring_bottom)
        self.via(VIA1, tab, shield)
        self.rect(MET1, tab - 0.2, shield - SHIELD_WIDTH / 2, (COLUMNS - 0.5) * PITCH_X + 0.4,
                  shield + SHIELD_WIDTH / 2)
        self.rect(MET2, tab - 0.2, shield - SHIELD_MET2_WIDTH / 2, (COLUMNS - 0.5) * PITCH_X + 0.4,
                  shield + SHIELD_MET2_WIDTH / 2)
        return net, track

    def draw(self, rows):
        first_row = min(rows)
        last_row = max(rows)
        bus_top = {}

        # ring of shorted dummies on the substrate net
        ring = [(column, row) for row in (first_row - 1, last_row + 1) for column in range(-1, COLUMNS + 1)]
        ring += [(column, row) for column in (-1, COLUMNS) for row in range(first_row, last_row + 1)]
        for column, row in ring:
            self.short(*self.unit(column, row, SIDE["binary"]))
        for row in (first_row - 1, last_row + 1):
            y = (row + 0.5) * PITCH_Y
            self.rect(MET4, -PITCH_X + 0.75, y - 1.42, (COLUMNS + 1) * PITCH_X - 0.75, y + 1.0)
        for column in (-1, COLUMNS):
            x = column * PITCH_X
            self.rect(MET4, x + 0.75, (first_row - 0.5) * PITCH_Y - 1.42,
                      x + 2.75, (last_row + 1.5) * PITCH_Y + 1.0)

        # units and their drops to the row's tracks
        gain_ports = {}
        for row, (kind, nets) in sorted(rows.items()):
            yc = (row + 0.5) * PITCH_Y

            # top-plate strip along the row
            self.rect(MET4, 0.5 * PITCH_X - 0.4, yc - 0.4, (COLUMNS - 0.5) * PITCH_X + 0.4, yc + 0.4)

            if kind == "gain":
                net, y = self.gain_row(row, nets)
                gain_ports.setdefault(net, []).append(y)
                continue
            present = [net for net in NETS if net in nets]
            if len(present) > len(TRACK_OFFSETS):
                sys.exit(f"row {row} needs {len(present)} tracks")
            tracks = {net: yc + TRACK_OFFSETS[index] for index, net in enumerate(present)}
            reach = {}
            for column, net in enumerate(nets):
                xc, yc, half = self.unit(column, row, SIDE[kind])
                if net == "short":
                    y = self.short(xc, yc, half)
                    self.rect(MET4, xc - 0.3, y - 0.165, xc + 0.3, yc)
                    continue
                self.drop(xc, yc, half, tracks[net])
                reach[net] = max(reach.get(net, 0.0), xc)

            # tracks out to the buses
            for net, x_end in reach.items():
                y = tracks[net]
                bus = BUS_CENTRES[net]
                self.rect(MET1, bus - 0.2, y - TRACK_WIDTH / 2, x_end + 0.2, y + TRACK_WIDTH / 2)
                self.via(VIA1, bus, y)
                bus_top[net] = max(bus_top.get(net, y), y)

        # top-plate spines between columns
        bottom = (first_row + 0.5) * PITCH_Y - 0.4
        top = (last_row + 0.5) * PITCH_Y + 0.4
        for column in (4, 8, 12):
            self.rect(MET4, column * PITCH_X - 0.3, bottom, column * PITCH_X + 0.3, top)
        self.label(MET4_LABEL, f"top_{self.side}", 8 * PITCH_X, (first_row + 0.5) * PITCH_Y)

        # gain ports, a bit's rows joined beside the ring
        for net, ys in gain_ports.items():
            self.rect(MET2, GAIN_PORT_X - 0.25, min(ys) - 0.25, GAIN_PORT_X + 0.25, max(ys) + 0.25)
            self.label(MET2_LABEL, port_name(net, self.side), GAIN_PORT_X, min(ys))

        # buses down to the ports
        port_y = (first_row - 1) * PITCH_Y - PORT_DROP
        for net, y in bus_top.items():
            bus = BUS_CENTRES[net]
            width = BUS_WIDTHS.get(net, 0.5)
            self.rect(MET2, bus - width / 2, port_y, bus + width / 2, y + 0.2)
            if net in BUS_WIDTHS:
                self.rect(MET3, bus - width / 2, port_y, bus + width / 2, y + 0.2)
                columns = int((width - 0.37) / 0.4) + 1
                for row in range(int((y - port_y - 0.2) / 1.0)):
                    for column in range(columns):
                        self.via(VIA2, bus + 0.4 * (column - (columns - 1) / 2), port_y + 0.5 + row)
            self.label(MET2_LABEL, port_name(net, self.side), bus, port_y + 0.3)
        return first_row, last_row


def main():
    rows = floorplan()
    check_floorplan(rows)

    library = gdstk.Library("waitwin", unit=1e-6, precision=1e-9)
    cell = library.new_cell("cdac_array")
    first_row = last_row = 0
    for side, mirror in (("p", False), ("n", True)):
        first_row, last_row = Half(cell, side, mirror).draw(rows)

    # the two inner ring columns share one met4 strip, which joins the substrate net
    bottom = (first_row - 0.5) * PITCH_Y - 1.42
    top = (last_row + 1.5) * PITCH_Y + 1.0
    reach = PITCH_X - 0.75 + HALF_GAP
    cell.add(gdstk.rectangle((-reach, bottom), (reach, top), layer=MET4[0], datatype=MET4[1]))
    cell.add(gdstk.Label("vss", (0, (bottom + top) / 2), layer=MET4_LABEL[0], texttype=MET4_LABEL[1]))

    # substrate tap under the ring, tied to the ring through one via stack
    def add(layer, x0, y0, x1, y1):
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    span = COLUMNS * PITCH_X + HALF_GAP + 0.75
    tap_top = bottom - 2.9
    add(TAP, -span, tap_top - 0.41, span, tap_top)
    add(PSDM, -span - 0.125, tap_top - 0.535, span + 0.125, tap_top + 0.125)
    add(LI, -span, tap_top - 0.41, span, tap_top)
    add(MET1, -span, tap_top - 0.41, span, tap_top)
    for index in range(int((2 * span - 0.5) / 0.5) + 1):
        x = -span + 0.25 + 0.5 * index
        add(LICON, x - 0.085, tap_top - 0.29, x + 0.085, tap_top - 0.12)
        add(MCON, x - 0.085, tap_top - 0.29, x + 0.085, tap_top - 0.12)
    stack = bottom - 1.7
    add(MET1, -0.9, tap_top - 0.41, -0.3, stack + 0.3)
    add(VIA1, -0.675, stack - 0.075, -0.525, stack + 0.075)
    add(MET2, -0.9, stack - 0.3, 0.9, stack + 0.3)
    add(VIA2, -0.1, stack - 0.1, 0.1, stack + 0.1)
    add(MET3, -0.9, stack - 0.3, 0.9, stack + 0.3)
    add(VIA3, 0.5, stack - 0.1, 0.7, stack + 0.1)
    add(MET4, -reach, stack - 0.3, reach, bottom)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
