#!/usr/bin/python3
# ROMSI Cref bank layout

from devices import (GRID, MET1, MET2, MET3, MET4, NWELL, STRIP, TRACK_PITCH, VIA2, VIA3, begin, box, label,
                     mim_dummy, mim_unit, mim_units, row, snap, span, square, tracks, via_stack, write)

UNITS = mim_units()["cref"]
SIDE = UNITS["side"]
BITS = len(UNITS["counts"])

SIZE = 16            # units a side, inside the dummy ring
GAP = 1.48           # capacitor to capacitor on separate plates
ZONE = 1.34          # capacitor to unrelated met3 (capm.11)
PITCH = SIDE + GAP
ROUTE, ROUTE_PITCH, FLOOR_MARGIN = 0.4, 0.8, 0.6
BUS_PITCH = 1.0
COLUMN = 1.2
SUPPLIES = ("avdd", "avss", "dvdd", "dvss")


# Every unit must snap alike, or the grid alone makes them differ by 0.3%.
assert abs(SIDE / GRID - round(SIDE / GRID)) < 1e-6, f"the unit side {SIDE} um is not on the {GRID} um grid"


def assignment():
    """Bit of each unit by (row, column), with None at the spare position.

    Bits 7, 6 and 5 take whole columns in mirror pairs, and bits 4 to 0 fill the two middle columns
    as a point reflection of each other, so every bit has its centroid at the array centre except
    bit 0, which sits on the unit next to it.
    """
    whole = [7, 6, 7, 5, 7, 6, 7]
    middle = [4] * 8 + [0, 1, 2, 2, 3, 3, 3, 3]
    bits = {}
    for index in range(SIZE):
        for column, bit in enumerate(whole):
            bits[index, column] = bits[index, SIZE - 1 - column] = bit
        bits[index, 7] = middle[index]
        bits[index, 8] = middle[SIZE - 1 - index]
    bits[7, 8] = None
    counts = [sum(1 for bit in bits.values() if bit == k) for k in range(BITS)]
    assert counts == UNITS["counts"], f"the array holds {counts}, the unit table {UNITS['counts']}"
    return bits


def segments(bits, column):
    """Rows of each bit in a column."""
    rows = {}
    for index in range(SIZE):
        if bits[index, column] is not None:
            rows.setdefault(bits[index, column], []).append(index)
    return rows


def nearest_first(rows, top):
    """Bits of one column, the one whose route lies nearest the column first.

    Top routes run north from a bit's lowest unit, so the later one starts, the nearer it lies.
    Bottom routes run south from a bit's highest unit, so the earlier one ends, the nearer it lies.
    Then no stub crosses another route on its own metal.
    """
    if top:
        nearest = sorted(rows, key=lambda bit: -min(rows[bit]))
    else:
        nearest = sorted(rows, key=lambda bit: max(rows[bit]))
    for place, bit in enumerate(nearest):
        for nearer in nearest[:place]:
            for index in rows[bit]:
                blocked = index >= min(rows[nearer]) if top else index <= max(rows[nearer])
                assert not blocked, f"a stub of bit {bit} crosses the route of bit {nearer}"
    return nearest


def gate_pins(x, islands):
    """Centres of the gates of islands placed by row() from x."""
    centres = []
    for _, length, gates, _ in islands:
        centres += [x + STRIP + index * (STRIP + length) + length / 2 for index in range(len(gates))]
        x += len(gates) * (STRIP + length) + STRIP + 2.5
    return centres


def centred_row(centre, upper, islands, nfet, clear=(), **options):
    """A row() whose tap ring is centred on x = centre, moved as little as it takes to keep every
    gate pin 0.7 um from the met1 lines at x in clear."""
    x = centre - (span(islands) - 2.5) / 2
    for shift in [0.1 * step * sign for step in range(40) for sign in (1, -1)]:
        if all(abs(pin - line) >= 0.7 for pin in gate_pins(x + shift, islands) for line in clear):
            return row(snap(x + shift), upper, islands, nfet, **options)
    raise AssertionError(f"no place for the row at x={centre:.2f} clear of {clear}")


