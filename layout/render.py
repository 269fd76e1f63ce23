#!/usr/bin/env python3
# ======================================================================
# render.py  Picture of a drawn block from its GDS
# ======================================================================
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LIMIT_BYTES = 150_000

# (layer, datatype, name, fill colour, stipple), drawn bottom first
LAYERS = [
    (64, 20, "nwell", 0x9aa0a6, 2),
    (65, 20, "diff", 0x2e8b57, 0),
    (66, 20, "poly", 0xd62728, 0),
    (67, 20, "li1", 0x9467bd, 3),
    (68, 20, "met1", 0x1f77b4, 5),
    (69, 20, "met2", 0xff7f0e, 9),
    (70, 20, "met3", 0x17becf, 0),
    (89, 44, "capm", 0xbcbd22, 0),
    (71, 20, "met4", 0xe377c2, 13),
]


def render(gds, png, width):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    height = max(1, int(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.clear_layers()
    for number, datatype, name, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 1.0))

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    size = png.stat().st_size
    if size > LIMIT_BYTES:
        raise RuntimeError(f"{png}: {size} bytes, over {LIMIT_BYTES}")
    return width, height, size


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("blocks", nargs="+", help="block names, read from build/gds/BLOCK.gds")
    parser.add_argument("--width", type=int, default=320)
    args = parser.parse_args()
    for block in args.blocks:
        gds = ROOT / "build" / "gds" / f"{block}.gds"
        if not gds.is_file():
            raise RuntimeError(f"{gds}: no such layout, run make layout first")
        png = ROOT / "doc" / "plots" / f"layout_{block}.png"
        width, height, size = render(gds, png, args.width)
        print(f"{png.relative_to(ROOT)}: {width} x {height} px, {size} bytes")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError) as exc:
        print(f"render failed: {exc}", file=sys.stderr)
        sys.exit(1)
