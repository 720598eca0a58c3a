#!/usr/bin/python3
# ROMSI buffer layout

from collections import namedtuple

from devices import (COLUMN_PITCH, LI, LICON, MCON, MET3, MET4, NPC, NSDM, POLY, POLYRES, PSDM, RPM,
                     STRIP, TAP, TRACK_PITCH, VIA3, begin, box, bus, connect, mim, resistor_row, ring, row,
                     spread, square, strap, tracks, write)

# device sizes of cells/romsi_buffer.spice
# A finger is the width of one gate of a diffusion, and each device is total / finger fingers. The
# fingers are as wide as a gate contacted at one end allows while its resistance adds under 2% to
# the noise power of its device.
Size = namedtuple("Size", "total length count finger")
PAIR = Size(730, 0.5, 1, 91.25)   # xinput_plus, xinput_minus, each
LOAD = Size(840, 0.5, 1, 105)     # xload_diode, xload_out, each
DRIVE = Size(1120, 0.5, 2, 112)   # xdrive1 and xdrive2, then xdrive3 and xdrive4
BIAS = Size(10, 1, 1, 10)         # xbias_diode, xbias_mirror, each
SINK = Size(120, 2, 1, 40)        # xsink1 to xsink12 together
TAIL = Size(90, 2, 1, 45)         # xtail1 to xtail9 together
UNIT = Size(10, 2, 1, 10)         # xsink_diode
CLAMP = Size(0.42, 0.15, 1, 0.42)
FILTER = Size(0.35, 100, 7, 0.35)  # xfilter1 to xfilter7
NULLING = Size(0.35, 25, 1, 0.35)
FEEDBACK = Size(1, 2, 1, 1)
MILLER, FILTER_CAP, OUT_CAP = 88, 84, 28  # square MIM sides


def fingers(size, matched=False):
    """Fingers of one device, which a matched pair needs in multiples of four."""
    count = round(size.total / size.finger)
    assert abs(count * size.finger - size.total) < 1e-6, f"{size} is no whole number of fingers"
    assert not matched or count % 4 == 0, f"{size} gives {count} fingers, not a multiple of four"
    return count


def paired(finger, length, gate, drains, supply):
    """One diffusion of two-finger units, each on a drain of drains and sharing the supply strips."""
    strips = [supply]
    for drain in drains:
        strips += [drain, supply]
    return (finger, length, [gate] * (2 * len(drains)), strips)


def wide_resistor(x, upper, size, ends, above, supply="avss"):
    """A res_high_po of any width in its own substrate ring, with tracks above and below.

    The kit's PCell draws only some widths, so the heads carry as many 0.19 um licon slots as the
    width holds at the 0.35 um slot spacing.
    """
    width, length, slot = size.total, size.length, 2.0
    ring_top = upper - 1.5 - (len(above) - 1) * TRACK_PITCH - 1.5
    y = ring_top - 1.5 - 2.16 - length
    half = width / 2
    box(POLY, x - half, y - 0.16 - slot, x + half, y + length + 0.16 + slot)
    box(POLYRES, x - half, y, x + half, y + length)
    pins = []
    heads = {-1: (y - 0.08 - slot, y - 0.08), 1: (y + length + 0.08, y + length + 0.08 + slot)}
    for side, net in ((-1, ends[1]), (1, ends[0])):
        low, high = heads[side]
        for centre in spread(x - half + 0.08, x + half - 0.08, 0.19, 0.54):
            box(LICON, centre - 0.095, low, centre + 0.095, high)
        box(LI, x - half, low, x + half, high)
        mcons = spread(low, high, 0.17, 0.5)
        for centre in mcons:
            square(MCON, x, centre, 0.17)
        pins.append((net, x, mcons[-1] + 0.145 if side < 0 else mcons[0] - 0.145, side))
    for layer in (RPM, PSDM, NPC):
        box(layer, x - half - 0.625, y - 2.5, x + half + 0.625, y + length + 2.5)
    ring_bottom = y - 2.16 - 1.5
    ring(x - half - 1.825, ring_bottom, x + half + 1.825, ring_top, True, supply, pins)
    levels = {net: ring_top + 1.5 + k * TRACK_PITCH for k, net in enumerate(above)}
    connect(pins, levels, {ends[1]: ring_bottom - 1.5}, supply)
    print(f"placed resistor from y={ring_bottom:.2f} to {ring_top:.2f}")
    return ring_bottom - 2.0


