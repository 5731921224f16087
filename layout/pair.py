from parts import TAP, cuts, label, nfet, ptap_ring, rect, via_stack

W = 5.0  # finger width of 80/0.15 in 16 fingers
L = 0.15
BUS = 2.0  # tank and tail current of up to 16 mA
BUS_GAP = 0.19  # from the gate bar pads to the bus
RING_GAP = 0.6

# Two-finger units of A (drain tankp, gate tankn) and B (drain tankn, gate tankp). The order turns into its own
# mirror with A and B exchanged, so the cell is point-symmetric about its centre.
UNITS = "ABBABAAB" * 2
DRAIN = {"A": "tankp", "B": "tankn"}
GATE = {"A": "tankn", "B": "tankp"}


def draw(library):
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
    # tankp runs above the fingers and tankn below, each on met1 to met3; every drain strip and gate pad of the
    # net reaches its bus on met1.
    pads = [bar for bar in device["bars"] if not bar[0].startswith("dummy")]
    top_pad = max(bar[5] for bar in device["bars"])
    bottom_pad = min(bar[3] for bar in device["bars"])
    top_bus = (top_pad + BUS_GAP, top_pad + BUS_GAP + BUS)
    bottom_bus = (bottom_pad - BUS_GAP - BUS, bottom_pad - BUS_GAP)
    via_stack(cell, x0, top_bus[0], x1, top_bus[1], "met1", "met3")
    via_stack(cell, x0, bottom_bus[0], x1, bottom_bus[1], "met1", "met3")
    for net, side, pad_x0, pad_y0, pad_x1, pad_y1 in pads:
        if side == "top":
            rect(cell, "met1", pad_x0, pad_y1 - 0.05, pad_x1, top_bus[0] + 0.05)
        else:
            rect(cell, "met1", pad_x0, bottom_bus[1] - 0.05, pad_x1, pad_y0 + 0.05)
    for net, centre in device["strips"]:
        if net == "tankp":
            rect(cell, "met1", centre - 0.13, W - 0.1, centre + 0.13, top_bus[0] + 0.05)
        elif net == "tankn":
            rect(cell, "met1", centre - 0.13, bottom_bus[1] - 0.05, centre + 0.13, 0.1)

    # TAIL BUS
    # met2 and met3 across the middle of the fingers, reached from every source strip by a via1 column whose
    # side enclosure is the narrow 0.055 that the strip allows
    tail_y0, tail_y1 = W / 2 - 1.5, W / 2 + 1.5
    for net, centre in device["strips"]:
        if net == "tail":
            cuts(cell, "via1", centre - 0.13, tail_y0, centre + 0.13, tail_y1, 0.15, 0.17, 0.055, 0.085)
    via_stack(cell, x0, tail_y0, x1, tail_y1, "met2", "met3")

    # SUBSTRATE RING
    ring = (x0 - RING_GAP - TAP, bottom_bus[0] - RING_GAP - TAP, x1 + RING_GAP + TAP, top_bus[1] + RING_GAP + TAP)
    ptap_ring(cell, *ring)

    # PORTS
    middle = (x0 + x1) / 2
    label(cell, "met3", "tankp", middle, sum(top_bus) / 2)
    label(cell, "met3", "tankn", middle, sum(bottom_bus) / 2)
    label(cell, "met3", "tail", middle, W / 2)
    label(cell, "met1", "vss", middle, ring[1] + TAP / 2)
    return cell

