from logic_rows import ISLAND_GAP, JUMPER, draw_bypass, draw_driver, draw_enable, jumper, via_on_line
from parts import (CUT, DERATE, LICON, SLOT, Ratings, cuts, label, mim, nfet, ptap, ptap_ring, rect, snap,  # noqa: F401
                   via_stack)

# A met2 track under met3 of its own width, joined by via2 all along, shares its current by sheet conductance
SHEET = {"met2": 0.125, "met3": 0.047}  # ohm/sq
MET3_SHARE = SHEET["met2"] / (SHEET["met2"] + SHEET["met3"])

FULL_SCALE_MA = 16.0
UNIT_MA = FULL_SCALE_MA / 31
REF_MA = 0.1
STRIP_METAL = 0.26

RATINGS = Ratings()
rate = RATINGS.rate


def fit(length, size, space, margin):
    """How many cuts parts.cuts puts along a length."""
    if length - 2 * margin < size - 1e-6:
        return 0
    return int((length - 2 * margin - size) / (size + space) + 1e-6) + 1


def stack(cell, x0, y0, x1, y1, bottom, top):
    """parts.via_stack over the box; returns the cuts of each via layer."""
    via_stack(cell, x0, y0, x1, y1, bottom, top)
    names = {("met1", "met2"): "via1", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}
    order = ["met1", "met2", "met3", "met4"]
    layers = order[order.index(bottom):order.index(top) + 1]
    counts = {}
    for lower, upper in zip(layers, layers[1:]):
        name = names[(lower, upper)]
        size, space, margin = CUT[name]
        counts[name] = fit(x1 - x0, size, space, margin) * fit(y1 - y0, size, space, margin)
    return counts


def strip_cuts(cell, centre, low, high, box):
    """via1 from a strip to a track, inside the strip's met1 (box is the device's); returns the cuts."""
    low, high = max(low, box[1] + 0.02), min(high, box[3] - 0.02)
    return cuts(cell, "via1", centre - 0.13, low, centre + 0.13, high, 0.15, 0.17, 0.055, 0.085)


def strip_mcons(w):
    return fit(w, 0.17, 0.19, 0.1)


# UNIT ARRAY
UNIT_W = 5.16  # finger of the 51.6/0.5 unit
REF_W = 5.0  # finger of the 5/0.5 reference halves
UNIT_L = 0.5
SLOT_FINGERS = 10
SLOT_GAP = 0.6
SLOT_WIDTH = 2 * (0.06 + LICON + 0.055) + SLOT_FINGERS * UNIT_L + (SLOT_FINGERS - 1) * (LICON + 0.11)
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

# Row tracks on met2 over the fingers, bottom to top, each row with only its own nets
ROW_TRACKS = {
    "vss": 2.0,  # 3.61 mA of seven units, fed from both ends
    "vss_centre": 0.9,  # 1.65 mA of three units and the reference
    "nbias": 0.4,  # 0.1 mA
    "d4": 1.2,  # 2.06 mA of four units
    "d3": 0.6,  # 1.03 mA of two units
    "d2": 0.6,  # 1.03 mA of two units
    "d1": 0.4,  # 0.52 mA
    "d0": 0.4,  # 0.52 mA
}
TRACK_BOTTOM = 0.08  # inside the strips' met1, which starts 0.02 over the diffusion
TRACK_SPACE = 0.18  # met2 needs 0.14; the top track then ends 0.14 under the gate strap
# The centre row carries less than half of another row's current, so its rail is narrowed in proportion: every
# row then rises alike along its length, and the reference rises with the units around it. Its nbias track
# stays level with the bypass gate's.
TRACK_FLOOR = {"nbias": 2.18}  # where it sits over a full rail

# Contact resistance of a strip from the diffusion to met2, per cut (the kit's Magic figures, ohm)
CONTACT_OHMS = {"licon": 185.0, "mcon": 9.3, "via1": 4.5}


def _stack_tracks(bottom, tracks, space, floor=None):
    """(low, high) of each net's track, stacked upwards from bottom; floor gives some nets a lowest place."""
    start = bottom
    positions = {}
    for net, width in tracks:
        if floor and net in floor:
            bottom = max(bottom, start + floor[net])
        positions[net] = (snap(bottom), snap(bottom + width))
        bottom += width + space
    return positions


def _pad_via(cell, x0, y0, x1, y1):
    cuts(cell, "via1", x0, y0, x1, y1, 0.15, 0.17, 0.085, 0.055)


