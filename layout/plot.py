#!/usr/bin/env python3
# GDS layout plot

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

MAX_WIDTH = 1200
MAX_HEIGHT = 1200
MARGIN = 0.03
MIN_WIDTH = 400
BUDGET = 300 * 1024
LABEL_LIMIT = 50


def progress(message):
    print(f"plot: {message}", file=sys.stderr, flush=True)


def fail(message):
    print(f"plot: error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    return path if path.is_file() else None


def pick_cell(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            fail(f"cell {name} is not in the layout")
        return cell

    tops = [cell for cell in layout.each_cell() if cell.is_top()]
    if not tops:
        fail("the layout has no cells")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        fail(f"several top cells ({names}), name one with --cell")
    return tops[0]


def image_size(frame, width):
    height = round(width * frame.height() / frame.width())
    if height > MAX_HEIGHT:
        width = max(1, round(width * MAX_HEIGHT / height))
        height = MAX_HEIGHT
    return width, max(height, 1)


def count_texts(layout, cell):
    total = 0
    for layer in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(layer)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            total += 1
            shapes.next()
    return total


def main():
    parser = argparse.ArgumentParser(description="Draw a PNG of a SKY130 GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", help="cell to draw (default: the only top cell)")
    parser.add_argument("--width", type=int, default=MAX_WIDTH, help="image width in pixels")
    parser.add_argument("--labels", action=argparse.BooleanOptionalAction,
                        help=f"draw text labels (default: only if {LABEL_LIMIT} or fewer)")
    args = parser.parse_args()

    if not MIN_WIDTH <= args.width <= MAX_WIDTH:
        fail(f"width {args.width} is outside {MIN_WIDTH} to {MAX_WIDTH} pixels")
    if not args.gds.is_file():
        fail(f"no GDS file at {args.gds}")

    # Load the layout
    view = lay.LayoutView()
    progress(f"reading {args.gds}")
    try:
        index = view.load_layout(str(args.gds), True)
    except RuntimeError as error:
        fail(f"cannot read {args.gds}: {str(error).strip()}")
    cellview = view.cellview(index)
    layout = cellview.layout()

    # Check the cell
    cell = pick_cell(layout, args.cell)
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"cell {cell.name} has no shapes")
    view.select_cell(cell.cell_index(), index)
    progress(f"cell {cell.name}, {box.width():.2f} x {box.height():.2f} um")

    # Show labels unless they would bury the drawing
    texts = count_texts(layout, cell)
    labels = texts <= LABEL_LIMIT if args.labels is None else args.labels
    progress(f"{texts} text labels, {'shown' if labels else 'hidden'}")

    # Apply the kit's colours, then defaults for layers it lacks
    lyp = layer_properties()
    if lyp:
        view.load_layer_props(str(lyp))
        progress(f"layer colours from {lyp.name}")
    else:
        progress("no sky130A.lyp under PDK_ROOT, default colours")
    view.add_missing_layers()
    view.remove_unused_layers()

    # Draw on black, since the kit's capm and li1 colours vanish on white
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if labels else "false")
    view.set_config("text-color", "#ffffff")
    view.set_config("cell-box-visible", "false")
    view.max_hier()

    # Draw, narrowing the image until the file fits the budget
    args.png.parent.mkdir(parents=True, exist_ok=True)
    args.png.unlink(missing_ok=True)
    frame = box.enlarged(MARGIN * max(box.width(), box.height()))
    view.zoom_box(frame)
    width = args.width
    while True:
        width, height = image_size(frame, width)
        view.save_image_with_options(str(args.png), width, height, 0, 1, 0, frame, False)
        if not args.png.is_file():
            fail(f"no image written to {args.png}")
        size = args.png.stat().st_size
        if size <= BUDGET or width <= MIN_WIDTH:
            break
        progress(f"{width} px gives {size // 1024} kB, narrowing")
        width = max(MIN_WIDTH, round(width * 0.8))

    if size > BUDGET:
        progress(f"warning: {size // 1024} kB is over the {BUDGET // 1024} kB budget even at {width} px")
    progress(f"wrote {args.png}, {width} x {height} px, {size // 1024} kB")


if __name__ == "__main__":
    main()
