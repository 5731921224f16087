import math

import gdstk

import tail_dac
from parts import CUT, LAYER, Ratings, cuts, label, rect, snap, via_stack

# PLACEMENT
# The pair is turned a quarter to the left, so tankp's bus lies on the left and tankn's on the right with the tail
# bus between them on the centre line. The tail leaves downwards to the DAC and the tank upwards to the bank, whose
# halves are mirrored about the same line. The bank is flipped so that its tank sheets face the pair.
PAIR_Y = 115.615  # centre of the pair, whose ring sits 6 um above the DAC's for the tail's widening
BANK_GAP = 2.5  # pair ring to bank ring, the height of the tank routes' crossing

# CURRENTS
# The tail carries 16 mA at full code and each tank side 8 mA on average. The RMS current of a tank side comes from
# its whole capacitance in the core (pair 0.45 pF, bank fully on 1.9 pF, routes) at 2.6 GHz and a calibrated peak
# of 0.64 V, with the pair's drain current as a square wave of 9.3 mA at the highest landing code, about 20 mA.
# The RMS limits matter at this frequency, since the average of the tank's own current is zero.
TAIL_MA = 16.0
SIDE_MA = 8.0
SIDE_RMS_MA = 20.0
SHEET = {"met3": 0.047, "met4": 0.047}  # ohm/sq

# TAIL ROUTE
TAIL_EXIT = 3.0  # the pair's tail bus continued through its ring, met3 and met4, 8 mA each
TAIL_WIDE = 6.0  # met3 and met4 above the DAC, then met4 alone over its logic, 16 mA
TAIL_WIDE_Y = (102.3, 106.5)  # between the DAC's ring and the pair's

# TANK ROUTES
TANK_ROUTE = (3.1, 14.0)  # from the centre line, met3 and met4 from the bus to the sheet, 8 mA and 20 mA RMS
TANK_OVERLAP = 2.0  # over the top of the pair's bus
SHEET_OVERLAP = 0.3  # met4 into the bank's sheet, up to the inner edge of its ring
MET3_CLEAR = 0.8  # route met3 ends this far short of the bank, 2.5 from its capm
PIN = 4.0  # met4 under the bank's edge from the outer end of the sheet to the coil, 8 mA and 20 mA RMS
PIN_REACH = 3.7  # past the sheet's outer edge
PIN_JOINT = 6.0  # along the sheet's near edge, clear of its capacitors

# SUPPLY STRAPS
# vss joins the three rings on met1. The straps carry no tail current, which returns at the DAC's own vss.
STRAP = 1.0
STRAP_X = 4.5  # below the pair, either side of the tail route

# PORTS FROM THE BLOCKS
# The blocks' own labels are dropped and these come back at the top level, nbias as the core's iref
KEPT = {
    "krivco_tail_dac": {"vdd": "vdd", "vss": "vss", "nbias": "iref", "en": "en", "done": "done",
                        **{f"code{bit}": f"code{bit}" for bit in range(5)}},
    "krivco_bank": {"v60": "v60", "v04": "v04", **{f"band{bit}": f"band{bit}" for bit in range(4)},
                    **{f"d{side}{bit}": f"d{side}{bit}" for side in "pn" for bit in range(4)}},
}

RATINGS = Ratings()


def shares(layers):
    """Each layer's part of a current in stacked metal joined all along, by sheet conductance."""
    total = sum(1 / SHEET[layer] for layer in layers)
    return {layer: 1 / SHEET[layer] / total for layer in layers}


def rate_stack(name, layers, width, current, rms=False):
    for layer, share in shares(layers).items():
        RATINGS.rate(f"{name}, {layer}" + ", RMS" * rms, layer, width, current * share, rms)


def extent(polygons, layer):
    """Bounding box of every polygon on one layer."""
    boxes = [polygon.bounding_box() for polygon in polygons if (polygon.layer, polygon.datatype) == LAYER[layer]]
    if not boxes:
        raise ValueError(f"nothing drawn on {layer}")
    return (min(box[0][0] for box in boxes), min(box[0][1] for box in boxes),
            max(box[1][0] for box in boxes), max(box[1][1] for box in boxes))


def rects(polygons, layer):
    return sorted((tuple(polygon.bounding_box()[0]) + tuple(polygon.bounding_box()[1])
                   for polygon in polygons if (polygon.layer, polygon.datatype) == LAYER[layer]),
                  key=lambda box: (box[1], box[0]))


