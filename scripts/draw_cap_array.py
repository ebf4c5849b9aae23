#!/usr/bin/env python3
"""Draw the cap_array layout (SKY130) into a GDS file."""

import argparse
import pathlib

import gdstk

LAYER = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
PIN = {"met1": (68, 16), "met4": (71, 16)}
LABEL = {"met1": (68, 5), "met4": (71, 5)}

# array grid
UNIT = 3.0
PITCH_X = 4.8
PITCH_Y = 4.6
ROWS, COLUMNS = 16, 16
RING = 1

# Every core column holds one group of 16 units with its own switch slice below, except the
# shared column, which stacks bits 0 to 3 from the bottom and a dummy at the top. The shared
# column sits at the left edge and bit 4 mirrors it at the right edge. The other columns are
# mirrored about the centre, and every bit below 7 is flanked by bit-7 columns, so that each
# bit borders bit 7 about as much as all lower bits together do. A border between a grounded
# and a floating bottom plate moves the carry steps unless it is balanced in this way.
SHARED = "shared"
COLUMN_BITS = [SHARED, 7, 7, 6, 6, 7, 7, 5, 5, 7, 7, 6, 6, 7, 7, 4]
SHARED_ROWS = [0] + [1] * 2 + [2] * 4 + [3] * 8 + [None]
SHARED_COLUMN = COLUMN_BITS.index(SHARED) + 1
RIGHT_RAMP_ROWS = 10

# Two units in the top dummy row load the ramp to vss, so that the code-0 delay stays about two
# LSB behind the onset replica (spice/onset_ramp.spice) at every corner. They are MIM, like the
# replica, so the two track over the cap corners.
PEDESTAL = [(ROWS + 1, COLUMNS // 2), (ROWS + 1, COLUMNS // 2 + 1)]

# The plate tab carries the via2 (or a dummy's via3) beside the capm. Magic wants 1.34 um from
# a capm to any other metal3, which sets both pitches.
TAB_LEFT = -0.44
TAB_BOTTOM = -0.25
TAB_TOP = UNIT + 0.25
VIA_X = -0.35
VIA_Y = 1.5
TRACK = 0.28

# Group tracks leave under the tab of the lowest unit. In the shared column bits 1 to 3 get
# their own lanes under the plates, so a lane only passes under the units of lower bits.
LANE = {0: VIA_X + 0.1, 1: 0.75, 2: 1.75, 3: 2.75}

# switch row
DIFF_TOP = -1.6
SD = 0.29
GATE_L = 0.15
GATE_LINE_Y0 = DIFF_TOP - 6.2
GATE_LINE_PITCH = 0.6

# finger width and fingers of each bit's switch slice (spice/cap_array.spice)
SLICES = {7: (0.88, 2), 6: (0.88, 2), 5: (0.88, 2), 4: (0.88, 2), 3: (0.88, 1), 2: (0.44, 1),
          1: (0.42, 1), 0: (0.42, 1)}
RESET = (5.0, 4)
RESET_COLUMN = SHARED_COLUMN + 1


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, layer, name, x0, y0, x1, y1):
        number, datatype = PIN[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=number, datatype=datatype))
        number, texttype = LABEL[layer]
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=number, texttype=texttype))


def site(row, column):
    """Lower-left corner of a capm; rows and columns count the dummy ring."""
    return column * PITCH_X, row * PITCH_Y


def ramp_dummy(row, column):
    """Dummies tied to the ramp rather than to vss.

    The dummies left of the core are on the ramp, which offsets the extra load to ground of the
    shared column's four tracks. Right of the core the lower ten dummies are on the ramp and the
    rest on vss, so bit 4's column sees about as much ramp as ground beside it. The shared
    column also has a ramp dummy at each end.
    """
    left = column == 0 and 1 <= row <= ROWS
    right = column == COLUMNS + 1 and 1 <= row <= RIGHT_RAMP_ROWS
    return left or right or (column == SHARED_COLUMN and row in (0, ROWS))


def on_ramp(row, column):
    """Whether the top plate of a site is on the ramp."""
    return bit_at(row, column) is not None or ramp_dummy(row, column) or (row, column) in PEDESTAL


def bit_at(row, column):
    """Bit of a site, or None for a dummy."""
    if not (1 <= row <= ROWS and 1 <= column <= COLUMNS):
        return None
    bit = COLUMN_BITS[column - 1]
    return SHARED_ROWS[row - 1] if bit == SHARED else bit


