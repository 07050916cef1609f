"""Render a GDS cell to a PNG with KLayout's Python module (run under $PYTHON_EXE)."""
import argparse
import os
import sys
from pathlib import Path

# Layers shown, as (GDS layer, datatype); the rest would hide the routing under implants and markers
SHOWN = [(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20),
         (89, 44), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44), (75, 20)]


def render(gds, png, width, height, layers_file):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    if layers_file:
        view.load_layer_props(str(layers_file))
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        iterator.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pistil.picture", description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=600)
    parser.add_argument("--height", type=int, default=900)
    arguments = parser.parse_args(argv)
    if not arguments.gds.is_file():
        print(f"error: {arguments.gds} not found", file=sys.stderr)
        return 1
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    try:
        render(arguments.gds, arguments.png, arguments.width, arguments.height, layers if layers.is_file() else None)
    except RuntimeError as error:
        print(f"error: {arguments.gds}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
