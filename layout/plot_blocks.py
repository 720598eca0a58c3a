# ROMSI drawn blocks plot (writes the generated doc/romsi_core_layout.png, doc/romsi_blocks_layout.png
# and doc/romsi_analog_layout.png)

import os
import sys

import klayout.db as db
import klayout.lay as lay

BLOCKS = ["romsi_core", "romsi_buffer", "romsi_bias", "romsi_clkgen", "romsi_cref_bank", "romsi_cf_bank", "romsi_cres"]
SPACING = 20.0

# Name each drawn layer with its colour, lowest first
LAYERS = [
    ("nwell", 64, 20, 0xc0c0c0),
    ("diff", 65, 20, 0x108010),
    ("tap", 65, 44, 0x60b060),
    ("rpm", 86, 20, 0xe090d0),
    ("poly", 66, 20, 0xd02020),
    ("li1", 67, 20, 0x9050c0),
    ("met1", 68, 20, 0x2050e0),
    ("met2", 69, 20, 0xe07010),
    ("met3", 70, 20, 0x20a0a0),
    ("capm", 89, 44, 0x704010),
    ("met4", 71, 20, 0xc8b400),
]


def render(blocks, target, width, height):
    # place the drawn blocks side by side, bottoms aligned
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("romsi_view")
    x = 0.0
    for name in blocks:
        source = f"build/layout/{name}.gds"
        if not os.path.exists(source):
            sys.exit(f"{source} is missing, run make layout first")
        block = db.Layout()
        block.read(source)
        if block.top_cell() is None or block.top_cell().name != name:
            sys.exit(f"{source} has no top cell {name}")
        cell = layout.create_cell(name)
        cell.copy_tree(block.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        print(f"placed {name}, {box.width():.1f} x {box.height():.1f} um")
        x += box.width() + SPACING

    # keep only the drawn layers named below, so the outline and pin layers draw nothing
    shown = {(number, datatype) for _, number, datatype, _ in LAYERS}
    for index in list(layout.layer_indexes()):
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in shown:
            layout.delete_layer(index)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.select_cell(top.cell_index(), index)

    # add the layers with their colours
    for name, number, datatype, colour in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{number}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1 if name in ("nwell", "capm") else 5 if name in ("met3", "met4", "rpm") else 0
        view.insert_layer(view.end_layers(), properties)

    view.max_hier()
    view.zoom_fit()
    view.save_image(target, width, height)
    print(f"wrote {target}")


def main():
    render(["romsi_core"], "doc/romsi_core_layout.png", 1100, 1000)
    render(BLOCKS, "doc/romsi_blocks_layout.png", 1600, 420)
    render(["romsi_analog"], "doc/romsi_analog_layout.png", 760, 1000)


if __name__ == "__main__":
    main()