def bottom_plate(x, y, size, below):
    """The met3 bottom plate of a MIM unit, with a via3 row and met4 bar beside its lower or upper edge.

    Returns the height of the bar.
    """
    bar = y - 3.5 if below else y + size + 3.5
    if below:
        box(MET3, x - 1.5, y - 5.0, x + size + 1.5, y + size + 1.5)
    else:
        box(MET3, x - 1.5, y - 1.5, x + size + 1.5, y + size + 5.0)
    for cx in spread(x, x + size, 0.2, 2.0):
        square(VIA3, cx, bar, 0.2)
    box(MET4, x, bar - 1.0, x + size, bar + 1.0)
    return bar


def well_taps(x, upper, islands, above):
    """Contacted n-tap strips in the gaps that row() leaves between pfet islands placed from x.

    Each strip runs between the inner edges of the row's ring, so no pfet lies more than 15 um from
    an n-tap (LU.3), however tall its fingers.
    """
    ring_top = upper - 3.0 - (above - 1) * TRACK_PITCH
    ring_bottom = ring_top - 1.0 - max(island[0] for island in islands) - 1.6
    for width, length, gates, strips in islands[:-1]:
        x += len(gates) * (STRIP + length) + STRIP + 2.5
        centre = x - 1.25
        box(TAP, centre - 0.25, ring_bottom, centre + 0.25, ring_top)
        box(NSDM, centre - 0.38, ring_bottom, centre + 0.38, ring_top)
        box(LI, centre - 0.17, ring_bottom - 0.45, centre + 0.17, ring_top + 0.45)
        for y in spread(ring_bottom, ring_top, 0.17, 0.6):
            square(LICON, centre, y, 0.17)


def track_levels():
    """Heights of the met2 tracks drawn so far."""
    return [level for _, level, _, _, _ in tracks]


def clear_of(levels, rows):
    """Whether every track of a resistor row lies at least 1.5 um from every track of the transistor rows."""
    return all(abs(level - other) >= 1.5 for level in levels for other in rows)


