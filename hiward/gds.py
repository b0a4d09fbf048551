# GDS reading

from pathlib import Path

import klayout.db as db


def open_cell(path, name, error):
    """Read a GDS file and return its layout and the cell of that name.

    A missing file, an unreadable one and a missing cell raise `error`, naming the file.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: layout is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path}: cannot be read ({failure})") from None
    cell = layout.cell(name)
    if cell is None:
        raise error(f"{path}: has no cell {name}")
    return layout, cell
