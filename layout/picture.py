# Pictures of the drawn cells
#
# doc/CELL.png is drawn by this script from build/layout/CELL.gds, which layout/draw.py writes
# (make pictures). The colours are those of the kit's KLayout layer properties, with the
# PCells' annotation texts hidden.

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["cedrim_lim", "cedrim_sq"]
SIZE = 900


def main():
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        sys.exit("picture.py: the klayout Python module is missing; install it with pip (klayout)")
    properties = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not properties.exists():
        sys.exit(f"picture.py: the kit's layer properties are missing at {properties}; set PDK_ROOT")

    for cell in CELLS:
        gds = ROOT / "build" / "layout" / f"{cell}.gds"
        if not gds.exists():
            sys.exit(f"picture.py: {gds} is missing; run make layout first")
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.load_layout(str(gds), True)
        view.load_layer_props(str(properties))
        view.max_hier()

        # Hide the layers that carry only annotation
        layer = view.begin_layers()
        while not layer.at_end():
            node = layer.current()
            if node.source_layer in (63, 51, 52, 26) or node.source_datatype in (2, 25):
                node.visible = False
            # Draw the MIM and the plate metals hollow, because their fill makes the picture far larger
            if node.source_layer in (36, 67, 126) and node.source_datatype == 0:
                node.dither_pattern = 1
            layer.next()

        box = view.active_cellview().cell.dbbox()
        view.zoom_box(box.enlarged(db.DVector(2, 2)))
        # Fit the longer side to SIZE pixels
        ratio = (box.height() + 4) / (box.width() + 4)
        width, height = (SIZE, int(SIZE * ratio)) if ratio <= 1 else (int(SIZE / ratio), SIZE)
        target = ROOT / "doc" / f"{cell}.png"
        view.save_image(str(target), width, height)
        print(f"picture.py: wrote {target}")


if __name__ == "__main__":
    main()