def groups():
    """Bottom-plate nets as (bit, column, lane x offset, lowest row), one per switch slice."""
    found = []
    for column in range(1, COLUMNS + 1):
        if COLUMN_BITS[column - 1] == SHARED:
            for bit in range(4):
                lowest = min(row for row in range(1, ROWS + 1) if bit_at(row, column) == bit)
                found.append((bit, column, LANE[bit], lowest))
        else:
            found.append((COLUMN_BITS[column - 1], column, LANE[0], 1))
    return found


# unit capacitor
def draw_unit(d, x, y, dummy):
    d.box("capm", x, y, x + UNIT, y + UNIT)
    d.box("met3", x - 0.14, y - 0.14, x + UNIT + 0.14, y + UNIT + 0.14)
    d.box("met3", x + TAB_LEFT, y + TAB_BOTTOM, x + 0.2, y + TAB_TOP)
    d.box("met4", x, y, x + UNIT, y + UNIT)
    for i in range(3):
        for j in range(3):
            d.square("via3", x + 0.7 + 0.8 * i, y + 0.7 + 0.8 * j, 0.2)
    if dummy:
        d.box("via3", x + VIA_X, y + VIA_Y - 0.1, x + VIA_X + 0.2, y + VIA_Y + 0.1)
        d.box("met4", x + VIA_X - 0.065, y + VIA_Y - 0.165, x, y + VIA_Y + 0.165)


def draw_via2(d, x, y, offset=VIA_Y):
    d.box("via2", x + VIA_X, y + offset - 0.1, x + VIA_X + 0.2, y + offset + 0.1)


def draw_via1(d, x, y):
    d.square("via1", x, y, 0.15)


# array, dummy ring, top-plate mesh and column tracks
def draw_array(d, bottoms):
    total_rows, total_columns = ROWS + 2 * RING, COLUMNS + 2 * RING
    for row in range(total_rows):
        for column in range(total_columns):
            x, y = site(row, column)
            bit = bit_at(row, column)
            draw_unit(d, x, y, dummy=bit is None and (row, column) not in PEDESTAL)

            # Plates of a group are joined tab to tab in metal3. A met2 track down the column
            # would load every plate to the substrate along its whole length.
            if bit is not None and bit_at(row + 1, column) == bit:
                d.box("met3", x + TAB_LEFT, y + TAB_TOP, x + 0.2, y + PITCH_Y + TAB_BOTTOM)

            # The bottom plates of the ramp-load units reach vss through their neighbours in
            # the dummy row, across metal3 links.
            if (row, column) in PEDESTAL or (row, column + 1) in PEDESTAL:
                d.box("met3", x + UNIT, y + 1.0, x + PITCH_X, y + 2.0)

    # Ramp strips join the units along each row, and run up and down only through the ramp
    # dummies, because every strip over a gap adds ramp load to the substrate. The dummies
    # get the same mesh on vss.
    for row in range(total_rows):
        for column in range(total_columns):
            x, y = site(row, column)
            here = on_ramp(row, column)
            for right, up in ((1, 0), (0, 1)):
                if row + up >= total_rows or column + right >= total_columns:
                    continue
                there = on_ramp(row + up, column + right)
                if here != there:
                    continue
                ends = ((row, column), (row + up, column + right))
                spine = any(ramp_dummy(*end) or end in PEDESTAL for end in ends)
                if here and up and not spine:
                    continue
                if right:
                    d.box("met4", x + UNIT, y + 1.0, x + PITCH_X, y + 2.0)
                else:
                    d.box("met4", x + 1.0, y + UNIT, x + 2.0, y + PITCH_Y)

    # The right column is split between ramp and vss, so a met4 strap outside it joins the top
    # of the vss ring to its bottom-right corner.
    x, _ = site(0, total_columns - 1)
    _, y_top = site(total_rows - 1, 0)
    d.box("met4", x + UNIT + 1.5, 1.0, x + UNIT + 2.5, y_top + 2.0)
    for y_strap in (1.0, y_top + 1.0):
        d.box("met4", x + UNIT, y_strap, x + UNIT + 2.5, y_strap + 1.0)

    # one track from the lowest unit of each group down to its switch
    for bit, column, lane, lowest in groups():
        x, y = site(lowest, column)
        draw_via2(d, x, y)
        x_lane = x + lane
        d.box("met2", x_lane - TRACK / 2, bottoms[bit, column], x_lane + TRACK / 2, y + VIA_Y + 0.19)
        if lane != LANE[0]:
            d.box("met2", x + VIA_X - 0.085, y + VIA_Y - 0.15, x_lane + TRACK / 2, y + VIA_Y + 0.15)


