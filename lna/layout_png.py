# Layout picture of a drawn block

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom first: GDS layer, datatype, name, colour, stipple
# Implants, markers and the contact cuts under metal1 are left out, because at this scale
# they only hide the wiring.
LAYERS = [
    (64, 20, "nwell", 0x268c6b, 1),
    (65, 20, "diff", 0x00cc66, 5),
    (65, 44, "tap", 0x99ff33, 5),
    (66, 20, "poly", 0xff0000, 5),
    (66, 13, "poly resistor", 0xff9900, 5),
    (67, 20, "li1", 0x8080ff, 9),
    (68, 20, "met1", 0x0066ff, 9),
    (68, 44, "via1", 0x66ccff, 0),
    (69, 20, "met2", 0xff33cc, 13),
    (69, 44, "via2", 0xff99ee, 0),
    (70, 20, "met3", 0x00cccc, 13),
    (70, 44, "via3", 0x99ffff, 0),
    (89, 44, "mim", 0xcc9900, 2),
    (71, 20, "met4", 0x9933ff, 17),
    (71, 44, "via4", 0xcc99ff, 0),
    (72, 20, "met5", 0xffcc00, 17),
]
# Port labels, as Magic writes them (metal layer, datatype 5)
LABELS = [(67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5)]
WIDTH_PX = 900


def extent_um(layout):
    top = layout.top_cell()
    box = top.dbbox()
    return top.name, box.width(), box.height()


def render(gds, png, width_px=WIDTH_PX):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "false")
    view.load_layout(str(gds), False)
    view.max_hier()

    # Replace the default layer list with the table above
    view.clear_layers()
    for layer, datatype, name, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    for layer, datatype in LABELS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.frame_color = 0x000000
        view.insert_layer(view.end_layers(), node)

    view.zoom_fit()
    layout = view.cellview(0).layout()
    name, width, height = extent_um(layout)
    height_px = max(100, int(width_px * height / width)) if width > 0 else width_px
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width_px, height_px)
    return name, width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.layout_png")
    parser.add_argument("cells", nargs="+", help="cell names, read from build/layout/CELL.gds")
    parser.add_argument("--layout-dir", default="build/layout")
    parser.add_argument("--out-dir", default="doc")
    parser.add_argument("--width", type=int, default=WIDTH_PX, help="picture width in pixels")
    args = parser.parse_args(argv)

    status = 0
    for cell in args.cells:
        gds = Path(args.layout_dir) / f"{cell}.gds"
        png = Path(args.out_dir) / f"layout_{cell}.png"
        if not gds.is_file():
            print(f"layout_png: {gds} is missing, run make layout first", file=sys.stderr)
            status = 1
            continue

        # Render the block and report its size
        print(f"layout_png: rendering {gds}")
        name, width, height = render(gds, png, args.width)
        print(f"layout_png: {name} {width:.2f} x {height:.2f} um, {width * height:.1f} um2")
        print(f"layout_png: wrote {png} ({png.stat().st_size // 1024} kB)")
    return status


if __name__ == "__main__":
    sys.exit(main())
