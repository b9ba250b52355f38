#!/usr/bin/env python3
# Layout pictures of the bitcell and the array
# Generates doc/bitcell_layout.png and doc/array_layout.png from the GDS that
# layout/draw_array.py writes; run `make layout` first.
import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def render(gds, cell_name, output, size):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    layout = view.active_cellview().layout()
    view.active_cellview().cell = layout.cell(cell_name)
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, size[0], size[1])
    print(f"wrote {output} ({os.path.getsize(output) // 1024} kB)")


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sram_array.gds"
    os.makedirs("doc", exist_ok=True)
    render(gds, "sram_bitcell", "doc/bitcell_layout.png", (800, 680))
    render(gds, "sram_array", "doc/array_layout.png", (900, 760))


if __name__ == "__main__":
    main()
