# ROMSI core layout plot (writes the generated doc/romsi_core_layout.png)

import sys

import klayout.lay as lay

SOURCE = "build/layout/romsi_core.gds"
TARGET = "doc/romsi_core_layout.png"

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


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(SOURCE, True)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None or layout.top_cell().name != "romsi_core":
        sys.exit(f"{SOURCE} has no top cell romsi_core")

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
    view.save_image(TARGET, 1100, 1000)
    print(f"wrote {TARGET}")


if __name__ == "__main__":
    main()