def column(net, x, found, reach=(), edge=None, layer=MET3):
    """A vertical column at x that picks up every track of net in found and the heights in reach."""
    heights = list(reach)
    for name, level, left, right, size in found:
        if name == net:
            box(MET2, min(x - 0.3, left), level - size / 2, max(x + 0.3, right), level + size / 2)
            via_stack(x, level, 2, 3 if layer == MET3 else 4)
            heights.append(level)
    if edge is not None:
        heights.append(edge)
    half = 0.5 if net in SUPPLIES else 0.25
    box(layer, x - half, min(heights) - 0.3, x + half, max(heights) + 0.3)
    if edge is not None:
        label(layer, x, edge + (0.5 if edge < max(heights) else -0.5), net)


def join(found, nets):
    """Join the tracks of shared nets that lie at one height in neighbouring slices."""
    spans = {}
    for name, level, left, right, size in found:
        if name in nets:
            low, high, _ = spans.get((name, level), (left, right, size))
            spans[(name, level)] = (min(low, left), max(high, right), size)
    for (name, level), (low, high, size) in spans.items():
        box(MET2, low, level - size / 2, high, level + size / 2)
    return [(name, level, low, high, size) for (name, level), (low, high, size) in spans.items()]


def plan(bits):
    """Channels between the column pairs, with their route order and x positions.

    Each pair of columns shares the channel between them. Its met3 floor on avss lies between the
    met4 top routes above and the met2 bottom routes below, so the plates of different bits meet
    only inside the units.
    """
    channels = []
    for pair in range(SIZE // 2):
        left, right = 2 * pair, 2 * pair + 1
        rows_left, rows_right = segments(bits, left), segments(bits, right)
        channels.append({"columns": (left, right), "bit": BITS - 1 - pair,
                         "top": (nearest_first(rows_left, True), nearest_first(rows_right, True)),
                         "bottom": (nearest_first(rows_left, False), nearest_first(rows_right, False))})

    # size floors alike in mirror pairs
    for index, channel in enumerate(channels):
        mirror = channels[-1 - index]
        channel["slots"] = max(2, sum(map(len, channel["top"])), sum(map(len, mirror["top"])))

    # place columns, centred on x = 0
    xs, cursor = {}, 0.0
    for channel in channels:
        left, right = channel["columns"]
        floor = 2 * FLOOR_MARGIN + (channel["slots"] - 1) * ROUTE_PITCH + ROUTE
        xs[left] = cursor
        channel["floor"] = (cursor + SIDE + ZONE, cursor + SIDE + ZONE + floor)
        xs[right] = channel["floor"][1] + ZONE
        cursor = xs[right] + SIDE + GAP
    shift = snap(-(cursor - GAP) / 2)
    xs = {key: value + shift for key, value in xs.items()}
    xs[-1], xs[SIZE] = xs[0] - PITCH, xs[SIZE - 1] + PITCH

    # place routes, each column's nearest route next to its own floor edge
    for channel in channels:
        channel["floor"] = tuple(value + shift for value in channel["floor"])
        low, high = channel["floor"]
        slot = lambda offset: low + FLOOR_MARGIN + ROUTE / 2 + offset * ROUTE_PITCH
        channel["centre"] = (low + high) / 2
        for kind in ("top", "bottom"):
            from_left, from_right = channel[kind]
            places = {("left", bit): slot(offset) for offset, bit in enumerate(from_left)}
            places |= {("right", bit): slot(channel["slots"] - 1 - offset) for offset, bit in enumerate(from_right)}
            channel[kind + "_x"] = places
        channel["gates"] = (slot(0), slot(channel["slots"] - 1))
    return channels, xs


def select_rows(bit):
    """Top-plate select, vref hold and the select pfet of one bit."""
    sel, sel_b, top = f"cref{bit}", f"cref{bit}_b", f"top{bit}"
    nfets = [(1.0, 0.15, [sel], ["n", top]), (0.42, 0.15, [sel_b], [top, "vref"])]
    pfets = [(1.0, 0.15, [sel_b], ["n", top])]
    return nfets, pfets


def switch_rows(bit):
    """Bottom-plate switches and gate logic of one bit."""
    hi, hi_b, lo, sel = f"hi{bit}", f"hi{bit}_b", f"lo{bit}", f"cref{bit}"
    sel_b, bot = f"cref{bit}_b", f"bot{bit}"
    ground = [(1.0, 0.15, [hi], ["vexc", bot]),
              (0.42, 0.15, [lo], [bot, "avss"])]
    supply = [(1.0, 0.15, [hi_b], ["vexc", bot])]
    pfets = [(0.84, 0.25, [sel, "clk1_b", sel, hi], [sel_b, "dvdd", hi, "dvdd", hi_b]),
             (1.68, 0.25, ["clk2_b", sel_b], ["dvdd", f"lo{bit}_mid", lo])]
    nfets = [(0.42, 0.15, [sel, sel, "clk1_b"], [sel_b, "dvss", f"hi{bit}_mid", hi]),
             (0.42, 0.15, [hi, "clk2_b", sel_b], [hi_b, "dvss", lo, "dvss"])]
    return ground, supply, pfets, nfets


def main():
    begin("romsi_cref_bank")
    bits = assignment()
    channels, xs = plan(bits)
    by_bit = {channel["bit"]: channel for channel in channels}
    print(f"planned {SIZE} columns from x={xs[-1]:.2f} to {xs[SIZE] + SIDE:.2f}")

    # place select slices at the north edge, one over each channel
    north_edge = 0.0
    selects = {}
    for bit, channel in by_bit.items():
        nfets, pfets = select_rows(bit)
        first = len(tracks)
        lower = centred_row(channel["centre"], north_edge - 1.0, pfets, False,
                            order=["avdd", f"top{bit}", "n"])
        lower = centred_row(channel["centre"], lower - 3.0, nfets, True, clear=channel["gates"], lvt=(0, 1),
                            order=["avss", "n", "vref", f"top{bit}"])
        selects[bit] = tracks[first:]
    north_tracks = list(tracks)

    # place top buses and the array below them
    top_buses = {bit: lower - 2.0 - (BITS - 1 - bit) * BUS_PITCH for bit in range(BITS)}
    array_top = snap(top_buses[0] - 1.5 - ZONE)
    ys = {index: array_top - SIDE - (SIZE - index) * PITCH for index in range(-1, SIZE + 1)}

    # place active units with their stubs
    top_starts, bottom_ends = {}, {}
    for number, channel in enumerate(channels):
        for side, column_index, direction in (("left", channel["columns"][0], 1),
                                              ("right", channel["columns"][1], -1)):
            for index in range(SIZE):
                bit = bits[index, column_index]
                if bit is None:
                    continue
                top_x = channel["top_x"][side, bit] + direction * ROUTE / 2
                bottom_x = channel["bottom_x"][side, bit] + direction * ROUTE / 2
                top_y, bottom_y = mim_unit(xs[column_index], ys[index], SIDE, direction, top_x, bottom_x)
                key = (number, side, bit)
                top_starts[key] = min(top_starts.get(key, top_y), top_y)
                bottom_ends[key] = max(bottom_ends.get(key, bottom_y), bottom_y)
    print(f"placed {len(bits) - 1} units of {SIDE} um")

    # place the spare as a dummy tied into its channel floor
    (index, column_index), = [key for key, bit in bits.items() if bit is None]
    channel = next(channel for channel in channels if column_index in channel["columns"])
    direction = 1 if column_index == channel["columns"][0] else -1
    mim_dummy(xs[column_index], ys[index], SIDE, (direction, 0))
    edge = xs[column_index] + SIDE if direction > 0 else xs[column_index]
    box(MET3, edge, ys[index] - 0.14, channel["floor"][0 if direction > 0 else 1], ys[index] + SIDE + 0.14)

    # place dummy ring, each tied toward a neighbour it is joined to
    for index in (-1, SIZE):
        for column_index in range(-1, SIZE + 1):
            if column_index in (-1, SIZE):
                toward = (1, 0) if column_index < 0 else (-1, 0)
            else:
                toward = (1, 0) if column_index % 2 == 0 else (-1, 0)
            mim_dummy(xs[column_index], ys[index], SIDE, toward)
    for column_index in (-1, SIZE):
        for index in range(SIZE):
            mim_dummy(xs[column_index], ys[index], SIDE, (0, 1))

    # join dummy plates and floors
    for index in (-1, SIZE):
        for column_index in range(-1, SIZE):
            box(MET3, xs[column_index] + SIDE, ys[index] - 0.14, xs[column_index + 1], ys[index] + SIDE + 0.14)
    for column_index in (-1, SIZE):
        box(MET3, xs[column_index] - 0.14, ys[-1] + SIDE, xs[column_index] + SIDE + 0.14, ys[SIZE])
    for channel in channels:
        box(MET3, channel["floor"][0], ys[-1] - 0.14, channel["floor"][1], ys[SIZE] + SIDE + 0.14)
    print("placed the dummy ring and channel floors")

    # route top plates to their buses
    spans = {bit: [] for bit in range(BITS)}
    for number, channel in enumerate(channels):
        for (side, bit), centre in channel["top_x"].items():
            box(MET4, centre - ROUTE / 2, top_starts[number, side, bit] - 0.25, centre + ROUTE / 2,
                top_buses[bit] + 0.25)
            square(VIA3, centre, top_buses[bit], 0.2)
            spans[bit].append(centre)

    # reach each top bus from its select slice
    # The met4 column leaves beside the floor, where no top route rises.
    for bit, channel in by_bit.items():
        x = channel["floor"][1] + 1.0
        column(f"top{bit}", x, selects[bit], [top_buses[bit]], layer=MET4)
        square(VIA3, x, top_buses[bit], 0.2)
        spans[bit].append(x)
    for bit, centres in spans.items():
        box(MET3, min(centres) - 0.3, top_buses[bit] - 0.25, max(centres) + 0.3, top_buses[bit] + 0.25)

    # join the select slices
    shared_north = join(north_tracks, ("avss", "avdd", "n", "vref"))
    for bit, channel in by_bit.items():
        column(f"cref{bit}_b", channel["gates"][1], selects[bit])

    # route n and vref to the north edge
    column("n", (xs[7] + SIDE + xs[8]) / 2, shared_north, edge=north_edge)
    column("vref", (xs[5] + SIDE + xs[6]) / 2, shared_north, edge=north_edge)

    # place bottom buses and switch slices below the array
    bottom_buses = {bit: ys[-1] - ZONE - 1.5 - (BITS - 1 - bit) * BUS_PITCH for bit in range(BITS)}
    slice_top = bottom_buses[0] - 3.0
    switches = {}
    for bit, channel in by_bit.items():
        ground, supply, pfets, nfets = switch_rows(bit)
        first = len(tracks)
        lower = centred_row(channel["centre"], slice_top, ground, True, lvt=(0,),
                            order=["avss", f"bot{bit}", "vexc"])
        lower = centred_row(channel["centre"], lower - 3.0, supply, False, order=["avdd", f"bot{bit}", "vexc"])
        well_top = lower - 3.0
        lower = centred_row(channel["centre"], well_top, pfets, False, supply="dvdd")
        lower = centred_row(channel["centre"], lower - 3.0, nfets, True, supply="dvss")
        switches[bit] = tracks[first:]
    south_edge = lower - 2.0
    south_tracks = tracks[len(north_tracks):]

    # join the dvdd wells of neighbouring slices, which would lie closer than the nwell spacing
    ring_top = well_top - 3.0 - (len({net for island in pfets for net in island[3]}) - 1) * TRACK_PITCH
    ring_bottom = ring_top - 1.0 - max(island[0] for island in pfets) - 1.6
    edges = [track[2] for track in south_tracks if track[0] == "dvdd"] + \
        [track[3] for track in south_tracks if track[0] == "dvdd"]
    box(NWELL, min(edges), ring_bottom - 0.95, max(edges), ring_top + 0.95)

    # route bottom plates to their buses
    spans = {bit: [] for bit in range(BITS)}
    for number, channel in enumerate(channels):
        for (side, bit), centre in channel["bottom_x"].items():
            box(MET2, centre - ROUTE / 2, bottom_buses[bit] - 0.2, centre + ROUTE / 2,
                bottom_ends[number, side, bit] + 0.2)
            square(VIA2, centre, bottom_buses[bit], 0.2)
            spans[bit].append(centre)

    # route each switch slice
    # cref and its inverse rise under the channel floor on met1 to the select slice, so they cross
    # the bottom routes but never a top route.
    via_level = slice_top + 1.0
    for bit, channel in by_bit.items():
        found = switches[bit]
        x = channel["floor"][1] + 1.0
        column(f"bot{bit}", x, found, [bottom_buses[bit]], layer=MET4)
        square(VIA3, x, bottom_buses[bit], 0.2)
        spans[bit].append(x)
        for net, gate_x in zip((f"cref{bit}", f"cref{bit}_b"), channel["gates"]):
            column(net, gate_x, found, [via_level], edge=south_edge if net == f"cref{bit}" else None)
            via_stack(gate_x, via_level, 1, 3)
            _, level, left, right, size = min(track for track in selects[bit] if track[0] == net)
            box(MET1, gate_x - 0.2, via_level - 0.2, gate_x + 0.2, level + 0.2)
            box(MET2, min(gate_x - 0.3, left), level - size / 2, max(gate_x + 0.3, right), level + size / 2)
            via_stack(gate_x, level, 1, 2)
        for offset, net in enumerate((f"hi{bit}", f"hi{bit}_b", f"lo{bit}")):
            column(net, channel["floor"][0] - 1.0 - offset * COLUMN, found)
    for bit, centres in spans.items():
        box(MET3, min(centres) - 0.3, bottom_buses[bit] - 0.25, max(centres) + 0.3, bottom_buses[bit] + 0.25)

    # route shared nets of the switch slices to the south edge
    shared_south = join(south_tracks, ("avss", "avdd", "vexc", "dvdd", "dvss", "clk1_b", "clk2_b"))
    east = max(right for *_, right, _ in shared_south) + 1.0
    for offset, net in enumerate(("vexc", "dvdd", "dvss", "clk1_b", "clk2_b")):
        column(net, east + offset * 1.5, shared_south, edge=south_edge)

    # place the unused clock pins
    for offset, net in enumerate(("clk1", "clk2")):
        x = east + (5 + offset) * 1.5
        box(MET3, x - 0.25, south_edge, x + 0.25, south_edge + 2.0)
        label(MET3, x, south_edge + 0.5, net)

    # route avss along the west dummy column and avdd under it
    west = xs[-1] + SIDE / 2
    column("avss", west - 0.5, shared_north + shared_south, [ys[-1], ys[SIZE] + SIDE], edge=south_edge)
    avdd = [level for name, level, *_ in shared_north + shared_south if name == "avdd"]
    for name, level, left, right, size in shared_north + shared_south:
        if name == "avdd":
            box(MET2, west + 1.0, level - size / 2, left, level + size / 2)
            via_stack(west + 1.0, level, 1, 2)
    box(MET1, west + 0.75, south_edge, west + 1.25, max(avdd) + 0.3)
    label(MET1, west + 1.0, south_edge + 0.5, "avdd")

    # write the library
    write("build/layout/romsi_cref_bank.gds")


if __name__ == "__main__":
    main()
