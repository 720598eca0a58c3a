#!/usr/bin/python3
# ROMSI bias layout

from devices import COLUMN_PITCH, begin, bus, resistor_row, row, write


def main():
    begin("romsi_bias")

    # place pfet mirror and clamps
    # The 10 um mirror devices are two 5 um fingers each, so that the pair shares one diffusion
    # as ABBA and the 5 um cascode source is one finger of the same size.
    mirror = (5, 2, ["gate_p"] * 4, ["gate_p", "avdd", "gate_n", "avdd", "gate_p"])
    cascode_source = (5, 2, ["gate_p"], ["avdd", "cascode_n"])
    clamps = [(0.42, 0.15, ["enable", "enable_b"], ["gate_p", "avdd", "enable"]),
              (0.42, 0.15, ["en"], ["enable_b", "avdd"])]
    bottom = row(0.0, 0.0, [mirror, cascode_source] + clamps, nfet=False)

    # place beta-multiplier pair and sinks
    # Interleave the eight wide fingers with the unit and the two sinks as W O W U W F W, so that
    # the wide device and the two sinks each have their centroid on the unit.
    wide = (5, 4, ["gate_n"] * 2, ["source_r", "gate_p", "source_r"])
    unit = (5, 4, ["gate_n"], ["avss", "gate_n"])
    sink_ota = (5, 4, ["gate_n"], ["tail_ota", "avss"])
    sink_buf = (5, 4, ["gate_n"], ["avss", "tail_buf"])
    pair = [wide, sink_ota, wide, unit, wide, sink_buf, wide]
    bottom = row(0.0, bottom - 3.0, pair, nfet=True, tight=range(len(pair) - 1),
                 order=["avss", "source_r", "gate_p", "gate_n", "tail_ota", "tail_buf"])

    # place output cascodes, cascode diode and clamps
    cascodes = [(10, 1, ["cascode_n"], ["ib_ota", "tail_ota"]),
                (10, 1, ["cascode_n"], ["tail_buf", "ib_buf"])]
    diode = (0.42, 6, ["cascode_n"] * 3, ["cascode_n", "stack1", "stack2", "avss"])
    clamps = [(0.42, 0.15, ["enable_b", "enable_b"], ["gate_n", "avss", "cascode_n"]),
              (0.42, 0.15, ["en", "enable_b"], ["enable_b", "avss", "enable"])]
    bottom = row(0.0, bottom - 3.0, cascodes + [diode] + clamps, nfet=True)

    # place degeneration resistor
    nodes = ["source_r", "r1", "r2", "r3", "r4", "r5", "avss"]
    chain = [(nodes[k], nodes[k - 1]) if k % 2 == 0 else (nodes[k - 1], nodes[k]) for k in range(1, 7)]
    dummy = ("avss", "avss")
    resistor_top = bottom - 3.0
    bottom = resistor_row(0.5, resistor_top, [dummy] + chain + [dummy], nodes[1:-1], length=48)

    # place start-up beside the resistor
    # The start-up rows sit within the height of the resistor ring, so their tracks reach the
    # channel over the resistor and cross no other track.
    start_left = 23.0
    pull = [(0.42, 0.5, ["enable_b"], ["avdd", "pull1"]),
            (0.42, 6, ["cascode_n"] * 4, ["pull1", "pull2", "pull3", "pull4", "start"])]
    start_bottom = row(start_left, resistor_top - 5.0, pull, nfet=False)
    sense = [(5, 4, ["gate_n"], ["start", "avss"]),
             (0.42, 2, ["start"], ["gate_p", "gate_n"]),
             (0.42, 0.15, ["enable_b"], ["start", "avss"])]
    start_bottom = row(start_left, start_bottom - 3.0, sense, nfet=True)
    assert start_bottom > bottom + 5.0, "start-up rows run below the resistor"

    # Give each net one met3 column, the ports farthest from the rows.
    order = ["ib_ota", "ib_buf", "en", "avdd", "avss", "tail_ota", "tail_buf", "cascode_n", "enable_b", "enable",
             "start", "gate_p", "gate_n", "source_r"]
    columns = {net: -3.0 - (len(order) - k) * COLUMN_PITCH for k, net in enumerate(order)}
    lower_edge = bottom - 2.0

    # route ports to the bottom edge
    for net in ("ib_ota", "ib_buf", "en", "avdd", "avss"):
        bus(net, columns[net], edge=lower_edge)

    # route inner nets
    for net in order[5:]:
        bus(net, columns[net])

    # write the library
    write("build/layout/romsi_bias.gds")


if __name__ == "__main__":
    main()
