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
ROWS, COLUMNS = 15, 17
RING = 1

# The plate tab carries the via2 (or a dummy's via3) beside the capm. Magic wants 1.34 um from
# a capm to any other metal3, which sets both pitches.
TAB_LEFT = -0.44
TAB_BOTTOM = -0.25
TAB_TOP = UNIT + 0.25
VIA_X = -0.35
SLOT_Y0 = -0.04
SLOT_PITCH = 0.44
TRACK = 0.28

# Bottom-plate buses run down under the centre column, big bits on the outside of the bundle.
BUS_ORDER = [7, 5, 3, 1, 0, 2, 4, 6]
BUS_PITCH = 0.6
BUS_WIDTH = 0.3

# switch row
FANOUT_Y0 = -0.9
FANOUT_PITCH = 0.6
DIFF_TOP = -6.6
SD = 0.29
GATE_L = 0.15
DEVICE_GAP = 2.0

# bit: finger width, fingers (spice/cap_array.spice); each side is listed from the bundle outwards
SWITCHES = {7: (3.52, 4), 6: (3.52, 2), 5: (1.76, 2), 4: (1.76, 1), 3: (0.88, 1), 2: (0.44, 1),
            1: (0.42, 1), 0: (0.42, 1)}
LEFT_SWITCHES = [7, 6, 5]
RIGHT_SWITCHES = [0, 1, 2, 3, 4]
RESET = (5.0, 4)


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


def bit_map():
    """Bit of each core site in raster order.

    Sites are taken in pairs that mirror each other through the centre site, nearest pairs first,
    so every bit is a ring about the centre and its bottom-plate wiring grows with its size.
    """
    sites = ROWS * COLUMNS
    centre = sites // 2
    row_c, column_c = divmod(centre, COLUMNS)

    def distance(index):
        row, column = divmod(index, COLUMNS)
        return ((row - row_c) * PITCH_Y) ** 2 + ((column - column_c) * PITCH_X) ** 2

    bits = [0] * sites
    order = sorted(range(centre), key=lambda index: (distance(index), index))
    for rank, index in enumerate(order):
        bit = (rank + 1).bit_length()
        bits[index] = bits[sites - 1 - index] = bit
    return bits