def main():
    begin("romsi_buffer")

    # place bias mirror, pfet clamps, mirror load and second stage
    # The load is ABBA twice in two-finger units, and the two drive halves sit beside it in the
    # same row at the load's current density.
    bias = (BIAS.finger, BIAS.length, ["ib", "ib"], ["ib", "avdd", "sink_reference"])
    assert fingers(BIAS) == 1
    clamps = [(CLAMP.finger, CLAMP.length, ["enable", "enable"], ["ib", "avdd", "mirror"]),
              (CLAMP.finger, CLAMP.length, ["enable", "en"], ["first_stage", "avdd", "enable_b"]),
              (CLAMP.finger, CLAMP.length, ["enable_b"], ["enable", "avdd"])]
    units = fingers(LOAD, matched=True) // 4
    load = paired(LOAD.finger, LOAD.length, "mirror", ["mirror", "first_stage", "first_stage", "mirror"] * units,
                  "avdd")
    assert fingers(DRIVE) % 2 == 0
    drive = paired(DRIVE.finger, DRIVE.length, "first_stage", ["out"] * (fingers(DRIVE) // 2), "avdd")
    islands = [bias] + clamps + [load] + [drive] * DRIVE.count
    above = ["avdd", "ib", "sink_reference", "enable_b", "enable", "mirror", "first_stage", "out"]
    bottom = row(0.0, 0.0, islands, nfet=False, order=above)
    well_taps(0.0, 0.0, islands, len(above))
    pfet_bottom = bottom

    # place input pair with dummies
    # Each letter of ABBA is two fingers on one drain, and an avss dummy of the same finger closes
    # each end. The pair and its dummies are lvt and sit in the row's substrate ring.
    units = fingers(PAIR, matched=True) // 4
    pattern = ["first_stage", "mirror", "mirror", "first_stage"] * units
    strips, gates = ["tail"], []
    for drain in pattern:
        strips += [drain, "tail"]
        gates += ["in" if drain == "first_stage" else "feedback"] * 2
    dummy = (PAIR.finger, PAIR.length, ["avss"], ["avss", "avss"])
    pair = (PAIR.finger, PAIR.length, gates, strips)
    bottom = row(0.0, bottom - 3.0, [dummy, pair, dummy], nfet=True, lvt=(0, 1, 2), tight=(0, 1),
                 order=["avss", "tail", "first_stage", "mirror"])

    # place tail, sink diode and sinks
    # The sink_gate track lies between avss and the static nets, away from out and tail, because a
    # kick from either settles only as fast as the sink gate filter.
    assert fingers(TAIL) == 2 and fingers(UNIT) == 1
    tail = paired(TAIL.finger, TAIL.length, "sink_gate", ["tail"], "avss")
    diode = (UNIT.finger, UNIT.length, ["sink_reference"], ["sink_reference", "avss"])
    sinks = (SINK.finger, SINK.length, ["sink_gate"] * fingers(SINK), ["avss", "out"] * 2)
    assert fingers(SINK) == 3
    clamps = [(CLAMP.finger, CLAMP.length, ["enable_b", "enable_b"], ["sink_gate", "avss", "out"]),
              (CLAMP.finger, CLAMP.length, ["en", "enable_b"], ["enable_b", "avss", "enable"])]
    bottom = row(0.0, bottom - 3.0, [tail, diode, sinks] + clamps, nfet=True, tight=(0, 1),
                 order=["avss", "sink_gate", "sink_reference", "enable_b", "enable", "tail", "out"])
    rows_bottom = bottom
    row_levels = track_levels()

    # Give each net one met3 column, the ports farthest from the rows, and sink_gate one beside avss.
    order = ["ib", "en", "in", "out", "avdd", "avss", "sink_gate", "sink_reference", "enable_b", "enable", "tail",
             "first_stage", "mirror", "feedback", "miller"]
    columns = {net: -3.0 - (len(order) - k) * COLUMN_PITCH for k, net in enumerate(order)}
    channel_left = min(columns.values()) - 1.0

    # place sink gate filter left of the channel
    # Its tracks run right into the channel at heights where the transistor rows have none, so
    # they cross no track of the rows.
    nodes = ["sink_reference"] + [f"filter{k}" for k in range(1, FILTER.count)] + ["sink_gate"]
    chain = [(nodes[k], nodes[k - 1]) if k % 2 == 0 else (nodes[k - 1], nodes[k]) for k in range(1, len(nodes))]
    segments = [("avss", "avss")] + chain + [("avss", "avss")]
    filter_left = channel_left - 4.0 - 2.0 * (len(segments) - 1)
    filter_top = pfet_bottom + 74.0
    filter_bottom = resistor_row(filter_left, filter_top, segments, nodes[1:-1], length=FILTER.length)

    # place nulling and feedback resistors below the filter
    nulling_bottom = resistor_row(channel_left - 4.0, filter_bottom - 2.0, [("first_stage", "miller")],
                                  length=NULLING.length)
    feedback_bottom = wide_resistor(channel_left - 4.0, nulling_bottom - 2.0, FEEDBACK, ("out", "feedback"),
                                    ["avss", "out"])
    resistor_levels = track_levels()[len(row_levels):]
    assert clear_of(resistor_levels, row_levels), "a resistor track meets a track of the transistor rows"
    assert feedback_bottom > rows_bottom, "the resistors run below the transistor rows"

    # place Miller capacitor, bottom plate on out
    # The capacitors lie right of the rows, and their met4 straps cross the rows to the channel.
    caps_left = 64.0
    miller_bottom = -2.0 - MILLER
    mim(caps_left, miller_bottom, MILLER)
    out_bar = bottom_plate(caps_left, miller_bottom, MILLER, below=True)

    # place filter capacitor, bottom plate on avss
    filter_cap_bottom = miller_bottom - 12.0 - FILTER_CAP
    mim(caps_left, filter_cap_bottom, FILTER_CAP)
    avss_bar = bottom_plate(caps_left, filter_cap_bottom, FILTER_CAP, below=False)

    # place output capacitor, top plate on out
    out_cap_bottom = filter_cap_bottom - 6.0 - OUT_CAP
    mim(caps_left, out_cap_bottom, OUT_CAP)
    out_cap_bar = bottom_plate(caps_left, out_cap_bottom, OUT_CAP, below=True)
    lower_edge = min(rows_bottom, out_cap_bar - 1.0) - 3.0

    # strap capacitor plates
    miller_strap = miller_bottom + MILLER / 2
    gate_strap = filter_cap_bottom + FILTER_CAP / 2
    out_strap = out_cap_bottom + OUT_CAP / 2
    strap(caps_left + 1.0, columns["miller"], miller_strap)
    strap(caps_left, columns["out"], out_bar)
    strap(caps_left + 1.0, columns["sink_gate"], gate_strap)
    strap(caps_left, columns["avss"], avss_bar)
    strap(caps_left + 1.0, columns["out"], out_strap)
    strap(caps_left, columns["avss"], out_cap_bar)

    # route ports to the bottom edge
    reach = {"out": [out_bar, out_strap], "avss": [avss_bar, out_cap_bar]}
    for net in ("ib", "en", "in", "out", "avdd", "avss"):
        bus(net, columns[net], reach.get(net, ()), edge=lower_edge)

    # route inner nets
    reach = {"miller": [miller_strap], "sink_gate": [gate_strap]}
    for net in order[6:]:
        bus(net, columns[net], reach.get(net, ()))

    # write the library
    write("build/layout/romsi_buffer.gds")


if __name__ == "__main__":
    main()
