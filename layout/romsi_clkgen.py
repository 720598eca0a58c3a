#!/usr/bin/python3
# ROMSI clock generator layout

from devices import COLUMN_PITCH, begin, bus, row, span, tracks, write


def mirror(islands):
    """Return islands in reverse order, each with its gates and strips reversed."""
    return [(width, length, gates[::-1], strips[::-1]) for width, length, gates, strips in reversed(islands)]


def place(upper, first, middle, second, nfet, pairs):
    """A row of first, middle and second, centred on the middle of middle at x = 0.

    The tracks above are ordered in mirror pairs, so each net of phase 2 lies next to its partner.
    """
    supply = "dvss" if nfet else "dvdd"
    islands = first + middle + second
    nets = [supply] + [net for net in dict.fromkeys(n for d in islands for n in d[3]) if net != supply]
    order = [supply]
    for one, other in pairs:
        order += [net for net in (one, other) if net in nets]
    order += [net for net in nets if net not in order]
    x = -(span(first) + (span(middle) - 2.5) / 2 if middle else span(first) - 1.25)
    return row(x, upper, islands, nfet, order=order, supply=supply)


def main():
    begin("romsi_clkgen")

    # list phase-1 logic, outer edge first
    logic_n = [(0.42, 0.15, ["early1_b", "early1"], ["clk1a", "dvss", "clk1a_b"]),
               (0.42, 0.15, ["phase1_b", "early1"], ["early1", "dvss", "early1_b"]),
               (0.42, 0.15, ["late1_b", "mode"], ["dvss", "ground", "dvss"]),
               (0.84, 0.15, ["clk2_b", "request1"], ["dvss", "nand1_stack", "phase1_b"])]
    logic_p = [(0.84, 0.25, ["early1_b", "early1"], ["clk1a", "dvdd", "clk1a_b"]),
               (0.84, 0.25, ["phase1_b", "early1"], ["early1", "dvdd", "early1_b"]),
               (1.68, 0.25, ["late1_b", "mode"], ["ground", "ground_stack", "dvdd"]),
               (0.84, 0.25, ["clk2_b", "request1"], ["phase1_b", "dvdd", "phase1_b"])]

    # list phase-2 logic, its mirror image
    # excite takes one inverter more than ground, placed outermost so the rest stays mirrored.
    logic_n_2 = mirror([(0.42, 0.15, ["excite_b"], ["dvss", "excite"]),
                        (0.42, 0.15, ["early2_b", "early2"], ["clk2a", "dvss", "clk2a_b"]),
                        (0.42, 0.15, ["phase2_b", "early2"], ["early2", "dvss", "early2_b"]),
                        (0.42, 0.15, ["late2", "mode"], ["dvss", "excite_b", "dvss"]),
                        (0.84, 0.15, ["clk1_b", "request2"], ["dvss", "nand2_stack", "phase2_b"])])
    logic_p_2 = mirror([(0.84, 0.25, ["excite_b"], ["dvdd", "excite"]),
                        (0.84, 0.25, ["early2_b", "early2"], ["clk2a", "dvdd", "clk2a_b"]),
                        (0.84, 0.25, ["phase2_b", "early2"], ["early2", "dvdd", "early2_b"]),
                        (1.68, 0.25, ["late2", "mode"], ["excite_b", "excite_stack", "dvdd"]),
                        (0.84, 0.25, ["clk1_b", "request2"], ["phase2_b", "dvdd", "phase2_b"])])

    # list clock input and run gate
    front_n = [(0.42, 0.15, ["clk", "request1"], ["clk_inverted", "dvss", "request2"]),
               (0.84, 0.15, ["clk_inverted", "run"], ["request1", "gate_stack", "dvss"])]
    front_p = [(0.84, 0.25, ["clk", "request1"], ["clk_inverted", "dvdd", "request2"]),
               (0.84, 0.25, ["clk_inverted", "run"], ["dvdd", "request1", "dvdd"])]

    # list phase-1 delay and drivers, delay line innermost
    delay_n = [(1.0, 0.15, ["late1_b", "late1"], ["clk1", "dvss", "clk1_b"]),
               (0.42, 0.15, ["late1"], ["late1_b", "dvss"]),
               (0.42, 0.5, ["delay1_b"], ["late1", "dvss"]),
               (0.42, 10, ["delay1_b"], ["dvss", "dvss"]),
               (0.42, 10, ["delay1_a", "phase1_b"], ["delay1_b", "dvss", "delay1_a"])]
    delay_p = [(2.4, 0.25, ["late1_b", "late1"], ["clk1", "dvdd", "clk1_b"]),
               (0.84, 0.25, ["late1"], ["late1_b", "dvdd"]),
               (0.42, 0.5, ["delay1_b"], ["late1", "dvdd"]),
               (1.0, 10, ["delay1_b"], ["dvdd", "dvdd"]),
               (1.0, 10, ["delay1_a", "phase1_b"], ["delay1_b", "dvdd", "delay1_a"])]

    # list phase-2 delay and drivers, the mirror image
    def second(islands):
        rename = lambda net: net if net.startswith("dv") else net.replace("1", "2")
        return mirror([(w, l, [rename(n) for n in g], [rename(n) for n in s]) for w, l, g, s in islands])

    # pair each phase-1 net with its mirror image, innermost column first
    pairs = [("clk1", "clk2"), ("clk1a_b", "clk2a_b"), ("clk1a", "clk2a"), ("ground", "excite_b"),
             ("delay1_b", "delay2_b"), ("delay1_a", "delay2_a"), ("late1", "late2"), ("late1_b", "late2_b"),
             ("clk2_b", "clk1_b"), ("early1_b", "early2_b"), ("early1", "early2"), ("phase1_b", "phase2_b"),
             ("request1", "request2"), ("nand1_stack", "nand2_stack"), ("ground_stack", "excite_stack")]
    inputs = ["clk_inverted", "mode", "run", "clk", "dvss", "dvdd"]

    # place logic rows, phase 1 left and phase 2 right of the clock input
    bottom = place(0.0, logic_p, front_p, logic_p_2, False, pairs)
    bottom = place(bottom - 3.0, logic_n, front_n, logic_n_2, True, pairs)

    # place delay rows, the two delay lines side by side
    bottom = place(bottom - 3.0, delay_n, [], second(delay_n), True, pairs)
    bottom = place(bottom - 3.0, delay_p, [], second(delay_p), False, pairs)
    lower_edge, upper_edge = bottom - 2.0, 1.0
    ports = {"dvdd": upper_edge, "dvss": upper_edge, "clk": upper_edge, "run": upper_edge,
             "mode": upper_edge, "clk1": lower_edge, "clk1_b": lower_edge, "clk1a": lower_edge,
             "clk1a_b": lower_edge, "clk2": lower_edge, "clk2_b": lower_edge, "excite": lower_edge,
             "excite_b": lower_edge, "ground": lower_edge}

    # route mirrored channels
    # Each phase-2 column sits at the mirror position of its phase-1 partner, so both paths see
    # the same track lengths.
    reach = max(max(abs(track[2]), abs(track[3])) for track in tracks) + 3.0
    central = [("delay1_b", "delay2_b"), ("delay1_a", "delay2_a"), ("phase1_b", "phase2_b")]
    columns = [pair for pair in pairs if "stack" not in pair[0] and pair not in central]
    for index, (one, other) in enumerate(columns):
        bus(one, -reach - index * COLUMN_PITCH, edge=ports.get(one))
        bus(other, reach + index * COLUMN_PITCH, edge=ports.get(other))

    # route delay line nets over the middle
    # The delay nodes are driven by the L=10 inverters, so their columns sit over the delay lines
    # instead of in the channels, which would add about 20 fF to each node. delay1_b and delay2_b
    # rise between each delay line and its dummy.
    middle = {"delay1_a": -0.75, "phase1_b": -2.25, "delay1_b": -span(delay_n[-1:])}
    for one, other in central:
        bus(one, middle[one])
        bus(other, -middle[one])

    # route inputs and excite on the outer columns
    for index, net in enumerate(inputs):
        bus(net, -reach - (len(columns) + index) * COLUMN_PITCH, edge=ports.get(net))
    bus("excite", reach + len(columns) * COLUMN_PITCH, edge=ports.get("excite"))

    # write the library
    write("build/layout/romsi_clkgen.gds")


if __name__ == "__main__":
    main()
