#!/usr/bin/python3
# ROMSI core layout

import os

import gdstk

NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, MET2, VIA2, MET3 = (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4, CAPM = (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC, LVTN = (93, 44), (94, 20), (95, 20), (125, 44)
RPM, POLYRES = (86, 20), (66, 13)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005
STRIP = 0.5          # source/drain strip between gates
TRACK_PITCH = 1.0    # met2 tracks above and below a row
COLUMN_PITCH = 1.5   # met3 columns of the channel

top = gdstk.Cell("romsi_core")
tracks = []          # (net, y, x_left, x_right, width)


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                            layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, x, y, text):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def spread(low, high, size, pitch):
    """Centres of as many cuts of size and pitch as fit between low and high, centred."""
    count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    first = (low + high) / 2 - (count - 1) * pitch / 2
    return [first + k * pitch for k in range(count)]


# Device helpers

def diffusion_contacts(x, y0, y1):
    """Contact a source/drain strip centred at x up to met1, and return the bottom of its met1."""
    cuts = spread(y0 + 0.1, y1 - 0.1, 0.17, 0.34)
    for y in cuts:
        square(LICON, x, y, 0.17)
    li_low, li_high = cuts[0] - 0.165, cuts[-1] + 0.165
    box(LI, x - 0.125, li_low, x + 0.125, li_high)
    mcons = spread(li_low, li_high, 0.17, 0.36)
    for y in mcons:
        square(MCON, x, y, 0.17)
    return mcons[0] - 0.145


def poly_contact(x, y):
    """Contact a gate head centred at (x, y) from poly up to met1."""
    square(LICON, x, y, 0.17)
    square(LI, x, y, 0.33)
    square(MCON, x, y, 0.17)


def transistor(x, y, width, length, gates, strips, nfet, pins):
    """One diffusion of len(gates) fingers, heads below, with its left edge at x and bottom at y."""
    pitch = STRIP + length
    right = x + len(gates) * pitch + STRIP
    box(DIFF, x, y, right, y + width)
    box(NSDM if nfet else PSDM, x - 0.13, y - 0.13, right + 0.13, y + width + 0.13)
    for index, net in enumerate(strips):
        centre = x + index * pitch + STRIP / 2
        pins.append((net, centre, diffusion_contacts(centre, y, y + width), 1))
    for index, net in enumerate(gates):
        left = x + STRIP + index * pitch
        centre = left + length / 2
        box(POLY, left, y - 0.6, left + length, y + width + 0.13)
        pad = max(length, 0.37)
        box(POLY, centre - pad / 2, y - 0.6, centre + pad / 2, y - 0.25)
        poly_contact(centre, y - 0.415)
        pins.append((net, centre, y - 0.27, -1))
    box(NPC, x + STRIP - 0.15, y - 0.6, right - STRIP + 0.15, y - 0.23)
    return right


def resistor(x, y, length, ends, pins):
    """A res_high_po of w=0.35 whose body runs up from y, with its heads above and below.

    Returns the height range of each head by side (-1 below, 1 above).
    """
    slot = 2.0
    body = (y, y + length)
    box(POLY, x - 0.175, y - 0.08 - slot - 0.08, x + 0.175, y + length + 0.08 + slot + 0.08)
    box(POLYRES, x - 0.175, y, x + 0.175, y + length)
    heads = {-1: (body[0] - 0.08 - slot, body[0] - 0.08), 1: (body[1] + 0.08, body[1] + 0.08 + slot)}
    for side, net in ((-1, ends[1]), (1, ends[0])):
        low, high = heads[side]
        box(LICON, x - 0.095, low, x + 0.095, high)
        box(LI, x - 0.175, low, x + 0.175, high)
        mcons = spread(low, high, 0.17, 0.5)
        for centre in mcons:
            square(MCON, x, centre, 0.17)
        pins.append((net, x, mcons[-1] + 0.145 if side < 0 else mcons[0] - 0.145, side))
    return heads


def ring(x0, y0, x1, y1, nfet, supply, pins):
    """A tap ring with its inner edge on the box given, tied to supply by a met1 strap on its left side."""
    width = 0.45
    implant = PSDM if nfet else NSDM
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for left, bottom, right, upper in sides:
        box(TAP, left, bottom, right, upper)
        box(implant, left - 0.13, bottom - 0.13, right + 0.13, upper + 0.13)
    middle = width / 2
    for y in (y0 - middle, y1 + middle):
        box(LI, x0 - width, y - 0.125, x1 + width, y + 0.125)
        for x in spread(x0, x1, 0.17, 0.6):
            square(LICON, x, y, 0.17)
    for x in (x0 - middle, x1 + middle):
        box(LI, x - 0.125, y0 - width, x + 0.125, y1 + width)
        for y in spread(y0, y1, 0.17, 0.6):
            square(LICON, x, y, 0.17)
    for y in spread(y0, y1, 0.17, 0.5):
        square(MCON, x0 - middle, y, 0.17)
    pins.append((supply, x0 - middle, y0, 1))
    if not nfet:
        box(NWELL, x0 - width - 0.5, y0 - width - 0.5, x1 + width + 0.5, y1 + width + 0.5)


def mim(x, y, size):
    """A cap_mim_m3_1 unit with its lower left corner at (x, y): capm, via3 array and met4 top plate."""
    box(CAPM, x, y, x + size, y + size)
    box(MET4, x + 0.3, y + 0.3, x + size - 0.3, y + size - 0.3)
    for cx in spread(x + 1, x + size - 1, 0.2, 2.0):
        for cy in spread(y + 1, y + size - 1, 0.2, 2.0):
            square(VIA3, cx, cy, 0.2)


# Rows

def row(x, upper, devices, nfet, lvt=(), tight=(), order=None):
    """Place islands of (width, length, gates, strips) in a ring, with met2 tracks above and below.

    upper is the top of the row's highest track, and an island listed in tight sits at the minimum
    diffusion spacing from the next one. order, where given, lists the tracks above from the ring
    outwards. Returns the bottom of the row's lowest track.
    """
    supply = "avss" if nfet else "avdd"
    above = [supply] + [net for net in dict.fromkeys(n for d in devices for n in d[3]) if net != supply]
    if order is not None:
        assert sorted(order) == sorted(above), f"track order {order} is not {above}"
        above = order
    below = list(dict.fromkeys(n for d in devices for n in d[2]))
    height = max(d[0] for d in devices)
    ring_top = upper - 1.5 - (len(above) - 1) * TRACK_PITCH - 1.5
    y = ring_top - 1.0 - height
    ring_bottom = y - 1.6
    pins, cursor = [], x
    for index, (width, length, gates, strips) in enumerate(devices):
        right = transistor(cursor, y, width, length, gates, strips, nfet, pins)
        if index in lvt:
            box(LVTN, cursor - 0.3, y - 0.3, right + 0.3, y + width + 0.3)
        if index in tight:
            # Bridge the implant over the diffusion break, because two edges 0.3 um apart break nsdm.1.
            shared = min(width, devices[index + 1][0])
            box(NSDM if nfet else PSDM, right, y - 0.13, right + 0.3, y + shared + 0.13)
        cursor = right + (0.3 if index in tight else 2.5)
    ring(x - 1.5, ring_bottom, cursor - 1.0, ring_top, nfet, supply, pins)
    levels = {net: ring_top + 1.5 + k * TRACK_PITCH for k, net in enumerate(above)}
    levels_below = {net: ring_bottom - 1.5 - k * TRACK_PITCH for k, net in enumerate(below)}
    connect(pins, levels, levels_below, supply)
    print(f"placed {'nfet' if nfet else 'pfet'} row from y={ring_bottom:.2f} to {ring_top:.2f}")
    return ring_bottom - 1.5 - (len(below) - 1) * TRACK_PITCH - 0.5


def connect(pins, levels, levels_below, supply):
    """Run a met1 stub from each pin to its net's met2 track, and draw the tracks."""
    spans = {}
    for net, x, y, side in pins:
        level = (levels if side > 0 else levels_below)[net]
        box(MET1, x - 0.15, y, x + 0.15, level + side * 0.2)
        square(VIA1, x, level, 0.15)
        low, high = spans.get((net, level), (x, x))
        spans[(net, level)] = (min(low, x), max(high, x))
    for (net, level), (low, high) in spans.items():
        width = 0.6 if net == supply else 0.4
        box(MET2, low - 0.3, level - width / 2, high + 0.3, level + width / 2)
        tracks.append((net, level, low - 0.3, high + 0.3, width))


def resistor_row(x, upper, segments, bridges=()):
    """Resistor strips at a 2 um pitch in a substrate ring, heads tied to tracks above and below.

    A net in bridges joins the heads of two neighbouring strips on met1 and gets no track.
    """
    length = 41
    tracked = [net for net in dict.fromkeys(s[0] for s in segments) if net not in bridges]
    above = ["avss"] + [net for net in tracked if net != "avss"]
    below = [net for net in dict.fromkeys(s[1] for s in segments) if net not in bridges]
    ring_top = upper - 1.5 - (len(above) - 1) * TRACK_PITCH - 1.5
    y = ring_top - 1.5 - 2.16 - length
    pins = []
    for index, ends in enumerate(segments):
        heads = resistor(x + index * 2.0, y, length, ends, pins)
    right = x + (len(segments) - 1) * 2.0

    # bridge chain turns
    for net in bridges:
        ends = [(centre, side) for name, centre, _, side in pins if name == net]
        assert len(ends) == 2 and ends[0][1] == ends[1][1] and abs(ends[0][0] - ends[1][0]) < 2.01, \
            f"{net} does not join two neighbouring heads"
        low, high = heads[ends[0][1]]
        box(MET1, min(ends)[0] - 0.15, low, max(ends)[0] + 0.15, high)
    pins = [pin for pin in pins if pin[0] not in bridges]

    for layer in (RPM, PSDM, NPC):
        box(layer, x - 0.8, y - 2.5, right + 0.8, y + length + 2.5)
    ring_bottom = y - 2.16 - 1.5
    ring(x - 2.0, ring_bottom, right + 2.0, ring_top, True, "avss", pins)
    levels = {net: ring_top + 1.5 + k * TRACK_PITCH for k, net in enumerate(above)}
    levels_below = {net: ring_bottom - 1.5 - k * TRACK_PITCH for k, net in enumerate(below)}
    connect(pins, levels, levels_below, "avss")
    print(f"placed resistor row from y={ring_bottom:.2f} to {ring_top:.2f}")
    return ring_bottom - 1.5 - (len(below) - 1) * TRACK_PITCH - 0.5


# Channel

def bus(net, x, reach=(), edge=None):
    """A met3 column at x that picks up every met2 track of net, and any extra heights in reach."""
    heights = list(reach)
    for name, level, left, right, width in tracks:
        if name == net:
            box(MET2, x - 0.3, level - width / 2, left, level + width / 2)
            square(VIA2, x, level, 0.2)
            heights.append(level)
    if edge is not None:
        heights.append(edge)
    width = 1.0 if net in ("avdd", "avss") else 0.5
    box(MET3, x - width / 2, min(heights) - 0.3, x + width / 2, max(heights) + 0.3)
    if edge is not None:
        label(MET3, x, edge + (0.5 if edge < max(heights) else -0.5), net)


def strap(x_from, x_to, y, width=2.0):
    """A met4 strap at height y from a capacitor plate to the met3 column at x_to."""
    box(MET4, x_from, y - width / 2, x_to + 0.3, y + width / 2)
    square(VIA3, x_to, y, 0.2)


def main():
    unit, gap = 32.0, 4.0
    caps_right = -60.0
    caps_left = caps_right - 2 * unit - gap
    pitch = unit + gap

    # place Ccds, bottom plates on n
    ccds_bottom = -120.0
    for i in range(2):
        for j in range(2):
            mim(caps_left + i * pitch, ccds_bottom + j * pitch, unit)
    box(MET3, caps_left - 1.5, ccds_bottom - 5.0, caps_right + 1.5, ccds_bottom + 2 * unit + gap + 1.5)

    # join top plates, tap bottom plate
    box(MET4, caps_left + unit - 1, ccds_bottom + 10, caps_left + pitch + 1, ccds_bottom + 12)
    box(MET4, caps_left + unit - 1, ccds_bottom + pitch + 10, caps_left + pitch + 1, ccds_bottom + pitch + 12)
    box(MET4, caps_left + 10, ccds_bottom + unit - 1, caps_left + 12, ccds_bottom + pitch + 1)
    box(MET4, caps_right - 12, ccds_bottom + unit - 1, caps_right - 10, ccds_bottom + pitch + 1)
    for x in spread(caps_left, caps_right, 0.2, 2.0):
        square(VIA3, x, ccds_bottom - 3.5, 0.2)
    box(MET4, caps_left, ccds_bottom - 4.5, caps_right, ccds_bottom - 2.5)

    # place output load and tail filter
    load_bottom = ccds_bottom - 2 * unit - gap - 12.0
    for i, j in ((0, 0), (0, 1), (1, 1)):
        mim(caps_left + i * pitch, load_bottom + j * pitch, unit)
    mim(caps_right - unit, load_bottom, 22.0)
    box(MET3, caps_left - 1.5, load_bottom - 5.0, caps_right + 1.5, load_bottom + 2 * unit + gap + 1.5)

    # join load top plates, tap bottom plate
    box(MET4, caps_left + unit - 1, load_bottom + pitch + 10, caps_left + pitch + 1, load_bottom + pitch + 12)
    box(MET4, caps_left + 10, load_bottom + unit - 1, caps_left + 12, load_bottom + pitch + 1)
    for x in spread(caps_left, caps_right, 0.2, 2.0):
        square(VIA3, x, load_bottom - 3.5, 0.2)
    box(MET4, caps_left, load_bottom - 4.5, caps_right, load_bottom - 2.5)
    print("placed the capacitor arrays")

    # place folding sources and bias feeds
    fold = []
    for device in "ABBAABBAABBA":
        fold += ["fold_plus" if device == "A" else "fold_minus", "avdd"]
    strips = ["ncascode", "avdd", "ib", "avdd"] + fold + ["nbias"]
    bottom = row(0.0, 0.0, [(1.5, 4, ["ib"] * (len(strips) - 1), strips)], nfet=False)

    # place pfet cascodes and stack
    pair = []
    for device in "ABBA":
        drain, source = ("mirror", "fold_plus") if device == "A" else ("out", "fold_minus")
        pair.append((3.5, 1, ["pcascode"] * 2, [source, drain, source]))
    stack = [(2, 1, ["pcascode"], ["pcascode", "pstack"]),
             (0.42, 12, ["pcascode"], ["pstack", "avdd"])]
    bottom = row(0.0, bottom - 3.0, pair + stack, nfet=False)

    # place pfet power-down clamps
    clamps = [(0.42, 0.15, ["en", "en"], ["ib", "avdd", "pcascode"]),
              (0.42, 0.15, ["en"], ["disable", "avdd"])]
    bottom = row(0.0, bottom - 3.0, clamps, nfet=False)

    # place pfet switches
    switches = [(1, 0.15, ["clk1a_b"], ["n", "vref"]),
                (2, 0.15, ["clk1_b"], ["g", "fb"]),
                (1, 0.15, ["excite_b"], ["padtop", "vexc"])]
    # Keep the g track between the supply and vref, because coupling from fb (out) to g adds to Cf
    # multiplied by the noise gain: 4.3 fF beside fb cost 0.4% of gain.
    bottom = row(0.0, bottom - 3.0, switches, nfet=False,
                 order=["avdd", "g", "vref", "n", "vexc", "padtop", "fb"])

    # place nfet switches
    switches = [(1, 0.15, ["clk1a"], ["n", "vref"]),
                (2, 0.15, ["clk1"], ["g", "fb"]),
                (7, 0.15, ["excite"], ["padtop", "vexc"]),
                (1, 0.15, ["ground"], ["padtop", "avss"])]
    bottom = row(0.0, bottom - 3.0, switches, nfet=True, lvt=(0, 1, 2),
                 order=["avss", "g", "vref", "n", "vexc", "padtop", "fb"])

    # place input pair
    strips, gates = ["tail"], []
    for device in "ABBAABBA":
        drain, gate = ("fold_plus", "vref") if device == "A" else ("fold_minus", "g")
        strips += [drain, "tail"]
        gates += [gate, gate]
    dummy = (5, 4, ["avss"], ["avss", "avss"])
    bottom = row(0.0, bottom - 3.0, [dummy, (5, 4, gates, strips), dummy], nfet=True, tight=(0, 1))

    # place tail and its mirror
    tail = (1, 2, ["nbias"] * 10, ["avss", "tail"] * 5 + ["avss"])
    feeds = (1, 2, ["nbias", "nbias"], ["nbias", "avss", "pcascode"])
    bottom = row(0.0, bottom - 3.0, [tail, feeds], nfet=True)

    # place nfet mirror and stack
    pair = []
    for device in "ABBA":
        drain, source = ("mirror", "sink_plus") if device == "A" else ("out", "sink_minus")
        pair.append((3.5, 1, ["ncascode"], [drain, source]))
    for device in "ABBA":
        drain, source = ("sink_plus", "degenerate_plus") if device == "A" else ("sink_minus", "degenerate_minus")
        pair.append((3.5, 2, ["mirror"], [drain, source]))
    stack = [(1, 1, ["ncascode"], ["ncascode", "nstack"]),
             (0.42, 18, ["ncascode"], ["nstack", "nstack_lower"])]
    bottom = row(0.0, bottom - 3.0, pair + stack, nfet=True)

    # place nfet power-down clamps
    clamps = [(0.42, 0.15, ["disable", "disable"], ["nbias", "avss", "ncascode"]),
              (0.42, 0.15, ["disable", "disable"], ["mirror", "avss", "out"]),
              (0.42, 0.15, ["en"], ["disable", "avss"])]
    bottom = row(0.0, bottom - 3.0, clamps, nfet=True)

    # list sink degeneration
    degeneration = [("degenerate_plus", "degenerate_plus_1"), ("degenerate_minus", "degenerate_minus_1"),
                    ("degenerate_minus_2", "degenerate_minus_1"), ("degenerate_plus_2", "degenerate_plus_1"),
                    ("degenerate_plus_2", "degenerate_plus_3"), ("degenerate_minus_2", "degenerate_minus_3"),
                    ("avss", "degenerate_minus_3"), ("avss", "degenerate_plus_3")]

    # place degeneration and cascode drop chain
    # Split the chain into halves on both sides of the degeneration, so that the degeneration keeps
    # the same neighbours at both ends and the chain lies on its centroid.
    nodes = ["nstack_lower"] + [f"nstack_{k}" for k in range(1, 24)] + ["avss"]
    chain = [(nodes[k], nodes[k - 1]) if k % 2 == 0 else (nodes[k - 1], nodes[k]) for k in range(1, 25)]
    bridges = [net for net in nodes[1:-1] if net != "nstack_12"]
    dummy = ("avss", "avss")
    segments = [dummy] + chain[:12] + degeneration + chain[12:] + [dummy]
    bottom = resistor_row(2.0, bottom - 3.0, segments, bridges)

    # Give each net one met3 column. g and n sit beside the capacitors and the clocks farthest from
    # them, so a clock meets g or n only where its met3 crosses their met2 at a right angle.
    order = ["g", "n", "avss", "out", "nbias", "avdd", "vref", "fold_plus", "fold_minus", "tail",
             "mirror", "pcascode", "ncascode", "ib", "en", "disable", "degenerate_plus", "degenerate_minus",
             "nstack_lower", "fb", "padtop", "vexc", "clk1a", "clk1a_b", "clk1", "clk1_b", "excite",
             "excite_b", "ground"]
    columns = {net: -3.0 - (len(order) - k) * COLUMN_PITCH for k, net in enumerate(order)}
    lower_edge, upper_edge = min(bottom, load_bottom - 6.0) - 2.0, 1.0

    # strap capacitor plates
    strap(caps_right - 1, columns["g"], ccds_bottom + 16)
    strap(caps_right, columns["n"], ccds_bottom - 3.5)
    strap(caps_right - 1, columns["out"], load_bottom + pitch + 16)
    strap(caps_right - unit + 20, columns["nbias"], load_bottom + 11)
    strap(caps_right, columns["avss"], load_bottom - 3.5)

    # route input and capacitor nets
    bus("g", columns["g"], [ccds_bottom + 16])
    label(MET3, columns["g"], ccds_bottom + 16, "g")
    bus("n", columns["n"], [ccds_bottom - 3.5], lower_edge)
    bus("out", columns["out"], [load_bottom + pitch + 16], lower_edge)
    bus("nbias", columns["nbias"], [load_bottom + 11])
    bus("vref", columns["vref"], edge=lower_edge)

    # route supplies
    bus("avss", columns["avss"], [load_bottom - 3.5], lower_edge)
    bus("avdd", columns["avdd"], edge=lower_edge)

    # route OTA inner nets
    for net in ("fold_plus", "fold_minus", "tail", "mirror", "pcascode", "ncascode", "disable",
                "degenerate_plus", "degenerate_minus", "nstack_lower"):
        bus(net, columns[net])

    # route bias and enable
    bus("ib", columns["ib"], edge=lower_edge)
    bus("en", columns["en"], edge=lower_edge)

    # route switch terminals
    for net in ("fb", "padtop", "vexc"):
        bus(net, columns[net], edge=lower_edge)

    # route clocks to the top edge
    for net in ("clk1a", "clk1a_b", "clk1", "clk1_b", "excite", "excite_b", "ground"):
        bus(net, columns[net], edge=upper_edge)

    # write the library
    library = gdstk.Library("romsi_core", unit=1e-6, precision=1e-9)
    library.add(top)
    os.makedirs("build/layout", exist_ok=True)
    library.write_gds("build/layout/romsi_core.gds")
    print("wrote build/layout/romsi_core.gds")


if __name__ == "__main__":
    main()