# NMOS with vertical fingers, sources at both ends
def draw_nmos(d, x, finger_width, fingers):
    top = DIFF_TOP
    bottom = top - finger_width
    width = fingers * GATE_L + (fingers + 1) * SD
    d.box("diff", x, bottom, x + width, top)
    d.box("nsdm", x - 0.125, bottom - 0.125, x + width + 0.125, top + 0.125)

    gates = [x + SD + k * (SD + GATE_L) for k in range(fingers)]
    for gate in gates:
        d.box("poly", gate, bottom - 0.25, gate + GATE_L, top + 0.13)
    bar_left = min(gates[0], gates[0] + GATE_L / 2 - 0.165)
    bar_right = max(gates[-1] + GATE_L, gates[0] + GATE_L / 2 + 0.165)
    d.box("poly", bar_left, bottom - 0.6, bar_right, bottom - 0.25)
    gate_x = gates[0] + GATE_L / 2
    gate_y = bottom - 0.425
    d.square("licon", gate_x, gate_y, 0.17)
    d.square("npc", gate_x, gate_y, 0.37)
    d.square("li", gate_x, gate_y, 0.33)
    d.square("mcon", gate_x, gate_y, 0.17)
    d.square("met1", gate_x, gate_y, 0.4)

    # source and drain stripes
    licons = max(1, int((finger_width - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    licon_span = (licons - 1) * 0.34 + 0.17
    licon_bottom = snap(bottom + (finger_width - licon_span) / 2)
    li_bottom, li_top = licon_bottom - 0.08, licon_bottom + licon_span + 0.08
    mcons = max(1, int((li_top - li_bottom - 0.17) / 0.36 + 1e-9) + 1)
    mcon_span = (mcons - 1) * 0.36 + 0.17
    mcon_bottom = snap((li_bottom + li_top - mcon_span) / 2)
    drains = []
    for k in range(fingers + 1):
        centre = x + SD / 2 + k * (SD + GATE_L)
        for n in range(licons):
            d.box("licon", centre - 0.085, licon_bottom + n * 0.34, centre + 0.085,
                  licon_bottom + n * 0.34 + 0.17)
        d.box("li", centre - 0.085, li_bottom, centre + 0.085, li_top)
        for n in range(mcons):
            d.box("mcon", centre - 0.085, mcon_bottom + n * 0.36, centre + 0.085,
                  mcon_bottom + n * 0.36 + 0.17)
        m1_bottom = mcon_bottom - 0.06
        m1_top = mcon_bottom + mcon_span + 0.06
        if k % 2 == 0:
            d.box("met1", centre - 0.13, m1_bottom, centre + 0.13, top + 0.3)
        else:
            m1_bottom = min(m1_bottom, top + 0.1 - 0.6)
            d.box("met1", centre - 0.13, m1_bottom, centre + 0.13, max(m1_top, m1_bottom + 0.6))
            via_y = snap((m1_bottom + max(m1_top, m1_bottom + 0.6)) / 2)
            draw_via1(d, centre, via_y)
            drains.append((centre, via_y))

    # drain bar
    via_y = min(y for _, y in drains)
    d.box("met2", drains[0][0] - 0.16, via_y - TRACK / 2, drains[-1][0] + 0.16, via_y + TRACK / 2)
    return width, (gate_x, gate_y), drains


def device_width(fingers):
    return fingers * GATE_L + (fingers + 1) * SD


def draw_switches(d):
    """Switch slices under the columns, gate lines below them and the ramp reset."""
    bottoms, gates, edges = {}, {}, []
    for bit, column, lane, _ in groups():
        x, _ = site(0, column)
        x_device = x + lane - SD / 2 - (SD + GATE_L)
        width, gate, drains = draw_nmos(d, x_device, *SLICES[bit])
        bottoms[bit, column] = drains[0][1] - TRACK / 2
        gates.setdefault(bit, []).append(gate)
        edges += [x_device, x_device + width]

    # the shared column's slices sit closer than the implant spacing, so they share one nsdm
    x, _ = site(0, SHARED_COLUMN)
    left = x + LANE[0] - SD / 2 - (SD + GATE_L)
    right = x + LANE[3] - SD / 2 - (SD + GATE_L) + device_width(1)
    d.box("nsdm", left - 0.125, DIFF_TOP - max(SLICES[bit][0] for bit in range(4)) - 0.125,
          right + 0.125, DIFF_TOP + 0.125)

    # one gate line per bit, reached by a met1 riser from every slice
    for bit, points in gates.items():
        line_y = GATE_LINE_Y0 - bit * GATE_LINE_PITCH
        xs = [gate_x for gate_x, _ in points]
        d.box("met2", min(xs) - 0.16, line_y - TRACK / 2, max(xs) + 0.16, line_y + TRACK / 2)
        for gate_x, gate_y in points:
            d.box("met1", gate_x - 0.13, line_y - 0.16, gate_x + 0.13, gate_y)
            draw_via1(d, gate_x, line_y)
        gate_x, gate_y = points[0]
        d.pin("met1", f"en{bit}", gate_x - 0.2, gate_y - 0.2, gate_x + 0.2, gate_y + 0.2)

    # ramp reset beside the shared column, reached from the ramp dummy below it
    finger_width, fingers = RESET
    x_column, y0 = site(0, RESET_COLUMN)
    x_shared, _ = site(0, SHARED_COLUMN)
    centre = x_shared + UNIT / 2
    x_reset = snap(x_column + 1.0)
    width, (gate_x, gate_y), drains = draw_nmos(d, x_reset, finger_width, fingers)
    edges += [x_reset, x_reset + width]
    d.pin("met1", "ramp_rst", gate_x - 0.2, gate_y - 0.2, gate_x + 0.2, gate_y + 0.2)
    riser_x = snap((drains[0][0] + drains[-1][0]) / 2)
    land_y = drains[0][1]
    d.square("via2", riser_x, land_y, 0.2)
    d.square("met3", riser_x, land_y, 0.6)
    d.square("via3", riser_x, land_y, 0.2)
    d.box("met4", min(riser_x, centre) - 0.25, land_y - 0.3, max(riser_x, centre) + 0.25, land_y + 0.3)
    d.box("met4", centre - 0.25, land_y - 0.3, centre + 0.25, y0 + 1.0)
    d.pin("met4", "ramp", centre - 0.25, land_y - 0.3, centre + 0.25, land_y + 0.3)

    # vss risers from the bottom corner dummies, which tie the dummy ring through its mesh
    risers = []
    for column in (0, COLUMNS + 1):
        x_corner, _ = site(0, column)
        riser = x_corner + VIA_X + 0.1
        draw_via2(d, x_corner, y0, 0.5)
        d.box("met2", riser - TRACK / 2, DIFF_TOP + 0.34, riser + TRACK / 2, y0 + 0.5 + 0.19)
        draw_via1(d, riser, DIFF_TOP + 0.5)
        risers.append(riser)

    # substrate tap and vss rail over the whole switch row
    left = min(edges + risers) - 1.0
    right = max(risers) + 1.0
    d.box("tap", left, DIFF_TOP + 0.3, right, DIFF_TOP + 0.71)
    d.box("psdm", left - 0.125, DIFF_TOP + 0.175, right + 0.125, DIFF_TOP + 0.835)
    count = int((right - left - 0.17 - 0.24) / 0.34) + 1
    start = snap((left + right - (count - 1) * 0.34 - 0.17) / 2)
    for n in range(count):
        d.box("licon", start + n * 0.34, DIFF_TOP + 0.42, start + n * 0.34 + 0.17, DIFF_TOP + 0.59)
    d.box("li", start - 0.08, DIFF_TOP + 0.34, start + (count - 1) * 0.34 + 0.25, DIFF_TOP + 0.67)
    count = int((right - left - 0.17 - 0.3) / 0.36) + 1
    start = snap((left + right - (count - 1) * 0.36 - 0.17) / 2)
    for n in range(count):
        d.box("mcon", start + n * 0.36, DIFF_TOP + 0.42, start + n * 0.36 + 0.17, DIFF_TOP + 0.59)
    d.box("met1", left, DIFF_TOP + 0.25, right, DIFF_TOP + 0.76)
    d.pin("met1", "vss", left, DIFF_TOP + 0.25, left + 1.0, DIFF_TOP + 0.76)
    return bottoms


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/cap_array.gds")
    args = parser.parse_args()

    d = Drawing("cap_array")
    bottoms = draw_switches(d)
    draw_array(d, bottoms)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(d.cell)
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = d.cell.bounding_box()
    print(f"{out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
