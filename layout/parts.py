import math

import gdstk

# LAYERS
LAYER = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20), "nwell": (64, 20), "boundary": (235, 4),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# CURRENT LIMITS
# The kit's average and RMS limits hold at Tj = 90 C, in mA per um of width for metal and mA per cut for vias. The IP
# runs to 100 C, so every limit is derated for equal life by Black's equation, MTTF ~ J^-2 exp(Ea / kT), with
# Ea = 0.9 eV for the aluminium wiring: J(100 C) = 0.68 J(90 C). The kit gives no figure for li1 and licon.
KIT_LIMIT = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "mcon": 0.36, "via1": 0.29, "via2": 0.48,
             "via3": 0.48}
RMS_LIMIT = {"met1": 6.1, "met2": 6.1, "met3": 14.9, "met4": 14.9}  # mA/um, derated alike
ACTIVATION = 0.9  # eV
BOLTZMANN = 8.617e-5  # eV/K
DERATE = math.exp(-ACTIVATION / (2 * BOLTZMANN) * (1 / 363.15 - 1 / 373.15))


class Ratings(dict):
    """Worst (ratio, layer, size, current) of each named wire or group of cuts, against its derated limit."""

    def rate(self, name, layer, size, current, rms=False):
        """Records the average (or with rms, the RMS) current that a wire of width size (um) or a group of size
        cuts carries."""
        if size <= 0:
            raise ValueError(f"{name}: nothing drawn to carry {current:.3f} mA")
        limits = RMS_LIMIT if rms else KIT_LIMIT
        if layer not in limits:
            raise ValueError(f"{name}: the kit gives no {'RMS' if rms else 'average'} limit for {layer}")
        ratio = current / (limits[layer] * DERATE * size)
        if ratio > self.get(name, (0,))[0]:
            self[name] = (ratio, layer, size, current)

    def report(self, block):
        """Prints the worst ratio and fails above one."""
        if not self:
            raise ValueError(f"{block}: no current was rated")
        name, (ratio, layer, size, current) = max(self.items(), key=lambda item: item[1][0])
        unit = "cuts" if layer.startswith("via") or layer == "mcon" else "um"
        print(f"{block}: worst current ratio {ratio:.2f} at 100 C, {name} ({size:g} {unit}, {current:.2f} mA)")
        if ratio > 1:
            raise ValueError(f"{name} carries {ratio:.2f} times its derated limit")
        return ratio


# CUT RULES
# size, space, and the margin that keeps the enclosure of both metals on every side
METALS = ["li", "met1", "met2", "met3", "met4"]
CUT = {
    "mcon": (0.17, 0.19, 0.06),
    "via1": (0.15, 0.17, 0.085),
    "via2": (0.20, 0.20, 0.085),
    "via3": (0.20, 0.20, 0.09),
}
BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via1", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin_x, margin_y=None):
    """An array of square cuts centred in the box, as many as fit inside the margins; returns how many."""
    margin_y = margin_x if margin_y is None else margin_y
    pitch = size + space
    columns = int((x1 - x0 - 2 * margin_x - size) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - 2 * margin_y - size) / pitch + 1e-6) + 1
    if x1 - x0 - 2 * margin_x < size - 1e-6 or y1 - y0 - 2 * margin_y < size - 1e-6:
        return 0
    left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return columns * rows


def via_stack(cell, x0, y0, x1, y1, bottom="met1", top="met4"):
    """Plates on every metal from bottom to top over the box, joined by as many cuts as fit."""
    layers = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for layer in layers:
        rect(cell, layer, x0, y0, x1, y1)
    for lower, upper in zip(layers, layers[1:]):
        name = BETWEEN[(lower, upper)]
        size, space, margin = CUT[name]
        if cuts(cell, name, x0, y0, x1, y1, size, space, margin) == 0:
            raise ValueError(f"no {name} fits in {x1 - x0:.3f} x {y1 - y0:.3f} um")


def label(cell, layer, text, x, y):
    number, texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


# NMOS
GATE_TO_LICON = 0.055
LICON = 0.17
STRIP = LICON + 2 * GATE_TO_LICON  # diffusion between two gates
END = 0.06  # diffusion beyond the outer licon
STRIP_METAL = 0.26  # wide enough for via1 with its 0.055 side enclosure
BAR_GAP = 0.19  # poly licon to diffusion