def place(core, block, origin, rotation=0.0, x_reflection=False):
    """Copies a block's shapes into the core and returns them with the block's labels, moved."""
    reference = gdstk.Reference(block, origin, rotation, x_reflection=x_reflection)
    polygons = reference.get_polygons()
    for polygon in polygons:
        core.add(polygon)
    return polygons, reference.get_labels()


def draw(library, blocks):
    """krivco_core from the drawn cells of the pair, the tail DAC and the bank, by name."""
    RATINGS.clear()
    core = library.new_cell("krivco_core")

    # DAC
    # Its tail label marks the middle of its tail band, which goes under the centre line
    dac = blocks["krivco_tail_dac"]
    tail_x = next(text.origin[0] for text in dac.labels if text.text == "tail")
    dac_shapes, dac_labels = place(core, dac, (-tail_x, 0))
    dac_ring_top = extent(dac_shapes, "met1")[3]
    band_top = tail_dac.SWITCH_Y + tail_dac.TAIL_BAND[1]

    # PAIR
    # Its centre goes to (0, PAIR_Y); (x, y) becomes (-y, x) about it
    cell = blocks["krivco_pair"]
    middle = next(text.origin for text in cell.labels if text.text == "tail")
    pair_shapes, _ = place(core, cell, (middle[1], PAIR_Y - middle[0]), math.pi / 2)
    buses = sorted(rects(pair_shapes, "met4"), key=lambda box: box[0])
    if len(buses) != 3:
        raise ValueError(f"expected the pair's two tank buses and its tail bus on met4, found {len(buses)} shapes")
    tankp_bus, tail_bus, tankn_bus = buses
    for a, b in zip(tankp_bus, (-tankn_bus[2], tankn_bus[1], -tankn_bus[0], tankn_bus[3])):
        if abs(a - b) > 1e-3:
            raise ValueError("the pair's tank buses are not mirrored about the centre line")
    pair_ring = extent(pair_shapes, "met1")

    # BANK
    # Flipped about x, then raised so that the outer edge of its ring meets the tank routes
    cell = blocks["krivco_bank"]
    bank_edge = max(box[3] for box in rects(cell.polygons, "met1"))
    bank_bottom = pair_ring[3] + BANK_GAP
    bank_shapes, bank_labels = place(core, cell, (0, bank_bottom + bank_edge), x_reflection=True)
    sheets = [box for box in rects(bank_shapes, "met4") if box[2] - box[0] > 10]
    if len(sheets) != 2:
        raise ValueError(f"expected the bank's two tank sheets on met4, found {len(sheets)}")
    left_sheet, right_sheet = sorted(sheets)
    if abs(left_sheet[0] + right_sheet[2]) > 1e-3 or abs(left_sheet[2] + right_sheet[0]) > 1e-3:
        raise ValueError("the bank's tank sheets are not mirrored about the centre line")
    bank_ring = extent(bank_shapes, "met1")

    # TAIL ROUTE
    # The pair's tail bus runs on through its ring as met3 and met4, widens, and then goes down as met4 alone
    # over the DAC's logic, whose lines use met3, onto the tail band
    half = TAIL_EXIT / 2
    exit_top = tail_bus[1]
    for layer in ("met3", "met4"):
        rect(core, layer, -half, TAIL_WIDE_Y[1] - 0.5, half, exit_top + 0.5)
    rate_stack("tail exit", ["met3", "met4"], TAIL_EXIT, TAIL_MA)
    wide = TAIL_WIDE / 2
    via_stack(core, -wide, TAIL_WIDE_Y[0], wide, TAIL_WIDE_Y[1], "met3", "met4")
    rate_stack("tail widening", ["met3", "met4"], TAIL_WIDE, TAIL_MA)
    size, space, margin = CUT["via3"]
    count = cuts(scratch_cell(), "via3", -wide, TAIL_WIDE_Y[0], wide, TAIL_WIDE_Y[1], size, space, margin)
    RATINGS.rate("tail widening via3, met3 into met4", "via3", count, TAIL_MA * shares(["met3", "met4"])["met3"])
    rect(core, "met4", -wide, band_top - 1.0, wide, TAIL_WIDE_Y[0] + 0.5)
    RATINGS.rate("tail down to the DAC, met4", "met4", TAIL_WIDE, TAIL_MA)
    if TAIL_WIDE_Y[0] - dac_ring_top < 0.5 or pair_ring[1] - TAIL_WIDE_Y[1] < 0.5:
        raise ValueError("the tail's widening does not fit between the DAC and the pair")

    # TANK ROUTES
    # Mirrored about the centre line. Each leaves the top of its bus on met3 and met4, crosses both rings and
    # meets the near edge of its sheet over 6 um. The met3 stops short of the bank's capacitors. The cuts start
    # 0.1 past the bus, so they keep their spacing from the bus's own.
    inner, outer = TANK_ROUTE
    bus_top = tankp_bus[3]
    cut_top = bank_bottom - MET3_CLEAR
    for sign in (-1, 1):
        x0, x1 = sorted((sign * inner, sign * outer))
        rect(core, "met3", x0, bus_top - TANK_OVERLAP, x1, cut_top)
        rect(core, "met4", x0, bus_top - TANK_OVERLAP, x1, bank_bottom + SHEET_OVERLAP)
        via_stack(core, x0, bus_top + 0.1, x1, cut_top, "met3", "met4")
    count = cuts(scratch_cell(), "via3", inner, bus_top + 0.1, outer, cut_top, size, space, margin)
    rate_stack("tank bus top", ["met3", "met4"], tankp_bus[2] - tankp_bus[0], SIDE_MA)
    rate_stack("tank bus top", ["met3", "met4"], tankp_bus[2] - tankp_bus[0], SIDE_RMS_MA, rms=True)
    rate_stack("tank route", ["met3", "met4"], cut_top - bus_top, SIDE_MA)
    rate_stack("tank route", ["met3", "met4"], cut_top - bus_top, SIDE_RMS_MA, rms=True)
    RATINGS.rate("tank route via3, met3 into met4", "via3", count, SIDE_MA * shares(["met3", "met4"])["met3"])
    joint = outer + left_sheet[2]
    if joint <= 0:
        raise ValueError("the tank route does not reach the bank's sheet")
    RATINGS.rate("tank route into the sheet, met4", "met4", joint, SIDE_MA)
    RATINGS.rate("tank route into the sheet, met4, RMS", "met4", joint, SIDE_RMS_MA, rms=True)

    # COIL PINS
    # Each sheet's outer end is joined from below, where the sheet reaches past its capacitors to the ring
    pin_y = (bank_bottom + SHEET_OVERLAP - PIN, bank_bottom + SHEET_OVERLAP)
    sheet_outer = -left_sheet[0]
    for sign, net in ((-1, "tankp"), (1, "tankn")):
        x0, x1 = sorted((sign * (sheet_outer - PIN_JOINT), sign * (sheet_outer + PIN_REACH)))
        rect(core, "met4", x0, pin_y[0], x1, pin_y[1])
        label(core, "met4", net, sign * (sheet_outer + PIN_REACH - 0.5), sum(pin_y) / 2)
    RATINGS.rate("coil pin, met4", "met4", PIN, SIDE_MA)
    RATINGS.rate("coil pin, met4, RMS", "met4", PIN, SIDE_RMS_MA, rms=True)
    RATINGS.rate("coil pin into the sheet, met4", "met4", PIN_JOINT, SIDE_MA)
    RATINGS.rate("coil pin into the sheet, met4, RMS", "met4", PIN_JOINT, SIDE_RMS_MA, rms=True)

    # SUPPLY STRAPS
    for sign in (-1, 1):
        x0, x1 = sorted((sign * STRAP_X, sign * (STRAP_X + STRAP)))
        rect(core, "met1", x0, dac_ring_top - 0.2, x1, pair_ring[1] + 0.2)
    rect(core, "met1", -STRAP / 2, pair_ring[3] - 0.2, STRAP / 2, bank_ring[1] + 0.2)

    # PORTS
    label(core, "met4", "tail", 0, (band_top + TAIL_WIDE_Y[0]) / 2)
    for name, labels in (("krivco_tail_dac", dac_labels), ("krivco_bank", bank_labels)):
        for text in labels:
            if text.text in KEPT[name]:
                core.add(gdstk.Label(KEPT[name][text.text], (snap(text.origin[0]), snap(text.origin[1])),
                                     layer=text.layer, texttype=text.texttype))

    # CURRENT CHECK
    RATINGS.report("krivco_core")
    return core


def scratch_cell():
    """A cell that only counts cuts."""
    return gdstk.Cell("count")
