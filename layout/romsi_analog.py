#!/usr/bin/python3
# ROMSI analog macro layout

import gdstk

import devices
from devices import MET1, MET3, MET4, SUPPLIES, VIA3, begin, box, snap, spread, square, via_stack, write

# Horizontal wires run on met4 in the channels between the blocks and vertical ones on met3, so two
# nets cross only at right angles on different metals.
SIGNAL = 0.5         # one via3 cut with met3 and met4 enclosure at every crossing
SUPPLY = 1.5         # about 19 Ohm over the macro's 600 um of met4, 0.2 mV at the 10 uA on avdd
PAD = 3.0            # padtop, about 7 Ohm to its pin against the 2.7 kOhm excitation switch
PIN = 1.0            # the blocks' supply pins, whose centres lie 1.5 um apart
OVERLAP = 0.3        # reach of a column into the pin it starts from
PITCH = 1.5          # five times met4's spacing, to keep the coupling between tracks low
CLEAR = 5.0          # gap between a block's outer ring and the nearest column or track
EDGE = 4.0           # gap between a block's edge and the nearest track of a channel
BOUNDARY = (235, 4)


class Block:
    """A drawn block, read from its GDS and placed by the lower left corner of its outline."""

    def __init__(self, name):
        library = gdstk.read_gds(f"build/layout/{name}.gds")
        self.cell = library.top_level()[0]
        assert self.cell.name == name, f"build/layout/{name}.gds holds {self.cell.name}"
        (self.x0, self.y0), (self.x1, self.y1) = self.cell.bounding_box()
        self.width, self.height = self.x1 - self.x0, self.y1 - self.y0
        self.labels = {text.text: text.origin for text in self.cell.labels}

    def place(self, x, y):
        self.dx, self.dy = snap(x - self.x0), snap(y - self.y0)
        self.left, self.bottom = self.x0 + self.dx, self.y0 + self.dy
        self.right, self.top = self.x1 + self.dx, self.y1 + self.dy
        devices.top.add(gdstk.Reference(self.cell, (self.dx, self.dy)))
        print(f"placed {self.cell.name} at ({self.left:.2f}, {self.bottom:.2f}), {self.width:.2f} x {self.height:.2f} um")
        return self

    def pin(self, net):
        x, y = self.labels[net]
        return x + self.dx, y + self.dy

    def x(self, net):
        return self.pin(net)[0]


def base(net):
    return net.split("_2")[0]


def width(net):
    return PAD if net == "padtop" else SUPPLY if base(net) in SUPPLIES else SIGNAL


def column(x, low, high, size=SIGNAL):
    box(MET3, x - size / 2, min(low, high), x + size / 2, max(low, high))


def track(y, low, high, size=SIGNAL):
    box(MET4, min(low, high), y - size / 2, max(low, high), y + size / 2)


def vias(x, y, across, along):
    """Fill the crossing of a met3 column and a met4 track with via3 cuts."""
    for cx in spread(x - across / 2 + 0.1, x + across / 2 - 0.1, 0.2, 0.5):
        for cy in spread(y - along / 2 + 0.1, y + along / 2 - 0.1, 0.2, 0.5):
            square(VIA3, cx, cy, 0.2)


def pin(metal, x, y, size, inward, net):
    """Mark a wire end on a macro edge as the port net, on the metal's pin layer.

    A met3 pin sits on the lower or upper edge at (x, y) and a met4 pin on the right edge at
    height y. inward is the sign of the direction into the macro.
    """
    layer = (metal[0], 16)
    if metal == MET3:
        box(layer, x - size / 2, y, x + size / 2, y + inward * 1.0)
        where = (x, y + inward * 0.5)
    else:
        box(layer, x, y - size / 2, x + inward * 1.0, y + size / 2)
        where = (x + inward * 0.5, y)
    devices.top.add(gdstk.Label(net, (snap(where[0]), snap(where[1])), layer=layer[0], texttype=layer[1]))


class Channel:
    """The met4 tracks of a channel, one a net, lowest first and a pitch apart."""

    def __init__(self, bottom, nets, pitch=PITCH):
        self.levels, y = {}, bottom
        for net in nets:
            y += width(net) / 2
            self.levels[net] = y
            y += width(net) / 2 + pitch
        self.top = y - pitch
        self.ends = {}

    def tap(self, net, x, edge, size=None):
        """Run a met3 column from height edge (a pin at a block edge) to the net's track."""
        level, thick = self.levels[net], width(net)
        size = size or (PIN if base(net) in SUPPLIES else SIGNAL)
        reach = edge + (OVERLAP if edge > level else -OVERLAP)
        column(x, reach, level + (-thick / 2 if edge > level else thick / 2), size)
        vias(x, level, size, thick)
        self.extend(net, x - size / 2, x + size / 2)

    def extend(self, net, *xs):
        low, high = self.ends.get(net, (min(xs), max(xs)))
        self.ends[net] = (min(low, *xs), max(high, *xs))

    def draw(self):
        for net, (low, high) in self.ends.items():
            track(self.levels[net], low, high, width(net))


