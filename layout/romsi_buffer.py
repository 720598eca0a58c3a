#!/usr/bin/python3
# ROMSI buffer layout

from collections import namedtuple

from devices import (COLUMN_PITCH, LI, LICON, MCON, MET3, MET4, NPC, POLY, POLYRES, PSDM, RPM,
                     TRACK_PITCH, VIA3, begin, box, bus, connect, mim, resistor_row, ring, row, spread,
                     square, strap, write)

# device sizes of cells/romsi_buffer.spice
# A finger is the width of one gate of a diffusion, and each device is total / finger fingers.
Size = namedtuple("Size", "total length count finger")
PAIR = Size(900, 2, 1, 18.75)     # xinput_plus, xinput_minus, each
LOAD = Size(840, 0.5, 1, 17.5)    # xload_diode, xload_out, each
DRIVE = Size(560, 0.5, 4, 17.5)   # xdrive1 to xdrive4
BIAS = Size(10, 1, 1, 5)          # xbias_diode, xbias_mirror, each
UNIT = Size(10, 2, 1, 10)         # xsink_diode and each sink and tail unit
SINKS, TAILS = 12, 9              # xsink1 to xsink12, xtail1 to xtail9
CLAMP = Size(0.42, 0.15, 1, 0.42)
FILTER = Size(0.35, 100, 10, 0.35)  # xfilter1 to xfilter10
NULLING = Size(0.35, 25, 1, 0.35)
FEEDBACK = Size(1, 2, 1, 1)
MILLER, FILTER_CAP = 88, 70       # square MIM sides


def fingers(size, matched=False):
    """Fingers of one device, which a matched pair needs in multiples of four."""
    count = round(size.total / size.finger)
    assert abs(count * size.finger - size.total) < 1e-6, f"{size} is no whole number of fingers"
    assert not matched or count % 4 == 0, f"{size} gives {count} fingers, not a multiple of four"
    return count


def interleave(pairs_a, pairs_b):
    """Spread two lists of two-finger units through each other as evenly as possible."""
    ranked = [((k + 0.5) / len(pairs_a), 0, net) for k, net in enumerate(pairs_a)]
    ranked += [((k + 0.5) / len(pairs_b), 1, net) for k, net in enumerate(pairs_b)]
    return [net for _, _, net in sorted(ranked)]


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