def bus_x(bit):
    x, _ = site(0, (COLUMNS + 1) // 2)
    return x - 0.1 + BUS_ORDER.index(bit) * BUS_PITCH


def site(row, column):
    """Lower-left corner of a capm; rows and columns count the dummy ring."""
    return column * PITCH_X, row * PITCH_Y


def slot_y(y, slot):
    return y + SLOT_Y0 + slot * SLOT_PITCH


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
        d.box("via3", x + VIA_X, y + 1.4, x + VIA_X + 0.2, y + 1.6)
        d.box("met4", x + VIA_X - 0.065, y + 1.335, x, y + 1.665)


def draw_via2(d, x, y, slot):
    centre = slot_y(y, slot)
    d.box("via2", x + VIA_X, centre - 0.1, x + VIA_X + 0.2, centre + 0.1)


def draw_via1(d, x, y):
    d.square("via1", x, y, 0.15)


def bottom_plate_wiring(bits):
    """Track runs, row-to-row links and the bus tap of every bit.

    A run is a row's stretch of neighbouring units of one bit, and its track lies under those
    units only, so a bottom plate never runs under another bit's plate or beside its track.
    Runs of a bit are joined by short links where they touch in adjacent rows, and each joined
    group is tapped by the bit's bus under the centre column.
    """
    centre_column = (COLUMNS + 1) // 2
    bit_at = {(row, column): bits[(row - 1) * COLUMNS + column - 1]
              for row in range(1, ROWS + 1) for column in range(1, COLUMNS + 1)}
    runs = []
    for row in range(1, ROWS + 1):
        column = 1
        while column <= COLUMNS:
            last = column
            while last < COLUMNS and bit_at[row, last + 1] == bit_at[row, column]:
                last += 1
            runs.append([row, bit_at[row, column], column, last])
            column = last + 1

    # candidate links between touching runs of a bit in adjacent rows
    candidates = []
    for lower, run in enumerate(runs):
        for upper, other in enumerate(runs):
            if other[0] == run[0] + 1 and other[1] == run[1]:
                shared = [column for column in range(max(run[2], other[2]), min(run[3], other[3]) + 1)
                          if bit_at[run[0], column] == run[1] == bit_at[other[0], column]]
                if shared:
                    candidates.append((lower, upper, shared))

    # A run stretched to a tap may cross a link, so links that find no free column are dropped
    # and their runs are tapped on their own.
    allowed = candidates
    while True:
        wired = [list(run) for run in runs]
        parent = list(range(len(wired)))

        def root(index):
            while parent[index] != index:
                index = parent[index]
            return index

        for lower, upper, _ in allowed:
            parent[root(lower)] = root(upper)

        taps = []
        for group in sorted({root(index) for index in range(len(wired))}):
            own = sorted((run for index, run in enumerate(wired) if root(index) == group),
                         key=lambda run: run[0])
            crossing = [run for run in own if run[2] <= centre_column <= run[3]]
            if crossing:
                taps.append(crossing[0])
            else:
                run = min(own, key=lambda run: (run[0], min(abs(run[2] - centre_column),
                                                            abs(run[3] - centre_column))))
                run[2], run[3] = min(run[2], centre_column), max(run[3], centre_column)
                taps.append(run)

        def blocked(row, bit, column):
            for other_row, other_bit, first, last in wired:
                above = other_row == row and other_bit > bit
                below = other_row == row + 1 and other_bit < bit
                if (above or below) and first <= column <= last:
                    return True
            return False

        links, kept = [], []
        for lower, upper, shared in allowed:
            row, bit = runs[lower][0], runs[lower][1]
            free = [column for column in shared if not blocked(row, bit, column)]
            if free:
                links.append((row, free[0], bit))
                kept.append((lower, upper, shared))
        if len(kept) == len(allowed):
            break
        allowed = kept
    runs = wired
    return runs, links, taps


# array, dummy ring and top-plate mesh
def draw_array(d, bits, exit_column):
    total_rows, total_columns = ROWS + 2 * RING, COLUMNS + 2 * RING
    for row in range(total_rows):
        for column in range(total_columns):
            x, y = site(row, column)
            core = 1 <= row <= ROWS and 1 <= column <= COLUMNS
            draw_unit(d, x, y, dummy=not core)
            if core:
                draw_via2(d, x, y, bits[(row - 1) * COLUMNS + column - 1])
            elif row == 0:
                draw_via2(d, x, y, 0)

    # ramp mesh over the core, vss ring over the dummies
    for row in range(total_rows):
        for column in range(total_columns):
            x, y = site(row, column)
            core = 1 <= row <= ROWS and 1 <= column <= COLUMNS
            ring_row = row in (0, total_rows - 1)
            ring_column = column in (0, total_columns - 1)
            right_core = core and column < COLUMNS
            ramp_exit = row == 0 and column == exit_column
            right_ring = ring_row and column < total_columns - 1 and not ramp_exit
            if right_core or right_ring:
                d.box("met4", x + UNIT, y + 1.0, x + PITCH_X, y + 2.0)
            up_core = core and row < ROWS
            up_ring = ring_column and row < total_rows - 1
            if up_core or up_ring:
                d.box("met4", x + 1.0, y + UNIT, x + 2.0, y + PITCH_Y)

    # bottom-plate tracks, links and bus taps
    runs, links, taps = bottom_plate_wiring(bits)
    for row, bit, first, last in runs:
        centre = slot_y(site(row, 0)[1], bit)
        left = site(row, first)[0] + VIA_X - 0.085
        right = site(row, last)[0] + VIA_X + 0.285
        if [row, bit, first, last] in taps:
            left, right = min(left, bus_x(bit) - 0.16), max(right, bus_x(bit) + 0.16)
            draw_via1(d, bus_x(bit), centre)
        d.box("met2", left, centre - TRACK / 2, right, centre + TRACK / 2)
    for row, column, bit in links:
        x, y = site(row, column)
        x_link = x + VIA_X + 0.1
        d.box("met2", x_link - TRACK / 2, slot_y(y, bit) - TRACK / 2, x_link + TRACK / 2,
              slot_y(y + PITCH_Y, bit) + TRACK / 2)

    # vss strap under the bottom dummy row
    _, y0 = site(0, 0)
    right, _ = site(0, total_columns - 1)
    centre = slot_y(y0, 0)
    d.box("met2", VIA_X - 0.085, centre - TRACK / 2, right + UNIT, centre + TRACK / 2)
    return {bit: max(run[0] for run in taps if run[1] == bit) for bit in range(8)}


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
    gate_pin = (gate_x - 0.2, gate_y - 0.2, gate_x + 0.2, gate_y + 0.2)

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

    # drain bar and riser position
    via_y = min(y for _, y in drains)
    d.box("met2", drains[0][0] - 0.16, via_y - TRACK / 2, drains[-1][0] + 0.16, via_y + TRACK / 2)
    riser_x = snap((drains[0][0] + drains[-1][0]) / 2)
    return width, gate_pin, riser_x, via_y


def device_width(fingers):
    return fingers * GATE_L + (fingers + 1) * SD


def exit_x(column):
    """Centre of the gap right of a bottom dummy, where the ramp strip leaves the ring."""
    x, _ = site(0, column)
    return snap(x + UNIT + (PITCH_X + TAB_LEFT + 0.065 - UNIT) / 2)


def switch_plan():
    places = {}
    x = bus_x(BUS_ORDER[-1]) + BUS_WIDTH / 2 + DEVICE_GAP
    for bit in RIGHT_SWITCHES:
        places[bit] = snap(x)
        x += device_width(SWITCHES[bit][1]) + DEVICE_GAP
    left = bus_x(BUS_ORDER[0]) - BUS_WIDTH / 2 - DEVICE_GAP
    for bit in LEFT_SWITCHES:
        left -= device_width(SWITCHES[bit][1])
        places[bit] = snap(left)
        left -= DEVICE_GAP
    half_reset = device_width(RESET[1]) / 2
    column = next(c for c in range(COLUMNS + 1) if exit_x(c) - half_reset >= x)
    return places, column


def draw_switches(d, places, exit_column, top_row):
    _, y0 = site(0, 0)

    # Lines are stacked so that a device farther from the bundle gets a higher line, which keeps
    # every riser clear of the other lines on its side.
    levels = list(reversed(RIGHT_SWITCHES)) + list(reversed(LEFT_SWITCHES))
    for bit, x in places.items():
        finger_width, fingers = SWITCHES[bit]
        _, gate_pin, riser_x, via_y = draw_nmos(d, x, finger_width, fingers)
        d.pin("met1", f"en{bit}", *gate_pin)
        line_y = y0 + FANOUT_Y0 - levels.index(bit) * FANOUT_PITCH
        x_bus = bus_x(bit)
        d.box("met2", riser_x - TRACK / 2, via_y - TRACK / 2, riser_x + TRACK / 2, line_y + TRACK / 2)
        d.box("met2", min(x_bus - 0.16, riser_x - TRACK / 2), line_y - TRACK / 2,
              max(x_bus + 0.16, riser_x + TRACK / 2), line_y + TRACK / 2)
        draw_via1(d, x_bus, line_y)
        top = slot_y(site(top_row[bit], 0)[1], bit)
        d.box("met1", x_bus - BUS_WIDTH / 2, line_y - 0.16, x_bus + BUS_WIDTH / 2, top + 0.16)

    # ramp reset under the exit gap of the dummy ring
    finger_width, fingers = RESET
    centre = exit_x(exit_column)
    x_reset = snap(centre - device_width(fingers) / 2)
    width, gate_pin, riser_x, via_y = draw_nmos(d, x_reset, finger_width, fingers)
    d.pin("met1", "ramp_rst", *gate_pin)
    land_y = y0 - 3.0
    d.box("met2", riser_x - TRACK / 2, via_y - TRACK / 2, riser_x + TRACK / 2, land_y + 0.2)
    d.square("via2", riser_x, land_y, 0.2)
    d.square("met3", riser_x, land_y, 0.6)
    d.square("via3", riser_x, land_y, 0.2)
    d.box("met4", min(riser_x, centre) - 0.25, land_y - 0.3, max(riser_x, centre) + 0.25, land_y + 0.3)
    _, y1 = site(1, 0)
    d.box("met4", centre - 0.25, land_y - 0.3, centre + 0.25, y1 + 2.0)
    d.pin("met4", "ramp", centre - 0.25, land_y - 0.3, centre + 0.25, land_y + 0.3)

    # substrate tap and vss rail over the whole switch row
    left = min(places.values()) - 1.5
    right = x_reset + width + 1.5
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

    # vss riser to the strap under the dummy row
    riser = right - 0.5
    draw_via1(d, riser, DIFF_TOP + 0.5)
    d.box("met2", riser - TRACK / 2, DIFF_TOP + 0.34, riser + TRACK / 2, slot_y(y0, 0) + TRACK / 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/cap_array.gds")
    args = parser.parse_args()

    d = Drawing("cap_array")
    places, exit_column = switch_plan()
    top_row = draw_array(d, bit_map(), exit_column)
    draw_switches(d, places, exit_column, top_row)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(d.cell)
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = d.cell.bounding_box()
    print(f"{out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
