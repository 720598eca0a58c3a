# ROMSI layout device helpers

import os
import tomllib

import gdstk

NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, MET2, VIA2, MET3 = (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4, CAPM = (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC, LVTN = (93, 44), (94, 20), (95, 20), (125, 44)
RPM, POLYRES = (86, 20), (66, 13)
SUBCUT = (81, 53)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005
STRIP = 0.5          # source/drain strip between gates
TRACK_PITCH = 1.0    # met2 tracks above and below a row
COLUMN_PITCH = 1.5   # met3 columns of the channel

SUPPLIES = ("avdd", "avss", "dvdd", "dvss")

top = None
tracks = []          # (net, y, x_left, x_right, width)


def begin(name):
    """Start a new top cell, which every helper below draws into."""
    global top
    top = gdstk.Cell(name)
    tracks.clear()
    return top


def write(path):
    """Write the top cell and the cells that it places as a GDS library."""
    library = gdstk.Library(top.name, unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path)
    print(f"wrote {path}")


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

    # Mark a dvss ring as its own substrate, or Magic joins dvss to the avss rings of the blocks
    # that share the macro's substrate.
    if nfet and supply == "dvss":
        box(SUBCUT, x0 - width - 0.5, y0 - width - 0.5, x1 + width + 0.5, y1 + width + 0.5)


def mim(x, y, size):
    """A cap_mim_m3_1 unit with its lower left corner at (x, y): capm, via3 array and met4 top plate."""
    box(CAPM, x, y, x + size, y + size)
    box(MET4, x + 0.3, y + 0.3, x + size - 0.3, y + size - 0.3)
    for cx in spread(x + 1, x + size - 1, 0.2, 2.0):
        for cy in spread(y + 1, y + size - 1, 0.2, 2.0):
            square(VIA3, cx, cy, 0.2)


# Rows

def row(x, upper, devices, nfet, lvt=(), tight=(), order=None, supply=None):
    """Place islands of (width, length, gates, strips) in a ring, with met2 tracks above and below.

    upper is the top of the row's highest track, and an island listed in tight sits at the minimum
    diffusion spacing from the next one. order, where given, lists the tracks above from the ring
    outwards. supply is the ring's net, avss or avdd unless given. Returns the bottom of the row's
    lowest track.
    """
    supply = supply or ("avss" if nfet else "avdd")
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


def span(islands):
    """Length of islands placed as row() places them with no tight pair, gaps included."""
    return sum(len(gates) * (STRIP + length) + STRIP + 2.5 for _, length, gates, _ in islands)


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


def resistor_row(x, upper, segments, bridges=(), length=41, supply="avss"):
    """Resistor strips at a 2 um pitch in a substrate ring, heads tied to tracks above and below.

    A net in bridges joins the heads of two neighbouring strips on met1 and gets no track.
    """
    tracked = [net for net in dict.fromkeys(s[0] for s in segments) if net not in bridges]
    above = [supply] + [net for net in tracked if net != supply]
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
    ring(x - 2.0, ring_bottom, right + 2.0, ring_top, True, supply, pins)
    levels = {net: ring_top + 1.5 + k * TRACK_PITCH for k, net in enumerate(above)}
    levels_below = {net: ring_bottom - 1.5 - k * TRACK_PITCH for k, net in enumerate(below)}
    connect(pins, levels, levels_below, supply)
    print(f"placed resistor row from y={ring_bottom:.2f} to {ring_top:.2f}")
    return ring_bottom - 1.5 - (len(below) - 1) * TRACK_PITCH - 0.5


# Channel

def bus(net, x, reach=(), edge=None):
    """A met3 column at x that picks up every met2 track of net, on either side, and the heights in reach."""
    heights = list(reach)
    for name, level, left, right, width in tracks:
        if name == net:
            box(MET2, min(x - 0.3, left), level - width / 2, max(x + 0.3, right), level + width / 2)
            square(VIA2, x, level, 0.2)
            heights.append(level)
    if edge is not None:
        heights.append(edge)
    width = 1.0 if net in SUPPLIES else 0.5
    box(MET3, x - width / 2, min(heights) - 0.3, x + width / 2, max(heights) + 0.3)
    if edge is not None:
        label(MET3, x, edge + (0.5 if edge < max(heights) else -0.5), net)


def strap(x_from, x_to, y, width=2.0):
    """A met4 strap at height y from a capacitor plate at x_from to the met3 column at x_to."""
    box(MET4, min(x_from, x_to - 0.3), y - width / 2, max(x_from, x_to + 0.3), y + width / 2)
    square(VIA3, x_to, y, 0.2)


# MIM arrays

def mim_units():
    """The MIM unit table of the banks and Cres, which tools/make_banks.py also reads."""
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools", "mim_units.toml"), "rb") as handle:
        return tomllib.load(handle)


METALS = [MET1, MET2, MET3, MET4]
VIAS = [(VIA1, 0.15), (VIA2, 0.2), (VIA3, 0.2)]


def via_stack(x, y, low, high):
    """Vias at (x, y) from metal low up to metal high (1 to 4), with a pad on every metal between."""
    for level in range(low, high):
        cut, size = VIAS[level - 1]
        square(cut, x, y, size)
        for metal in (level, level + 1):
            square(METALS[metal - 1], x, y, 0.5 if metal >= 3 else 0.4)


def mim_unit(x, y, size, side, top_to, bottom_to):
    """A cap_mim_m3_1 unit with its met3 bottom plate, and a stub from each plate toward side (1 right, -1 left).

    (x, y) is the lower left corner of the capacitor. The met4 top stub leaves near the upper edge and ends
    at x = top_to, and the met2 bottom stub leaves a met3 tongue near the lower edge and ends at
    x = bottom_to. Returns the heights of the top and bottom stubs.
    """
    mim(x, y, size)
    box(MET3, x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)
    edge = x + size + 0.14 if side > 0 else x - 0.14

    # tongue and bottom stub
    box(MET3, edge, y - 0.14, edge + side * 0.5, y + 0.36)
    via = edge + side * 0.25
    square(VIA2, via, y + 0.11, 0.2)
    box(MET2, via - side * 0.2, y - 0.09, bottom_to, y + 0.31)

    # top stub
    box(MET4, x + size / 2, y + size - 0.8, top_to, y + size - 0.3)
    return y + size - 0.55, y + 0.11


def mim_dummy(x, y, size, toward):
    """A dummy cap_mim_m3_1 unit whose top plate is tied to its own bottom plate, so LVS drops it.

    The via3 of the tie sits on a met3 ear 0.6 um beyond the plate edge in direction toward, (1, 0),
    (-1, 0), (0, 1) or (0, -1). The caller joins the ear to a neighbour's plate or to other met3 of the
    same net, because a lone ear would sit within 1.34 um of the next capacitor.
    """
    mim(x, y, size)
    box(MET3, x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)
    dx, dy = toward
    middle_x, middle_y = x + size / 2, y + size / 2
    via_x, via_y = middle_x + dx * (size / 2 + 0.74), middle_y + dy * (size / 2 + 0.74)
    box(MET3, middle_x + dx * (size / 2 + 0.14) - abs(dy) * 0.25, middle_y + dy * (size / 2 + 0.14) - abs(dx) * 0.25,
        via_x + dx * 0.25 + abs(dy) * 0.25, via_y + dy * 0.25 + abs(dx) * 0.25)
    square(VIA3, via_x, via_y, 0.2)
    box(MET4, min(middle_x, via_x) - 0.25, min(middle_y, via_y) - 0.25,
        max(middle_x, via_x) + 0.25, max(middle_y, via_y) + 0.25)


# MIM arrays with bus channels

MIM_MARGIN = 0.3      # met3 bottom plate beyond capm
MIM_GAP = 2.0         # capm to capm along a row of units
CHANNEL_EDGE = 2.0    # capm to the nearest bus of a channel, clear of the 1.34 um of capm.11
BUS_PITCH, BUS_WIDTH = 1.0, 0.5
STUB_OFFSET = 1.5     # stub beside a unit's centre, right for the row above its channel
JOIN_PITCH = 1.5


def centroid(rows, columns, counts):
    """Place counts[key] units of each key on a grid of rows x columns, bottom row first.

    Units go in pairs mirrored about the centre of the grid, so a key with an even count has its
    centroid there. Keys with odd counts share the pairs nearest the centre, and the other pairs go
    from the centre out, each to the key with the largest share still to place. Places left over
    hold None, a dummy unit.
    """
    assert rows * columns % 2 == 0, "every place needs a mirror place"
    assert sum(counts.values()) <= rows * columns, f"{sum(counts.values())} units do not fit {rows} x {columns}"
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    pairs = {tuple(sorted([(r, c), (rows - 1 - r, columns - 1 - c)])) for r in range(rows) for c in range(columns)}
    queue = iter(sorted(pairs, key=lambda pair: ((pair[0][0] - middle[0]) ** 2 + (pair[0][1] - middle[1]) ** 2, pair)))
    grid = [[None] * columns for _ in range(rows)]

    # share the middle pairs among odd counts
    odd = sorted((key for key in counts if counts[key] % 2), key=lambda key: counts[key])
    for index in range(0, len(odd), 2):
        for (r, c), key in zip(next(queue), odd[index:index + 2]):
            grid[r][c] = key

    # give out whole pairs
    wanted = {key: count // 2 for key, count in counts.items() if count > 1}
    left = dict(wanted)
    for pair in queue:
        if not any(left.values()):
            break
        key = max(left, key=lambda key: (left[key] / wanted[key], -counts[key]))
        left[key] -= 1
        for r, c in pair:
            grid[r][c] = key
    return grid


def mim_array(x, y, side, grid, nets, tops, bottoms, slots):
    """Draw the units of grid in a ring of dummy units, the lower left capm corner at (x, y).

    grid holds the keys of the units by row, bottom row first, and nets[key] their (top, bottom)
    nets, with None for a dummy. Each unit has a met4 stub from its top plate across a channel of
    met3 buses and a met3 stub from its bottom plate across a channel of met2 buses, with a via on
    its own net's bus, so every unit sees the same wiring. Top channels lie below even rows and
    above odd rows. tops and bottoms set the bus order and slots the places in a channel, so arrays
    of equal slots share the row pitch. Top buses end on a met4 joiner of each net at the right,
    whose lower end the caller takes on with bus(net, x, reach=[y]). Bottom buses are tracks that
    bus() picks up. A dummy has both plates on avss, through the avss bus in its channel or, in the
    dummy rows, through a met4 strap from the left end of the row.

    Returns the joiner ends {net: (x, y)}, the strap heights and the outline of the array.
    """
    rows, columns = len(grid), len(grid[0])
    bottoms = list(bottoms) + ["avss"]
    assert len(tops) <= slots and len(bottoms) <= slots, f"{slots} bus places are too few"
    channel = 2 * CHANNEL_EDGE + (slots - 1) * BUS_PITCH + BUS_WIDTH
    pitch_x, pitch_y = side + MIM_GAP, side + channel
    right = x + (columns + 2) * pitch_x - MIM_GAP
    joins = {net: right + 4.0 + k * JOIN_PITCH for k, net in enumerate(tops)}
    joint = y - 4.0
    top_stubs, bottom_stubs = {}, {}

    def band(k):
        low = y + k * pitch_y + side + CHANNEL_EDGE
        return low, low + (slots - 1) * BUS_PITCH + BUS_WIDTH

    def level(k, net, order):
        return band(k)[0] + BUS_WIDTH / 2 + order.index(net) * BUS_PITCH

    # place units and stubs
    for r in range(-1, rows + 1):
        for c in range(-1, columns + 1):
            ux, uy = x + (c + 1) * pitch_x, y + (r + 1) * pitch_y
            mim(ux, uy, side)
            box(MET3, ux - MIM_MARGIN, uy - MIM_MARGIN, ux + side + MIM_MARGIN, uy + side + MIM_MARGIN)
            if r in (-1, rows):
                continue
            key = grid[r][c] if 0 <= c < columns else None
            top, bottom = nets[key] if key is not None else (None, "avss")
            centre = ux + side / 2

            # cross the bottom channel on met3
            k = r + 1 if r % 2 == 0 else r
            above = k == r
            stub = centre + (STUB_OFFSET if above else -STUB_OFFSET)
            low, high = band(k)
            if above:
                box(MET3, stub - 0.25, low, stub + 0.25, uy)
            else:
                box(MET3, stub - 0.25, uy + side, stub + 0.25, high)
            square(VIA2, stub, level(k, bottom, bottoms), 0.2)
            bottom_stubs.setdefault((k, bottom), []).append(stub)

            # short a dummy's plates beside its stub
            if top is None:
                if above:
                    box(MET4, stub - 0.25, uy - 1.15, stub + 0.25, uy + 1.0)
                    square(VIA3, stub, uy - 0.9, 0.2)
                else:
                    box(MET4, stub - 0.25, uy + side - 1.0, stub + 0.25, uy + side + 1.15)
                    square(VIA3, stub, uy + side + 0.9, 0.2)
                continue

            # cross the top channel on met4
            k = r if r % 2 == 0 else r + 1
            above = k == r
            stub = centre + (STUB_OFFSET if above else -STUB_OFFSET)
            low, high = band(k)
            if above:
                box(MET4, stub - 0.25, low, stub + 0.25, uy + 1.0)
            else:
                box(MET4, stub - 0.25, uy + side - 1.0, stub + 0.25, high)
            square(VIA3, stub, level(k, top, tops), 0.2)
            top_stubs.setdefault((k, top), []).append(stub)

    # join dummy rows and short their plates on the outer side
    strap_heights = []
    for r, outer in ((-1, -1), (rows, 1)):
        uy = y + (r + 1) * pitch_y
        edge = uy - 0.9 if outer < 0 else uy + side + 0.9
        box(MET3, x - MIM_MARGIN, min(uy - MIM_MARGIN, edge - 0.6), right + MIM_MARGIN,
            max(uy + side + MIM_MARGIN, edge + 0.6))
        for c in range(-1, columns + 1):
            centre = x + (c + 1) * pitch_x + side / 2
            if outer < 0:
                box(MET4, centre - 0.25, edge - 0.25, centre + 0.25, uy + 1.0)
            else:
                box(MET4, centre - 0.25, uy + side - 1.0, centre + 0.25, edge + 0.25)
            square(VIA3, centre, edge, 0.2)
        strap_heights.append(uy + side / 2)

    # run top buses to their joiners
    reach = {}
    for (k, net), xs in sorted(top_stubs.items()):
        height = level(k, net, tops)
        box(MET3, min(xs) - 0.5, height - BUS_WIDTH / 2, joins[net] + 0.3, height + BUS_WIDTH / 2)
        square(VIA3, joins[net], height, 0.2)
        reach[net] = max(reach.get(net, joint), height)
    for net, height in reach.items():
        box(MET4, joins[net] - 0.25, joint - 0.25, joins[net] + 0.25, height + 0.25)
        square(VIA3, joins[net], joint, 0.2)

    # lay bottom buses as tracks
    for (k, net), xs in sorted(bottom_stubs.items()):
        height = level(k, net, bottoms)
        box(MET2, min(xs) - 0.3, height - BUS_WIDTH / 2, max(xs) + 0.3, height + BUS_WIDTH / 2)
        tracks.append((net, height, min(xs) - 0.3, max(xs) + 0.3, BUS_WIDTH))

    units = sum(key is not None for line in grid for key in line)
    print(f"placed {units} MIM units of {side} um in {rows} x {columns}, {(rows + 2) * (columns + 2) - units} dummies")
    return {"joints": {net: (joins[net], joint) for net in reach}, "straps": strap_heights, "strap_from": x + 1.0,
            "left": x - MIM_MARGIN, "right": max(joins.values()) + 0.25, "bottom": y - 1.5,
            "top": y + (rows + 1) * pitch_y + side + 1.5}
