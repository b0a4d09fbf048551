# Cell abstracts from layout

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from hiward import conventions as cv
from hiward.gds import open_cell

METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
BOUNDARY = (189, 4)
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def rects(region):
    """Split a Manhattan region into rectangles, sorted for a stable file."""
    boxes = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids():
            box = part.bbox()
            if part.num_points() != 4 or part.area() != box.area():
                raise LefError(f"shape near ({um(box.left)}, {um(box.bottom)}) is not Manhattan")
            boxes.append(box)
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def read_cell(gds, name):
    """Return the size, the Metal1 pieces by net and the obstruction regions of one cell."""
    layout, cell = open_cell(gds, name, LefError)

    # copy shapes out, so the regions outlive the layout
    def region(layer):
        index = layout.find_layer(*layer)
        copied = db.Region()
        if index is not None:
            for polygon in db.Region(cell.begin_shapes_rec(index)).each():
                copied.insert(polygon)
        return copied

    boundary = region(BOUNDARY)
    if boundary.count() != 1 or not boundary[0].is_box():
        raise LefError(f"{gds}: {name} needs exactly one rectangular prBoundary")
    size = boundary.bbox()
    if size.left != 0 or size.bottom != 0:
        raise LefError(f"{gds}: {name} prBoundary does not start at the origin")

    # name every Metal1 piece by the label on it
    labels = []
    text_layer = layout.find_layer(*METAL1_TEXT)
    if text_layer is not None:
        for shape in cell.each_shape(text_layer):
            if shape.is_text():
                labels.append((shape.text_string, shape.text_pos))
    pieces, obstruction = {}, db.Region()
    for polygon in region(METAL1).merged().each():
        nets = sorted({net for net, point in labels if polygon.inside(point)})
        if len(nets) > 1:
            raise LefError(f"{gds}: {name} has one Metal1 piece labelled {' and '.join(nets)}")
        if nets:
            pieces.setdefault(nets[0], db.Region()).insert(polygon)
        else:
            obstruction.insert(polygon)
    for net, point in labels:
        if net not in pieces:
            raise LefError(f"{gds}: {name} label {net} at ({um(point.x)}, {um(point.y)}) is on no Metal1")
    return size, pieces, obstruction, region(METAL2)


def macro_lines(name, gds, ports, directions):
    size, pieces, obstruction, metal2 = read_cell(gds, name)
    missing = [port for port in ports if port not in pieces]
    if missing:
        raise LefError(f"{gds}: {name} has no labelled Metal1 for {', '.join(missing)}")
    extra = sorted(set(pieces) - set(ports))
    if extra:
        raise LefError(f"{gds}: {name} labels {', '.join(extra)}, which are not ports")

    lines = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {um(size.width())} BY {um(size.height())} ;", "  SYMMETRY X Y ;",
             f"  SITE {cv.SITE_NAME} ;"]
    for port in ports:
        lines.append(f"  PIN {port}")
        if port in SUPPLIES:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLIES[port]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {directions[port]} ;", "    USE SIGNAL ;"]
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;"
                  for b in rects(pieces[port])]
        lines += ["    END", f"  END {port}"]

    # everything else on the routing layers
    lines.append("  OBS")
    for layer, shapes in (("Metal1", obstruction), ("Metal2", metal2)):
        if shapes.is_empty():
            continue
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in rects(shapes)]
    lines += ["  END", f"END {name}", ""]
    return lines


def cell_ports(cell):
    path = Path("cells") / cell / "cell.toml"
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise LefError(f"{path}: cannot be read ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise LefError(f"{path}: not valid TOML ({error})") from error
    try:
        directions = {pin: "INPUT" for pin in table["inputs"]}
        directions.update({pin: "OUTPUT" for pin in table["outputs"]})
        ports = list(table["ports"])
    except KeyError as error:
        raise LefError(f"{path}: has no {error.args[0]}") from error
    return ports, directions


def library_lines(cells, gds_pattern):
    lines = ["# generated by hiward.lef from the cells' GDS; do not edit", "VERSION 5.7 ;",
             'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"SITE {cv.SITE_NAME}", "  CLASS CORE ;", "  SYMMETRY Y ;",
             f"  SIZE {cv.SITE_WIDTH:.2f} BY {cv.CELL_HEIGHT:.2f} ;", f"END {cv.SITE_NAME}", ""]
    for cell in cells:
        ports, directions = cell_ports(cell)
        lines += macro_lines(cell, gds_pattern.format(cell=cell), ports, directions)
    lines.append("END LIBRARY")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hiward.lef")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        lines = library_lines(args.cells, args.gds)
    except LefError as error:
        print(f"hiward.lef: error: {error}", file=sys.stderr)
        return 2
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"hiward.lef: wrote {args.out} with {len(args.cells)} macros")
    return 0


if __name__ == "__main__":
    sys.exit(main())
