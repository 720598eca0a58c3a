#!/usr/bin/python3
# ROMSI Cres layout

import devices
from devices import COLUMN_PITCH, MET3, begin, box, bus, centroid, label, mim_array, mim_units, row, span, strap, write

UNITS = mim_units()
ROWS = 4


def main():
    begin("romsi_cres")

    # place units in the Cf bank's row pitch
    # Cres takes the Cf unit and the Cf bank's channel slots, so its rows line up with the bank's
    # where the two arrays are placed side by side.
    count = UNITS["cres"]["count"]
    grid = centroid(ROWS, -(-count // ROWS), {"res": count})
    array = mim_array(0.0, 0.0, UNITS["cf"]["side"], grid, {"res": ("top", "bottom")}, ["top"], ["bottom"],
                      slots=len(UNITS["cf"]["counts"]) + 2)

    # place top-plate select and vref hold under the top joiner
    right = array["joints"]["top"][0] - 3.0
    selects = [(1.0, 0.15, ["mode"], ["n", "top"]), (0.42, 0.15, ["mode_b"], ["top", "vref"])]
    bottom = row(right - span(selects), array["bottom"] - 6.0, selects, nfet=True, lvt=(0, 1),
                 order=["avss", "vref", "top", "n"])
    selects = [(1.0, 0.15, ["mode_b"], ["n", "top"])]
    bottom = row(right - span(selects), bottom - 3.0, selects, nfet=False, order=["avdd", "top", "n"])

    # place bottom-plate switches
    switches = [(3.0, 0.15, ["sample"], ["vres", "bottom"]), (2.0, 0.15, ["restore"], ["bottom", "vref"])]
    bottom = row(2.0, bottom - 3.0, switches, nfet=True, lvt=(0, 1), order=["avss", "vres", "vref", "bottom"])
    switches = [(3.0, 0.15, ["sample_b"], ["vres", "bottom"]), (2.0, 0.15, ["restore_b"], ["bottom", "vref"])]
    bottom = row(2.0, bottom - 3.0, switches, nfet=False, order=["avdd", "vres", "vref", "bottom"])

    # place gate logic
    # sample is clk1 and mode, and restore is clk2 or not mode, each a NAND and an inverter, with
    # the mode inverter beside the sample inverter.
    nfets = [(0.42, 0.15, ["mode", "sample_b"], ["mode_b", "dvss", "sample"]),
             (0.42, 0.15, ["clk1", "mode", "mode", "clk2_b"],
              ["sample_b", "sample_mid", "dvss", "restore_mid", "restore"]),
             (0.42, 0.15, ["restore"], ["dvss", "restore_b"])]
    pfets = [(0.84, 0.25, ["mode", "clk1", "mode", "sample_b"], ["mode_b", "dvdd", "sample_b", "dvdd", "sample"]),
             (0.84, 0.25, ["restore", "clk2_b", "mode"], ["restore_b", "dvdd", "restore", "dvdd"])]
    bottom = row(12.0, bottom - 3.0, nfets, nfet=True, supply="dvss")
    bottom = row(12.0, bottom - 3.0, pfets, nfet=False, supply="dvdd")
    lower_edge = bottom - 2.0

    # route gate nets beside the logic
    for k, net in enumerate(["mode_b", "sample", "sample_b", "restore", "restore_b"]):
        bus(net, 8.5 - k * COLUMN_PITCH)

    # route bottom plate, references, supplies and clocks away from n
    # clk1_b and clk2 are ports that the circuit does not use, so each is a labelled stub.
    left = ["bottom", "vres", "vref", "avss", "avdd", "dvss", "dvdd", "mode", "clk2_b", "clk1", "clk2", "clk1_b"]
    columns = {net: array["left"] - 2.5 - k * COLUMN_PITCH for k, net in enumerate(left)}
    for height in array["straps"]:
        strap(array["strap_from"], columns["avss"], height)
    bus("bottom", columns["bottom"])
    for net in left[1:-2]:
        bus(net, columns[net], array["straps"] if net == "avss" else (), edge=lower_edge)
    for net in left[-2:]:
        box(MET3, columns[net] - 0.25, lower_edge - 0.3, columns[net] + 0.25, lower_edge + 2.0)
        label(MET3, columns[net], lower_edge + 0.5, net)

    # route top plate and n on the far side, n outermost
    x, y = array["joints"]["top"]
    bus("top", x, [y])
    n_x = array["right"] + 1.25
    bus("n", n_x)
    label(MET3, n_x, max(level for net, level, *_ in devices.tracks if net == "n"), "n")

    # mirror the block
    # n then faces left, so the block's n edge meets the Cf bank's n edge when Cres is placed at
    # the bank's right.
    for polygon in devices.top.polygons:
        polygon.mirror((0, 0), (0, 1))
    for text in devices.top.labels:
        text.origin = (-text.origin[0], text.origin[1])

    # write the library
    write("build/layout/romsi_cres.gds")


if __name__ == "__main__":
    main()
