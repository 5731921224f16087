import gdstk

from parts import cuts, nfet, ntap, nwell, pfet, ptap, rect, snap


def mos(cell, kind, x, y, w, l, strips, gates, top=(), bottom=()):
    """nfet when kind is "n", pfet when it is "p"."""
    device = nfet if kind == "n" else pfet
    return device(cell, x, y, w, l, strips, gates, top, bottom)


def strip_via(cell, centre, y0, y1):
    cuts(cell, "via1", centre - 0.13, y0, centre + 0.13, y1, 0.15, 0.17, 0.055, 0.085)


# LOGIC ROWS
ISLAND_GAP = 0.6


def draw_islands(cell, kind, x, y, islands, align):
    """Single devices or short groups side by side, bars towards the channel (down for p, up for n).

    Each island is (w, l, strips, gates); align "top" keeps the tops level and "bottom" the bottoms. Returns the
    strips (net, x, y0, y1), the pads (net, x0, y0, x1, y1) and the right edge.
    """
    tallest = max(island[0] for island in islands)
    strips, pads = [], []
    cursor = x
    for w, l, nets, gates in islands:
        bottom = y + (tallest - w if align == "top" else 0)
        if kind == "p":
            device = mos(cell, "p", cursor, bottom, w, l, nets, gates, bottom=set(gates))
        else:
            device = mos(cell, "n", cursor, bottom, w, l, nets, gates, top=set(gates))
        box = device["box"]
        for net, centre in device["strips"]:
            strips.append((net, centre, box[1], box[3]))
        for net, side, x0, y0, x1, y1 in device["bars"]:
            pads.append((net, x0, y0, x1, y1))
        if len(set(gates)) > 1:
            bar_low = min(bar[3] for bar in device["bars"])
            bar_high = max(bar[5] for bar in device["bars"])
            rect(cell, "npc", box[0] - 0.02, bar_low - 0.05, box[2] + 0.02, bar_high + 0.05)
        cursor = box[2] + ISLAND_GAP
    return {"strips": strips, "pads": pads, "right": snap(cursor - ISLAND_GAP), "height": tallest}


# Logic block geometry, from the bottom of the n row
N_HEIGHT = 4.0
LINE = 0.3
P_BOTTOM = 8.1
P_HEIGHT = 4.0
JUMPER = 0.26


def jumper(cell, x, y0, y1):
    rect(cell, "met1", x - JUMPER / 2, y0, x + JUMPER / 2, y1)


def via_on_line(cell, x, low, high):
    cuts(cell, "via1", x - JUMPER / 2, low, x + JUMPER / 2, high, 0.15, 0.17, 0.055, 0.075)


