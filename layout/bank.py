import math

import gdstk

from parts import (CUT, LICON, TAP, cuts, label, mim, nfet, ntap, nwell, pfet, ptap_ring, rect, res_high_po, snap,
                   via_stack)

# MIM ARRAY
UNIT = 7.75  # 0.125 pF unit
PITCH = 9.35  # capm 1.6 apart keeps a neighbour's plate 1.34 from the capm, as Magic's capm.11 asks
PLATE = 0.2  # met3 beyond capm, as parts.mim draws it
INNER = 7.5  # centre line to the inner capm edge
COLUMNS = 3
ROWS = 5

# Bit of each unit of the left half, top row first and the column next to the centre line first. Every bit
# but bit 1 reaches the centre column on met3; bit 1 reaches it through a lane under the bottom row.
BITS = [
    [3, 3, 3],
    [3, 3, 3],
    [3, 3, 2],
    [2, 2, 2],
    [0, 1, 1],
]
LANE = (-3.4, -1.4)  # bit 1, 1.4 below the bottom capm

# SWITCHES
FINGER = 3.75
LENGTH = 0.15
FINGERS = {0: 4, 1: 8, 2: 16, 3: 32}
HALF_GAP = 0.3  # diffusion of the two halves apart, nsdm joined over the gap
BUS = 1.5  # drain and source buses, met2 and met3
BUS_GAP = 0.55  # diffusion to bus
JOIN_GAP = 0.3  # last strip to the gate join
JOIN = 0.5
RING_GAP = 0.6
SWITCH_CENTRE = {0: 4.3, 1: sum(LANE) / 2, 2: 13.225, 3: 31.925}  # y of each switch's middle, bit 0 clear of bit 1

# Band lines on met4 run down the centre column from each switch's gate to its inverter and the port.
BAND_X = {3: -1.2, 2: -0.4, 0: 0.4, 1: 1.2}
BAND_WIDTH = 0.4

# BIAS
ORDER = [3, 2, 0, 1]  # lanes, resistors and inverters, from the centre outwards or left to right
LANE_X = [-4.65, -5.35, -6.05, -6.75]
LANE_WIDTH = 0.34
JOG_Y = [-6.0, -6.9, -7.8, -8.7]
JOG_WIDTH = 0.4
RES_X = [-8.0, -10.5, -13.0, -15.5]
RES_WIDTH = 0.35
RES_LENGTH = 20.5
RES_BOTTOM = -32.3  # lower end of the bodies
BIAS_Y = {3: -35.4, 2: -36.2, 0: -37.0, 1: -37.8}
BIAS_WIDTH = 0.4
INVERTER_X = {3: -4.5, 2: -1.5, 0: 1.5, 1: 4.5}
BAND_JOG_Y = {3: -10.0, 2: -11.0, 0: -11.0, 1: -10.0}
V60_Y = -39.6  # n-tap rail
PMOS_Y = -41.3
NMOS_Y = -44.3
V04_Y = NMOS_Y - 0.5  # met1 line of the inverters' NMOS sources, 0.35 um from the ring and the drains
V04_WIDTH = 0.3
GATE_STACK = 0.6  # band stack left of the inverter's gate
PMOS_BAR_GAP = 0.25  # the inverter's poly contact from its p+ diffusion, as Magic asks (licon.9 with psdm.5a)


def _copy(cell, source, rotation=0, offset=(0, 0), mirror=False):
    for polygon in source.polygons:
        shape = polygon.copy()
        if mirror:
            shape.mirror((0, 0), (0, 1))
        if rotation:
            shape.rotate(rotation)
        shape.translate(*offset)
        cell.add(shape)


