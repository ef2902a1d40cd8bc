"""Keastep core layout pictures."""

import os
import sys

import klayout.lay as lay

CELLS = ["keastep", "keastep_ota", "keastep_bias"]
LAYER_PROPERTIES = os.path.join(
    os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"
)


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # Keep the cell's aspect ratio, with the long side near 900 pixels and the short side at least 200
    box = view.active_cellview().cell.dbbox()
    scale = max(900.0 / max(box.width(), box.height()), 200.0 / min(box.width(), box.height()))
    view.save_image(png, round(box.width() * scale), round(box.height() * scale))


def main():
    os.makedirs("doc", exist_ok=True)
    for cell in CELLS:
        gds = os.path.join("build", "gds", cell + ".gds")
        png = os.path.join("doc", cell + "_layout.png")

        # Skip a cell that is not drawn yet
        if not os.path.exists(gds):
            print(f"png: no {gds}, skipping {cell}")
            continue

        # Write the committed picture, which only this script generates
        render(gds, png)
        print(f"png: wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    sys.exit(main())