def draw_logic(cell, x, y, p_islands, n_islands, p_tracks, n_tracks, lines, jumpers, down=()):
    """A p row over an n row with a channel of gate lines between them.

    p_tracks and n_tracks map a net to its met2 track (offsets within the row); lines maps a net to its channel
    line. jumpers lists the nets whose p and n tracks meet on a met1 jumper between the two regions, down the
    nets whose jumper also runs below the block. Returns the jumper positions and the block's extent.
    """
    # P REGION, LEFT
    p_y = y + P_BOTTOM
    p = draw_islands(cell, "p", x, p_y, p_islands, "top")
    p_right = p["right"]
    rect(cell, "psdm", x - 0.125, p_y - 0.125, p_right + 0.125, p_y + P_HEIGHT + 0.125)

    # JUMPER ZONE
    jumper_x = {}
    cursor = p_right + 0.6
    for net in jumpers:
        jumper_x[net] = snap(cursor + JUMPER / 2)
        cursor += 0.9
    n_x = snap(cursor + 0.3)

    # N REGION, RIGHT
    n = draw_islands(cell, "n", n_x, y, n_islands, "bottom")
    n_right = n["right"]
    rect(cell, "nsdm", n_x - 0.125, y - 0.125, n_right + 0.125, y + N_HEIGHT + 0.125)

    # STRIPS TO TRACKS
    # Supply strips reach their rail directly: vdd up to the tap above, vss down through the rail's contacts
    rail_p = (p_y + P_HEIGHT + 0.3, p_y + P_HEIGHT + 0.59)
    rail_n = (y - 0.9, y - 0.61)
    for net, centre, low, high in p["strips"]:
        if net == "vdd":
            rect(cell, "met1", centre - 0.13, high - 0.1, centre + 0.13, rail_p[0] + 0.05)
        elif net in p_tracks:
            a, b = p_tracks[net]
            strip_via(cell, centre, p_y + a, p_y + b)
    for net, centre, low, high in n["strips"]:
        if net in n_tracks:
            a, b = n_tracks[net]
            strip_via(cell, centre, y + a, y + b)

    # Bridges for the stack nodes between neighbouring islands
    bridge = {}
    for net, centre, low, high in n["strips"]:
        if net.startswith("mid") or net.startswith("low"):
            bridge.setdefault(net, []).append(centre)
    for net, centres in bridge.items():
        if len(centres) == 2:
            rect(cell, "met1", min(centres) - 0.13, y + 0.05, max(centres) + 0.13, y + 0.35)

    # TRACKS
    left = x - 0.3
    right = n_right + 0.3
    for net, (a, b) in p_tracks.items():
        end = jumper_x.get(net, p_right)
        rect(cell, "met2", x - 0.1, p_y + a, end + 0.2, p_y + b)
        if net in jumper_x:
            via_on_line(cell, end, p_y + a, p_y + b)
    for net, (a, b) in n_tracks.items():
        if net == "vss":
            rect(cell, "met2", left, y + a, right, y + b)
            continue
        start = jumper_x.get(net, n_x)
        rect(cell, "met2", start - 0.2, y + a, n_right + 0.1, y + b)
        if net in jumper_x:
            via_on_line(cell, start, y + a, y + b)

    # CHANNEL LINES AND GATE JUMPERS
    line_y = {net: (y + offset, y + offset + LINE) for net, offset in lines.items()}
    for net, (low, high) in line_y.items():
        rect(cell, "met2", left, low, right, high)
    for net, x0, y0, x1, y1 in p["pads"]:
        middle = (x0 + x1) / 2
        low, high = line_y[net]
        jumper(cell, middle, low - 0.05, y0 + 0.05)
        via_on_line(cell, middle, low, high)
    for net, x0, y0, x1, y1 in n["pads"]:
        middle = (x0 + x1) / 2
        low, high = line_y[net]
        jumper(cell, middle, y1 - 0.05, high + 0.05)
        via_on_line(cell, middle, low, high)
    for net, position in jumper_x.items():
        bottom = y + n_tracks[net][0] - 0.05
        if net in down:
            bottom = y - 2.0
        jumper(cell, position, bottom, p_y + p_tracks[net][1] + 0.05)
        if net in line_y:
            via_on_line(cell, position, *line_y[net])

    # WELL AND RAILS
    nwell(cell, x - 0.18 - 0.2, p_y - 0.18 - 0.2, p_right + 0.38, rail_p[1] + 0.38)
    ntap(cell, x, rail_p[0], p_right, rail_p[1])
    ptap(cell, left, rail_n[0], right, rail_n[1], metal="li")
    for net, centre, low, high in n["strips"]:
        if net == "vss":
            rect(cell, "met1", centre - 0.13, rail_n[0], centre + 0.13, low + 0.1)
            cuts(cell, "mcon", centre - 0.13, rail_n[0], centre + 0.13, rail_n[1], 0.17, 0.19, 0.045, 0.06)
    return {"jumpers": jumper_x, "lines": line_y, "box": (left, rail_n[0], right, rail_p[1] + 0.38),
            "rail_p": (x, rail_p[0], p_right, rail_p[1]), "rail_n": rail_n, "p_right": p_right, "n_x": n_x}


