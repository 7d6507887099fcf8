#!/usr/bin/env python3
"""Layout picture of one drawn cell with its pins and a scale bar: plot_layout.py --run NAME GDS CELL OUT.png"""

import argparse
import io
import math
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

DPI = 100
FONT = 8
TEXT_PITCH = 12
LEADER = 24
SIDES = ("bottom", "left", "right", "top")
TEXT_STYLE = {"bottom": dict(rotation=90, ha="center", va="top"), "top": dict(rotation=90, ha="center", va="bottom"),
              "left": dict(ha="right", va="center"), "right": dict(ha="left", va="center")}


def pin_labels(top):
    """One (name, x, y) in um a net from the text labels of the top cell, the label nearest the cell's
    edge where a net has several."""
    box = top.dbbox()
    found = {}
    for index in top.layout().layer_indexes():
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            name, point = shape.text_string, shape.dtext.position()
            depth = min(point.x - box.left, box.right - point.x, point.y - box.bottom, box.top - point.y)
            if name not in found or depth < found[name][0]:
                found[name] = (depth, point.x, point.y)
    return [(name, x, y) for name, (_, x, y) in sorted(found.items(), key=lambda item: (item[1][1], item[1][2]))]


def nearest_side(x, y, left, bottom, right, top):
    distances = {"bottom": y - bottom, "left": x - left, "right": right - x, "top": top - y}
    return min(SIDES, key=lambda side: distances[side])


def leader(side, x, y, place, box, length):
    """Points from a pin at (x, y) straight out of the cell's edge on side, then over to its name at place
    along that edge, length beyond it."""
    if side in ("bottom", "top"):
        edge, outward = (box.bottom, -1) if side == "bottom" else (box.top, 1)
        return [(x, y), (x, edge), (x, edge + outward * length / 3), (place, edge + outward * length)]
    edge, outward = (box.left, -1) if side == "left" else (box.right, 1)
    return [(x, y), (edge, y), (edge + outward * length / 3, y), (edge + outward * length, place)]


def spread(positions, pitch):
    """Positions moved apart to at least pitch, each group of crowded ones centred on its own mean."""
    order = sorted(range(len(positions)), key=lambda index: positions[index])
    groups = [[positions[index]] for index in order]

    def starts():
        return [sum(group) / len(group) - pitch * (len(group) - 1) / 2 for group in groups]

    index = 0
    while index < len(groups) - 1:
        first = starts()
        if first[index] + pitch * len(groups[index]) > first[index + 1] + 1e-9:
            groups[index:index + 2] = [groups[index] + groups[index + 1]]
            index = 0
        else:
            index += 1
    placed = [start + pitch * offset for start, group in zip(starts(), groups) for offset in range(len(group))]
    result = [0.0] * len(positions)
    for index, value in zip(order, placed):
        result[index] = value
    return result


def round_length(span):
    """The largest 1, 2 or 5 times a power of ten that fits into span."""
    power = 10 ** math.floor(math.log10(span))
    return max(step * power for step in (1, 2, 5) if step * power <= span)


def render(gds, cell, layer_properties, width):
    """The cell's drawing layers as an image, with the box it shows in um."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), False)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"no cell {cell} in {gds}")
    view.cellview(index).cell = top
    view.load_layer_props(str(layer_properties))
    view.max_hier()

    # pin, text and boundary layers would hide the drawing, so only datatype 0 is shown
    for layer in view.each_layer():
        if layer.source_datatype != 0:
            layer.visible = False

    # the box is widened to the image's own aspect so that every pixel is square
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    scale = box.width() / width
    centre = box.center()
    shown = db.DBox(box.left, centre.y - height * scale / 2, box.right, centre.y + height * scale / 2)
    pixels = view.get_pixels_with_options(width, height, 0, 1, 0, shown)
    image = mpimg.imread(io.BytesIO(pixels.to_png_data()), format="png")
    return image, shown, box, pin_labels(top)


def main():
    parser = argparse.ArgumentParser(description="Layout picture of a drawn cell")
    parser.add_argument("--run", required=True, help="name of the run shown on the picture")
    parser.add_argument("--width", type=int, default=700, help="width of the cell in pixels")
    parser.add_argument("--layer-properties", type=Path,
                        default=Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                     "tech", "sg13g2.lyp"))
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    for path in (args.gds, args.layer_properties):
        if not path.is_file():
            raise SystemExit(f"{path}: no such file")

    image, shown, box, labels = render(args.gds, args.cell, args.layer_properties, args.width)
    if not labels:
        raise SystemExit(f"{args.gds}: no text labels in the top cell {args.cell}")
    scale = shown.width() / image.shape[1]
    sides = {side: [] for side in SIDES}
    for name, x, y in labels:
        sides[nearest_side(x, y, box.left, box.bottom, box.right, box.top)].append((name, x, y))

    # margins in pixels, room for the leaders and the longest name on each side
    character = FONT * DPI / 72 * 0.62
    margin = {side: LEADER + 6 + character * max(len(name) + 2 for name, _, _ in sides[side]) if sides[side] else 12
              for side in SIDES}
    margin["bottom"] += 34
    footer = 34
    figure_width = image.shape[1] + margin["left"] + margin["right"]
    figure_height = image.shape[0] + margin["bottom"] + margin["top"] + footer
    figure = plt.figure(figsize=(figure_width / DPI, figure_height / DPI), dpi=DPI)
    axis = figure.add_axes((margin["left"] / figure_width, (margin["bottom"] + footer) / figure_height,
                            image.shape[1] / figure_width, image.shape[0] / figure_height))
    axis.imshow(image, extent=(shown.left, shown.right, shown.bottom, shown.top), interpolation="none")
    axis.set_xlim(shown.left, shown.right)
    axis.set_ylim(shown.bottom, shown.top)
    axis.set_axis_off()

    # pin names fanned out beyond the edge nearest each label
    pitch = TEXT_PITCH * scale
    for side, pins in sides.items():
        along = [x if side in ("bottom", "top") else y for _, x, y in pins]
        for (name, x, y), place in zip(pins, spread(along, pitch)):
            points = leader(side, x, y, place, box, LEADER * scale)
            axis.plot([p[0] for p in points], [p[1] for p in points], color="black", lw=0.6, clip_on=False)
            axis.plot([x], [y], "o", color="black", markersize=2.5, clip_on=False)
            axis.text(*points[-1], f" {name} ", fontsize=FONT, clip_on=False, **TEXT_STYLE[side])

    # scale bar under the bottom names
    length = round_length(shown.width() / 4)
    bar_y = shown.bottom - (margin["bottom"] - 14) * scale
    axis.plot([shown.left, shown.left + length], [bar_y, bar_y], color="black", lw=3, solid_capstyle="butt",
              clip_on=False)
    axis.text(shown.left + length + 6 * scale, bar_y, f"{length:g} um", fontsize=8, va="center", clip_on=False)

    figure.text(0.01, 4 / figure_height, f"{args.cell}, GDS drawn by layout/{args.cell}.tcl, drawing layers only\n"
                f"Run: {args.run}", fontsize=7, color="0.3", va="bottom")
    figure.savefig(args.out, dpi=DPI)
    print(f"wrote {args.out} ({round(figure_width)} x {round(figure_height)})")


if __name__ == "__main__":
    main()
