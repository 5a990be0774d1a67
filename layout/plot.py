"""Layout pictures of the drawn cells."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 900


def plot(cell, out):
    gds = ROOT / "build/gds" / f"{cell}.gds"
    if not gds.exists():
        raise SystemExit(f"plot: {gds} is missing, run make layout first")

    # draw the whole hierarchy with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # keep the cell's aspect ratio
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image(str(out), WIDTH, min(height, 1200))
    print(f"plot: {cell} ({box.width():.1f} x {box.height():.1f} um) -> {out}", file=sys.stderr)


def main():
    cells = sys.argv[1:] or ["dcc_integrator", "dcc_pump", "vco_core"]
    for cell in cells:
        plot(cell, ROOT / "doc/plots" / f"layout_{cell}.png")


if __name__ == "__main__":
    main()