def nfet(cell, x, y, w, l, strips, gates, top=(), bottom=(), bar_gap=BAR_GAP, implant="nsdm"):
    """Fingers of nfet_01v8 of width w and length l, lower left of the diffusion at (x, y).

    strips names the net of each source or drain strip from left to right and gates the net of each finger, so
    devices can be interdigitated. Consecutive fingers whose gate net is in top (or bottom) share one contacted
    poly bar at that end, bar_gap from the diffusion. Returns the strip centres, the gate edges and each bar's
    met1 pad as (net, side, x0, y0, x1, y1).
    """
    if len(strips) != len(gates) + 1:
        raise ValueError("a device has one strip more than fingers")
    pitch = l + STRIP
    width = 2 * (END + LICON + GATE_TO_LICON) + len(gates) * l + (len(gates) - 1) * STRIP
    rect(cell, "diff", x, y, x + width, y + w)
    rect(cell, implant, x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)

    # Source and drain strips
    centres = []
    for index, net in enumerate(strips):
        centre = x + END + LICON / 2 + index * pitch
        centres.append((net, snap(centre)))
        cuts(cell, "licon", centre - LICON / 2, y, centre + LICON / 2, y + w, LICON, 0.17, 0, END)
        rect(cell, "li", centre - LICON / 2, y - 0.02, centre + LICON / 2, y + w + 0.02)
        cuts(cell, "mcon", centre - LICON / 2, y, centre + LICON / 2, y + w, 0.17, 0.19, 0, 0.1)
        rect(cell, "met1", centre - STRIP_METAL / 2, y + 0.02, centre + STRIP_METAL / 2, y + w - 0.02)

    # Gates and their bars
    edges = []
    for index, net in enumerate(gates):
        left = x + END + LICON + GATE_TO_LICON + index * pitch
        edges.append((net, snap(left), snap(left + l)))
    bars = []
    for side, nets in (("top", top), ("bottom", bottom)):
        index = 0
        while index < len(gates):
            net = gates[index]
            last = index
            while last + 1 < len(gates) and gates[last + 1] == net:
                last += 1
            if net in nets:
                bars.append(_gate_bar(cell, side, net, edges[index][1], edges[last][2], y, w, bar_gap))
            index = last + 1
    for net, left, right in edges:
        low = y - 0.13
        high = y + w + 0.13
        for _, side, x0, _, x1, _ in [bar for bar in bars if bar[0] == net]:
            if x0 <= left and right <= x1:
                if side == "top":
                    high = y + w + bar_gap
                else:
                    low = y - bar_gap
        rect(cell, "poly", left, low, right, high)
    return {"strips": centres, "gates": edges, "bars": bars, "box": (x, y, snap(x + width), y + w)}


def _gate_bar(cell, side, net, left, right, y, w, bar_gap):
    # The poly bar reaches 0.06 past a lone finger and its li 0.08 past the licons, so a lone gate keeps its
    # poly spacing to the next finger and the li its enclosure
    middle = (left + right) / 2
    half = max((right - left) / 2, LICON / 2 + 0.05)
    x0, x1 = middle - half, middle + half
    pad_half = max(half + 0.03, LICON / 2 + 0.08)
    low = y + w + bar_gap if side == "top" else y - bar_gap - LICON
    rect(cell, "poly", x0, low - 0.08, x1, low + LICON + 0.08)
    rect(cell, "npc", middle - pad_half - 0.02, low - 0.1, middle + pad_half + 0.02, low + LICON + 0.1)
    cuts(cell, "licon", x0, low, x1, low + LICON, LICON, 0.17, 0.05, 0)
    rect(cell, "li", middle - pad_half, low, middle + pad_half, low + LICON)
    cuts(cell, "mcon", middle - pad_half, low, middle + pad_half, low + LICON, 0.17, 0.19, 0.06, 0)
    pad = (snap(middle - pad_half), snap(low - 0.05), snap(middle + pad_half), snap(low + LICON + 0.05))
    rect(cell, "met1", *pad)
    return (net, side, *pad)


# PMOS
# A poly contact keeps 0.235 from p+ diffusion (licon.9), more than the n side's bar gap
P_BAR_GAP = 0.24


def pfet(cell, x, y, w, l, strips, gates, top=(), bottom=(), bar_gap=P_BAR_GAP):
    """Fingers of pfet_01v8 as nfet draws them, with p+ implant, in an nwell that the caller draws."""
    return nfet(cell, x, y, w, l, strips, gates, top, bottom, bar_gap, "psdm")


def nwell(cell, x0, y0, x1, y1):
    rect(cell, "nwell", x0, y0, x1, y1)