def draw_driver(cell, x, y, bit):
    code = f"code{bit}"
    p_islands = [
        (4.0, 0.15, ["vdd", "on", "vdd", "on", "vdd"], ["sel_n", "sel_n", "off", "off"]),
        (1.0, 0.15, ["vdd", "off", "vdd", "off", "vdd", "off", "vdd"], ["code", "code", "en", "en", "on", "on"]),
        (1.0, 0.15, ["vdd", "sel_n"], ["code"]),
        (1.0, 0.15, ["sel_n", "vdd"], ["en"]),
    ]
    n_islands = [
        (4.0, 0.15, ["on", "mid_on"], ["sel_n"]),
        (4.0, 0.15, ["mid_on", "vss"], ["off"]),
        (4.0, 0.15, ["vss", "low_off"], ["on"]),
        (4.0, 0.15, ["low_off", "mid_off"], ["en"]),
        (4.0, 0.15, ["mid_off", "off"], ["code"]),
        (1.0, 0.15, ["sel_n", "mid_sel"], ["code"]),
        (1.0, 0.15, ["mid_sel", "vss"], ["en"]),
    ]
    p_tracks = {"sel_n": (3.55, 3.89), "off": (3.05, 3.39), "on": (2.0, 2.34)}
    n_tracks = {"vss": (0.08, 0.42), "sel_n": (0.6, 0.94), "on": (1.6, 1.94), "off": (2.5, 2.84)}
    lines = {"code": 4.6, "en": 5.2, "sel_n": 5.8, "on": 6.4, "off": 7.0}
    return draw_logic(cell, x, y, p_islands, n_islands, p_tracks, n_tracks, lines, ["sel_n", "on", "off"],
                      down=("on", "off"))


def draw_enable(cell, x, y):
    p_islands = [
        (4.0, 0.15, ["vdd", "en_n"], ["en"]),
        (2.5, 0.4, ["vdd", "dump_gate"], ["en_n"]),
        (2.5, 0.4, ["vdd", "en_late"], ["en_n"]),
    ]
    n_islands = [
        (2.5, 0.15, ["en_n", "vss"], ["en"]),
        (4.0, 0.15, ["dump_gate", "vss"], ["en_n"]),
        (2.5, 0.15, ["en_late", "vss"], ["en_n"]),
    ]
    p_tracks = {"en_late": (2.14, 2.48), "dump_gate": (2.68, 3.02), "en_n": (3.22, 3.56)}
    n_tracks = {"vss": (0.08, 0.42), "en_n": (0.58, 0.92), "dump_gate": (1.08, 1.42), "en_late": (1.58, 1.92)}
    lines = {"en": 5.2, "en_n": 5.8}
    return draw_logic(cell, x, y, p_islands, n_islands, p_tracks, n_tracks, lines,
                      ["en_n", "dump_gate", "en_late"], down=("en_n", "dump_gate"))


# BYPASS GATE
# XBN and XBP across the gate-line filter, side by side on the centre row's nbias track and gate strap, then
# the inverter XPI and XNI that makes done_n from done. Each low-threshold device has the gate node on its two
# inner strips, which keeps the filtered line's junction, and so its leakage, to 2.8 um2 a device.
LVTN = (125, 44)
BYPASS_W = 5.0  # four 5 um fingers for w = 20
BYPASS_STRIPS = ["nbias", "gate", "nbias", "gate", "nbias"]
BYPASS_GAP = 1.3  # n to p diffusion: the well's 0.38 beyond p and 0.34 to n, with room
INVERTER_GAP = 1.2  # a standard gate keeps 0.415 from lvtn in the source and drain direction (lvtn.3b)
BYPASS_TRACKS = {"nbias": (0.5, 0.9), "gate": (3.5, 3.85)}  # met2, from the device bottom
BYPASS_LINES = {"done_n": (5.8, 6.1), "done": (6.4, 6.7)}  # met2 above the gate bars
BYPASS_VDD = (7.0, 7.4)  # met2 over the lines, out to the supply
TAP_Y = (-1.2, -0.91)  # ptaps under the n devices, reached from the vss rail below
NTAP_Y = (-0.9, -0.61)  # ntap under the p devices, inside their well
OUTPUT_VIA = 0.5  # inverter outputs leave room under them for a vss rail up to 0.32 over the device bottom


def low_threshold(cell, device, w):
    """lvtn 0.18 around the gates of one device (lvtn.4b)."""
    x0 = device["gates"][0][1] - 0.18
    x1 = device["gates"][-1][2] + 0.18
    y0 = device["box"][1] - 0.18
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y0 + w + 0.36)), layer=LVTN[0],
                             datatype=LVTN[1]))


