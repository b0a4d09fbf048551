# Cell abstracts from layout

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hiward import conventions as cv
from hiward import library
from hiward.layout import Builder, load_stick
from hiward.lef import LefError, library_lines

ROOT = Path(__file__).resolve().parents[1]
CELLS = library.cells()
SAMPLE = CELLS[0]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for name in CELLS:
        cell, _ = load_stick(name, ROOT)
        Builder(cell).build().write(folder / f"{name}.gds")
    return str(folder / "{cell}.gds")


@pytest.fixture(scope="module")
def sample_gds(drawn):
    return drawn.format(cell=SAMPLE)


def test_site_and_every_macro(drawn, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = "\n".join(library_lines(CELLS, drawn))
    print(text[:400])
    assert f"SITE {cv.SITE_NAME}\n  CLASS CORE ;" in text
    assert f"SIZE {cv.SITE_WIDTH:.2f} BY {cv.CELL_HEIGHT:.2f} ;" in text
    macros = text.split("\nMACRO ")[1:]
    assert [macro.split("\n", 1)[0] for macro in macros] == CELLS
    for macro in macros:
        assert "  SYMMETRY X Y ;" in macro


def test_missing_gds_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "hiward.lef", SAMPLE, "--gds",
                             str(tmp_path / "none.gds"), "--out", str(tmp_path / "out.lef")],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode == 2 and "none.gds" in result.stderr
    assert not (tmp_path / "out.lef").exists()


def test_gds_without_the_cell_fails(sample_gds, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    layout = db.Layout()
    layout.read(str(sample_gds))
    layout.cell(SAMPLE).name = "nocell"
    path = tmp_path / "renamed.gds"
    layout.write(str(path))
    with pytest.raises(LefError, match=f"has no cell {SAMPLE}"):
        library_lines([SAMPLE], str(path))


def test_port_without_label_fails(sample_gds, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    layout = db.Layout()
    layout.read(str(sample_gds))
    top = layout.cell(SAMPLE)
    texts = top.shapes(layout.find_layer(8, 25))
    for shape in list(texts.each()):
        if shape.text_string == "C":
            texts.erase(shape)
    path = tmp_path / "unlabelled.gds"
    layout.write(str(path))
    with pytest.raises(LefError, match="no labelled Metal1 for C"):
        library_lines([SAMPLE], str(path))
