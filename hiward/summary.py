# Library summary for the console

import argparse
import sys

from hiward.liberty import EVEN_AXIS, TABLE_POINT, LibertyError, middle_entry, read_liberty

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
KINDS = (("cell_rise", "rise"), ("cell_fall", "fall"))


def cell_lines(cell_name, libraries):
    lines = []
    first = libraries[0][1].cells.get(cell_name)
    if first is None:
        raise LibertyError(f"{libraries[0][1].path}: has no cell {cell_name}")
    area = first.group.attributes.get("area")
    lines.append(f"{cell_name}: area {float(str(area).strip(chr(34))):.2f} um2")
    for corner, library in libraries:
        cell = library.cells.get(cell_name)
        if cell is None:
            raise LibertyError(f"{library.path}: has no cell {cell_name}")
        for pin in cell.pins.values():
            for timing in pin.timing:
                parts = []
                present = [(kind, edge) for kind, edge in KINDS if kind in timing.tables]
                if not present:
                    raise LibertyError(f"{library.path}: {cell_name} {pin.name} has no cell_rise or cell_fall")
                for kind, edge in present:
                    table = timing.tables[kind]
                    if not table.index_1 or not table.index_2:
                        raise LibertyError(f"{library.path}:{table.line}: {cell_name} {pin.name} {kind} "
                                           f"has no index_1 or index_2")
                    value, slew, load = middle_entry(table)
                    parts.append(f"{edge} {value * library.time_ns * 1000:.1f} ps")
                related = " ".join(timing.related_pins) + (f" when {timing.when}" if timing.when else "")
                lines.append(f"  {corner:16s} {related} -> {pin.name}: {', '.join(parts)} "
                              f"(slew {slew * library.time_ns * 1000:.0f} ps, load {load * library.capacitance_pf * 1000:.1f} fF)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hiward.summary")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", default="lib/hiward_{corner}.lib")
    args = parser.parse_args(argv)
    try:
        libraries = [(corner, read_liberty(args.lib.format(corner=corner))) for corner in CORNERS]
        print(f"delays at {TABLE_POINT} of each table. {EVEN_AXIS}")
        for cell in args.cells:
            for line in cell_lines(cell, libraries):
                print(line)
    except LibertyError as error:
        print(f"hiward.summary: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
