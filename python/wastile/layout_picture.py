#!/usr/bin/env python3
import argparse
import sys
import time
from pathlib import Path

import numpy as np
import klayout.db as db
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.patches import Patch, PathPatch
from matplotlib.path import Path as Outline

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile.gds import GdsError, read_gds  # noqa: E402
from wastile.spice import Failure  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "python/wastile/layout_picture.py"

# drawn lowest first
LAYERS = (("diffusion", (65, 20), "#2ca02c", 0.45),
          ("poly", (66, 20), "#d62728", 0.45),
          ("metal1", (68, 20), "#1f77b4", 0.35),
          ("metal2", (69, 20), "#9467bd", 0.35),
          ("metal3", (70, 20), "#17becf", 0.3),
          ("metal4", (71, 20), "#ff7f0e", 0.25),
          ("metal5", (72, 20), "#8c564b", 0.2))
PIN_DATATYPES = (5, 16)

DPI = 100
SIZE_BOUND = 300_000
MARGIN_LEFT = 70
MARGIN_RIGHT = 20
MARGIN_TOP = 20
TITLE_SPACE = 30
MARGIN_BOTTOM = 65
SHORTEST_AXES = 60
UPRIGHT_BELOW = 200
UPRIGHT_SPACE = 25
PIN_LINE_PX = 8


def label_argument(text):
    name, equals, words = text.partition("=")
    if not equals or not name or not words:
        raise argparse.ArgumentTypeError(f"'{text}' is not CELL=TEXT")
    return name, words


