"""Layout plots of the drawn blocks"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
CELLS = ("pmos_mirror", "nmos_mirror", "bias_generator", "control_amp", "readout_amp")
MAX_BYTES = 300_000

# Drawn layers and their fill: 0 solid, 1 outline
# Metal1, Metal5 and the vias are left out, and the wide straps of Metal3 and
# Metal4 are drawn as outlines, so that the unit rows show through.
SHOWN = {
    (31, 0): 1,  # NWell
    (1, 0): 0,  # Activ
    (5, 0): 0,  # GatPoly
    (10, 0): 0,  # Metal2
    (30, 0): 1,  # Metal3
    (50, 0): 1,  # Metal4
    (36, 0): 1,  # MIM
}


def plot(cell, png):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.exists():
        raise FileNotFoundError(f"{gds} is missing; run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Show the chosen layers alone
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in SHOWN
        if key in SHOWN:
            properties.dither_pattern = SHOWN[key]
        view.set_layer_properties(layer, properties)
        layer.next()

    # Save a small image, shrinking it until it fits the size budget
    view.zoom_fit()
    box = view.box()
    width = 1000
    while True:
        height = max(200, min(2 * width, round(width * box.height() / box.width())))
        view.save_image_with_options(str(png), width, height, 0, 1, 0, view.box(), False)
        size = png.stat().st_size
        if size <= MAX_BYTES or width <= 400:
            break
        width -= 100
    print(f"{cell}: {png.relative_to(ROOT)}, {width} px, {size / 1000:.0f} kB")
    return size <= MAX_BYTES


def main():
    failed = []
    for cell in CELLS:
        png = ROOT / "doc" / f"{cell}_layout.png"
        if not plot(cell, png):
            failed.append(cell)
    if failed:
        print(f"layout plots over {MAX_BYTES / 1000:.0f} kB: {' '.join(failed)}")
        return 1
    print(f"layout plots written for {len(CELLS)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
