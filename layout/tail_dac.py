import gdstk

import parts
from parts import LICON, cuts, label, mim, nfet, ptap, ptap_ring, rect, res_high_po, snap, via_stack

# UNIT ARRAY
UNIT_W = 5.16  # finger of the 51.6/0.5 unit
REF_W = 5.0  # finger of the 5/0.5 reference halves
UNIT_L = 0.5
SLOT_FINGERS = 10
SLOT_GAP = 0.6
ROW_PITCH = 6.4

# Point-symmetric placement about the centre slot, which holds both reference fingers; only the single LSB unit
# sits beside it. Digits are the bit of the unit, R the reference and D a dummy; the outer ring is all dummies.
PLAN = [
    "DDDDDDDDD",
    "D4324234D",
    "D4431344D",
    "DD40RD4DD",
    "D4431344D",
    "D4324234D",
    "DDDDDDDDD",
]

# Row tracks on met2 over the fingers, bottom to top, with their widths
TRACKS = [("vss", 0.5), ("nbias", 0.4), ("d0", 0.4), ("d1", 0.4), ("d2", 0.45), ("d3", 0.55), ("d4", 0.8)]
TRACK_SPACE = 0.2

# SWITCHES AND DUMP REPLICAS
SWITCH_W = 5.0  # 15 um a unit in three fingers
SWITCH_L = 0.15


def mos(cell, kind, x, y, w, l, strips, gates, top=(), bottom=()):
    """nfet when kind is "n"; for "p" the same fingers with psdm in an nwell that the caller draws."""
    if kind == "n":
        return nfet(cell, x, y, w, l, strips, gates, top, bottom)

    # A poly contact keeps 0.235 um from p+ diffusion (licon.9), more than the n side's bar gap
    saved = parts.BAR_GAP
    parts.BAR_GAP = 0.24
    try:
        device = nfet(cell, x, y, w, l, strips, gates, top, bottom)
    finally:
        parts.BAR_GAP = saved

    # parts.nfet marks the diffusion nsdm; the pfet's goes to psdm in its place
    x0, y0, x1, y1 = device["box"]
    box = [snap(value) for value in (x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)]
    for polygon in list(cell.polygons):
        if (polygon.layer, polygon.datatype) == parts.LAYER["nsdm"]:
            (a, b), (c, d) = polygon.bounding_box()
            if max(abs(a - box[0]), abs(b - box[1]), abs(c - box[2]), abs(d - box[3])) < 1e-6:
                cell.remove(polygon)
    rect(cell, "psdm", *box)
    return device


def _stack_tracks(bottom, tracks, space):
    """(low, high) of each net's track, stacked upwards from bottom."""
    positions = {}
    for net, width in tracks:
        positions[net] = (snap(bottom), snap(bottom + width))
        bottom += width + space
    return positions


def _strip_via(cell, centre, y0, y1):
    cuts(cell, "via1", centre - 0.13, y0, centre + 0.13, y1, 0.15, 0.17, 0.055, 0.085)


def _pad_via(cell, x0, y0, x1, y1):
    cuts(cell, "via1", x0, y0, x1, y1, 0.15, 0.17, 0.085, 0.055)


