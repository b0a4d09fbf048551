# Library cells and their views

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "hiward.toml"


class LibraryError(Exception):
    pass


def read_toml(path, error=LibraryError):
    """Read a TOML file; a missing or garbled file raises error, naming the file."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as failure:
        raise error(f"{path}: cannot be read ({failure.strerror or failure})") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: not valid TOML ({failure})") from None


def read_config(path=CONFIG):
    return read_toml(path)


def cells(path=CONFIG):
    """Return the library's cells in the order that [library] cells and [[cell]] give them."""
    config = read_config(path)
    listed = config.get("library", {}).get("cells")
    if not isinstance(listed, list) or not listed or not all(isinstance(c, str) and c for c in listed):
        raise LibraryError(f"{path}: has no [library] cells")
    names = list(listed)
    for entry in config.get("cell", []):
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name:
            raise LibraryError(f"{path}: a [[cell]] entry has no name")
        if name not in names:
            names.append(name)
    if len(set(names)) != len(names):
        raise LibraryError(f"{path}: a cell is listed twice")
    return names


def view(key, cell, path=CONFIG):
    """Return the path of a cell's view that [library] names by a {cell} pattern."""
    pattern = read_config(path).get("library", {}).get(key)
    if not isinstance(pattern, str) or "{cell}" not in pattern:
        raise LibraryError(f"{path}: [library] {key} is no path with {{cell}}")
    return ROOT / pattern.format(cell=cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hiward.library",
                                     description="Print the library's cells, one line each.")
    parser.add_argument("--config", default=str(CONFIG))
    args = parser.parse_args(argv)
    try:
        names = cells(args.config)
    except LibraryError as error:
        print(f"hiward.library: error: {error}", file=sys.stderr)
        return 2
    print("\n".join(names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