def main():
    begin("romsi_buffer")

    # place bias mirror, pfet clamps, mirror load and second stage
    # The bias pair is ABBA in single fingers with the two B fingers on one drain. The load is
    # ABBA in two-finger units, and the four drive quarters sit beside it on the same row.
    bias = (BIAS.finger, BIAS.length, ["ib"] * 4, ["ib", "avdd", "sink_reference", "avdd", "ib"])
    assert 2 * BIAS.finger == BIAS.total
    clamps = [(CLAMP.finger, CLAMP.length, ["en", "en"], ["ib", "avdd", "mirror"]),
              (CLAMP.finger, CLAMP.length, ["en", "en"], ["first_stage", "avdd", "enable_b"])]
    units = fingers(LOAD, matched=True) // 4
    load = paired(LOAD.finger, LOAD.length, "mirror", ["mirror", "first_stage", "first_stage", "mirror"] * units,
                  "avdd")
    drive = paired(DRIVE.finger, DRIVE.length, "first_stage", ["out"] * (fingers(DRIVE) // 2), "avdd")
    assert fingers(DRIVE) % 2 == 0
    bottom = row(0.0, 0.0, [bias] + clamps + [load] + [drive] * DRIVE.count, nfet=False,
                 order=["avdd", "ib", "sink_reference", "enable_b", "mirror", "first_stage", "out"])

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

    # place sinks and tail around the sink diode
    # The two-finger sink and tail units lie in mirror image on both sides of the diode, and the
    # units that do not divide into four sit as single fingers in the middle island with it.
    assert fingers(UNIT) == 1
    side = interleave(["out"] * (SINKS // 4), ["tail"] * (TAILS // 4))
    left = paired(UNIT.finger, UNIT.length, "sink_gate", side, "avss")
    right = paired(UNIT.finger, UNIT.length, "sink_gate", side[::-1], "avss")
    singles = ["tail"] * (TAILS % 4) + ["sink_reference"] + ["out"] * (SINKS % 4)
    middle = []
    for start in range(0, len(singles), 2):
        drains = singles[start:start + 2]
        strips = [drains[0], "avss"] + drains[1:]
        gates = ["sink_reference" if drain == "sink_reference" else "sink_gate" for drain in drains]
        middle.append((UNIT.finger, UNIT.length, gates, strips))
    clamps = [(CLAMP.finger, CLAMP.length, ["enable_b", "enable_b"], ["sink_gate", "avss", "out"]),
              (CLAMP.finger, CLAMP.length, ["en"], ["enable_b", "avss"])]
    sinks = [left] + middle + [right]
    bottom = row(0.0, bottom - 3.0, sinks + clamps, nfet=True, tight=range(len(sinks) - 1),
                 order=["avss", "tail", "out", "sink_gate", "sink_reference", "enable_b"])

    # place sink gate filter
    nodes = ["sink_reference"] + [f"filter{k}" for k in range(1, FILTER.count)] + ["sink_gate"]
    chain = [(nodes[k], nodes[k - 1]) if k % 2 == 0 else (nodes[k - 1], nodes[k]) for k in range(1, len(nodes))]
    filter_top = bottom - 3.0
    filter_bottom = resistor_row(0.5, filter_top, [("avss", "avss")] + chain + [("avss", "avss")], nodes[1:-1],
                                 length=FILTER.length)
    filter_ring_top = filter_top - 1.5 - 2 * TRACK_PITCH - 1.5

    # place nulling and feedback resistors beside the filter
    # Their rows lie within the height of the filter ring, so their tracks reach the channel over
    # the filter and cross no other track.
    beside = 2.0 * (FILTER.count + 1) + 8.0
    nulling_bottom = resistor_row(beside, filter_ring_top - 2.0, [("first_stage", "miller")],
                                  length=NULLING.length)
    feedback_bottom = wide_resistor(beside, nulling_bottom - 2.0, FEEDBACK, ("out", "feedback"), ["avss", "out"])
    assert feedback_bottom > filter_bottom + 4.0, "the feedback resistor runs below the filter"

    # place Miller capacitor, bottom plate on out
    caps_left = beside + 10.0
    miller_bottom = filter_bottom + 4.0
    mim(caps_left, miller_bottom, MILLER)
    out_bar = bottom_plate(caps_left, miller_bottom, MILLER, below=True)

    # place filter capacitor above the Miller straps
    # Its straps leave over the top of the Miller capacitor, so they cross no Miller plate.
    filter_left = caps_left + MILLER + 6.0
    filter_cap_top = filter_top - 6.0
    filter_cap_bottom = filter_cap_top - FILTER_CAP
    assert filter_cap_top - 6.0 > miller_bottom + MILLER + 4.0, "the filter capacitor straps cross the Miller capacitor"
    mim(filter_left, filter_cap_bottom, FILTER_CAP)
    avss_bar = bottom_plate(filter_left, filter_cap_bottom, FILTER_CAP, below=False)

    # Give each net one met3 column, the ports farthest from the rows.
    order = ["ib", "en", "in", "out", "avdd", "avss", "enable_b", "sink_reference", "sink_gate", "tail",
             "first_stage", "mirror", "feedback", "miller"]
    columns = {net: -3.0 - (len(order) - k) * COLUMN_PITCH for k, net in enumerate(order)}
    lower_edge = out_bar - 3.0

    # strap capacitor plates
    miller_strap = miller_bottom + MILLER / 2
    gate_strap = filter_cap_top - 6.0
    strap(caps_left + 1.0, columns["miller"], miller_strap)
    strap(caps_left, columns["out"], out_bar)
    strap(filter_left + 1.0, columns["sink_gate"], gate_strap)
    strap(filter_left, columns["avss"], avss_bar)

    # route ports to the bottom edge
    reach = {"out": [out_bar], "avss": [avss_bar]}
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