def _unit_currents(strips, gates, active):
    """Current of each strip, the sum of the active fingers beside it."""
    currents = []
    for index in range(len(strips)):
        fingers = [finger for finger in (index - 1, index) if 0 <= finger < len(gates)]
        currents.append(sum(active.get(gates[finger], 0.0) for finger in fingers))
    return currents


def draw_array(cell, x, y):
    """The unit array with its row tracks' vias; returns each row's tracks, strip ends and sources."""
    pitch = SLOT_WIDTH + SLOT_GAP
    rows = []
    for index, plan in enumerate(reversed(PLAN)):
        row_y = y + index * ROW_PITCH
        nets = ["vss"] + (["nbias"] if "R" in plan else []) + [f"d{bit}" for bit in range(4, -1, -1)
                                                               if str(bit) in plan]
        widths = [(net, ROW_TRACKS["vss_centre" if net == "vss" and "R" in plan else net]) for net in nets]
        tracks = _stack_tracks(row_y + TRACK_BOTTOM, widths, TRACK_SPACE, TRACK_FLOOR)
        straps, sources, ends = [], [], {}
        for column, kind in enumerate(plan):
            slot_x = x + column * pitch
            if kind.isdigit():
                strips = ["vss", "d" + kind] * (SLOT_FINGERS // 2) + ["vss"]
                gates = ["gate"] * SLOT_FINGERS
                device = nfet(cell, slot_x, row_y, UNIT_W, UNIT_L, strips, gates, top={"gate"})
                currents = _unit_currents(strips, gates, {"gate": UNIT_MA / SLOT_FINGERS})
                owner = "unit"
            elif kind == "R":
                strips = ["vss"] * 5 + ["nbias"] + ["vss"] * 5
                gates = ["dummy"] * 4 + ["nbias"] * 2 + ["dummy"] * 4
                # Top-aligned with the units, so the pads line up under the gate strap
                device = nfet(cell, slot_x, row_y + UNIT_W - REF_W, REF_W, UNIT_L, strips, gates,
                              top={"dummy", "nbias"})
                currents = _unit_currents(strips, gates, {"nbias": REF_MA / 2})
                owner = "reference"
                # One npc over the three bars, whose own would stand too close
                bar_low = min(bar[3] for bar in device["bars"])
                bar_high = max(bar[5] for bar in device["bars"])
                rect(cell, "npc", device["bars"][0][2] - 0.02, bar_low - 0.05, device["bars"][-1][4] + 0.02,
                     bar_high + 0.05)
            else:
                strips = ["vss"] * (SLOT_FINGERS + 1)
                device = nfet(cell, slot_x, row_y, UNIT_W, UNIT_L, strips, ["dummy"] * SLOT_FINGERS,
                              top={"dummy"})
                currents = [0.0] * len(strips)
                owner = None
            box = device["box"]
            licons = fit(box[3] - box[1], LICON, 0.17, 0.06)

            # Strips to their tracks
            for (net, centre), current in zip(device["strips"], currents):
                count = strip_cuts(cell, centre, *tracks[net], box)
                rate("via1, unit strip to its row track", "via1", count, current)
                rate("met1, unit strip", "met1", STRIP_METAL, current)
                rate("mcon, unit strip", "mcon", strip_mcons(box[3] - box[1]), current)
                low, high = ends.get(net, (centre, centre))
                ends[net] = (min(low, centre), max(high, centre))
                if owner and net == "vss" and current > 0:
                    ohms = (CONTACT_OHMS["licon"] / licons + CONTACT_OHMS["mcon"] / strip_mcons(box[3] - box[1])
                            + CONTACT_OHMS["via1"] / count)
                    sources.append((centre, current, (owner, column), ohms))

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
        units = {net: plan.count(net[1]) for net in nets if net.startswith("d")}
        rows.append({"y": row_y, "tracks": tracks, "strap": (strap_y0, strap_y1), "ends": ends,
                     "sources": sources, "units": units})
    right = x + len(PLAN[0]) * pitch - SLOT_GAP
    return {"rows": rows, "box": (x, y, snap(right), snap(y + (len(PLAN) - 1) * ROW_PITCH + UNIT_W + 0.45))}


def source_rise(rows, feeds):
    """First-order rise of each unit's and the reference's sources, in mV: the rail, grounded at both feeds,
    and each strip's contacts."""
    left, right = feeds
    length = right - left
    rise = {}
    for row in rows:
        low, high = row["tracks"]["vss"]
        ohms = SHEET["met2"] / (high - low)  # a micron of rail
        sources = row["sources"]

        def volts(x):
            total = 0.0
            for s, current, *_ in sources:
                a, b = min(x, s), max(x, s)
                total += current * ohms * (a - left) * (right - b) / length
            return total

        weights = {}
        for s, current, owner, contacts in sources:
            key = (row["y"], owner)
            weighted, total = weights.get(key, (0.0, 0.0))
            weights[key] = (weighted + current * (volts(s) + current * contacts), total + current)
        for (_, (owner, _)), (weighted, total) in weights.items():
            rise.setdefault(owner, []).append(weighted / total)
    return rise


# SWITCH ROW
# Per copy of one unit: three tail fingers, three dump fingers and two replica fingers, strips T (tail), D (the
# bit's drain), U (its dump node) and V (vdd). Odd copies are mirrored so neighbours share their end strip and
# every gate bar spans at least two fingers.
SWITCH_W = 5.0  # 15 um a unit in three fingers
SWITCH_L = 0.15
COPY = [("T", "D", "on"), ("D", "T", "on"), ("T", "D", "on"), ("D", "U", "off"), ("U", "D", "off"),
        ("D", "U", "off"), ("U", "V", "dump_gate"), ("V", "U", "dump_gate")]
SEGMENT_GAP = 2.0

# Tracks from the bottom of the fingers. U and V lie over the fingers, so a strip's current splits above and
# below them; T and D lie under the fingers on the strips' met1 carried down.
SWITCH_TRACKS = {
    "D": (-3.2, -2.0),  # a copy's 0.52 mA; the bit's met3 sheet feeds it by via2 all along
    "T": (-1.6, -0.5),  # a copy's 0.52 mA; via2 and via3 all along to the met4 band
    "V": (0.05, 3.2),  # met2 and met3, 16 mA at code 0 from the port at the right end
    "U": (3.5, 4.95),  # a copy's 0.52 mA between its off and replica fingers
}
TAIL_BAND = (-1.6, 4.95)  # met4, 16 mA at code 31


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


def _switch_currents(strips, gates):
    """Each strip's current with the bit on (tail fingers) or off (dump and replica fingers), the larger."""
    on = _unit_currents(strips, gates, {"on": UNIT_MA / 3})
    off = _unit_currents(strips, gates, {"off": UNIT_MA / 3, "dump_gate": UNIT_MA / 2})
    return [max(a, b) for a, b in zip(on, off)]


def draw_switches(cell, x, y, order=(4, 3, 2, 1, 0)):
    """One row of steering switches and dump replicas, a segment a bit; gate bars face up."""
    tracks = {letter: (snap(y + low), snap(y + high)) for letter, (low, high) in SWITCH_TRACKS.items()}
    segments = {}
    cursor = x
    for bit in order:
        current = 2 ** bit * UNIT_MA
        strips, gates = _segment_fingers(bit)
        names = {"T": "tail", "D": f"d{bit}", "U": f"dump{bit}", "V": "vdd"}
        gate_names = {"on": f"on{bit}", "off": f"off{bit}", "dump_gate": "dump_gate"}
        device = nfet(cell, cursor, y, SWITCH_W, SWITCH_L, [names[s] for s in strips],
                      [gate_names[g] for g in gates], top=set(gate_names.values()))
        box = device["box"]
        for (net, centre), letter, strip_current in zip(device["strips"], strips, _switch_currents(strips, gates)):
            low, high = tracks[letter]
            if high < y:
                rect(cell, "met1", centre - 0.13, low, centre + 0.13, y + 0.1)
                outside = strip_current
            else:
                outside = strip_current * max(low - y, y + SWITCH_W - high) / SWITCH_W
            count = cuts(cell, "via1", centre - 0.13, low, centre + 0.13, high, 0.15, 0.17, 0.055, 0.085)
            rate(f"via1, switch {letter} strip to its track", "via1", count, strip_current)
            rate(f"met1, switch {letter} strip beyond its track", "met1", STRIP_METAL, outside)
            rate("mcon, switch strip", "mcon", strip_mcons(SWITCH_W), strip_current)
        bar_low = min(bar[3] for bar in device["bars"])
        bar_high = max(bar[5] for bar in device["bars"])
        rect(cell, "npc", box[0] - 0.02, bar_low - 0.05, box[2] + 0.02, bar_high + 0.05)

        # Tracks of the segment; T reaches the tail band through its own met3
        for letter in ("D", "T", "U"):
            rect(cell, "met2", box[0] - 0.1, tracks[letter][0], box[2] + 0.1, tracks[letter][1])
            rate(f"met2, switch {letter} track", "met2", tracks[letter][1] - tracks[letter][0], UNIT_MA)
        counts = stack(cell, box[0], tracks["T"][0], box[2], tracks["T"][1], "met2", "met4")
        rate("via2, switch tail track", "via2", counts["via2"], current)
        rate("via3, switch tail track", "via3", counts["via3"], current)
        replicas = cuts(cell, "via2", box[0], tracks["V"][0], box[2], tracks["V"][1], 0.2, 0.2, 0.085)
        rate("via2, switch vdd track", "via2", replicas, current)
        segments[bit] = {"box": box, "bars": device["bars"], "current": current}
        cursor = box[2] + SEGMENT_GAP
    return {"segments": segments, "tracks": tracks, "box": (x, y, snap(cursor - SEGMENT_GAP), y + SWITCH_W)}


# ENABLE CANCELLATION ROW
# Pull-down and follower of each cancel node side by side, level with the switch row so that their gate pads
# meet the same lines. Bit 4's pull-down is two 4 um fingers whose outer drains are joined on met2.
PULL_DOWN = {0: (2.0, 1), 1: (2.0, 1), 2: (2.0, 1), 3: (4.0, 1), 4: (4.0, 2)}
FOLLOWER_W = 1.0


def _strip_via(cell, centre, y0, y1):
    cuts(cell, "via1", centre - 0.13, y0, centre + 0.13, y1, 0.15, 0.17, 0.055, 0.085)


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


# GATE-LINE FILTER
# XRF0 to XRF10 lie flat and stacked from the top down, in series by met1 bridges at alternate ends, so XRF0's
# left head is nbias and XRF10's right head the gate. They share one rpm, psdm and npc.
RES_W = 0.35
RES_L = 90.0
RES_COUNT = 11
RES_PITCH = 0.6  # poly 0.25 apart, over the 0.21 that a precision resistor keeps from its neighbour
RES_HEAD = SLOT[1] + 0.08


def draw_filter(cell, x, y):
    """The strips with the lowest (XRF10) at y and the heads' left end at x; returns the nbias and gate pads."""
    length = RES_L + 2 * RES_HEAD
    pads = []
    for index in range(RES_COUNT):
        low = y + (RES_COUNT - 1 - index) * RES_PITCH
        rect(cell, "poly", x, low, x + length, low + RES_W)
        rect(cell, "polyres", x + RES_HEAD, low, x + RES_HEAD + RES_L, low + RES_W)
        heads = []
        for start in (x + 0.08, x + RES_HEAD + RES_L):
            middle = low + RES_W / 2
            rect(cell, "licon", start, middle - SLOT[0] / 2, start + SLOT[1], middle + SLOT[0] / 2)
            pad = (snap(start - 0.08), snap(low), snap(start + SLOT[1] + 0.08), snap(low + RES_W))
            rect(cell, "li", *pad)
            cuts(cell, "mcon", *pad, 0.17, 0.19, 0.06, 0.09)
            rect(cell, "met1", *pad)
            heads.append(pad)
        pads.append(heads)
    top = y + (RES_COUNT - 1) * RES_PITCH + RES_W
    rect(cell, "rpm", x - 0.2, y - 0.46, x + length + 0.2, top + 0.46)
    rect(cell, "psdm", x - 0.2, y - 0.46, x + length + 0.2, top + 0.46)
    rect(cell, "npc", x - 0.095, y - 0.095, x + length + 0.095, top + 0.095)

    # Series bridges: XRF(k) meets XRF(k+1) on the right for even k, on the left for odd k
    for index in range(RES_COUNT - 1):
        side = 1 if index % 2 == 0 else 0
        upper, lower = pads[index][side], pads[index + 1][side]
        rect(cell, "met1", upper[0], lower[1], upper[2], upper[3])
    return {"nbias": pads[0][0], "gate": pads[-1][1], "top": snap(top)}


# FLOORPLAN
RING = 0.29
# met3 columns that carry each bit's drains up the left edge, outermost first so that each turns right under
# the switch row without crossing another; widths give four via2 to each row's 1.03 mA tracks
D_COLUMN = {
    "d4": (0.8, 3.0),  # 8.26 mA
    "d3": (3.4, 5.0),  # 4.13 mA
    "d2": (5.4, 7.0),  # 2.06 mA
    "d1": (7.4, 8.2),  # 1.03 mA
    "d0": (8.6, 9.4),  # 0.52 mA
}
NBIAS_RISER = (1.2, 1.6)  # met1 under the d4 column, from the centre row down to XRF0
PLATE_MARGIN = 1.9  # plate beyond capm: 0.15 clear of it (capm.8), then the rails' via2
ARRAY_X = 12.0  # plate margin and 0.5 clear of the d0 column
ARRAY_Y = 9.5  # 1.25 over the top strip of the filter, more than its 0.525 from n+ diffusion
BAND_Y = 1.9  # lowest strip, whose rpm keeps clear of the plate's ring tabs up to 1.1
CAPM_Y = 1.2  # capm over the filter and the array; the ring tabs meet the plate below it
MIM_LINE = (78.0, 60.0)  # XCF
LINE_BASE = CAPM_Y + MIM_LINE[1] + 1.4  # unrelated met3 keeps 1.34 from capm (capm.11)
# met3 lines from the columns to the segments, from LINE_BASE; the line of the segment further left lies higher,
# and bit 4's column runs straight into its sheet
D_LINE = {
    "d0": (0.0, 0.4),  # 0.52 mA
    "d1": (0.8, 1.2),  # 1.03 mA
    "d2": (1.6, 2.2),  # 2.06 mA
    "d3": (2.6, 3.8),  # 4.13 mA
    "d4": (4.2, None),
}
SWITCH_X = 1.5  # bit 4's segment over its own column
SWITCH_Y = LINE_BASE + 8.4  # bit 4's sheet 2.2 tall, 8.26 mA, under the D track
SWITCH_LINES = ["dump_gate", "on4", "off4", "on3", "off3", "on2", "off2", "on1", "off1", "on0", "off0", "en_n"]
SWITCH_LINE_Y = SWITCH_Y + 5.8  # above the gate bars
LOGIC_Y = SWITCH_Y + 16.2  # above the twelve lines, with room for the descents' pads
DRIVER_PITCH = 22.5
ENABLE_X = 119.0  # right of the last driver
GATE_BUS = (0.7, 1.7)  # from the plate's right edge, so its met1 to met4 stack keeps 1.34 from capm
BYPASS_GAP = 1.2  # gate bus to XBN, clear of the gate stack's met2
MIM_CANCEL = [2.42, 3.49, 4.99, 7.12, 10.14]  # XCC0 to XCC4
CANCEL_X = 124.0  # right of the bypass gate's supply riser
SUPPLY_RISER = (0.6, 1.2)  # met1 from the vdd track down to the bypass gate, right of the last segment
VDD_END = 2.0  # the wide vdd track ends this far past the last segment, 0.3 short of the cancel row's vss


def _stack_pad(cell, x, y, bottom, top, half=0.25):
    via_stack(cell, x - half, y - half, x + half, y + half, bottom, top)


def draw(library):
    RATINGS.clear()
    cell = library.new_cell("krivco_tail_dac")

    # UNIT ARRAY
    array = draw_array(cell, ARRAY_X, ARRAY_Y)
    ax0, ay0, ax1, ay1 = array["box"]
    rows = array["rows"]
    centre_row = [row for row in rows if "nbias" in row["tracks"]][0]
    capm_x0 = snap((ax0 + ax1 - MIM_LINE[0]) / 2)
    capm_x1 = snap(capm_x0 + MIM_LINE[0])
    plate = (snap(capm_x0 - PLATE_MARGIN), snap(CAPM_Y - 0.14), snap(capm_x1 + PLATE_MARGIN),
             snap(CAPM_Y + MIM_LINE[1] + 0.14))
    if plate[0] - D_COLUMN["d0"][1] < 0.5:
        raise ValueError("the d0 column stands too close to the vss plate")
    gate_bus = (snap(plate[2] + GATE_BUS[0]), snap(plate[2] + GATE_BUS[1]))
    width = ENABLE_X + 24.0

    # ROW RAILS
    # Each rail is fed from both ends, where via2 fields outside capm meet the plate
    fields = [(plate[0] + 0.05, capm_x0 - 0.15), (capm_x1 + 0.15, plate[2] - 0.05)]
    feeds = [(a + b) / 2 for a, b in fields]
    span = feeds[1] - feeds[0]
    for row in rows:
        low, high = row["tracks"]["vss"]
        rect(cell, "met2", plate[0] + 0.05, low, plate[2] - 0.05, high)
        shares = [sum(current * (feeds[1] - x) / span for x, current, *_ in row["sources"]),
                  sum(current * (x - feeds[0]) / span for x, current, *_ in row["sources"])]
        for (f0, f1), share in zip(fields, shares):
            count = cuts(cell, "via2", f0, low, f1, high, 0.2, 0.2, 0.085)
            rate("via2, row vss rail to the plate", "via2", count, share)
        rate("met2, row vss rail", "met2", high - low, max(shares))
    rise = source_rise(rows, feeds)

    # Drain tracks out to their columns
    for row in rows:
        for net, (low, high) in row["tracks"].items():
            if not net.startswith("d"):
                continue
            current = row["units"][net] * UNIT_MA
            column = D_COLUMN[net]
            rect(cell, "met2", column[0], low, row["ends"][net][1] + 0.13, high)
            count = cuts(cell, "via2", column[0], low, column[1], high, 0.2, 0.2, 0.085)
            rate("via2, row drain track to its column", "via2", count, current)
            rate("met2, row drain track", "met2", high - low, current)

    # Gate straps to the bus right of the plate
    for row in rows:
        strap = row["strap"]
        rect(cell, "met2", ax0, strap[0], gate_bus[1], strap[1])
        cuts(cell, "via1", gate_bus[0], strap[0], gate_bus[1], strap[1], 0.15, 0.17, 0.085, 0.055)
    rect(cell, "met1", gate_bus[0], BAND_Y - 0.3, gate_bus[1], rows[-1]["strap"][1])

    # Row taps keep every unit within reach of the substrate contact (LU.2)
    for row in rows[:-1]:
        ptap(cell, 0, row["y"] + UNIT_W + 0.6, ax1 + 0.3, row["y"] + UNIT_W + 0.89, metal="li", inset=(0.5, 0))

    # GATE LINE CAPACITOR OVER THE ARRAY
    # Its bottom plate is the vss sheet that the rails feed, widened over their via2 fields
    line_cap = mim(cell, capm_x0, CAPM_Y, *MIM_LINE)
    rect(cell, "met3", *plate)
    rate("met3, vss plate", "met3", plate[3] - plate[1], FULL_SCALE_MA + REF_MA)

    # Plate down to the ring along its lower edge, between the filter's heads
    for left in range(16, 80, 16):
        rect(cell, "met1", left, 0, left + 4.0, 1.1)
        via_stack(cell, left, 0.4, left + 4.0, 1.1, "met1", "met3")

    # Top plate to the gate bus through a stack on the strap of the row below the centre
    strap = rows[rows.index(centre_row) - 1]["strap"]
    gate_y = (strap[0] + strap[1]) / 2
    via_stack(cell, gate_bus[0], gate_y - 0.5, gate_bus[1], gate_y + 0.5, "met1", "met4")
    top_plate = line_cap["top"]
    rect(cell, "met4", top_plate[2] - 1.0, gate_y - 0.5, gate_bus[1], gate_y + 0.5)

    # GATE-LINE FILTER
    length = RES_L + 2 * RES_HEAD
    band = draw_filter(cell, snap((ax0 + ax1 - length) / 2), BAND_Y)
    nbias_low, nbias_high = centre_row["tracks"]["nbias"]
    head = band["nbias"]
    rect(cell, "met1", NBIAS_RISER[0], head[1], NBIAS_RISER[1], nbias_high)
    rect(cell, "met1", NBIAS_RISER[0], head[1], head[0] + 0.5, head[3])
    cuts(cell, "via1", NBIAS_RISER[0], nbias_low, NBIAS_RISER[1], nbias_high, 0.15, 0.17, 0.085, 0.085)
    head = band["gate"]
    rect(cell, "met2", gate_bus[0], head[1], head[2], head[3])
    cuts(cell, "via1", gate_bus[0], head[1], gate_bus[1], head[3], 0.15, 0.17, 0.085, 0.1)
    cuts(cell, "via1", head[2] - 1.0, head[1], head[2], head[3], 0.15, 0.17, 0.085, 0.1)

    # BYPASS GATE
    # On the centre row's nbias track and gate strap, which run on past the gate bus
    bypass = draw_bypass(cell, snap(gate_bus[1] + BYPASS_GAP), snap(nbias_low - 0.5))
    if abs(bypass["tracks"]["gate"][0] - centre_row["strap"][0]) > 1e-6:
        raise ValueError("the bypass gate's gate track misses the centre row's strap")
    rect(cell, "met2", NBIAS_RISER[0], nbias_low, bypass["left"], nbias_high)
    rate("met2, nbias track", "met2", nbias_high - nbias_low, REF_MA)
    strap = centre_row["strap"]
    rect(cell, "met2", gate_bus[1], strap[0], bypass["left"], strap[1])
    rail = centre_row["tracks"]["vss"]
    rect(cell, "met2", plate[2] - 0.05, rail[0], bypass["taps"][-1][2], rail[1])
    for tap in bypass["taps"]:
        cuts(cell, "via1", *tap, 0.15, 0.17, 0.085, 0.07)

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
    rect(cell, "met4", gate_bus[0], gate_link, CANCEL_X + 1.0, gate_link + 1.0)
    rect(cell, "met4", gate_bus[0], gate_link, gate_bus[1], gate_y + 0.5)

    # SWITCH ROW
    switches = draw_switches(cell, SWITCH_X, SWITCH_Y)
    sx0, sy0, sx1, sy1 = switches["box"]
    tracks = switches["tracks"]
    right = width - 2.5
    ptap(cell, 0, SWITCH_Y - 0.9, width, SWITCH_Y - 0.61, metal="li", inset=(0.5, 0))

    # Tail band over the row
    rect(cell, "met4", sx0, SWITCH_Y + TAIL_BAND[0], sx1, SWITCH_Y + TAIL_BAND[1])
    rate("met4, tail band", "met4", TAIL_BAND[1] - TAIL_BAND[0], FULL_SCALE_MA)

    # vdd track, met2 and met3 to the port at its right end, then met2 alone across the cancel row
    v_low, v_high = tracks["V"]
    vdd_end = sx1 + VDD_END
    rect(cell, "met2", sx0 - 0.1, v_low, vdd_end, v_high)
    rect(cell, "met3", sx0 - 0.1, v_low, vdd_end, v_high)
    cuts(cell, "via2", sx1 + 0.1, v_low, vdd_end, v_high, 0.2, 0.2, 0.085)
    rate("met2, vdd track (its share)", "met2", v_high - v_low, (1 - MET3_SHARE) * FULL_SCALE_MA)
    rate("met3, vdd track (its share)", "met3", v_high - v_low, MET3_SHARE * FULL_SCALE_MA)
    cancel_v = (v_low, v_low + 1.0)
    rect(cell, "met2", vdd_end - 0.5, cancel_v[0], right + 1.0, cancel_v[1])

    # Drains: each column turns into its line, and the line into a met3 sheet under its segment
    for bit, segment in switches["segments"].items():
        net = f"d{bit}"
        column = D_COLUMN[net]
        bx0, bx1 = segment["box"][0], segment["box"][2]
        low = LINE_BASE + D_LINE[net][0]
        sheet_left = bx0
        if D_LINE[net][1] is None:
            high = SWITCH_Y + SWITCH_TRACKS["D"][1]
            sheet_left = column[0]
        else:
            high = LINE_BASE + D_LINE[net][1]
            rect(cell, "met3", column[0], low, bx0, high)
            rate("met3, drain line", "met3", high - low, segment["current"])
        bottom = min(row["tracks"][net][0] for row in rows if net in row["tracks"])
        rect(cell, "met3", column[0], bottom, column[1], high)
        rate("met3, drain column", "met3", column[1] - column[0], segment["current"])
        sheet_top = SWITCH_Y + SWITCH_TRACKS["D"][1]
        rect(cell, "met3", sheet_left, low, bx1, sheet_top)
        rate("met3, drain sheet", "met3", sheet_top - low, segment["current"])
        count = cuts(cell, "via2", bx0, SWITCH_Y + SWITCH_TRACKS["D"][0], bx1, sheet_top, 0.2, 0.2, 0.085)
        rate("via2, drain sheet to the D track", "via2", count, segment["current"])

    # CANCEL ROW
    cancel_vss = (SWITCH_Y + 1.4, SWITCH_Y + 1.74)
    cancel_row = draw_cancel_row(cell, sx1 + 2.5, SWITCH_Y, cancel_v, cancel_vss)
    rect(cell, "met2", vdd_end + 0.3, cancel_vss[0], width, cancel_vss[1])
    cuts(cell, "via1", width - RING, cancel_vss[0], width, cancel_vss[1], 0.15, 0.17, 0.07, 0.085)
    for bit, x in cancel_row["drops"].items():
        cap = cancel_caps[bit]
        tab_y = cap["bottom"][1] + 0.3
        stack_x = CANCEL_X - 2.2
        via_stack(cell, stack_x, tab_y, stack_x + 1.0, tab_y + 1.0, "met1", "met3")
        rect(cell, "met3", stack_x, tab_y, cap["bottom"][0] + 0.5, tab_y + 1.0)
        jumper(cell, x, tab_y + 0.3, SWITCH_Y + 0.35)
        cuts(cell, "via1", x - JUMPER / 2, tab_y + 0.3, x + JUMPER / 2, tab_y + 0.7, 0.15, 0.17, 0.055, 0.085)
        rect(cell, "met2", min(stack_x, x - 0.2), tab_y + 0.3, max(stack_x + 1.0, x + 0.2), tab_y + 0.7)

    # Supply riser down to the bypass gate's well
    riser = (sx1 + SUPPLY_RISER[0], sx1 + SUPPLY_RISER[1])
    vdd_line = bypass["vdd"]
    rect(cell, "met1", riser[0], vdd_line[0], riser[1], v_low + 1.0)
    cuts(cell, "via1", riser[0], v_low, riser[1], v_low + 1.0, 0.15, 0.17, 0.085, 0.085)
    rect(cell, "met2", bypass["riser"][0], vdd_line[0], riser[1], vdd_line[1])
    cuts(cell, "via1", riser[0], vdd_line[0], riser[1], vdd_line[1], 0.15, 0.17, 0.085, 0.05)

    # Gate pads up to their lines
    line_y = {net: (SWITCH_LINE_Y + 0.7 * index, SWITCH_LINE_Y + 0.7 * index + 0.4)
              for index, net in enumerate(SWITCH_LINES)}
    spans = {}
    bars = [bar for segment in switches["segments"].values() for bar in segment["bars"]]
    bars += [(net, "top", x0, y0, x1, y1) for net, x0, y0, x1, y1 in cancel_row["pads"]]
    for net, side, x0, y0, x1, y1 in bars:
        middle = (x0 + x1) / 2
        low, high = line_y[net]
        jumper(cell, middle, y1 - 0.05, high + 0.05)
        via_on_line(cell, middle, low, high)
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

    # The logic's supply down the right edge to the vdd track
    supply = (right - 1.0, right + 1.0)
    rect(cell, "met1", supply[0], cancel_v[0], supply[1], rail[3])
    cuts(cell, "via1", supply[0], cancel_v[0], supply[1], cancel_v[1], 0.15, 0.17, 0.085, 0.085)

    # SUBSTRATE RING
    height = enable["box"][3] + 1.0
    ptap_ring(cell, 0, 0, width, height)

    # PORTS
    label(cell, "met3", "vss", (plate[0] + capm_x0) / 2, (plate[1] + plate[3]) / 2)
    label(cell, "met3", "vdd", sx1 + VDD_END / 2, (v_low + v_high) / 2)
    label(cell, "met2", "nbias", gate_bus[1] + BYPASS_GAP / 2, (nbias_low + nbias_high) / 2)
    label(cell, "met2", "en", en_start + 0.3, (en_low + en_high) / 2)
    done_low, done_high = bypass["lines"]["done"]
    label(cell, "met2", "done", bypass["line_right"] - 0.2, (done_low + done_high) / 2)
    label(cell, "met4", "tail", (sx0 + sx1) / 2, SWITCH_Y + (TAIL_BAND[0] + TAIL_BAND[1]) / 2)
    label(cell, "met1", "gate", (gate_bus[0] + gate_bus[1]) / 2, gate_y)

    # CURRENT CHECK
    RATINGS.report("krivco_tail_dac")
    print(f"krivco_tail_dac: source rise {min(rise['unit']):.2f} to {max(rise['unit']):.2f} mV over the units, "
          f"{rise['reference'][0]:.2f} mV at the reference")
    return cell