def draw_array(cell, x, y):
    """The unit array with its row tracks; returns the track ends and the gate straps."""
    slot_width = 2 * (0.06 + LICON + 0.055) + SLOT_FINGERS * UNIT_L + (SLOT_FINGERS - 1) * (LICON + 0.11)
    pitch = slot_width + SLOT_GAP
    rows = []
    for index, plan in enumerate(reversed(PLAN)):
        row_y = y + index * ROW_PITCH
        tracks = _stack_tracks(row_y + 0.2, TRACKS, TRACK_SPACE)
        used = {"vss"}
        straps = []
        for column, kind in enumerate(plan):
            slot_x = x + column * pitch
            if kind.isdigit():
                net = "d" + kind
                used.add(net)
                strips = ["vss", net] * (SLOT_FINGERS // 2) + ["vss"]
                device = nfet(cell, slot_x, row_y, UNIT_W, UNIT_L, strips, ["gate"] * SLOT_FINGERS, top={"gate"})
            elif kind == "R":
                used.add("nbias")
                strips = ["vss"] * 5 + ["nbias"] + ["vss"] * 5
                gates = ["dummy"] * 4 + ["nbias"] * 2 + ["dummy"] * 4
                # Top-aligned with the units, so the pads line up under the gate strap
                device = nfet(cell, slot_x, row_y + UNIT_W - REF_W, REF_W, UNIT_L, strips, gates,
                              top={"dummy", "nbias"})
                # One npc over the three bars, whose own would stand too close
                bar_low = min(bar[3] for bar in device["bars"])
                bar_high = max(bar[5] for bar in device["bars"])
                rect(cell, "npc", device["bars"][0][2] - 0.02, bar_low - 0.05, device["bars"][-1][4] + 0.02,
                     bar_high + 0.05)
            else:
                device = nfet(cell, slot_x, row_y, UNIT_W, UNIT_L, ["vss"] * (SLOT_FINGERS + 1),
                              ["dummy"] * SLOT_FINGERS, top={"dummy"})
            box = device["box"]

            # Strips to their tracks
            for net, centre in device["strips"]:
                low, high = tracks[net]
                _strip_via(cell, centre, low, high)

            # Dummy and diode gates down to the strip under their pad
            for net, side, pad_x0, pad_y0, pad_x1, pad_y1 in device["bars"]:
                if net == "gate":
                    straps.append((pad_x0, pad_y0, pad_x1, pad_y1))
                    continue
                wanted = "nbias" if net == "nbias" else "vss"
                inside = [centre for strip, centre in device["strips"]
                          if pad_x0 + 0.13 <= centre <= pad_x1 - 0.13 and strip == wanted]
                centre = inside[len(inside) // 2]
                rect(cell, "met1", centre - 0.13, box[3] - 0.1, centre + 0.13, pad_y0 + 0.05)

        # One implant over the row, so the gaps between slots hold no sliver
        rect(cell, "nsdm", x - 0.125, row_y - 0.125, x + len(plan) * pitch - SLOT_GAP + 0.125,
             row_y + UNIT_W + 0.125)

        # Gate strap over the pads of the units
        strap_y0 = snap(row_y + UNIT_W + 0.1)
        strap_y1 = snap(row_y + UNIT_W + 0.45)
        for pad in straps:
            _pad_via(cell, pad[0], pad[1], pad[2], pad[3])
        rows.append({"y": row_y, "tracks": {net: tracks[net] for net in used}, "strap": (strap_y0, strap_y1)})
    right = x + len(PLAN[0]) * pitch - SLOT_GAP
    return {"rows": rows, "box": (x, y, snap(right), snap(y + (len(PLAN) - 1) * ROW_PITCH + UNIT_W + 0.45))}


# SWITCH ROW
# Per copy of one unit: three tail fingers, three dump fingers and two replica fingers, strips T (tail), D (the
# bit's drain), U (its dump node) and V (vdd). Odd copies are mirrored so neighbours share their end strip and
# every gate bar spans at least two fingers.
COPY = [("T", "D", "on"), ("D", "T", "on"), ("T", "D", "on"), ("D", "U", "off"), ("U", "D", "off"),
        ("D", "U", "off"), ("U", "V", "dump_gate"), ("V", "U", "dump_gate")]
SWITCH_TRACKS = [("V", 1.0), ("U", 0.8), ("D", 1.0), ("T", 1.2)]
SWITCH_TRACK_SPACE = 0.3
SEGMENT_GAP = 2.0


def _segment_fingers(bit):
    strips, gates = [], []
    for copy in range(2 ** bit):
        fingers = COPY if copy % 2 == 0 else [(b, a, g) for a, b, g in reversed(COPY)]
        if not strips:
            strips.append(fingers[0][0])
        for left, right, gate in fingers:
            strips.append(right)
            gates.append(gate)
    return strips, gates


def draw_switches(cell, x, y, order=(4, 3, 2, 1, 0)):
    """One row of steering switches and dump replicas, a segment a bit; gate bars face up."""
    tracks = _stack_tracks(y + 0.05, SWITCH_TRACKS, SWITCH_TRACK_SPACE)
    segments = {}
    cursor = x
    for bit in order:
        strips, gates = _segment_fingers(bit)
        names = {"T": "tail", "D": f"d{bit}", "U": f"dump{bit}", "V": "vdd"}
        gate_names = {"on": f"on{bit}", "off": f"off{bit}", "dump_gate": "dump_gate"}
        device = nfet(cell, cursor, y, SWITCH_W, SWITCH_L, [names[s] for s in strips],
                      [gate_names[g] for g in gates], top=set(gate_names.values()))
        box = device["box"]
        for (net, centre), letter in zip(device["strips"], strips):
            _strip_via(cell, centre, *tracks[letter])
        bar_low = min(bar[3] for bar in device["bars"])
        bar_high = max(bar[5] for bar in device["bars"])
        rect(cell, "npc", box[0] - 0.02, bar_low - 0.05, box[2] + 0.02, bar_high + 0.05)
        segments[bit] = {"box": box, "bars": device["bars"], "strips": device["strips"]}
        cursor = box[2] + SEGMENT_GAP
    return {"segments": segments, "tracks": tracks, "box": (x, y, snap(cursor - SEGMENT_GAP), y + SWITCH_W)}


# ENABLE CANCELLATION ROW
# Pull-down and follower of each cancel node side by side, level with the switch row so that their gate pads
# meet the same lines. Bit 4's pull-down is two 4 um fingers whose outer drains are joined on met2.
PULL_DOWN = {0: (2.0, 1), 1: (2.0, 1), 2: (2.0, 1), 3: (4.0, 1), 4: (4.0, 2)}
FOLLOWER_W = 1.0


def draw_cancel_row(cell, x, y, v_track, vss_track):
    cursor = x
    pads, drops = [], {}
    for bit in range(5):
        w, fingers = PULL_DOWN[bit]
        net = f"cancel{bit}"
        follower = nfet(cell, cursor, y, FOLLOWER_W, 0.15, ["vdd", net], ["en_n"], top={"en_n"})
        cursor = follower["box"][2] + ISLAND_GAP
        strips = [net, "vss"] if fingers == 1 else [net, "vss", net]
        pull = nfet(cell, cursor, y, w, 0.15, strips, [f"on{bit}"] * fingers, top={f"on{bit}"})
        cursor = pull["box"][2] + 1.2
        for device in (follower, pull):
            for name, side, x0, y0, x1, y1 in device["bars"]:
                pads.append((name, x0, y0, x1, y1))
        follower_drain = follower["strips"][0][1]
        _strip_via(cell, follower_drain, max(v_track[0], y + 0.1), min(v_track[1], y + FOLLOWER_W - 0.1))
        for name, centre in pull["strips"]:
            if name == "vss":
                _strip_via(cell, centre, *vss_track)
        left = follower["strips"][1][1]
        right = pull["strips"][0][1]
        rect(cell, "met1", left - 0.13, y + 0.05, right + 0.13, y + 0.35)
        if fingers == 2:
            far = pull["strips"][2][1]
            link = (y + 2.0, y + 2.34)
            _strip_via(cell, right, *link)
            _strip_via(cell, far, *link)
            rect(cell, "met2", right - 0.13, link[0], far + 0.13, link[1])
        drops[bit] = snap((left + right) / 2)
    rect(cell, "nsdm", x - 0.125, y - 0.125, cursor - 1.2 + 0.125, y + SWITCH_W + 0.125)
    return {"pads": pads, "drops": drops, "right": snap(cursor - 1.2)}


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


def nwell(cell, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=64, datatype=20))


def ntap(cell, x0, y0, x1, y1):
    """A contacted n+ tap strip with li and met1, inside an nwell that the caller draws."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect(cell, "li", x0, y0, x1, y1)
    cuts(cell, "licon", x0, y0, x1, y1, LICON, 0.17, 0.12, (y1 - y0 - LICON) / 2)
    cuts(cell, "mcon", x0, y0, x1, y1, 0.17, 0.19, 0.06)
    rect(cell, "met1", x0, y0, x1, y1)


# Logic block geometry, from the bottom of the n row
N_HEIGHT = 4.0
LINE = 0.3
P_BOTTOM = 8.1
P_HEIGHT = 4.0
JUMPER = 0.26


def _jumper(cell, x, y0, y1):
    rect(cell, "met1", x - JUMPER / 2, y0, x + JUMPER / 2, y1)


def _via_on_line(cell, x, low, high):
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
            _strip_via(cell, centre, p_y + a, p_y + b)
    for net, centre, low, high in n["strips"]:
        if net in n_tracks:
            a, b = n_tracks[net]
            _strip_via(cell, centre, y + a, y + b)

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
            _via_on_line(cell, end, p_y + a, p_y + b)
    for net, (a, b) in n_tracks.items():
        if net == "vss":
            rect(cell, "met2", left, y + a, right, y + b)
            continue
        start = jumper_x.get(net, n_x)
        rect(cell, "met2", start - 0.2, y + a, n_right + 0.1, y + b)
        if net in jumper_x:
            _via_on_line(cell, start, y + a, y + b)

    # CHANNEL LINES AND GATE JUMPERS
    line_y = {net: (y + offset, y + offset + LINE) for net, offset in lines.items()}
    for net, (low, high) in line_y.items():
        rect(cell, "met2", left, low, right, high)
    for net, x0, y0, x1, y1 in p["pads"]:
        middle = (x0 + x1) / 2
        low, high = line_y[net]
        _jumper(cell, middle, low - 0.05, y0 + 0.05)
        _via_on_line(cell, middle, low, high)
    for net, x0, y0, x1, y1 in n["pads"]:
        middle = (x0 + x1) / 2
        low, high = line_y[net]
        _jumper(cell, middle, y1 - 0.05, high + 0.05)
        _via_on_line(cell, middle, low, high)
    for net, position in jumper_x.items():
        bottom = y + n_tracks[net][0] - 0.05
        if net in down:
            bottom = y - 2.0
        _jumper(cell, position, bottom, p_y + p_tracks[net][1] + 0.05)
        if net in line_y:
            _via_on_line(cell, position, *line_y[net])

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


# FLOORPLAN
RING = 0.29
ARRAY_X = 9.5
ARRAY_Y = 2.0
D_BUS = {"d4": (2.9, 4.1), "d3": (4.5, 5.3), "d2": (5.7, 6.3), "d1": (6.7, 7.3), "d0": (7.7, 8.3)}
VSS_BUS = (0.4, 2.4)  # met3, collects the row tracks
D_LINE = {"d0": (62.0, 62.5), "d1": (62.8, 63.3), "d2": (63.6, 64.1), "d3": (64.4, 65.2), "d4": (65.5, 66.7)}
SWITCH_X = 1.5
SWITCH_Y = 68.0
SWITCH_LINES = ["dump_gate", "on4", "off4", "on3", "off3", "on2", "off2", "on1", "off1", "on0", "off0", "en_n"]
SWITCH_LINE_Y = 73.8
LOGIC_Y = 84.2
DRIVER_PITCH = 22.5
ENABLE_X = 119.0
MIM_LINE = (78.0, 60.0)  # XCF
MIM_CANCEL = [2.42, 3.49, 4.99, 7.12, 10.14]  # XCC0 to XCC4
CANCEL_X = 124.0
RES_W = 5.73  # XRF
RES_L = 0.51  # at 0.5 Magic finds a 10 nm sliver of body


def _stack_pad(cell, x, y, bottom, top, half=0.25):
    via_stack(cell, x - half, y - half, x + half, y + half, bottom, top)


def draw(library):
    cell = library.new_cell("krivco_tail_dac")

    # UNIT ARRAY
    array = draw_array(cell, ARRAY_X, ARRAY_Y)
    ax0, ay0, ax1, ay1 = array["box"]
    gate_bus = (ax1 + 0.8, ax1 + 1.6)
    for row in array["rows"]:
        for net, (low, high) in row["tracks"].items():
            if net == "vss":
                rect(cell, "met2", 0, low, ax1, high)
                cuts(cell, "via1", 0, low, RING, high, 0.15, 0.17, 0.07, 0.085)
            elif net == "nbias":
                rect(cell, "met2", ax0, low, ax1 + 4.0, high)
            else:
                bus = D_BUS[net]
                rect(cell, "met2", bus[0], low, ax1, high)
                cuts(cell, "via1", bus[0], low, bus[1], high, 0.15, 0.17, 0.085, 0.085)
        strap = row["strap"]
        rect(cell, "met2", ax0, strap[0], gate_bus[1], strap[1])
        cuts(cell, "via1", gate_bus[0], strap[0], gate_bus[1], strap[1], 0.15, 0.17, 0.085, 0.055)
    first, last = array["rows"][0], array["rows"][-1]
    rect(cell, "met1", gate_bus[0], first["strap"][0], gate_bus[1], last["strap"][1])
    for bus in D_BUS.values():
        rect(cell, "met1", bus[0], first["y"], bus[1], D_LINE["d4"][1])

    # The units' 16 mA leaves on a met3 bus at the left edge rather than through the ring
    rect(cell, "met3", VSS_BUS[0], first["y"], VSS_BUS[1], last["y"] + UNIT_W)
    for row in array["rows"]:
        low, high = row["tracks"]["vss"]
        cuts(cell, "via2", VSS_BUS[0], low, VSS_BUS[1], high, 0.2, 0.2, 0.085, 0.065)

    # The two upper bits' buses carry up to 8 mA, so met3 runs beside their met1, joined between the rows
    for net in ("d4", "d3"):
        bus = D_BUS[net]
        rect(cell, "met3", bus[0], first["y"], bus[1], D_LINE[net][1])
        for row in array["rows"]:
            low = row["y"] + UNIT_W + 0.1
            via_stack(cell, bus[0], low, bus[1], low + 1.0, "met1", "met3")

    # Row taps keep every unit within reach of the substrate contact (LU.2)
    width = ENABLE_X + 24.0
    for row in array["rows"][:-1]:
        ptap(cell, 0, row["y"] + UNIT_W + 0.6, ax1 + 0.3, row["y"] + UNIT_W + 0.89, metal="li", inset=(0.5, 0))

    # GATE LINE CAPACITOR OVER THE ARRAY
    mim_x, mim_y = ax0 - 2.4, ay0 - 1.0
    line_cap = mim(cell, mim_x, mim_y, *MIM_LINE)
    # Bottom plate down to the ring along its lower edge
    for left in range(12, 80, 16):
        rect(cell, "met1", left, 0, left + 4.0, 1.1)
        via_stack(cell, left, 0.4, left + 4.0, 1.1, "met1", "met3")
    # Top plate to the gate bus through a stack beside the bottom plate
    top = line_cap["top"]
    top_plate_right = top[2]
    gate_y = (top[1] + top[3]) / 2
    via_stack(cell, gate_bus[0], gate_y - 1.0, gate_bus[1], gate_y + 1.0, "met1", "met4")

    # FILTER RESISTOR
    ref_row = [row for row in array["rows"] if "nbias" in row["tracks"]][0]
    nbias_low, nbias_high = ref_row["tracks"]["nbias"]
    res_x = gate_bus[1] + 1.2
    res_y = nbias_high + 0.6
    pads = res_high_po(cell, res_x, res_y, RES_W, RES_L)
    rect(cell, "met2", ax1, nbias_low, res_x + RES_W, nbias_high)
    cuts(cell, "via1", res_x, nbias_low, res_x + RES_W, nbias_high, 0.15, 0.17, 0.085, 0.085)
    upper = pads[1]
    rect(cell, "met1", gate_bus[1] - 0.1, upper[1], upper[0] + 0.1, upper[3])

    # CANCELLATION CAPACITORS
    # Stacked upwards from the largest, each top plate joined to a met4 spine on the right
    cancel_caps = {}
    cap_y = 3.0
    for bit in (4, 3, 2, 1, 0):
        side = MIM_CANCEL[bit]
        cancel_caps[bit] = mim(cell, CANCEL_X, cap_y, side, side)
        cap_y += side + 3.0
    spine = (CANCEL_X + 12.0, CANCEL_X + 13.0)
    for bit, cap in cancel_caps.items():
        top = cap["top"]
        rect(cell, "met4", top[0], top[1], spine[1], min(top[3], top[1] + 1.0))
    rect(cell, "met4", spine[0], cancel_caps[4]["top"][1], spine[1], cancel_caps[0]["top"][1] + 1.0)
    gate_link = cancel_caps[4]["top"][1]
    rect(cell, "met4", top_plate_right - 1.0, gate_y - 1.0, gate_bus[1] + 0.1, gate_y + 1.0)
    rect(cell, "met4", gate_bus[1] - 0.1, gate_link, CANCEL_X + 1.0, gate_link + 1.0)
    rect(cell, "met4", gate_bus[1] - 0.1, gate_link, gate_bus[1] + 0.9, gate_y + 1.0)

    # SWITCH ROW
    switches = draw_switches(cell, SWITCH_X, SWITCH_Y)
    sx0, sy0, sx1, sy1 = switches["box"]
    tracks = switches["tracks"]
    right = width - 2.5
    rect(cell, "met2", sx0 - 0.5, tracks["T"][0], sx1 + 0.5, tracks["T"][1])
    via_stack(cell, sx0, tracks["T"][0], sx1, tracks["T"][1], "met2", "met4")
    rect(cell, "met4", sx0, sy0, sx1, sy1 + 0.5)
    rect(cell, "met2", sx0 - 0.5, tracks["V"][0], right + 1.0, tracks["V"][1])
    via_stack(cell, sx0, tracks["V"][0], sx1, tracks["V"][1], "met2", "met3")
    ptap(cell, 0, SWITCH_Y - 0.9, width, SWITCH_Y - 0.61, metal="li", inset=(0.5, 0))
    for bit, segment in switches["segments"].items():
        bx0, by0, bx1, by1 = segment["box"]
        for letter in ("U", "D"):
            rect(cell, "met2", bx0 - 0.1, tracks[letter][0], bx1 + 0.1, tracks[letter][1])
        via_stack(cell, bx0, tracks["D"][0], bx1, tracks["D"][1], "met2", "met3")
        # Drain track out to the gap and down to its line
        net = f"d{bit}"
        gap = bx1 + SEGMENT_GAP / 2
        rect(cell, "met2", bx1, tracks["D"][0], gap + 0.3, tracks["D"][1])
        _jumper(cell, gap, D_LINE[net][0] - 0.05, tracks["D"][1] + 0.05)
        _via_on_line(cell, gap, *tracks["D"])
        rect(cell, "met2", D_BUS[net][0], D_LINE[net][0], gap + 0.3, D_LINE[net][1])
        if net in ("d4", "d3"):
            via_stack(cell, D_BUS[net][0], D_LINE[net][0], gap + 0.3, D_LINE[net][1], "met2", "met3")
        _via_on_line(cell, gap, *D_LINE[net])
        cuts(cell, "via1", D_BUS[net][0], D_LINE[net][0], D_BUS[net][1], D_LINE[net][1], 0.15, 0.17, 0.085, 0.085)

    # CANCEL ROW
    cancel_vss = (SWITCH_Y + 1.4, SWITCH_Y + 1.74)
    cancel_row = draw_cancel_row(cell, sx1 + 2.5, SWITCH_Y, tracks["V"], cancel_vss)
    rect(cell, "met2", sx1 + 2.3, cancel_vss[0], width, cancel_vss[1])
    cuts(cell, "via1", width - RING, cancel_vss[0], width, cancel_vss[1], 0.15, 0.17, 0.07, 0.085)
    for bit, x in cancel_row["drops"].items():
        cap = cancel_caps[bit]
        tab_y = cap["bottom"][1] + 0.3
        stack_x = CANCEL_X - 2.2
        via_stack(cell, stack_x, tab_y, stack_x + 1.0, tab_y + 1.0, "met1", "met3")
        rect(cell, "met3", stack_x, tab_y, cap["bottom"][0] + 0.5, tab_y + 1.0)
        _jumper(cell, x, tab_y + 0.3, SWITCH_Y + 0.35)
        cuts(cell, "via1", x - JUMPER / 2, tab_y + 0.3, x + JUMPER / 2, tab_y + 0.7, 0.15, 0.17, 0.055, 0.085)
        rect(cell, "met2", min(stack_x, x - 0.2), tab_y + 0.3, max(stack_x + 1.0, x + 0.2), tab_y + 0.7)

    # Gate pads up to their lines
    line_y = {net: (SWITCH_LINE_Y + 0.7 * index, SWITCH_LINE_Y + 0.7 * index + 0.4)
              for index, net in enumerate(SWITCH_LINES)}
    spans = {}
    bars = [bar for segment in switches["segments"].values() for bar in segment["bars"]]
    bars += [(net, "top", x0, y0, x1, y1) for net, x0, y0, x1, y1 in cancel_row["pads"]]
    for net, side, x0, y0, x1, y1 in bars:
        middle = (x0 + x1) / 2
        low, high = line_y[net]
        _jumper(cell, middle, y1 - 0.05, high + 0.05)
        _via_on_line(cell, middle, low, high)
        a, b = spans.get(net, (middle, middle))
        spans[net] = (min(a, middle), max(b, middle))

    # LOGIC
    blocks = {}
    for index, bit in enumerate((4, 3, 2, 1, 0)):
        blocks[bit] = draw_driver(cell, 1.5 + index * DRIVER_PITCH, LOGIC_Y, bit)
    enable = draw_enable(cell, ENABLE_X, LOGIC_Y)

    def descend(x, net, depth):
        low, high = line_y[net]
        _stack_pad(cell, x, LOGIC_Y - depth, "met1", "met3")
        rect(cell, "met3", x - 0.25, low, x + 0.25, LOGIC_Y - depth + 0.25)
        via_stack(cell, x - 0.25, low, x + 0.25, high, "met2", "met3")
        a, b = spans.get(net, (x, x))
        spans[net] = (min(a, x), max(b, x))

    for bit, block in blocks.items():
        descend(block["jumpers"]["on"], f"on{bit}", 1.0)
        descend(block["jumpers"]["off"], f"off{bit}", 1.7)
        low, high = block["lines"]["code"]
        label(cell, "met2", f"code{bit}", block["box"][0] + 0.3, (low + high) / 2)
    descend(enable["jumpers"]["dump_gate"], "dump_gate", 1.0)
    descend(enable["jumpers"]["en_n"], "en_n", 1.7)
    for net, (a, b) in spans.items():
        low, high = line_y[net]
        rect(cell, "met2", a - 0.3, low, b + 0.3, high)

    # Shared logic lines and rails
    # en runs from bit 3 onwards; bit 4's own en line takes en_late over a met3 run above the channel
    en_low, en_high = enable["lines"]["en"]
    en_start = blocks[3]["box"][0]
    rect(cell, "met2", en_start, en_low, enable["box"][2], en_high)
    late_y = (LOGIC_Y + 6.9, LOGIC_Y + 7.4)
    late_x = blocks[4]["box"][0] + 1.0
    rect(cell, "met2", late_x - 0.25, en_low - 0.1, late_x + 0.25, en_high + 0.1)
    via_stack(cell, late_x - 0.25, en_low - 0.1, late_x + 0.25, en_high + 0.1, "met2", "met3")
    rect(cell, "met3", late_x - 0.25, en_low - 0.1, late_x + 0.25, late_y[1])
    late_jumper = enable["jumpers"]["en_late"]
    rect(cell, "met3", late_x - 0.25, late_y[0], late_jumper + 0.25, late_y[1])
    via_stack(cell, late_jumper - 0.25, late_y[0], late_jumper + 0.25, late_y[1], "met1", "met3")
    vss_track = (LOGIC_Y + 0.08, LOGIC_Y + 0.42)
    rect(cell, "met2", 0, vss_track[0], width, vss_track[1])
    for edge in (0, width - RING):
        cuts(cell, "via1", edge, vss_track[0], edge + RING, vss_track[1], 0.15, 0.17, 0.07, 0.085)
    rail = enable["rail_p"]
    rect(cell, "met1", 1.5, rail[1], right + 0.4, rail[3])

    # Supply down the right edge to the replicas' drains, 2 um on met1 and met3 for their current
    supply = (right - 1.0, right + 1.0)
    rect(cell, "met1", supply[0], tracks["V"][0], supply[1], rail[3])
    rect(cell, "met3", supply[0], tracks["V"][0], supply[1], rail[3])
    via_stack(cell, supply[0], tracks["V"][0], supply[1], tracks["V"][1], "met1", "met3")
    via_stack(cell, supply[0], rail[1] - 1.0, supply[1], rail[3], "met1", "met3")

    # SUBSTRATE RING
    height = enable["box"][3] + 1.0
    ptap_ring(cell, 0, 0, width, height)

    # PORTS
    label(cell, "met3", "vss", sum(VSS_BUS) / 2, first["y"] + 1.0)
    label(cell, "met3", "vdd", right, (SWITCH_Y + LOGIC_Y) / 2)
    label(cell, "met2", "nbias", ax1 + 2.0, (nbias_low + nbias_high) / 2)
    label(cell, "met2", "en", en_start + 0.3, (en_low + en_high) / 2)
    label(cell, "met4", "tail", (sx0 + sx1) / 2, (sy0 + sy1) / 2)
    label(cell, "met1", "gate", (gate_bus[0] + gate_bus[1]) / 2, gate_y)
    return cell