def named_path(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# READING

def load(gds, cell_name):
    try:
        layout = read_gds(gds)
    except GdsError as error:
        raise Failure(f"GDS {gds} {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise Failure(f"GDS {gds} has no cell {cell_name} (top cells: {tops})")
    if cell.bbox().empty():
        raise Failure(f"cell {cell_name} in {gds} is empty")
    return layout, cell


# Polygons of one layer are merged first, so a big layout draws as one compound path per layer.
# Holes run opposite to their hull, so the fill leaves them open.
def layer_outline(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return None
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    if region.is_empty():
        return None
    vertices = []
    codes = []
    for polygon in region.each():
        loops = [polygon.each_point_hull()]
        loops += [polygon.each_point_hole(hole) for hole in range(polygon.holes())]
        for loop in loops:
            points = [(point.x, point.y) for point in loop]
            vertices.extend(points)
            vertices.append(points[0])
            codes.append(Outline.MOVETO)
            codes.extend([Outline.LINETO] * (len(points) - 1))
            codes.append(Outline.CLOSEPOLY)
    return Outline(np.array(vertices, dtype=float) * layout.dbu, codes)


def pins(layout, cell):
    found = []
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype not in PIN_DATATYPES:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            position = shape.text_trans.disp
            found.append((shape.text_string, position.x * layout.dbu, position.y * layout.dbu))
    return found


def marks(layout, cell, labels):
    found = []
    for name, words in labels:
        boxes = []
        for inst in cell.each_inst():
            child = layout.cell(inst.cell_index)
            if child.name == name:
                boxes += [child.bbox().transformed(trans) for trans in inst.cell_inst.each_cplx_trans()]
        if not boxes:
            raise Failure(f"--label {name}={words}: no cell {name} is placed in {cell.name}")
        found += [(words, box.center().x * layout.dbu, box.center().y * layout.dbu)
                  for box in boxes]
    return found


# DRAWING

def frame(box, width_px, titled):
    top = MARGIN_TOP + (TITLE_SPACE if titled else 0)
    axes_width = width_px - MARGIN_LEFT - MARGIN_RIGHT
    axes_height = max(SHORTEST_AXES, axes_width * box.height() / box.width())
    if axes_height < UPRIGHT_BELOW:
        top += UPRIGHT_SPACE
    # a tall layout narrows its axes, so the picture is no taller than about its width
    if axes_height > width_px:
        axes_height = width_px
        axes_width = max(SHORTEST_AXES, axes_height * box.width() / box.height())
    height_px = round(top + axes_height + MARGIN_BOTTOM)
    left = MARGIN_LEFT + (width_px - MARGIN_LEFT - MARGIN_RIGHT - axes_width) / 2
    place = (left / width_px, MARGIN_BOTTOM / height_px, axes_width / width_px, axes_height / height_px)
    return height_px, place, axes_width, axes_height


def draw(layout, cell, width_px, title, labels):
    bbox = cell.dbbox()
    box = bbox.enlarged(max(bbox.width(), bbox.height()) / 50)
    height_px, place, axes_width, axes_height = frame(box, width_px, bool(title))
    figure = Figure(figsize=(width_px / DPI, height_px / DPI), dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.add_axes(place)

    # equal scale in x and y, with the layout centred in the axes
    scale = min(axes_width / box.width(), axes_height / box.height())
    half_width = axes_width / scale / 2
    half_height = axes_height / scale / 2
    axes.set_xlim(box.center().x - half_width, box.center().x + half_width)
    axes.set_ylim(box.center().y - half_height, box.center().y + half_height)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)", fontsize=8)
    axes.set_ylabel("y (um)", fontsize=8)
    axes.tick_params(labelsize=7)

    handles = []
    for name, layer, colour, alpha in LAYERS:
        outline = layer_outline(layout, cell, layer)
        if outline is None:
            continue
        # add_artist, because add_patch walks every segment to update limits that are already set
        axes.add_artist(PathPatch(outline, facecolor=colour, alpha=alpha, edgecolor="none", linewidth=0))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=f"{name} {layer[0]}/{layer[1]}"))

    # Pin names stand upright in a flat layout such as a strip, where a row of pins sits a few um
    # apart. Two pins closer than a line of text put their names on either side of their marks.
    upright = axes_height < UPRIGHT_BELOW
    placed = sorted(pins(layout, cell), key=lambda pin: (pin[1], pin[2]))
    sides = ["center"] * len(placed)
    for i in range(len(placed) - 1):
        if upright and (placed[i + 1][1] - placed[i][1]) * scale < PIN_LINE_PX and sides[i] == "center":
            sides[i], sides[i + 1] = "right", "left"
    for (text, x, y), side in zip(placed, sides):
        axes.plot(x, y, marker=".", markersize=2, color="black")
        if upright:
            axes.annotate(text, (x, y), xytext=(0, 2), textcoords="offset points", fontsize=5,
                          rotation=90, ha=side, va="bottom")
        else:
            axes.annotate(text, (x, y), xytext=(2, 2), textcoords="offset points", fontsize=5)
    for text, x, y in labels:
        axes.text(x, y, text, fontsize=10, weight="bold", ha="center", va="center",
                  bbox={"facecolor": "white", "alpha": 0.75, "edgecolor": "none", "pad": 2})

    if title:
        figure.suptitle(title, fontsize=11, y=1 - MARGIN_TOP / height_px / 2, va="top")
    if handles:
        figure.legend(handles=handles, loc="lower center", ncol=len(handles), fontsize=7, frameon=False)
    return figure


def picture(gds, cell_name, png, width_px=1200, title=None, labels=()):
    layout, cell = load(gds, cell_name)
    figure = draw(layout, cell, width_px, title, marks(layout, cell, labels))
    description = f"Plan view of cell {cell_name} from {named_path(gds)}, generated by {GENERATOR}"
    metadata = {"Description": description}
    if title:
        metadata["Title"] = title
    try:
        Path(png).parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(png, dpi=DPI, metadata=metadata)
    except OSError as error:
        raise Failure(f"PNG {png}: {error.strerror or error}")
    return figure.canvas.get_width_height()


def main(argv):
    parser = argparse.ArgumentParser(description="plan view of a built layout as a PNG for the design notes")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--png", required=True)
    parser.add_argument("--title")
    parser.add_argument("--label", type=label_argument, action="append", default=[],
                        metavar="CELL=TEXT", help="TEXT at the centre of every placement of CELL")
    parser.add_argument("--width-px", type=int, default=1200)
    arguments = parser.parse_args(argv)
    if arguments.width_px < 300:
        parser.error("--width-px must be at least 300")
    start = time.monotonic()
    try:
        width, height = picture(arguments.gds, arguments.cell, arguments.png, arguments.width_px,
                                arguments.title, arguments.label)
    except Failure as error:
        print(f"layout_picture: {error}", file=sys.stderr)
        return 1
    size = Path(arguments.png).stat().st_size
    print(f"{arguments.png}: {width} x {height} px, {size / 1000:.0f} kB, {time.monotonic() - start:.1f} s")
    if size > SIZE_BOUND:
        print(f"layout_picture: {arguments.png} is over {SIZE_BOUND // 1000} kB; "
              "a smaller --width-px keeps it fit for the notes", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