def draw_bypass(cell, x, y):
    """Bypass gate and its inverter, lower left of XBN's diffusion at (x, y).

    Returns the tracks and lines (net: (y0, y1)), the left and right ends of the two tracks, the ptaps' met1 as
    (x0, y0, x1, y1), and the foot of the vdd riser.
    """
    xbn = nfet(cell, x, y, BYPASS_W, 0.15, BYPASS_STRIPS, ["done_n"] * 4, top={"done_n"})
    p_x = snap(xbn["box"][2] + BYPASS_GAP)
    xbp = mos(cell, "p", p_x, y, BYPASS_W, 0.35, BYPASS_STRIPS, ["done"] * 4, top={"done"})
    low_threshold(cell, xbn, BYPASS_W)
    low_threshold(cell, xbp, BYPASS_W)

    inverter_x = snap(xbp["box"][2] + INVERTER_GAP)
    xpi = mos(cell, "p", inverter_x, y, 2.0, 0.15, ["done_n", "vdd"], ["done"], top={"done"})
    riser = (snap(xpi["box"][2] + 0.3), snap(xpi["box"][2] + 0.6))
    well = (p_x - 0.38, y + NTAP_Y[0] - 0.18, riser[1] + 0.4, y + BYPASS_W + 0.38)
    xni = nfet(cell, snap(well[2] + 0.75), y, 1.0, 0.15, ["done_n", "vss"], ["done"], top={"done"})

    # TRACKS
    tracks = {net: (snap(y + low), snap(y + high)) for net, low, high in
              [(net, *offsets) for net, offsets in BYPASS_TRACKS.items()]}
    for device in (xbn, xbp):
        for net, centre in device["strips"]:
            strip_via(cell, centre, *tracks[net])
    left = xbn["strips"][0][1] - 0.13
    right = xbp["strips"][-1][1] + 0.13
    for low, high in tracks.values():
        rect(cell, "met2", left, low, right, high)

    # SUPPLIES
    nwell(cell, *well)
    ntap(cell, p_x, y + NTAP_Y[0], riser[1], y + NTAP_Y[1])
    vdd_strip = xpi["strips"][1][1]
    rect(cell, "met1", vdd_strip - 0.13, y + NTAP_Y[0], vdd_strip + 0.13, y + 0.1)
    rect(cell, "met1", riser[0], y + NTAP_Y[0], riser[1], y + BYPASS_VDD[1])
    taps = []
    for device in (xbn, xni):
        box = (device["box"][0] - 0.2, y + TAP_Y[0], device["box"][2] + 0.2, y + TAP_Y[1])
        ptap(cell, *box)
        taps.append(tuple(snap(value) for value in box))
    vss_strip = xni["strips"][1][1]
    rect(cell, "met1", vss_strip - 0.13, y + TAP_Y[0], vss_strip + 0.13, y + 0.1)

    # DONE LINES
    lines = {net: (snap(y + low), snap(y + high)) for net, (low, high) in BYPASS_LINES.items()}
    line_left, line_right = x - 0.3, xni["box"][2] + 0.3
    for low, high in lines.values():
        rect(cell, "met2", line_left, low, line_right, high)
    for device in (xbn, xbp, xpi, xni):
        for net, side, x0, y0, x1, y1 in device["bars"]:
            middle = (x0 + x1) / 2
            jumper(cell, middle, y1 - 0.05, lines[net][1] + 0.05)
            via_on_line(cell, middle, *lines[net])

    # Inverter outputs rise on met2, clear of the bars' jumpers and above the vss rail that passes below
    for device in (xpi, xni):
        centre = device["strips"][0][1]
        top = device["box"][3]
        strip_via(cell, centre, y + OUTPUT_VIA, top - 0.1)
        rect(cell, "met2", centre - 0.13, y + OUTPUT_VIA, centre + 0.13, lines["done_n"][1])
    vdd = (snap(y + BYPASS_VDD[0]), snap(y + BYPASS_VDD[1]))
    via_on_line(cell, (riser[0] + riser[1]) / 2, *vdd)
    return {"tracks": tracks, "lines": lines, "left": snap(left), "right": snap(right), "taps": taps,
            "vdd": vdd, "riser": riser, "line_right": snap(line_right), "box": (x, y, snap(well[2]), vdd[1])}
