from parts import CUT, TAP, Ratings, cuts, label, nfet, ptap_ring, rect, via_stack

W = 5.0  # finger width of 80/0.15 in 16 fingers
L = 0.15
BUS = 2.0  # tank buses, 8 mA a side on met1 to met4
BUS_GAP = 0.19  # from the gate bar pads to the bus
RING_GAP = 0.6
TAIL_BUS = (1.0, 4.0)  # met3 and met4 across the middle of the fingers, 16 mA
TAIL_END = 0.1  # the tail bus past the outer source strips, for met3's enclosure of their via2
DRAIN_METAL = 0.29  # met1 and met2 over each drain strip, 1.0 mA, 0.14 from the source strips' met2

# Two-finger units of A (drain tankp, gate tankn) and B (drain tankn, gate tankp). The order turns into its own
# mirror with A and B exchanged, so the cell is point-symmetric about its centre.
UNITS = "ABBABAAB" * 2
DRAIN = {"A": "tankp", "B": "tankn"}
GATE = {"A": "tankn", "B": "tankp"}

# CURRENTS
# At full code the tail carries 16 mA and each side 8 mA on average. A drain strip serves two fingers of one
# side and a source strip two fingers of either side, 1.0 mA on average each.
TAIL_MA = 16.0
SIDE_MA = TAIL_MA / 2
FINGER_MA = TAIL_MA / (2 * len(UNITS))
STRIP_MA = 2 * FINGER_MA
SHEET = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}  # ohm/sq

RATINGS = Ratings()


def shares(layers):
    """Each layer's part of a current in equal widths of stacked metal joined all along, by sheet conductance."""
    total = sum(1 / SHEET[layer] for layer in layers)
    return {layer: 1 / SHEET[layer] / total for layer in layers}


def rate_stack(name, layers, width, current):
    for layer, share in shares(layers).items():
        RATINGS.rate(f"{name}, {layer}", layer, width, current * share)


def column(cell, layer, centre, half, low, high, margin_x):
    """A column of cuts of one via layer along a strip; returns how many."""
    size, space, _ = CUT[layer]
    return cuts(cell, layer, centre - half, low, centre + half, high, size, space, margin_x, 0.085)


def draw(library):
    RATINGS.clear()
    cell = library.new_cell("krivco_pair")

    # FINGERS
    # A dummy finger at each end has its gate and both strips on tail, so it is a shorted device.
    strips = ["tail", "tail"]
    gates = ["dummy_top"]
    for unit in UNITS:
        strips += [DRAIN[unit], "tail"]
        gates += [GATE[unit], GATE[unit]]
    strips.append("tail")
    gates.append("dummy_bottom")
    device = nfet(cell, 0, 0, W, L, strips, gates, top={"tankp", "dummy_top"}, bottom={"tankn", "dummy_bottom"})
    x0, _, x1, _ = device["box"]

    # DUMMY GATES
    # Tied to the outer strip: the left one at the top, the right one at the bottom.
    outer = {"top": device["strips"][0][1], "bottom": device["strips"][-1][1]}
    dummy_bars = [bar for bar in device["bars"] if bar[0].startswith("dummy")]
    for net, side, pad_x0, pad_y0, pad_x1, pad_y1 in dummy_bars:
        centre = outer[side]
        if side == "top":
            rect(cell, "met1", centre - 0.13, W - 0.1, centre + 0.13, pad_y1)
        else:
            rect(cell, "met1", centre - 0.13, pad_y0, centre + 0.13, 0.1)

    # TANK BUSES
    # tankp runs above the fingers and tankn below, each on met1 to met4; every gate pad of the net reaches its
    # bus on met1, and every drain strip on met1 and on a met2 strip over it, which halves the strip's current
    pads = [bar for bar in device["bars"] if not bar[0].startswith("dummy")]
    top_pad = max(bar[5] for bar in device["bars"])
    bottom_pad = min(bar[3] for bar in device["bars"])
    top_bus = (top_pad + BUS_GAP, top_pad + BUS_GAP + BUS)
    bottom_bus = (bottom_pad - BUS_GAP - BUS, bottom_pad - BUS_GAP)
    via_stack(cell, x0, top_bus[0], x1, top_bus[1], "met1", "met4")
    via_stack(cell, x0, bottom_bus[0], x1, bottom_bus[1], "met1", "met4")
    rate_stack("tank bus", ["met1", "met2", "met3", "met4"], BUS, SIDE_MA)
    for net, side, pad_x0, pad_y0, pad_x1, pad_y1 in pads:
        if side == "top":
            rect(cell, "met1", pad_x0, pad_y1 - 0.05, pad_x1, top_bus[0] + 0.05)
        else:
            rect(cell, "met1", pad_x0, bottom_bus[1] - 0.05, pad_x1, pad_y0 + 0.05)
    half = DRAIN_METAL / 2
    for net, centre in device["strips"]:
        if net not in DRAIN.values():
            continue
        low, high = (0.02, top_bus[0] + 0.05) if net == "tankp" else (bottom_bus[1] - 0.05, W - 0.02)
        rect(cell, "met1", centre - half, low, centre + half, high)
        rect(cell, "met2", centre - half, low, centre + half, high)
        count = column(cell, "via1", centre, half, 0.02, W - 0.02, 0.07)
        RATINGS.rate("drain strip via1", "via1", count, STRIP_MA / 2)
    rate_stack("drain strip", ["met1", "met2"], DRAIN_METAL, STRIP_MA)

    # TAIL BUS
    # met3 and met4 across the middle of the fingers, reached from every source strip by a via1 and via2 column
    # through a met2 pad as wide as the drains' met2 allows
    tail_y0, tail_y1 = TAIL_BUS
    for net, centre in device["strips"]:
        if net == "tail":
            ones = column(cell, "via1", centre, 0.13, tail_y0, tail_y1, 0.055)
            rect(cell, "met2", centre - half, tail_y0, centre + half, tail_y1)
            twos = column(cell, "via2", centre, half, tail_y0, tail_y1, 0.045)
            RATINGS.rate("source strip via1", "via1", ones, STRIP_MA)
            RATINGS.rate("source strip via2", "via2", twos, STRIP_MA)
    RATINGS.rate("source strip, met1 beyond its cuts", "met1", 0.26, STRIP_MA * tail_y0 / W)
    via_stack(cell, x0 - TAIL_END, tail_y0, x1 + TAIL_END, tail_y1, "met3", "met4")
    rate_stack("tail bus", ["met3", "met4"], tail_y1 - tail_y0, TAIL_MA)

    # SUBSTRATE RING
    ring = (x0 - RING_GAP - TAP, bottom_bus[0] - RING_GAP - TAP, x1 + RING_GAP + TAP, top_bus[1] + RING_GAP + TAP)
    ptap_ring(cell, *ring)

    # PORTS
    middle = (x0 + x1) / 2
    label(cell, "met3", "tankp", middle, sum(top_bus) / 2)
    label(cell, "met3", "tankn", middle, sum(bottom_bus) / 2)
    label(cell, "met3", "tail", middle, W / 2)
    label(cell, "met1", "vss", middle, ring[1] + TAP / 2)

    # CURRENT CHECK
    RATINGS.report("krivco_pair")
    return cell

