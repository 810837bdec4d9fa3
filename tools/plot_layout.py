#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  Generates a PNG picture of a GDS cell
# ============================================================================
"""Generates a PNG picture of a GDS cell in the kit's layer colours.

Usage: plot_layout.py GDS PNG [--width PIXELS] [--cell NAME] [--labels] [--max-kb KB]

Needs the klayout Python module, which plain python3 may not have.
"""

import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

try:
    import klayout.lay as lay
except ImportError:
    lay = None

# ----------------------------------------------------------------------------
# Drawing layers shown, in the kit's colours
# ----------------------------------------------------------------------------
LAYERS = [
    (64, 20),  # nwell
    (65, 20),  # diff
    (65, 44),  # tap
    (66, 20),  # poly
    (66, 13),  # poly resistor marker
    (66, 44),  # licon1
    (67, 20),  # li1
    (67, 44),  # mcon
    (68, 20),  # met1
    (68, 44),  # via
    (69, 20),  # met2
    (69, 44),  # via2
    (70, 20),  # met3
    (70, 44),  # via3
    (71, 20),  # met4
]
LABEL_LAYERS = [(67, 5), (68, 5), (69, 5), (70, 5)]

BACKGROUND = "#ffffff"
MARGIN     = 0.03


def layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    path = Path(root, os.environ.get("PDK", "sky130A"), "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not path.is_file():
        raise SystemExit(f"no layer properties at {path}")
    return path


def pick_cell(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise SystemExit(f"no cell {name!r} in the GDS")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"the GDS has {len(tops)} top cells, choose one with --cell")
    return tops[0]


# ----------------------------------------------------------------------------
# Rendering
# ----------------------------------------------------------------------------
def render(gds, width, cell_name, labels):
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if labels else "false")

    # The kit's label colours (light blue on met1) vanish on white.
    view.set_config("text-color", "#000000")

    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    cell = pick_cell(layout, cell_name)
    view.select_cell(cell.cell_index(), index)

    # Keep only the wanted entries of the kit's file, in its own order, so the
    # stacking and colours match what a designer sees in the klayout GUI.
    wanted = set(LAYERS + (LABEL_LAYERS if labels else []))
    view.load_layer_props(str(layer_file()), index, False)
    kept = []
    entry = view.begin_layers()
    while not entry.at_end():
        node = entry.current()
        if (node.source_layer, node.source_datatype) in wanted:
            kept.append(node.dup())
        entry.next()
    view.clear_layers()
    for node in kept:
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    box = cell.dbbox()
    if box.empty():
        raise SystemExit(f"cell {cell.name} is empty")
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    height = max(1, round(width * box.height() / box.width()))

    # No oversampling: the picture keeps crisp one-pixel outlines and a handful
    # of colours, and is about half the size of a smoothed one.
    return view.get_pixels_with_options(width, height, 1, 1, 1, box), cell.name


# ----------------------------------------------------------------------------
# PNG output
# ----------------------------------------------------------------------------
def chunk(kind, data):
    body = kind + data
    return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body))


def png_bytes(width, height, pixels, comment):
    """Encodes ARGB32 pixels (one int each, rows top down) as an opaque PNG.

    A palette image is written when the picture has at most 256 colours,
    which is always the case without oversampling.
    """
    colours = sorted(set(pixels))
    if len(colours) <= 256:
        lookup = {colour: number for number, colour in enumerate(colours)}
        samples = bytes(map(lookup.__getitem__, pixels))
        stride = width
        header = struct.pack(">IIBBBBB", width, height, 8, 3, 0, 0, 0)
        palette = b"".join(struct.pack(">I", colour)[1:] for colour in colours)
        extra = chunk(b"PLTE", palette)
    else:
        samples = b"".join(struct.pack(">I", colour)[1:] for colour in pixels)
        stride = 3 * width
        header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
        extra = b""
    rows = b"".join(b"\x00" + samples[row * stride:(row + 1) * stride] for row in range(height))
    return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + extra
            + chunk(b"tEXt", b"Comment\x00" + comment.encode("latin-1"))
            + chunk(b"IDAT", zlib.compress(rows, 9)) + chunk(b"IEND", b""))


def argb_pixels(buffer):
    # PixelBuffer.to_bytes came with klayout 0.30.10; older ones go pixel by pixel.
    if not hasattr(buffer, "to_bytes"):
        width, height = buffer.width(), buffer.height()
        return width, height, [buffer.pixel(x, y) for y in range(height) for x in range(width)]
    raw = buffer.to_bytes()
    width, height = struct.unpack("<II", raw[:8])
    pixels = memoryview(raw[8:]).cast("I")
    if sys.byteorder != "little":
        pixels = struct.unpack(f"<{width * height}I", raw[8:])
    return width, height, list(pixels)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(prog="plot_layout.py", description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    parser.add_argument("--cell", help="cell to draw, by default the single top cell")
    parser.add_argument("--labels", action="store_true", help="draw the text labels")
    parser.add_argument("--max-kb", type=int, default=300, help="largest PNG allowed, in kB")
    args = parser.parse_args(argv[1:])
    if lay is None:
        raise SystemExit("the klayout Python module is missing from this interpreter")
    if not 16 <= args.width <= 8000:
        raise SystemExit("--width must be 16 to 8000 pixels")
    if not args.gds.is_file():
        raise SystemExit(f"no GDS at {args.gds}")

    buffer, cell = render(args.gds, args.width, args.cell, args.labels)
    width, height, pixels = argb_pixels(buffer)
    comment = f"Generated by tools/plot_layout.py from {args.gds.name}, cell {cell}"
    data = png_bytes(width, height, pixels, comment)

    # Dense layouts drawn small turn the stipples into noise that does not
    # compress. Nothing is written then, so make cannot take it as up to date.
    if len(data) > 1000 * args.max_kb:
        raise SystemExit(f"the PNG would be {len(data) // 1000} kB, over {args.max_kb} kB; "
                         "draw it narrower with --width")
    args.png.parent.mkdir(parents=True, exist_ok=True)
    args.png.write_bytes(data)
    print(f"{args.png}: {cell}, {width} x {height} px, {args.png.stat().st_size} bytes")


if __name__ == "__main__":
    main(sys.argv)