def main():
    begin("romsi_analog")
    names = ["romsi_cref_bank", "romsi_cf_bank", "romsi_cres", "romsi_core", "romsi_bias", "romsi_buffer",
             "romsi_clkgen"]
    cref, cf, cres, core, bias, buffer, clkgen = (Block(name) for name in names)

    # list the channel nets, lowest first
    # Clocks take the lowest tracks of the bank channel and never enter the middle channel, where n
    # runs between two avss shields with padtop beyond the upper one.
    bank_nets = ["clk2_b", "clk2", "clk1_b", "clk1", "mode", "dvss", "dvdd", "avss", "avdd", "vexc", "vref", "out"]
    middle_nets = ["avss", "n", "avss_2", "padtop", "vref", "vexc", "out", "vout", "avdd", "en", "ib_buf", "ib_ota"]
    clock_nets = ["ground", "excite_b", "excite", "clk1a_b", "clk1a", "clk1_b", "clk1", "clk2_b", "clk2"]
    upper_nets = ["mode", "dvss", "dvdd"]

    # set the riser columns on the left
    # The clock columns lie outermost, and static lines fence the analog columns from them.
    riser_nets = ["clk2_b", "clk2", "clk1_b", "clk1", "mode", "dvss", "dvdd",
                  "avss", "out", "vexc", "vref", "avdd", "avss_2"]
    risers, x = {}, 2.0
    for net in riser_nets:
        x += min(width(net), SUPPLY) / 2
        risers[net] = snap(x)
        x += min(width(net), SUPPLY) / 2 + PITCH
    blocks_left = snap(x + CLEAR)

    # place the banks with their tops aligned, Cres against the Cf bank's n edge
    bank = Channel(3.0, bank_nets)
    bank_top = bank.top + CLEAR + cf.height
    cref.place(blocks_left, bank_top - cref.height)
    cf.place(cref.right + 8.0, bank_top - cf.height)      # clear of the Cref code columns
    cres.place(cf.right + 6.0, bank_top - cres.height)    # room for the n column between them

    # place the core, bias and buffer above the middle channel
    middle = Channel(bank_top + EDGE, middle_nets)
    row_bottom = middle.top + CLEAR
    core.place(blocks_left, row_bottom)
    bias.place(core.right + 2 * CLEAR, row_bottom)
    buffer.place(bias.right + 2 * CLEAR, row_bottom)

    # place the clock generator above the core, centred on the core's clock pins
    clocks = Channel(core.top + EDGE, clock_nets)
    middle_x = (clkgen.labels["clk1"][0] + clkgen.labels["clk2"][0]) / 2 - clkgen.x0
    clkgen.place(core.x("clk1") - middle_x, clocks.top + CLEAR)
    upper = Channel(clkgen.top + EDGE, upper_nets)
    top_edge = snap(upper.top + EDGE)
    right_edge = snap(buffer.right + CLEAR)

    # take the bank pins down to the bank channel
    for block, nets in ((cref, ["clk1", "clk1_b", "clk2", "clk2_b", "dvdd", "dvss", "vexc", "avss"]),
                        (cf, ["clk1", "clk1_b", "clk2", "clk2_b", "dvdd", "dvss", "avdd", "avss", "vref", "out"]),
                        (cres, ["clk1", "clk1_b", "clk2", "clk2_b", "dvdd", "dvss", "mode", "avdd", "avss",
                                "vref"])):
        for net in nets:
            bank.tap(net, block.x(net), block.bottom)

    # lift cref avdd from met1 to met3 below the block
    x, y = cref.pin("avdd")
    lift = cref.bottom - 2.0
    box(MET1, x - 0.25, lift - 0.3, x + 0.25, cref.bottom + OVERLAP)
    via_stack(x, lift, 1, 3)
    bank.tap("avdd", x, lift + 0.25)

    # run the bank codes and vres straight down to the bottom edge
    for block, nets in ((cref, [f"cref{bit}" for bit in range(8)]), (cf, [f"cf{bit}" for bit in range(5)]),
                        (cres, ["vres"])):
        for net in nets:
            x = block.x(net)
            column(x, 0.0, block.bottom + OVERLAP)
            pin(MET3, x, 0.0, SIGNAL, 1, net)

    # run the risers from the bank channel to the middle and clock channels
    for net in ["avss", "out", "vexc", "vref", "avdd", "avss_2"]:
        x = risers[net]
        size = min(width(net), SUPPLY)
        low = 0.0 if net in ("avss", "avdd", "vref", "vexc") else bank.levels[base(net)] - width(base(net)) / 2
        column(x, low, middle.levels[net] + width(net) / 2, size)
        vias(x, bank.levels[base(net)], size, width(base(net)))
        bank.extend(base(net), x - size / 2)
        vias(x, middle.levels[net], size, width(net))
        middle.extend(net, x - size / 2)
        if net in ("avss", "avdd", "vref", "vexc"):
            pin(MET3, x, 0.0, min(width(net), SUPPLY), 1, net)
    for net in ["clk2_b", "clk2", "clk1_b", "clk1"]:
        x = risers[net]
        column(x, bank.levels[net] - SIGNAL / 2, clocks.levels[net] + SIGNAL / 2)
        vias(x, bank.levels[net], SIGNAL, SIGNAL)
        vias(x, clocks.levels[net], SIGNAL, SIGNAL)
        bank.extend(net, x - SIGNAL / 2)
        clocks.extend(net, x - SIGNAL / 2)
    for net in ["mode", "dvss", "dvdd"]:
        x, size = risers[net], min(width(net), SUPPLY)
        column(x, bank.levels[net] - width(net) / 2, upper.levels[net] + width(net) / 2, size)
        vias(x, bank.levels[net], size, width(net))
        vias(x, upper.levels[net], size, width(net))
        bank.extend(net, x - size / 2)
        upper.extend(net, x - size / 2)

    # bring n from the Cf bank and Cres to the middle channel
    # The two n columns face each other across the gap, so a met3 bar joins them where both run.
    cf_x, cf_y = cf.pin("n")
    cres_x, cres_y = cres.pin("n")
    bar = min(cf_y, cres_y) - 3.0
    box(MET3, cf_x - 0.25, bar - 0.25, cres_x + 0.25, bar + 0.25)
    gap = (cf.right + cres.left) / 2
    column(gap, bar - 0.25, middle.levels["n"] + SIGNAL / 2)
    vias(gap, middle.levels["n"], SIGNAL, SIGNAL)
    middle.extend("n", gap)

    # take the cref top pins up to the middle channel
    for net in ["n", "vref"]:
        middle.tap(net, cref.x(net), cref.top)

    # take the row pins down to the middle channel
    for net in ["n", "out", "avss", "avdd", "vref", "ib", "en", "fb", "padtop", "vexc"]:
        target = {"ib": "ib_ota", "fb": "out", "avss": "avss_2"}.get(net, net)
        middle.tap(target, core.x(net), core.bottom)
    for net in ["ib_ota", "ib_buf", "en", "avdd", "avss"]:
        middle.tap({"avss": "avss_2"}.get(net, net), bias.x(net), bias.bottom)
    for net in ["ib", "en", "in", "out", "avdd", "avss"]:
        target = {"ib": "ib_buf", "in": "out", "out": "vout", "avss": "avss_2"}.get(net, net)
        middle.tap(target, buffer.x(net), buffer.bottom)

    # extend the shields and draw the right-edge pins
    # Both avss tracks run as far as n, so n has a shield on either side over its whole length.
    for net in ["avss", "n", "avss_2", "padtop", "vout", "en"]:
        middle.extend(net, right_edge)
    for net, name in (("n", "padbot"), ("padtop", "padtop"), ("vout", "vout"), ("en", "bias_en")):
        pin(MET4, right_edge, middle.levels[net], width(net), -1, name)

    # join the clock pins between the core and the clock generator
    for net in ["clk1a", "clk1a_b", "clk1", "clk1_b", "excite", "excite_b", "ground"]:
        clocks.tap(net, core.x(net), core.top)
    for net in ["clk1", "clk1_b", "clk2", "clk2_b", "clk1a", "clk1a_b", "excite", "excite_b", "ground"]:
        clocks.tap(net, clkgen.x(net), clkgen.bottom)

    # run the clock generator inputs up to the top edge
    for net in ["dvdd", "dvss", "clk", "run", "mode"]:
        x = clkgen.x(net)
        size = PIN if net in SUPPLIES else SIGNAL
        column(x, clkgen.top - OVERLAP, top_edge, size)
        if net in upper.levels:
            vias(x, upper.levels[net], size, width(net))
            upper.extend(net, x + size / 2)
        pin(MET3, x, top_edge, size, -1, net)

    # draw the tracks and the outline
    for channel in (bank, middle, clocks, upper):
        channel.draw()
    box(BOUNDARY, 0.0, 0.0, right_edge, top_edge)
    print(f"outline {right_edge:.2f} x {top_edge:.2f} um")

    # write the library
    write("build/layout/romsi_analog.gds")


if __name__ == "__main__":
    main()
