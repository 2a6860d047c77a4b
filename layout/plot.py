# Slice layout picture, doc/slice_layout.png

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

KIT_LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH, HEIGHT = 520, 1300


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/helda_slice.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/slice_layout.png"
    print(f"plot: reading {gds}", flush=True)
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    view.load_layout(gds, True)
    view.load_layer_props(str(KIT_LAYERS))
    view.max_hier()

    # frame the slice with a small margin
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, WIDTH, HEIGHT)
    print(f"plot: wrote {png}, {Path(png).stat().st_size // 1024} kB", flush=True)


if __name__ == "__main__":
    main()