def _switch(bit):
    """Switch of one bit, drawn upright: drains (dp) to the top bus, sources (dn) to the bottom bus.

    Returns the scratch cell and the diffusion width along x. Turned a quarter to the left, the drains face the
    left half and the sources the right half.
    """
    cell = gdstk.Cell(f"switch{bit}")

    # HALVES
    # The second half mirrors the first, so dp and dn get equal strips and equal junctions
    half = FINGERS[bit] // 2
    nets = [["dn", "dp"][index % 2] for index in range(half + 1)]
    gates = ["band"] * half
    first = nfet(cell, 0, 0, FINGER, LENGTH, nets, gates, top={"band"}, bottom={"band"})
    start = first["box"][2] + HALF_GAP
    mirrored = [{"dn": "dp", "dp": "dn"}[net] for net in nets]
    second = nfet(cell, start, 0, FINGER, LENGTH, mirrored, gates, top={"band"}, bottom={"band"})
    rect(cell, "nsdm", first["box"][2], -0.125, start, FINGER + 0.125)
    device = {"strips": first["strips"] + second["strips"], "bars": first["bars"] + second["bars"]}
    width = second["box"][2]

    # BUSES
    top = (FINGER + BUS_GAP, FINGER + BUS_GAP + BUS)
    bottom = (-BUS_GAP - BUS, -BUS_GAP)
    via_stack(cell, 0, top[0], width, top[1], "met2", "met3")
    via_stack(cell, 0, bottom[0], width, bottom[1], "met2", "met3")

    # COMBS
    # Drain strips rise to their bus on met2 from the middle of the finger and source strips fall to theirs, so
    # the two combs never run side by side and add little to the off switch's capacitance
    size, space, _ = CUT["via1"]
    for net, centre in device["strips"]:
        if net == "dp":
            low, high = FINGER / 2 + 0.1, top[0] + 0.1
            cuts(cell, "via1", centre - 0.13, low, centre + 0.13, FINGER - 0.02, size, space, 0.055, 0.085)
        else:
            low, high = bottom[1] - 0.1, FINGER / 2 - 0.1
            cuts(cell, "via1", centre - 0.13, 0.02, centre + 0.13, high, size, space, 0.055, 0.085)
        rect(cell, "met2", centre - 0.13, low, centre + 0.13, high)

    # GATE JOIN
    # Both bars meet beyond the last strip, where the band line comes down on met4
    join = (width + JOIN_GAP, width + JOIN_GAP + JOIN)
    pads = device["bars"]
    low = min(bar[3] for bar in pads)
    high = max(bar[5] for bar in pads)
    rect(cell, "met1", join[0], low, join[1], high)
    for _, _, x0, y0, x1, y1 in pads:
        rect(cell, "met1", x1 - 0.1, y0, join[0] + 0.1, y1)
    stack = FINGER / 2 - BAND_X[bit]
    via_stack(cell, join[0], stack - JOIN / 2, join[1], stack + JOIN / 2, "met1", "met4")

    # SUBSTRATE RING
    ring_y0 = low - 0.35 - TAP
    ptap_ring(cell, -RING_GAP - TAP, ring_y0, join[1] + RING_GAP + TAP, FINGER - ring_y0, metal="li")
    return cell, width


def _place_switch(cell, bit):
    """Turn the switch a quarter to the left and centre its diffusion on x = 0 and its middle on its row."""
    scratch, width = _switch(bit)
    offset = (FINGER / 2, SWITCH_CENTRE[bit] - width / 2)
    _copy(cell, scratch, rotation=math.pi / 2, offset=offset)
    return SWITCH_CENTRE[bit] - width / 2, SWITCH_CENTRE[bit] + width / 2


def _unit_box(row, column):
    """capm of one unit in the left half."""
    right = -INNER - column * PITCH
    bottom = (ROWS - 1 - row) * PITCH
    return right - UNIT, bottom, right, bottom + UNIT


