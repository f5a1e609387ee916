"""Layout pictures, generated from the GDS in build/gds by KLayout with the kit's layer colours"""

import argparse
import os
import pathlib

import klayout.db
import klayout.lay

CELLS = ("fujrel_top", "fujrel_divider", "fujrel_pair", "fujrel_stack", "fujrel_bias", "fujrel_schmitt", "fujrel_delay")
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def render(gds, png, width):
    """Draw a GDS at the given width in pixels, with the height that keeps its aspect."""
    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds))
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, round(width * box.height() / box.width()))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, klayout.db.DBox(), False)


def main():
    parser = argparse.ArgumentParser(description="Render each drawn cell and the macro to a PNG.")
    parser.add_argument("gds", nargs="?", default="build/gds", type=pathlib.Path)
    parser.add_argument("out", nargs="?", default="doc/layout", type=pathlib.Path)
    arguments = parser.parse_args()
    if not PROPERTIES.is_file():
        raise SystemExit(f"layout: no layer properties at {PROPERTIES}")
    arguments.out.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        gds = arguments.gds / f"{cell}.gds"
        if not gds.is_file():
            raise SystemExit(f"layout: {gds} is missing; run make gds first")
        png = arguments.out / f"{cell}.png"
        render(gds, png, 1000 if cell == "fujrel_top" else 420)
        print(f"layout: rendered {png}")


if __name__ == "__main__":
    main()
