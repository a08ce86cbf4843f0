"""Small PNG views of the drawn blocks, for the README and the datasheet."""

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# sizes in pixels, near the blocks' aspect ratios
VIEWS = {"mux": (800, 400), "storage_cell": (800, 900), "comparator": (800, 600), "park": (600, 420),
         "line_switch": (1200, 300), "bias": (900, 330), "buffer_core": (900, 760), "ramp": (900, 700)}


def main():
    folder = os.environ.get("GDS_DIR", "build/gds")
    for cell, (width, height) in VIEWS.items():
        gds = os.path.join(folder, f"{cell}.gds")
        if not os.path.isfile(gds):
            raise SystemExit(f"picture: {gds} is missing, run make layout first")

        # show every level of the hierarchy, fitted to the view
        view = pya.LayoutView()
        view.load_layout(gds, 0)
        view.load_layer_props(LAYER_PROPERTIES)
        view.max_hier()
        view.zoom_fit()
        output = f"doc/{cell}_layout.png"
        view.save_image(output, width, height)
        print(f"picture: wrote {output}")


main()
