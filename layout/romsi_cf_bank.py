#!/usr/bin/python3
# ROMSI Cf bank layout

from devices import COLUMN_PITCH, MET3, begin, bus, centroid, label, mim_array, mim_units, row, span, strap, write

UNITS = mim_units()["cf"]
BITS = range(len(UNITS["counts"]))
ROWS = 4
SLICE_NETS = ["cf{}", "cf{}_b", "rs{}", "rs{}_b", "am{}", "am{}_b"]


def logic(bit):
    """The nfet and pfet islands of one bit's gate logic."""
    cf, cf_b, rs, rs_b, am, am_b = (name.format(bit) for name in SLICE_NETS)
    nfets = [(0.42, 0.15, [rs, cf], [rs_b, "dvss", cf_b]),
             (0.42, 0.15, [am, "clk2_b", cf_b, cf, "clk1_b"], [am_b, "dvss", am, "dvss", f"rs{bit}_mid", rs])]
    pfets = [(0.84, 0.25, [cf, "clk1_b", cf, rs], [cf_b, "dvdd", rs, "dvdd", rs_b]),
             (1.68, 0.25, ["clk2_b", cf_b], ["dvdd", f"am{bit}_mid", am]),
             (0.84, 0.25, [am], ["dvdd", am_b])]
    return nfets, pfets


def main():
    begin("romsi_cf_bank")
    tops = [f"top{bit}" for bit in BITS] + ["n"]
    bottoms = ["botf"] + [f"bot{bit}" for bit in BITS]

    # place units in common centroid
    counts = {"f": UNITS["fixed"]} | {bit: UNITS["counts"][bit] for bit in BITS}
    grid = centroid(ROWS, -(-sum(counts.values()) // ROWS), counts)
    nets = {"f": ("n", "botf")} | {bit: (f"top{bit}", f"bot{bit}") for bit in BITS}
    array = mim_array(0.0, 0.0, UNITS["side"], grid, nets, tops, bottoms, slots=len(BITS) + 2)

    # place top-plate selects and vref holds under the top joiners
    right = min(x for x, _ in array["joints"].values()) - 3.0
    selects = []
    for bit in reversed(BITS):
        selects += [(1.0, 0.15, [f"cf{bit}"], ["n", f"top{bit}"]),
                    (0.42, 0.15, [f"cf{bit}_b"], [f"top{bit}", "vref"])]
    bottom = row(right - span(selects), array["bottom"] - 6.0, selects, nfet=True, lvt=range(len(selects)),
                 order=["avss", "vref"] + tops)
    selects = [(1.0, 0.15, [f"cf{bit}_b"], ["n", f"top{bit}"]) for bit in reversed(BITS)]
    bottom = row(right - span(selects), bottom - 3.0, selects, nfet=False, order=["avdd"] + tops)

    # place bottom-plate switches, fixed unit first
    drives = [("clk1", "clk2", "clk1_b", "clk2_b", "botf")]
    drives += [(f"rs{bit}", f"am{bit}", f"rs{bit}_b", f"am{bit}_b", f"bot{bit}") for bit in reversed(BITS)]
    order = ["out", "vref"] + bottoms
    switches = []
    for to_vref, to_out, _, _, plate in drives:
        switches += [(1.0, 0.15, [to_vref], ["vref", plate]), (2.0, 0.15, [to_out], [plate, "out"])]
    bottom = row(2.0, bottom - 3.0, switches, nfet=True, lvt=range(len(switches)), order=["avss"] + order)
    switches = []
    for _, _, to_vref, to_out, plate in drives:
        switches += [(1.0, 0.15, [to_vref], ["vref", plate]), (2.0, 0.15, [to_out], [plate, "out"])]
    bottom = row(2.0, bottom - 3.0, switches, nfet=False, order=["avdd"] + order)

    # place gate logic, one slice a bit
    # The slices repeat one floorplan, so a net that every slice shares has one height and joins
    # across them, and each bit's own nets take a column beside their slice.
    upper, pitch = bottom - 3.0, 26.0
    for index, bit in enumerate(BITS):
        nfets, pfets = logic(bit)
        left = 12.0 + index * pitch
        order_n = ["dvss", f"cf{bit}_b", f"rs{bit}", f"rs{bit}_b", f"rs{bit}_mid", f"am{bit}", f"am{bit}_b"]
        order_p = ["dvdd", f"cf{bit}_b", f"rs{bit}", f"rs{bit}_b", f"am{bit}_mid", f"am{bit}", f"am{bit}_b"]
        lower = row(left, upper, nfets, nfet=True, supply="dvss", order=order_n)
        bottom = row(left, lower - 3.0, pfets, nfet=False, supply="dvdd", order=order_p)
    lower_edge = bottom - 2.0

    # route bit nets beside their slices
    for index, bit in enumerate(BITS):
        for k, name in enumerate(SLICE_NETS):
            net = name.format(bit)
            bus(net, 12.0 + index * pitch - 3.5 - k * COLUMN_PITCH, edge=lower_edge if net == f"cf{bit}" else None)

    # route bottom plates, references, supplies and clocks on the left
    # The clock columns lie outermost, so no clock runs beside a plate column.
    ports = ["out", "vref", "avss", "avdd", "dvss", "dvdd", "clk2_b", "clk2", "clk1_b", "clk1"]
    columns = {net: array["left"] - 2.5 - k * COLUMN_PITCH for k, net in enumerate(bottoms[::-1] + ports)}
    for height in array["straps"]:
        strap(array["strap_from"], columns["avss"], height)
    for net in bottoms:
        bus(net, columns[net])
    for net in ports:
        bus(net, columns[net], array["straps"] if net == "avss" else (), edge=lower_edge)

    # route top plates down the right, n outermost
    for net, (x, y) in array["joints"].items():
        bus(net, x, [y])
    assert array["right"] > 12.0 + (len(BITS) - 1) * pitch + 15.0, "the logic slices reach past the n column"
    n_x, n_y = array["joints"]["n"]
    label(MET3, n_x, n_y - 1.0, "n")

    # write the library
    write("build/layout/romsi_cf_bank.gds")


if __name__ == "__main__":
    main()
