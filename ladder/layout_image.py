"""Renders the drawn ladder core to a PNG for the datasheet (run with $PYTHON_EXE, which has klayout)."""

import argparse
import os
import sys
from pathlib import Path

from klayout import db, lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=560)
    parser.add_argument("--height", type=int, default=900)
    arguments = parser.parse_args()

    if not arguments.gds.is_file():
        sys.exit(f"layout_image: {arguments.gds}: no such file (make layout builds it)")
    layer_properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not layer_properties.is_file():
        sys.exit(f"layout_image: {layer_properties}: no such file")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.zoom_fit()

    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()
    if box.empty():
        sys.exit(f"layout_image: {arguments.gds}: the top cell is empty")
    view.save_image(str(arguments.png), arguments.width, arguments.height)
    print(f"layout_image: {top.name} {box.width():.1f} x {box.height():.1f} um -> {arguments.png}")


if __name__ == "__main__":
    main()