def ntap(cell, x0, y0, x1, y1):
    """A contacted n+ tap strip with li and met1, inside an nwell that the caller draws."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect(cell, "li", x0, y0, x1, y1)
    cuts(cell, "licon", x0, y0, x1, y1, LICON, 0.17, 0.12, (y1 - y0 - LICON) / 2)
    cuts(cell, "mcon", x0, y0, x1, y1, 0.17, 0.19, 0.06)
    rect(cell, "met1", x0, y0, x1, y1)


# SUBSTRATE TAP
TAP = 0.29


def ptap(cell, x0, y0, x1, y1, metal="met1", inset=(0, 0)):
    """A contacted p+ tap strip with li and, unless metal is "li", met1 over it.

    inset keeps the contacts that much further from the ends in x and y, where another strip joins.
    """
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect(cell, "li", x0, y0, x1, y1)
    inner = (x0 + inset[0], y0 + inset[1], x1 - inset[0], y1 - inset[1])
    margin = 0.12
    cuts(cell, "licon", *inner, LICON, 0.17, min(margin, (inner[2] - inner[0] - LICON) / 2),
         min(margin, (inner[3] - inner[1] - LICON) / 2))
    if metal == "met1":
        cuts(cell, "mcon", *inner, 0.17, 0.19, 0.06)
        rect(cell, "met1", x0, y0, x1, y1)


def ptap_ring(cell, x0, y0, x1, y1, width=TAP, metal="met1"):
    """A tap ring whose outer edge is the box."""
    ptap(cell, x0, y0, x1, y0 + width, metal)
    ptap(cell, x0, y1 - width, x1, y1, metal)
    ptap(cell, x0, y0, x0 + width, y1, metal, (0, width + 0.2))
    ptap(cell, x1 - width, y0, x1, y1, metal, (0, width + 0.2))


# MIM CAPACITOR
MIM_PLATE = 0.2  # met3 beyond capm
MIM_CUT = 0.3  # capm beyond via3
MIM_TOP = 0.195  # capm beyond the met4 top plate


def mim(cell, x, y, w, l):
    """cap_mim_m3_1 of capm w by l at (x, y): met3 bottom plate, via3 array and met4 top plate."""
    rect(cell, "capm", x, y, x + w, y + l)
    rect(cell, "met3", x - MIM_PLATE, y - MIM_PLATE, x + w + MIM_PLATE, y + l + MIM_PLATE)
    size, space, _ = CUT["via3"]
    cuts(cell, "via3", x, y, x + w, y + l, size, space, MIM_CUT)
    rect(cell, "met4", x + MIM_TOP, y + MIM_TOP, x + w - MIM_TOP, y + l - MIM_TOP)
    return {"top": (snap(x + MIM_TOP), snap(y + MIM_TOP), snap(x + w - MIM_TOP), snap(y + l - MIM_TOP)),
            "bottom": (snap(x - MIM_PLATE), snap(y - MIM_PLATE), snap(x + w + MIM_PLATE), snap(y + l + MIM_PLATE))}


# POLY RESISTOR
SLOT = (0.19, 2.0)  # the precision resistor's licon
SLOT_SPACE = 0.52


def res_high_po(cell, x, y, w, l):
    """res_high_po of width w and body length l, upright, lower left of the body at (x, y).

    w must be one of the kit's widths (0.35, 0.69, 1.41, 2.85, 5.73), since Magic extracts each as a model of its
    own. Returns the met1 pads of the two heads, bottom first.
    """
    head = SLOT[1] + 0.08
    rect(cell, "poly", x, y - head, x + w, y + l + head)
    rect(cell, "polyres", x, y, x + w, y + l)
    rpm_half = max(w + 0.4, 1.27) / 2
    middle = x + w / 2
    rect(cell, "rpm", middle - rpm_half, y - head - 0.2, middle + rpm_half, y + l + head + 0.2)
    rect(cell, "psdm", middle - rpm_half, y - head - 0.2, middle + rpm_half, y + l + head + 0.2)
    rect(cell, "npc", x - 0.095, y - head - 0.095, x + w + 0.095, y + l + head + 0.095)
    count = max(1, int((w - 0.16 + SLOT_SPACE) / (SLOT[0] + SLOT_SPACE)))
    span = count * SLOT[0] + (count - 1) * SLOT_SPACE
    pads = []
    for low in (y - SLOT[1], y + l):
        for index in range(count):
            left = middle - span / 2 + index * (SLOT[0] + SLOT_SPACE)
            rect(cell, "licon", left, low, left + SLOT[0], low + SLOT[1])
        pad = (x, low - 0.08, x + w, low + SLOT[1] + 0.08)
        rect(cell, "li", *pad)
        cuts(cell, "mcon", *pad, 0.17, 0.19, 0.06)
        rect(cell, "met1", *pad)
        pads.append(tuple(snap(value) for value in pad))
    return pads
