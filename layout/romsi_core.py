#!/usr/bin/python3
# ROMSI core layout

from devices import (COLUMN_PITCH, MET3, MET4, VIA3, begin, box, bus, label, mim, resistor_row, row,
                     spread, square, strap, write)


def main():
    begin("romsi_core")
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
    clamps = [(0.42, 0.15, ["enable", "enable"], ["ib", "avdd", "pcascode"]),
              (0.42, 0.15, ["en", "disable"], ["disable", "avdd", "enable"])]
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
              (0.42, 0.15, ["en", "disable"], ["disable", "avss", "enable"])]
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
             "mirror", "pcascode", "ncascode", "ib", "en", "disable", "enable", "degenerate_plus", "degenerate_minus",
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
    for net in ("fold_plus", "fold_minus", "tail", "mirror", "pcascode", "ncascode", "disable", "enable",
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
    write("build/layout/romsi_core.gds")


if __name__ == "__main__":
    main()
