"""Layout of kp_gain_core (TIA and first post-amplifier with their arrays and banks) on SKY130."""

import math
import re
import sys
from pathlib import Path

import gdstk

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {"li": ("mcon", 0.17), "met1": ("via1", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
PADS = {"li": 0.33, "met1": 0.32, "met2": 0.37, "met3": 0.5, "met4": 0.5}
GRID = 0.005
SCHEMATIC = Path(__file__).resolve().parent.parent / "cells" / "kp_gain_core.spice"
LEAVES = SCHEMATIC.with_name("kp_gain_core_leaves.spice")


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """Draws into one flat cell through a shift and an optional mirror."""

    def __init__(self, cell, x=0.0, y=0.0, sx=1, sy=1):
        self.cell, self.x, self.y, self.sx, self.sy = cell, x, y, sx, sy

    def at(self, dx, dy, mirror_x=False, mirror_y=False):
        return Canvas(self.cell, self.x + self.sx * dx, self.y + self.sy * dy,
                      self.sx * (-1 if mirror_x else 1), self.sy * (-1 if mirror_y else 1))

    def point(self, x, y):
        return self.x + self.sx * x, self.y + self.sy * y

    def rect(self, layer, x0, y0, x1, y1):
        (a, b), (c, d) = self.point(x0, y0), self.point(x1, y1)
        lay, dt = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(min(a, c)), snap(min(b, d))), (snap(max(a, c)), snap(max(b, d))),
                                      layer=lay, datatype=dt))

    def polygons(self, layer, shapes):
        lay, dt = LAYERS[layer]
        for shape in shapes:
            points = [self.point(x, y) for x, y in shape.points]
            self.cell.add(gdstk.Polygon([(snap(x), snap(y)) for x, y in points], layer=lay, datatype=dt))

    def label(self, text, layer, x, y):
        lay, dt = LABELS[layer]
        px, py = self.point(x, y)
        self.cell.add(gdstk.Label(text, (snap(px), snap(py)), layer=lay, texttype=dt))