def _half(spans):
    """The left half: capacitors, plates, bridges to the drain buses, lanes and resistors to ground or v60."""
    cell = gdstk.Cell("half")

    # UNITS
    for row in range(ROWS):
        for column in range(COLUMNS):
            x0, y0, _, _ = _unit_box(row, column)
            mim(cell, x0, y0, UNIT, UNIT)

    # PLATES
    # Neighbours of one bit share their met3 bottom plate
    for row in range(ROWS):
        for column in range(COLUMNS):
            x0, y0, x1, y1 = _unit_box(row, column)
            if column + 1 < COLUMNS and BITS[row][column + 1] == BITS[row][column]:
                rect(cell, "met3", x0 - PITCH + UNIT, y0 - PLATE, x0, y1 + PLATE)
            if row + 1 < ROWS and BITS[row + 1][column] == BITS[row][column]:
                rect(cell, "met3", x0 - PLATE, y0 - PITCH + UNIT, x1 + PLATE, y0)
                if column + 1 < COLUMNS and BITS[row][column + 1] == BITS[row + 1][column + 1] == BITS[row][column]:
                    rect(cell, "met3", x0 - PITCH + UNIT, y0 - PITCH + UNIT, x0, y0)

    # LANE OF BIT 1
    outer = _unit_box(0, COLUMNS - 1)[0] - PLATE
    rect(cell, "met3", outer, LANE[0], -3.5, LANE[1])
    for column in range(COLUMNS):
        if BITS[ROWS - 1][column] == 1:
            x0, y0, x1, _ = _unit_box(ROWS - 1, column)
            rect(cell, "met3", x0 - PLATE, LANE[1] - 0.1, x1 + PLATE, y0)

    # BRIDGES
    # Each switch's drain bus reaches the plate of its bit on met3 across the lanes, and drops to its own lane
    size, space, _ = CUT["via2"]
    for index, bit in enumerate(ORDER):
        low, high = spans[bit]
        if bit == 1:
            low, high = LANE
        else:
            rect(cell, "met3", -INNER - 0.1, low, -3.5, high)
        lane = LANE_X[index]
        top = high - 0.1
        cuts(cell, "via2", lane - LANE_WIDTH / 2, low + 0.1, lane + LANE_WIDTH / 2, top, size, space, 0.05, 0.1)
        rect(cell, "met2", lane - LANE_WIDTH / 2, JOG_Y[index] - JOG_WIDTH / 2, lane + LANE_WIDTH / 2, top)

    # RESISTORS
    for index, bit in enumerate(ORDER):
        lane = LANE_X[index]
        jog = JOG_Y[index]
        centre = RES_X[index]
        x = centre - RES_WIDTH / 2
        lower, upper = res_high_po(cell, x, RES_BOTTOM, RES_WIDTH, RES_LENGTH)

        # lane to the upper head: via1 at the lane's foot, met1 jog, met2 down into the head
        _via1(cell, lane - LANE_WIDTH / 2, jog - JOG_WIDTH / 2, lane + LANE_WIDTH / 2, jog + JOG_WIDTH / 2)
        rect(cell, "met1", centre - RES_WIDTH / 2, jog - JOG_WIDTH / 2, lane + LANE_WIDTH / 2, jog + JOG_WIDTH / 2)
        rect(cell, "met2", upper[0], upper[1], upper[2], jog + JOG_WIDTH / 2)
        _via1(cell, upper[0], jog - JOG_WIDTH / 2, upper[2], jog + JOG_WIDTH / 2)
        _via1(cell, *upper)

        # lower head down to the bias line of its bit
        line = BIAS_Y[bit]
        rect(cell, "met2", lower[0], line - BIAS_WIDTH / 2, lower[2], lower[3])
        _via1(cell, *lower)
        _via1(cell, lower[0], line - BIAS_WIDTH / 2, lower[2], line + BIAS_WIDTH / 2)
    return cell


def _via1(cell, x0, y0, x1, y1):
    """via1 cuts in a box that already has met1 and met2, with the narrow enclosure where the box is tight."""
    size, space, margin = CUT["via1"]
    margin_x = min(margin, (x1 - x0 - size) / 2)
    margin_y = min(margin, (y1 - y0 - size) / 2)
    if cuts(cell, "via1", x0, y0, x1, y1, size, space, margin_x, margin_y) == 0:
        raise ValueError(f"no via1 fits in {x1 - x0:.3f} x {y1 - y0:.3f} um")


def _inverter_left(bit):
    """Left edge of an inverter's diffusions, centred on its column."""
    return INVERTER_X[bit] - (2 * 0.285 + LENGTH) / 2


def _inverter(cell, bit):
    """bias = not band, from v60 to v04; the PMOS sits in the shared n-well over the NMOS."""
    centre = INVERTER_X[bit]
    x = _inverter_left(bit)
    pmos = pfet(cell, x, PMOS_Y, 1.0, LENGTH, ["v60", "bias"], ["band"], bottom={"band"}, bar_gap=PMOS_BAR_GAP)
    _, _, px0, py0, px1, _ = pmos["bars"][0]
    nmos = nfet(cell, x, NMOS_Y, 1.0, LENGTH, ["v04", "bias"], ["band"], top={"band"})
    (_, source), (_, drain) = pmos["strips"]

    # GATE
    ny1 = nmos["bars"][0][5]
    rect(cell, "met1", px0, ny1 - 0.05, px1, py0 + 0.05)
    stack_x = centre - GATE_STACK
    middle = (ny1 + py0) / 2
    rect(cell, "met1", stack_x - 0.25, middle - 0.25, px1, middle + 0.25)
    via_stack(cell, stack_x - 0.25, middle - 0.25, stack_x + 0.25, middle + 0.25, "met1", "met4")

    # DRAIN TO THE BIAS LINE
    line = BIAS_Y[bit]
    rect(cell, "met2", drain - 0.13, NMOS_Y + 0.02, drain + 0.13, line + BIAS_WIDTH / 2)
    size, space, _ = CUT["via1"]
    for bottom in (NMOS_Y, PMOS_Y):
        cuts(cell, "via1", drain - 0.13, bottom + 0.02, drain + 0.13, bottom + 0.98, size, space, 0.055, 0.085)
    _via1(cell, drain - 0.13, line - BIAS_WIDTH / 2, drain + 0.13, line + BIAS_WIDTH / 2)

    # SOURCES
    rect(cell, "met1", source - 0.13, PMOS_Y + 0.5, source + 0.13, V60_Y)
    return stack_x, source


def draw(library):
    cell = library.new_cell("krivco_bank")

    # SWITCHES
    spans = {bit: _place_switch(cell, bit) for bit in FINGERS}

    # HALVES
    half = _half(spans)
    _copy(cell, half)
    _copy(cell, half, mirror=True)

    # TANK SHEETS
    outer = _unit_box(0, COLUMNS - 1)[0]
    top = _unit_box(0, 0)[3]
    ring_top = top + PLATE + 1.2
    for sign in (-1, 1):
        x0, x1 = sorted((sign * (INNER + 0.195), sign * (-outer - 0.195)))
        rect(cell, "met4", x0, 0.195, x1, ring_top + TAP)

    # BIAS LINES
    span = -RES_X[-1] + 0.5
    for bit, line in BIAS_Y.items():
        rect(cell, "met1", -span, line - BIAS_WIDTH / 2, span, line + BIAS_WIDTH / 2)

    # INVERTERS AND BAND LINES
    well = (INVERTER_X[3] - 1.4, PMOS_Y - 0.9, INVERTER_X[1] + 1.4, V60_Y + 0.5)
    nwell(cell, *well)
    ntap(cell, well[0] + 0.3, V60_Y - 0.15, well[2] - 0.3, V60_Y + 0.15 + 0.05)
    ring_bottom = NMOS_Y - 1.0 - TAP
    for bit in FINGERS:
        stack_x, source = _inverter(cell, bit)
        start = spans[bit][1] + JOIN_GAP
        x = BAND_X[bit]
        jog = BAND_JOG_Y[bit]
        rect(cell, "met4", x - BAND_WIDTH / 2, jog - BAND_WIDTH / 2, x + BAND_WIDTH / 2, start + JOIN)
        rect(cell, "met4", min(x, stack_x) - BAND_WIDTH / 2, jog - BAND_WIDTH / 2, max(x, stack_x) + BAND_WIDTH / 2,
             jog + BAND_WIDTH / 2)
        rect(cell, "met4", stack_x - BAND_WIDTH / 2, ring_bottom, stack_x + BAND_WIDTH / 2, jog + BAND_WIDTH / 2)
        label(cell, "met4", f"band{bit}", stack_x, ring_bottom + TAP / 2)
        rect(cell, "met1", source - 0.13, V04_Y - V04_WIDTH / 2, source + 0.13, NMOS_Y + 0.5)

    # ON-STATE REST LEVEL
    # One met1 line under the inverters takes their NMOS sources to v04, in the gap above the substrate ring
    ends = [_inverter_left(bit) for bit in FINGERS]
    rect(cell, "met1", min(ends) - 0.3, V04_Y - V04_WIDTH / 2, max(ends) + 0.5, V04_Y + V04_WIDTH / 2)

    # SUBSTRATE RING
    left = outer - PLATE - 1.2 - TAP
    ptap_ring(cell, left, ring_bottom, -left, ring_top + TAP)

    # PORTS
    label(cell, "met4", "tankp", -INNER - UNIT / 2, ring_top + TAP / 2)
    label(cell, "met4", "tankn", INNER + UNIT / 2, ring_top + TAP / 2)
    label(cell, "met1", "v60", 0, V60_Y)
    label(cell, "met1", "v04", 0, V04_Y)
    label(cell, "met1", "vss", 0, ring_bottom + TAP / 2)
    for index, bit in enumerate(ORDER):
        lane, jog = LANE_X[index], JOG_Y[index] + 0.5
        label(cell, "met2", f"dp{bit}", lane, jog)
        label(cell, "met2", f"dn{bit}", -lane, jog)
    return cell