def cut_array(cv, layer, x0, y0, x1, y1, size, space):
    count_x = max(1, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
    count_y = max(1, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
    start_x = snap((x0 + x1) / 2 - (count_x * size + (count_x - 1) * space) / 2)
    start_y = snap((y0 + y1) / 2 - (count_y * size + (count_y - 1) * space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x, y = start_x + i * (size + space), start_y + j * (size + space)
            cv.rect(layer, x, y, x + size, y + size)


def via(cv, x, y, bottom, top):
    """Stacked cuts with square landing pads from one metal to another."""
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high + 1):
        half = PADS[METALS[index]] / 2
        cv.rect(METALS[index], x - half, y - half, x + half, y + half)
    for index in range(low, high):
        name, size = CUTS[METALS[index]]
        cv.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def tap_strip(cv, x0, x1, y0, y1, kind):
    """Body tap of one kind (n for an n-well, p for the p-well) with its li and met1."""
    cv.rect("tap", x0, y0, x1, y1)
    cv.rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cut_array(cv, "licon", x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06, 0.17, 0.17)
    cv.rect("li", x0, y0, x1, y1)
    cut_array(cv, "mcon", x0 + 0.12, y0, x1 - 0.12, y1, 0.17, 0.19)


def contact_column(cv, x, y0, y1, metal=None):
    """Licons, li, mcons and a 0.26 um met1 strip on one source or drain column; returns the met1 span.

    metal limits the mcons and met1 to that length at the low end, leaving the rest of the column on li.
    """
    count = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    start = snap((y0 + y1) / 2 - (count * 0.34 - 0.17) / 2)
    for i in range(count):
        cv.rect("licon", x - 0.085, start + i * 0.34, x + 0.085, start + i * 0.34 + 0.17)
    li0, li1 = start - 0.08, start + count * 0.34 - 0.17 + 0.08
    cv.rect("li", x - 0.085, li0, x + 0.085, li1)
    if metal is not None:
        li1 = min(li1, li0 + metal)
    count = max(1, int((li1 - li0 - 0.17) / 0.36 + 1e-6) + 1)
    start = snap((li0 + li1) / 2 - (count * 0.36 - 0.19) / 2)
    for i in range(count):
        cv.rect("mcon", x - 0.085, start + i * 0.36, x + 0.085, start + i * 0.36 + 0.17)
    m0, m1 = start - 0.06, start + count * 0.36 - 0.19 + 0.06
    if metal is not None:
        # room for the drain's via1 above a single mcon
        m1 = max(m1, m0 + 0.36)
    cv.rect("met1", x - 0.13, m0, x + 0.13, m1)
    return m0, m1


def device_layers(cv, kind, lvt, x0, y0, x1, y1):
    cv.rect("diff", x0, y0, x1, y1)
    cv.rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if lvt:
        cv.rect("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


# transistors

def finger_row(cv, fingers, width, length, kind, lvt, drain_metal=None, gate_metal=True):
    """Multi-finger device, gate bus below and source bus above.

    Sources rise on met1 to the bus at the top, drains drop on met2 across the gate bus to a met2 bus
    at the bottom. Without gate_metal the gate bus is poly and li with met1 over the first gate only.
    Returns the x extent and the bus heights.
    """
    pitch = length + 0.29
    right = 0.29 + fingers * pitch
    device_layers(cv, kind, lvt, 0, 0, right, width)
    columns = [0.145 + i * pitch for i in range(fingers + 1)]
    gates = [0.145 + (i + 0.5) * pitch for i in range(fingers)]

    # gates and their bus
    strapped = gates if gate_metal else gates[:1]
    for g in gates:
        cv.rect("poly", g - length / 2, -0.53, g + length / 2, width + 0.13)
        cv.rect("licon", g - 0.085, -0.45, g + 0.085, -0.28)
    for g in strapped:
        cv.rect("mcon", g - 0.085, -0.45, g + 0.085, -0.28)
    pad = max(length / 2, 0.165)
    cv.rect("poly", gates[0] - pad, -0.53, gates[-1] + pad, -0.2)
    cv.rect("npc", gates[0] - 0.185, -0.55, gates[-1] + 0.185, -0.18)
    cv.rect("li", gates[0] - 0.165, -0.45, gates[-1] + 0.165, -0.28)
    cv.rect("met1", gates[0] - 0.145, -0.48, strapped[-1] + 0.145, -0.25)

    # sources up, drains down
    top = width + 0.35
    for i, c in enumerate(columns):
        m0, m1 = contact_column(cv, c, 0, width, None if i % 2 == 0 else drain_metal)
        if i % 2 == 0:
            cv.rect("met1", c - 0.13, m0, c + 0.13, top)
        else:
            cv.rect("via1", c - 0.075, m0 + 0.085, c + 0.075, m0 + 0.235)
            cv.rect("met2", c - 0.13, -1.15, c + 0.13, m0 + 0.32)
    cv.rect("met1", 0, top, right, top + 0.6)
    cv.rect("met2", columns[1] - 0.13, -1.15, columns[-1 if fingers % 2 else -2] + 0.13, -0.75)
    tap_strip(cv, 0.1, right - 0.1, width + 0.5, width + 0.8, "n" if kind == "p" else "p")
    return {"right": right, "first_gate": gates[0] - 0.145, "last_gate": gates[-1] + 0.145,
            "first_drain": columns[1] - 0.13, "last_drain": columns[-1 if fingers % 2 else -2] + 0.13}


def logic_device(cv, kind, lvt, width, length, fingers=1):
    """One gate with its contacts spread 0.45 um apart (source, gate, drain), gate pad below.

    A second finger mirrors the first about the drain and adds a source at 1.8 um.
    Returns the met1 ends of the pins: (x, bottom, top).
    """
    right = 1.045 if fingers == 1 else 1.945
    device_layers(cv, kind, lvt, -0.145, 0, right, width)
    pad = max(length / 2, 0.165)
    for gate in (0.45, 1.35)[:fingers]:
        cv.rect("poly", gate - length / 2, -0.5, gate + length / 2, width + 0.13)
    cv.rect("poly", 0.45 - pad, -0.5, 0.45 + pad if fingers == 1 else 1.35 + pad, -0.17)
    cv.rect("licon", 0.365, -0.42, 0.535, -0.25)
    cv.rect("npc", 0.265, -0.52, 0.635, -0.15)
    cv.rect("li", 0.285, -0.42, 0.615, -0.25)
    cv.rect("mcon", 0.365, -0.42, 0.535, -0.25)
    cv.rect("met1", 0.32, -0.48, 0.58, -0.19)
    source = contact_column(cv, 0.0, 0, width)
    drain = contact_column(cv, 0.9, 0, width)
    pins = {"s": (0.0,) + source, "g": (0.45, -0.48, -0.19), "d": (0.9,) + drain}
    if fingers == 2:
        pins["s2"] = (1.8,) + contact_column(cv, 1.8, 0, width)
    return pins


# passive devices

def resistor(cv, x, y, length, width):
    """Horizontal res_high_po body from x to x+length with its two contact heads; returns the head met1 boxes."""
    cv.rect("poly", x - 2.08, y, x + length + 2.08, y + width)
    cv.rect("polyres", x, y, x + length, y + width)
    slots = max(1, int((width + 0.02) / 0.71 + 1e-6))
    heads = []
    for start in (x - 2.0, x + length):
        for i in range(slots):
            center = y + width / 2 + (i - (slots - 1) / 2) * 0.71
            cv.rect("licon", start, center - 0.095, start + 2.0, center + 0.095)
        cv.rect("li", start - 0.08, y, start + 2.08, y + width)
        cut_array(cv, "mcon", start, y, start + 2.0, y + width, 0.17, 0.19)
        box = (start - 0.055, y + 0.03, start + 2.055, y + width - 0.03)
        cv.rect("met1", *box)
        heads.append(box)
    return heads


def resistor_implants(cv, x0, y0, x1, y1):
    """One rpm, psdm and npc over a group of resistors drawn between these poly extents."""
    grow = max(0.2, (1.27 - (y1 - y0)) / 2)
    cv.rect("rpm", x0 - 0.2, y0 - grow, x1 + 0.2, y1 + grow)
    cv.rect("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    cv.rect("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


def mim(cv, x, y, size, tab):
    """cap_mim_m3_1 with its capm at (x, y), met4 top plate and a met3 bottom plate with a tab for vias.

    tab is (x0, y0, x1, y1) in the same frame, drawn on met3 and joined to the plate.
    """
    # The bottom plate keeps the minimum enclosure, because its border beyond the top plate couples the
    # two plates' nets outside the capacitor's own value.
    cv.rect("capm", x, y, x + size, y + size)
    cv.rect("met3", x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)
    cv.rect("met3", *tab)
    cv.rect("met4", x + 0.1, y + 0.1, x + size - 0.1, y + size - 0.1)
    cut_array(cv, "via3", x + 0.35, y + 0.35, x + size - 0.35, y + size - 0.35, 0.2, 0.2)


# rows of small devices around a routing channel

SLOT = 2.7
TRACK = 0.4
WIRE = 0.14


def rail_net(pieces, x):
    for x0, x1, net in pieces:
        if x0 <= x <= x1:
            return net
    return None


def slot_x(row, slot):
    return slot * SLOT + (0 if row == "p" else SLOT / 2)


def logic_block(cv, devices, rails, ends, channel=0.0, untapped=()):
    """Small devices above (p) and below (n, mirrored) one channel of met2 tracks.

    devices: (row, x, kind, lvt, width, length, source, gate, drain, flip); flip mirrors a device about
    its drain so that a pair can share one drain column. A pin on its row's rail net goes to the rail.
    A net whose pins all sit in one column is joined straight across the channel; every other net
    gets a track. Rails of the untapped nets get a narrow strip and no body tap; the caller taps their
    wells. Channel from y 0 up.
    """
    pins = []
    for row, x, kind, lvt, width, length, source, gate, drain, flip in devices:
        nets = {"s": source, "g": gate, "d": drain}
        # wide switches fold into two fingers, both sources on the rail
        if width > 2.0:
            nets["s2"], width = source, width / 2
        pins.append((row, x, kind, lvt, width, length, nets, flip))
    widths = {"p": 0.42, "n": 0.42}
    for row, x, kind, lvt, width, *_ in pins:
        widths[row] = max(widths[row], width)

    def pin_x(x, offset, flip):
        return snap(x + 1.8 - offset if flip else x + offset)

    # nets onto tracks, left-edge first
    columns = {}
    for row, x, kind, lvt, width, length, nets, flip in pins:
        rail = rail_net(rails[row], x)
        for key, offset in (("s", 0.0), ("g", 0.45), ("d", 0.9)):
            if nets[key] != rail:
                columns.setdefault(nets[key], []).append((pin_x(x, offset, flip), row))
    direct = {net for net, points in columns.items()
              if net not in ends and len({px for px, _ in points}) == 1 and len({r for _, r in points}) == 2}
    spans = {net: (min(px for px, _ in points), max(px for px, _ in points))
             for net, points in columns.items() if net not in direct}
    for net, points in ends.items():
        low, high = spans.get(net, (math.inf, -math.inf))
        spans[net] = (min([low] + points), max([high] + points))
    last_ends, track_of = [], {}
    for net in sorted(spans, key=lambda name: spans[name][0]):
        low, high = spans[net]
        for index, last in enumerate(last_ends):
            if last < low - 0.7:
                last_ends[index] = high
                break
        else:
            last_ends.append(high)
            index = len(last_ends) - 1
        track_of[net] = index

    # tracks used mostly by the upper row go to the top, which keeps the stubs short
    lean = [0] * len(last_ends)
    for net, index in track_of.items():
        lean[index] += sum(1 if row == "p" else -1 for _, row in columns.get(net, []))
    height = {index: rank for rank, index in enumerate(sorted(range(len(lean)), key=lambda i: lean[i]))}
    # Tracks and stubs are drawn at minimum width with full landings only at their vias, because every
    # crossing in the channel couples a switch leg to the switch-gate lines.
    track_y = {}
    for net, index in track_of.items():
        low, high = spans[net]
        track_y[net] = 0.4 + height[index] * TRACK
        cv.rect("met2", low, track_y[net] - WIRE / 2, high, track_y[net] + WIRE / 2)
    channel_top = max(0.4 + (len(last_ends) - 1) * TRACK + 0.4, channel)

    # devices and their pins
    p_base = channel_top + 0.8
    rail_y = {"p": (p_base + widths["p"] + 0.4, p_base + widths["p"] + 1.0),
              "n": (-0.8 - widths["n"] - 1.0, -0.8 - widths["n"] - 0.4)}
    reach, previous, tops, extents = {}, {}, {}, {}
    for row, x, kind, lvt, width, length, nets, flip in sorted(pins, key=lambda pin: pin[1]):
        fingers = 2 if "s2" in nets else 1
        right = 1.045 if fingers == 1 else 1.945
        base = p_base if row == "p" else -0.8
        sign = 1 if row == "p" else -1
        origin = cv.at(x + 1.8 if flip else x, base, mirror_x=flip, mirror_y=row == "n")
        device = logic_device(origin, kind, lvt, width, length, fingers)
        low_x, high_x = (x + 1.8 - right, x + 1.945) if flip else (x - 0.145, x + right)
        # implants and lvtn of close neighbours merged
        if row in previous:
            end, last_kind, last_lvt, last_width = previous[row]
            if low_x - end < 0.9 and (last_kind, last_lvt) == (kind, lvt):
                low = min(width, last_width)
                edge = cv.at(0, base, mirror_y=row == "n")
                edge.rect("psdm" if kind == "p" else "nsdm", end, -0.125, low_x, low + 0.125)
                if lvt:
                    edge.rect("lvtn", end, -0.18, low_x, low + 0.18)
        previous[row] = (high_x, kind, lvt, width)
        rail = rail_net(rails[row], x)
        first, last = reach.get((row, rail), (math.inf, -math.inf))
        reach[(row, rail)] = (min(first, low_x), max(last, high_x))
        extents.setdefault((row, rail), []).append((low_x, high_x, width))
        for key in device:
            offset, bottom, top = device[key]
            px = pin_x(x, offset, flip)
            if nets[key] == rail:
                a, b = base + sign * top, rail_y[row][0] if row == "p" else rail_y[row][1]
            elif nets[key] in direct:
                a = base + sign * bottom
                cv.rect("met1", px - WIRE / 2, min(a, 0.4), px + WIRE / 2, max(a, 0.4))
                if row == "p":
                    tops[nets[key]] = (px, base + top)
                continue
            else:
                ty = track_y[nets[key]]
                a = base + sign * bottom
                cv.rect("met1", px - WIRE / 2, min(a, ty), px + WIRE / 2, max(a, ty))
                cv.rect("met1", px - 0.13, ty - 0.16, px + 0.13, ty + 0.16)
                cv.rect("via1", px - 0.075, ty - 0.075, px + 0.075, ty + 0.075)
                cv.rect("met2", px - 0.16, ty - 0.13, px + 0.16, ty + 0.13)
                continue
            cv.rect("met1", px - 0.13, min(a, b), px + 0.13, max(a, b))

    # rails, with body taps only along the devices
    for row in ("p", "n"):
        y0, y1 = rail_y[row]
        for x0, x1, net in rails[row]:
            if net in untapped:
                cv.rect("met1", x0, y0, x1, y1 - 0.3) if row == "p" else cv.rect("met1", x0, y0 + 0.3, x1, y1)
            else:
                cv.rect("met1", x0, y0, x1, y1)
            if (row, net) in reach and net not in untapped:
                low_x, high_x = reach[(row, net)]
                tap_strip(cv, low_x, high_x, y0 + 0.15, y1 - 0.15, "n" if row == "p" else "p")
    return {"track": track_y, "rail": rail_y, "p_base": p_base, "channel_top": channel_top,
            "top": rail_y["p"][1], "bottom": rail_y["n"][0], "reach": reach, "extents": extents, "direct": tops}


def enter_channel(cv, x, y_from, track, edge):
    """A met2 line arriving from outside the channel crosses to met1 at the channel edge and lands on its track."""
    cv.rect("met2", x - 0.13, min(y_from, edge), x + 0.13, max(y_from, edge))
    via(cv, x, edge, "met1", "met2")
    cv.rect("met1", x - 0.13, min(edge, track), x + 0.13, max(edge, track))
    via(cv, x, track, "met1", "met2")


# feedback bank

DECODE = {
    1: ([("vdd", "code2", "off1_p1"), ("off1_p1", "code1", "off1_p2"), ("off1_p2", "code0", "off1")],
        [("vss", "code0", "off1"), ("vss", "code1", "off1"), ("vss", "code2", "off1")]),
    2: ([("vdd", "code2", "off2_p1"), ("off2_p1", "code1", "off2")],
        [("vss", "code1", "off2"), ("vss", "code2", "off2")]),
    3: ([("vdd", "code2", "off3_p1"), ("off3_p1", "code1", "off3"), ("off3_p1", "code0", "off3")],
        [("vss", "code2", "off3"), ("off3_n1", "code1", "off3"), ("vss", "code0", "off3_n1")]),
    4: ([("vdd", "code2", "off4")], [("vss", "code2", "off4")]),
    5: ([("vdd", "code2", "off5"), ("vdd", "code1", "off5_p1"), ("off5_p1", "code0", "off5")],
        [("off5_n1", "code2", "off5"), ("vss", "code1", "off5_n1"), ("vss", "code0", "off5_n1")]),
    6: ([("vdd", "code2", "off6"), ("vdd", "code1", "off6")],
        [("off6_n1", "code2", "off6"), ("vss", "code1", "off6_n1")]),
    7: ([("vdd", "code2", "off7"), ("vdd", "code1", "off7"), ("vdd", "code0", "off7")],
        [("off7_n1", "code2", "off7"), ("off7_n2", "code1", "off7_n1"), ("vss", "code0", "off7_n2")]),
}

ISLAND_X = 3.0
DECODER_SLOT = 10


def skyline(devices, tap, height):
    """Device extents, the one at index tap as tall as height, with every valley in their widths filled
    so that a well drawn over them has no notch."""
    widths = [width for _, _, width in devices]
    widths[tap] = height
    filled = [max(width, min(max(widths[:i + 1]), max(widths[i:]))) for i, width in enumerate(widths)]
    return [(low, high, width) for (low, high, _), width in zip(devices, filled)]


RESISTOR_X = ISLAND_X + 0.2 + 2.08


def island_columns(order, widths):
    """Switch pairs placed in this order: the island's end and each leg's drain column."""
    x, drains = 0.0, {}
    for index, k in enumerate(order):
        drains[k] = ISLAND_X + x + 0.9
        # a folded switch takes the wide step on both sides, because its mirrored n-channel half
        # reaches back as far as its p-channel half
        following = widths[order[index + 1] - 1] if index + 1 < len(order) else widths[k - 1]
        x += 2.4 if max(widths[k - 1], following) > 2.0 else 1.5
    return x, drains


def bank(cv, params, b, trunk, b_x):
    """Feedback bank in its column frame: switch island, decoder to its right, resistor stack above.

    b_x is where b runs through the stack. Returns the heads that meet the stage.
    """
    local = {net: x - ISLAND_X for net, x in trunk.items()}
    lengths = params["legs"]

    # Switch pairs share their drain column, so each leg drops straight onto its pair. The legs with a
    # capacitor sit farthest from the stage, so that their capacitors climb to the node past the fewest
    # leg wires, except that a leg whose wire along its row would reach its own far head moves one
    # place nearer.
    legs = range(len(params["switch"]), 0, -1)
    order = [k for k in legs if k not in params["capacitors"]] + [k for k in legs if k in params["capacitors"]]
    for _ in range(len(order) ** 2):
        x, drains = island_columns(order, params["switch"])
        late = [k for k in order if drains[k] + 0.7 > RESISTOR_X + lengths[k - 1]]
        if not late:
            break
        index = order.index(late[0])
        if index == 0:
            raise SystemExit(f"leg {late[0]} of bank {b} is too short to reach its switch")
        order[index - 1], order[index] = order[index], order[index - 1]
    else:
        raise SystemExit(f"no order of bank {b}'s switches lets every leg reach its switch")
    devices = []
    for k in order:
        width = params["switch"][k - 1]
        devices.append(("p", drains[k] - ISLAND_X - 0.9, "p", True, width, 0.35, b, f"off{k}", f"leg{k}", False))
        devices.append(("n", drains[k] - ISLAND_X - 0.9, "n", True, width, 0.15, b, f"on{k}", f"leg{k}", True))
    island_end = x + 1.05
    # switch-gate inverters first, next to the island
    ups = [("vdd", f"off{k}", f"on{k}") for k in range(1, 8)] + [device for k in range(1, 8) for device in DECODE[k][0]]
    downs = [("vss", f"off{k}", f"on{k}") for k in range(1, 8)] + [device for k in range(1, 8) for device in DECODE[k][1]]
    for i, (source, gate, drain) in enumerate(ups):
        devices.append(("p", slot_x("p", DECODER_SLOT + i), "p", False, 0.42, 0.15, source, gate, drain, False))
    for i, (source, gate, drain) in enumerate(downs):
        devices.append(("n", slot_x("n", DECODER_SLOT + i), "n", False, 0.42, 0.15, source, gate, drain, False))
    decoder_start = DECODER_SLOT * SLOT - 0.6
    rails = {"p": [(-0.6, island_end, b), (decoder_start, local["vdd"] + 0.3, "vdd")],
             "n": [(-0.6, island_end, b), (decoder_start, local["vss"] + 0.3, "vss")]}
    ends = {f"code{i}": [local[f"code{i}"]] for i in range(3)}
    lcv = cv.at(ISLAND_X, 0)
    # The channel is kept tall enough to hold the p-channel switches' n-well 4.5 um off the deep n-well.
    block = logic_block(lcv, devices, rails, ends, channel=4.65, untapped=(b,))
    for i in range(3):
        via(lcv, local[f"code{i}"], block["track"][f"code{i}"], "met2", "met3")
    via(lcv, local["vdd"], sum(block["rail"]["p"]) / 2, "met1", "met3")
    via(lcv, local["vss"], sum(block["rail"]["n"]) / 2, "met1", "met3")
    rail_p, rail_n = block["rail"]["p"], block["rail"]["n"]

    # A vdd shield on met3 over the decoder and its tracks to the island. The minimum inverters that
    # drive the switch gates let them follow the legs near the band edge, and the shield's capacitance
    # holds them still. It stops short of the island so that the legs do not see it.
    lcv.rect("met3", island_end + 0.5, 0.25, local["vdd"] + 0.3, block["channel_top"] - 0.25)
    lcv.rect("met3", decoder_start, rail_n[1], local["vdd"] + 0.3, rail_p[0])
    # and one on met1 under the tracks between the island and the decoder, tied up to the decoder's vdd rail
    lcv.rect("met1", island_end + 0.5, 0.25, decoder_start - 0.4, block["channel_top"] - 0.25)
    lcv.rect("met1", decoder_start - 0.8, 0.25, decoder_start - 0.4, rail_p[1])
    lcv.rect("met1", decoder_start - 0.8, rail_p[0], decoder_start, rail_p[1])

    # The b wells follow each switch's own width and reach their rail only at the widest switch, which
    # holds the body taps, because every square micron of them loads b with about 0.13 fF.
    p_base = block["p_base"]
    p_devices, n_devices = sorted(block["extents"][("p", b)]), sorted(block["extents"][("n", b)])
    # every diffusion must lie within 15 um of its body tap (LU.2.1, LU.3)
    left = min(low for low, _, _ in p_devices + n_devices)
    right = max(high for _, high, _ in p_devices + n_devices)
    near = [index for index in range(len(p_devices))
            if max(min(p_devices[index][0], n_devices[index][0]) - left,
                   right - max(p_devices[index][1], n_devices[index][1])) < 14.5]
    if not near:
        raise SystemExit(f"bank {b}'s island is too long for one body tap")
    tap = max(near, key=lambda index: (p_devices[index][2], -index))
    p_devices = skyline(p_devices, tap, rail_p[1] - p_base)
    n_devices = skyline(n_devices, tap, -0.7 - rail_n[0])
    n_wells = [gdstk.rectangle((low - 0.2, p_base - 0.2), (high + 0.2, p_base + width + 0.2))
               for low, high, width in p_devices]
    holes = [gdstk.rectangle((low - 0.35, -0.8 - width - 0.35), (high + 0.35, -0.45)) for low, high, width in n_devices]
    # bridges where a folded switch meets a single one
    for row, wells, margin in (("p", n_wells, 0.2), ("n", holes, 0.35)):
        devices = p_devices if row == "p" else n_devices
        for (_, high, width), (low, _, next_width) in zip(devices, devices[1:]):
            height = min(width, next_width) + margin
            if row == "p":
                wells.append(gdstk.rectangle((high, p_base - 0.2), (low, p_base + height)))
            else:
                wells.append(gdstk.rectangle((high, -0.8 - height), (low, -0.45)))
    for devices, rail, kind in ((p_devices, rail_p, "n"), (n_devices, rail_n, "p")):
        low, high, _ = devices[tap]
        lcv.rect("met1", -0.6 if tap == 0 else low, rail[0], island_end if tap == len(devices) - 1 else high, rail[1])
        tap_strip(lcv, low, high, rail[0] + 0.15, rail[1] - 0.15, kind)
    lcv.polygons("nwell", gdstk.boolean(n_wells, [], "or"))
    hole = gdstk.boolean(holes, [], "or")

    # deep n-well only under the n-channel switches, its ring tapped to vdd along the bottom
    low_x = min(low for low, _, _ in n_devices) - 0.35
    high_x = max(high for _, high, _ in n_devices) + 0.35
    dnw = (low_x - 1.03, rail_n[0] - 0.5 - 1.03, high_x + 1.03, -0.45 + 1.03)
    lcv.rect("dnwell", *dnw)
    ring = gdstk.rectangle((dnw[0] - 0.4, dnw[1] - 0.4), (dnw[2] + 0.4, dnw[3] + 0.4))
    lcv.polygons("nwell", gdstk.boolean(ring, hole, "not"))
    ring_tap = dnw[1] + 0.1
    tap_strip(lcv, low_x + 0.5, dnw[2] - 1.53, ring_tap, ring_tap + 0.3, "n")
    lcv.rect("met1", low_x + 0.5, ring_tap - 0.15, local["vdd"] + 0.3, ring_tap + 0.45)
    via(lcv, local["vdd"], ring_tap + 0.15, "met1", "met3")

    # decoder n-well
    low_x, high_x = block["reach"][("p", "vdd")]
    cv.rect("nwell", ISLAND_X + low_x - 0.3, block["p_base"] - 0.4, ISLAND_X + high_x + 0.3, rail_p[1] + 0.3)

    # resistor stack, near heads in line above the island: from the top the top segment, the base
    # segment, then the legs from short to long
    x_start = RESISTOR_X - 2.08
    order = sorted(range(1, 8), key=lambda k: lengths[k - 1])
    rows = [("top", params["wtop"], params["ltop"]), ("base", params["wbase"], params["lbase"])] + \
        [(f"leg{k}", 0.35, lengths[k - 1]) for k in order]
    y = rail_p[1] + 0.3 + 1.2
    stack_bottom = y
    heads, row_y = {}, {}
    for name, width, length in reversed(rows):
        # the top segment's head is the stage input, so it keeps its distance from the base segment's
        if name == "top":
            y += 0.95
        heads[name] = resistor(cv, x_start + 2.08, y, length, width)
        row_y[name] = y + width / 2
        y += width + 0.55
    stack_top = y - 0.55
    far = max(head[1][2] for head in heads.values())
    resistor_implants(cv, x_start, stack_bottom, far, stack_top)

    # node: a staircase down the far heads, each step along the emptier row above
    names = [name for name, *_ in rows]
    for upper, lower in zip(names, names[1:]):
        start, stop = heads[upper][1][2] - 0.3, heads[lower][1][2] - 0.3
        via(cv, start, row_y[upper], "met1", "met2")
        cv.rect("met2", start - 0.13, row_y[upper] - 0.13, stop + 0.13, row_y[upper] + 0.13)
        cv.rect("met2", stop - 0.13, row_y[lower], stop + 0.13, row_y[upper])
        via(cv, stop, row_y[lower], "met1", "met2")

    # MIMs across their legs: plates staggered in two rows, each tapping its leg's drop
    low_mim = rail_p[1] + 0.8
    taps = {}
    for rank, k in enumerate(sorted(params["capacitors"], key=lambda leg: drains[leg])):
        cx, cy = drains[k], low_mim + (3.5 if rank % 2 else 0.0)
        mim(cv, cx - 0.5, cy - 0.5, 1.0, (cx - 0.3, cy - 1.45, cx + 0.3, cy - 0.6))
        via(cv, cx, cy - 1.15, "met2", "met3")
        taps[k] = cy - 1.15
        # the top plate climbs beside its leg's riser rather than over it
        cv.rect("met4", cx + 0.4, cy - 0.4, cx + 0.7, row_y["top"])
    node_x = heads["top"][1][2] - 0.3
    strips = [drains[k] for k in params["capacitors"]]
    cv.rect("met4", min(node_x - 0.25, min(strips) + 0.4), row_y["top"] - 0.25, max(node_x + 0.25, max(strips) + 0.7),
            row_y["top"] + 0.25)
    via(cv, node_x, row_y["top"], "met2", "met4")

    # legs: near head along the row to the drain column, then down onto the p-channel drain
    for k in range(1, 8):
        head = heads[f"leg{k}"][0]
        x = drains[k]
        y = row_y[f"leg{k}"]
        if x > head[2] - 0.2:
            cv.rect("met1", head[2] - 0.2, head[1], x + 0.16, head[3])
        via(cv, x, y, "met1", "met2")
        px, top = block["direct"][f"leg{k}"]
        cv.rect("met2", x - 0.13, top - 0.32, x + 0.13, max(y, taps.get(k, y)))
        cv.rect("via1", x - 0.075, top - 0.235, x + 0.075, top - 0.085)

    # b: base segment's near head along its row to b_x, down past the island's left end to both rails,
    # where no switch-gate track runs
    head = heads["base"][0]
    y = row_y["base"]
    cv.rect("met1", b_x - 0.16, head[1], head[0] + 0.2, head[3])
    via(cv, b_x, y, "met1", "met2")
    cv.rect("met2", b_x - 0.13, sum(rail_n) / 2, b_x + 0.13, y)
    via(cv, b_x, sum(rail_p) / 2, "met1", "met2")
    via(cv, b_x, sum(rail_n) / 2, "met1", "met2")

    return {"a": heads["top"][0], "b": heads["base"][0], "stack_top": stack_top, "row_y": row_y,
            "bottom": dnw[1] - 0.4}


# amplifier

def inverter(cv, x, y, fingers):
    """Unit inverters in parallel: lvt PMOS row at y, lvt NMOS row mirrored below it, one drain bus."""
    # Drain metal covers only the first micron of each p-channel finger and the first half micron of
    # each n-channel finger, which cuts its coupling to the source strips and the gate; li carries the rest.
    # The gate buses carry met1 only at the first gate, because every drain drop crossing a met1 bus
    # couples the output back to the input.
    p = finger_row(cv.at(x, y), fingers, 6.075, 0.35, "p", True, drain_metal=1.0, gate_metal=False)
    n = finger_row(cv.at(x, y - 1.9, mirror_y=True), fingers, 1.35, 0.15, "n", True, drain_metal=0.5, gate_metal=False)
    gate_x = x - 0.6
    cv.rect("met1", gate_x - 0.15, y - 1.65, x + n["first_gate"] + 0.1, y - 1.42)
    cv.rect("met1", gate_x - 0.15, y - 0.48, x + p["first_gate"] + 0.1, y - 0.25)
    cv.rect("met1", gate_x - 0.15, y - 1.65, gate_x + 0.15, y - 0.25)
    cv.rect("met2", x + min(p["first_drain"], n["first_drain"]), y - 1.15,
            x + max(p["last_drain"], n["last_drain"]), y - 0.75)
    cv.rect("nwell", x - 0.4, y - 0.4, x + p["right"] + 0.4, y + 6.075 + 1.2)
    return {"gate_x": gate_x, "left": x, "right": x + p["right"], "drain_y": y - 0.95,
            "first_drain": x + min(p["first_drain"], n["first_drain"]),
            "last_drain": x + max(p["last_drain"], n["last_drain"]),
            "supply": (y + 6.425, y + 7.025), "ground": (y - 4.2, y - 3.6)}


# current array

ARRAY_X = 4.0


def array_rows(plan):
    """Leg rows of a current array: the lower row holds the largest weight, the always-on legs and the
    reference diode, the upper row the other two weights."""
    legs = plan["legs"]
    return {"b": [("gate2", legs["gate2"]), ("bias", legs["bias"]), ("bias", plan["reference"])],
            "a": [("gate1", legs["gate1"]), ("gate0", legs["gate0"])]}


def array_logic_x(plan):
    """Where an array's switch logic starts: past the reference diode and past the reference resistor."""
    x = ARRAY_X
    for _, fingers in array_rows(plan)["b"]:
        x += 0.29 + fingers * 0.64 + 1.0
    bias_x = x - 1.0 + 0.6
    return max(bias_x + 0.7, 1.0 + 2.08 + plan["resistor"] + 1.0) + 1.2


def current_array(cv, plan, y_b, trunk):
    """PMOS header in its column frame, above the stage it feeds.

    Two leg rows share one drain bus (the lower row is mirrored); the switch logic and the reference
    sit above them, and the three MIMs over everything. y_b is the lower row's diffusion top.
    """
    x0 = ARRAY_X
    y_a = y_b + 1.9
    rows = array_rows(plan)
    placed = {"a": [], "b": []}
    for name, origin, mirror in (("a", y_a, False), ("b", y_b, True)):
        x = x0
        for net, fingers in rows[name]:
            row = finger_row(cv.at(x, origin, mirror_y=mirror), fingers, 1.2, 0.35, "p", True)
            placed[name].append((net, x, row))
            x += row["right"] + 1.0
    end_a = placed["a"][-1][1] + placed["a"][-1][2]["right"]
    end_b = placed["b"][-1][1] + placed["b"][-1][2]["right"]
    cv.rect("nwell", x0 - 0.6, y_b - 2.4, max(end_a, end_b) + 0.6, y_a + 2.4)
    gate_y = {"a": y_a - 0.365, "b": y_b + 0.365}

    # shared drain bus (vdd_stage) and the diode's own drain bus; source buses out to vdd
    legs_b = placed["b"][1]
    drain_end = max(legs_b[1] + legs_b[2]["last_drain"], placed["a"][-1][1] + placed["a"][-1][2]["last_drain"])
    cv.rect("met2", x0 - 0.8, y_b + 0.75, drain_end, y_b + 1.15)
    for y in (y_b - 1.85, y_a + 1.85):
        cv.rect("met1", x0, y - 0.3, trunk["vdd"] + 0.3, y + 0.3)
        via(cv, trunk["vdd"], y, "met1", "met3")
    diode = placed["b"][2]
    cv.rect("met1", legs_b[1] + legs_b[2]["first_gate"], y_b + 0.25, diode[1] + diode[2]["right"] + 0.8, y_b + 0.48)
    bias_x = diode[1] + diode[2]["right"] + 0.6
    cv.rect("met2", diode[1] + diode[2]["first_drain"], y_b + 0.75, bias_x + 0.13, y_b + 1.15)

    # switch logic
    logic = []
    for k in range(3):
        logic.append(("n", slot_x("n", k), "n", False, 0.42, 0.15, "vss", f"code{k}", f"code{k}_n", False))
        logic.append(("p", slot_x("p", 3 * k), "p", False, 0.84, 0.15, "vdd", f"code{k}", f"code{k}_n", False))
        logic.append(("p", slot_x("p", 3 * k + 1), "p", True, 0.42, 0.35, "bias", f"code{k}_n", f"gate{k}", False))
        logic.append(("p", slot_x("p", 3 * k + 2), "p", False, 0.42, 0.15, "vdd", f"code{k}", f"gate{k}", False))
    logic_x = array_logic_x(plan)
    reference_drop = logic_x - 1.2
    risers = {"gate2": ("b", x0 - 1.3), "gate1": ("a", x0 - 2.0), "gate0": ("a", end_a + 0.8), "bias": ("b", bias_x)}
    mim_x = [0.5, 34.1, 67.7]
    bias_gap = mim_x[2] - 1.8
    ends = {net: [x - logic_x] for net, (_, x) in risers.items()}
    ends["bias"] += [reference_drop - logic_x, bias_gap - logic_x]
    ends.update({f"code{k}": [trunk[f"code{k}"] - logic_x] for k in range(3)})
    logic_y = y_a + 2.4 + 0.6 + 2.22
    rails = {"p": [(-0.6, trunk["vdd"] + 0.3 - logic_x, "vdd")], "n": [(-0.6, trunk["vss"] + 0.3 - logic_x, "vss")]}
    lcv = cv.at(logic_x, logic_y)
    block = logic_block(lcv, logic, rails, ends)
    via(lcv, trunk["vdd"] - logic_x, sum(block["rail"]["p"]) / 2, "met1", "met3")
    via(lcv, trunk["vss"] - logic_x, sum(block["rail"]["n"]) / 2, "met1", "met3")
    for k in range(3):
        via(lcv, trunk[f"code{k}"] - logic_x, block["track"][f"code{k}"], "met2", "met3")
    low_x, high_x = block["reach"][("p", "vdd")]
    cv.rect("nwell", logic_x + low_x - 0.3, logic_y + block["p_base"] - 0.4, logic_x + high_x + 0.3,
            logic_y + block["top"] + 0.3)

    # leg gates up to the channel
    for net, (row, x) in risers.items():
        bus = next(entry for entry in placed[row] if entry[0] == net)
        bus_x = bus[1] + (bus[2]["first_gate"] if x < bus[1] else bus[2]["last_gate"])
        gy = gate_y[row]
        cv.rect("met1", min(x, bus_x) - 0.16, gy - 0.115, max(x, bus_x) + 0.16, gy + 0.115)
        via(cv, x, gy, "met1", "met2")
        enter_channel(cv, x, gy, logic_y + block["track"][net], logic_y - 0.25)

    # reference: bias at the outer head, down into the channel beside the logic
    ref_y = logic_y + block["top"] + 1.2
    length = plan["resistor"]
    body = reference_drop - 1.0 - length
    ref = resistor(cv, body, ref_y, length, 0.35)
    resistor_implants(cv, body - 2.08, ref_y, body + length + 2.08, ref_y + 0.35)
    via(cv, reference_drop, ref_y + 0.175, "met1", "met2")
    bias_track = logic_y + block["track"]["bias"]
    enter_channel(cv, reference_drop, ref_y + 0.175, bias_track, logic_y + block["channel_top"] + 0.2)

    # MIMs: two decoupling over the legs, the bias capacitor beside them
    mim_y = y_b - 2.6
    top_y = mim_y + 30.0
    vss_bus, vdd_bus = top_y + 1.8, top_y + 3.0
    for x in mim_x[:2]:
        mim(cv, x, mim_y, 30.0, (x + 5.0, top_y, x + 25.0, vss_bus + 0.3))
        for i in range(10):
            via(cv, x + 6.0 + 2.0 * i, vss_bus, "met2", "met3")
    mim(cv, mim_x[2], mim_y, 10.0, (mim_x[2] + 2.0, mim_y + 10.0, mim_x[2] + 8.0, vdd_bus + 0.3))
    for i in range(3):
        via(cv, mim_x[2] + 3.0 + 2.0 * i, vdd_bus, "met2", "met3")
    cv.rect("met2", min(ref[0][0], mim_x[0] + 5.0), vss_bus - 0.3, trunk["vss"] + 0.3, vss_bus + 0.3)
    cv.rect("met2", mim_x[2], vdd_bus - 0.3, trunk["vdd"] + 0.3, vdd_bus + 0.3)
    via(cv, trunk["vss"], vss_bus, "met2", "met3")
    via(cv, trunk["vdd"], vdd_bus, "met2", "met3")

    # reference's ground head up to the vss bus
    cv.rect("met1", ref[0][0], ref[0][1], ref[0][0] + 0.4, vss_bus)
    via(cv, ref[0][0] + 0.2, vss_bus, "met1", "met2")

    # top plates: vdd_stage down between the large MIMs, bias down beside the small one
    gap = mim_x[0] + 30.0 + 1.8
    cv.rect("met4", mim_x[0] + 29.0, mim_y + 14.0, mim_x[1] + 1.0, mim_y + 15.0)
    cv.rect("met4", gap - 0.25, y_b + 0.95, gap + 0.25, mim_y + 14.5)
    via(cv, gap, y_b + 0.95, "met2", "met4")
    cv.rect("met4", bias_gap - 0.25, mim_y + 5.0, bias_gap + 0.25, bias_track + 0.25)
    cv.rect("met4", bias_gap - 0.25, mim_y + 5.0, mim_x[2] + 1.0, mim_y + 5.5)
    via(cv, bias_gap, bias_track, "met2", "met4")
    return {"drop": x0 - 0.6, "top": vdd_bus + 0.5}


# assembly

def bank_sizes(name):
    """A bank instance's parameters, read from the block's schematic so the drawing cannot drift from it."""
    values = {key: float(value) for key, value in re.findall(r"(\w+)=([\d.]+)", instance(name))}
    try:
        sizes = {"ltop": values["ltop"], "wtop": values["wtop"], "lbase": values["lbase"], "wbase": values["wbase"],
                 "legs": [values[f"l{leg}"] for leg in range(1, 8)],
                 "switch": [values[f"wsw{leg}"] for leg in range(1, 8)]}
    except KeyError as missing:
        raise SystemExit(f"{name} in {SCHEMATIC} gives no {missing}")

    # the legs that carry a minimum MIM across their resistor
    sizes["capacitors"] = []
    for device, (nodes, params) in leaf("kp_feedback_bank_dev").items():
        if device[0] in "Cc" or "cap_mim" in " ".join(nodes):
            leg = re.fullmatch(r"leg(\d)", nodes[1]) if len(nodes) > 2 and nodes[0] == "node" else None
            if leg is None or (params.get("w"), params.get("l")) != ("1", "1"):
                raise SystemExit(f"{device} in kp_feedback_bank_dev is not a 1 um MIM from node to a leg")
            sizes["capacitors"].append(int(leg.group(1)))
    return sizes


def instance(name):
    """One instance line of the block's schematic, continuations joined."""
    text = SCHEMATIC.read_text().replace("\n+", " ")
    lines = [line for line in text.splitlines() if line.split() and line.split()[0] == name]
    if len(lines) != 1:
        raise SystemExit(f"{SCHEMATIC} has {len(lines)} instances {name}, not one")
    return lines[0]


def leaf(subckt):
    """The devices of one device-only leaf: name to (nodes, parameters)."""
    text = LEAVES.read_text().replace("\n+", " ")
    body = re.search(rf"(?ms)^\.subckt {subckt}\b.*?^\.ends {subckt}\b", text)
    if body is None:
        raise SystemExit(f"{LEAVES} has no subcircuit {subckt}")
    devices = {}
    for line in body.group(0).splitlines()[1:-1]:
        words = line.split()
        if words and words[0][0] in "XxMmRrCc":
            devices[words[0]] = ([word for word in words[1:] if "=" not in word],
                                 dict(re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line)))
    return devices


def count(device, units=None):
    """A device's m= as a number of unit devices; {k*units} takes the array's units."""
    value = device[1].get("m", "1")
    scaled = re.fullmatch(r"\{(\d+)\*units\}", value)
    if scaled and units is not None:
        return int(scaled.group(1)) * units
    if not value.isdigit():
        raise SystemExit(f"cannot read m={value} in {LEAVES}")
    return int(value)


def stage_fingers():
    """Unit inverters in the TIA, the transconductor and the output inverter. Every pair must be the
    chain's unit, with its n- and p-channel counts equal, because the inverter drawing is that unit's."""
    stages = {"tia": ("kp_tia_dev", "XMN", "XMP"), "gm": ("kp_postamp_dev", "XMNA", "XMPA"),
              "output": ("kp_postamp_dev", "XMNB", "XMPB")}
    fingers = {}
    for stage, (subckt, nmos, pmos) in stages.items():
        devices = leaf(subckt)
        if nmos not in devices or pmos not in devices:
            raise SystemExit(f"{subckt} in {LEAVES} has no {nmos} and {pmos}")
        sizes = [(devices[name][1].get("W"), devices[name][1].get("L")) for name in (nmos, pmos)]
        if sizes != [("1.35", "0.15"), ("6.075", "0.35")] or count(devices[nmos]) != count(devices[pmos]):
            raise SystemExit(f"{subckt} {nmos} and {pmos} are not the unit inverter this layout draws")
        fingers[stage] = count(devices[pmos])
    return fingers


def array_plan(name):
    """An array instance's leg weights, reference diode and reference resistor, from the schematic."""
    units = re.search(r"\bunits=(\d+)", instance(name))
    if units is None:
        raise SystemExit(f"{name} in {SCHEMATIC} gives no units")
    devices = leaf("kp_current_array_dev")
    legs = {nodes[1]: count((nodes, params), int(units.group(1)))
            for device, (nodes, params) in devices.items() if device.startswith("XML")}
    headers = [params for device, (_, params) in devices.items() if device.startswith("XML") or device == "XMREF"]
    if (sorted(legs) != ["bias", "gate0", "gate1", "gate2"] or "XMREF" not in devices or "XRREF" not in devices
            or any((params.get("W"), params.get("L")) != ("1.2", "0.35") for params in headers)
            or devices["XRREF"][1].get("w") != "0.35"):
        raise SystemExit(f"kp_current_array_dev in {LEAVES} is not the array this layout draws")
    return {"legs": legs, "reference": count(devices["XMREF"]), "resistor": float(devices["XRREF"][1]["l"])}


PORTS = ["vdd", "vss", "code0", "code1", "code2"]
HALF_GAP = 2.0


def main():
    library = gdstk.Library("kp_gain_core", unit=1e-6, precision=1e-9)
    cell = library.new_cell("kp_gain_core")
    top = Canvas(cell)
    tia = top.at(-HALF_GAP, 0, mirror_x=True)
    post = top.at(HALF_GAP, 0)
    fingers = stage_fingers()
    plans = {"tia": array_plan("Xarray_tia"), "post": array_plan("Xarray_post1")}

    # trunks past the wider array's switch logic
    start = max(98.0, max(array_logic_x(plan) for plan in plans.values()) + 24.5)
    trunk = {net: start + 1.2 * i for i, net in enumerate(PORTS)}

    # banks
    tia_bank = bank(tia, bank_sizes("Xbank_tia"), "tia_out", trunk, 2.6)
    post_bank = bank(post, bank_sizes("Xbank_post1"), "out", trunk, 2.6)

    # amplifiers: TIA at the left, the post-amplifier's transconductor and output inverter at the right
    amp_y = max(tia_bank["stack_top"], post_bank["stack_top"]) + 5.6
    tia_amp = inverter(tia, 5.8, amp_y, fingers["tia"])
    gm = inverter(post, 2.0, amp_y, fingers["gm"])
    output = inverter(post, 5.8, amp_y, fingers["output"])
    if gm["right"] + 0.8 > output["gate_x"] - 0.15:
        raise SystemExit(f"a transconductor of {fingers['gm']} units runs into the output inverter's gate")

    for cv, amp, heads in ((tia, tia_amp, tia_bank), (post, output, post_bank)):
        # a up to the gate, supply and ground out along the row
        a = heads["a"]
        cv.rect("met1", amp["gate_x"] - 0.15, a[1], amp["gate_x"] + 0.15, amp_y - 1.5)
        cv.rect("met1", amp["left"], amp["ground"][0], trunk["vss"] + 0.3, amp["ground"][1])
        via(cv, trunk["vss"], sum(amp["ground"]) / 2, "met1", "met3")
    tia.rect("met1", 3.2, tia_amp["supply"][0], tia_amp["left"] + 0.5, tia_amp["supply"][1])
    post.rect("met1", gm["left"], gm["supply"][0], output["left"] + 0.5, gm["supply"][1])
    ground = sum(gm["ground"]) / 2
    post.rect("met3", gm["right"] - 0.3, ground - 0.25, output["left"] + 0.8, ground + 0.25)
    via(post, gm["right"] - 0.3, ground, "met1", "met3")
    via(post, output["left"] + 0.8, ground, "met1", "met3")

    # b up from the base segment's row to the drain bus
    tia.rect("met2", 2.6 - 0.13, tia_bank["row_y"]["base"], 2.6 + 0.13, tia_amp["drain_y"] + 0.2)
    # the output's b steps round the transconductor's mid1 wire below the stage
    turn = post_bank["stack_top"] + 0.75
    x = output["right"] + 0.6
    post.rect("met2", 2.6 - 0.13, post_bank["row_y"]["base"], 2.6 + 0.13, turn + 0.13)
    post.rect("met2", 2.6 - 0.13, turn - 0.13, x + 0.13, turn + 0.13)
    post.rect("met2", x - 0.13, turn - 0.13, x + 0.13, output["drain_y"] + 0.2)
    post.rect("met2", output["last_drain"] - 0.1, output["drain_y"] - 0.2, x + 0.13, output["drain_y"] + 0.2)

    # tia_out across the middle to the transconductor's gate, mid1 to the output inverter's gate
    y = tia_amp["drain_y"]
    tia.rect("met2", tia_amp["first_drain"] + 0.1, y - 0.2, 0, y + 0.2)
    post.rect("met2", 0, y - 0.2, gm["gate_x"] + 0.16, y + 0.2)
    top.rect("met2", -HALF_GAP, y - 0.2, HALF_GAP, y + 0.2)
    via(post, gm["gate_x"], y, "met1", "met2")
    post.rect("met2", gm["last_drain"] - 0.1, y - 0.2, output["gate_x"] + 0.16, y + 0.2)
    via(post, output["gate_x"], y, "met1", "met2")

    # arrays above their stages
    array_y = amp_y + 6.075 + 1.2 + 1.4 + 2.4
    for cv, plan, amp in ((tia, plans["tia"], tia_amp), (post, plans["post"], gm)):
        array = current_array(cv, plan, array_y, trunk)
        drop = array["drop"]
        cv.rect("met2", drop - 0.13, amp["supply"][0], drop + 0.13, array_y + 1.15)
        cv.rect("via1", drop - 0.075, sum(amp["supply"]) / 2 - 0.075, drop + 0.075, sum(amp["supply"]) / 2 + 0.075)
    top_y = array["top"]

    # trunks at both outer edges, joined below the banks
    bottom = min(tia_bank["bottom"], post_bank["bottom"]) - 1.5
    for i, net in enumerate(PORTS):
        y = bottom - 1.2 * i
        for cv in (tia, post):
            cv.rect("met3", trunk[net] - 0.3, y - 0.3, trunk[net] + 0.3, top_y)
            via(cv, trunk[net], y, "met2", "met3")
        top.rect("met2", -HALF_GAP - trunk[net], y - 0.3, HALF_GAP + trunk[net], y + 0.3)
        post.label(net, "met3", trunk[net], top_y - 1.0)

    # ports on the signal wires
    tia.label("in", "met1", tia_amp["gate_x"], amp_y - 1.0)
    post.label("out", "met2", x, output["drain_y"])
    # The offset loop's sense pin goes on the existing wire in the gap between the halves. Nothing is drawn
    # within 2.36 um of it above it up to the top edge, so the parent drops onto it there, and the TIA output
    # gains no metal.
    top.label("tia_out", "met2", 0, tia_amp["drain_y"])

    library.write_gds(sys.argv[1])


if __name__ == "__main__":
    main()
