# Cell abstracts from layout

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hiward import conventions as cv
from hiward.layout import Builder, load_stick
from hiward.lef import LefError, library_lines

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def voter_gds(tmp_path_factory):
    cell, _ = load_stick("hiward_maj3_1", ROOT)
    path = tmp_path_factory.mktemp("gds") / "hiward_maj3_1.gds"
    Builder(cell).build().write(path)
    return path


def rect_area(lines, start, stop):
    area = 0.0
    for line in lines[start:stop]:
        match = re.match(r"\s*RECT (\S+) (\S+) (\S+) (\S+) ;", line)
        if match:
            x0, y0, x1, y1 = map(float, match.groups())
            area += (x1 - x0) * (y1 - y0)
    return area


def test_site_and_macro(voter_gds, monkeypatch):
    monkeypatch.chdir(ROOT)
    lines = library_lines(["hiward_maj3_1"], str(voter_gds))
    text = "\n".join(lines)
    print(text[:400])
    assert f"SITE {cv.SITE_NAME}\n  CLASS CORE ;" in text
    assert f"SIZE {cv.SITE_WIDTH:.2f} BY {cv.CELL_HEIGHT:.2f} ;" in text
    assert "  SYMMETRY X Y ;" in text and f"  SITE {cv.SITE_NAME} ;" in text
    assert "  SIZE 7.2 BY 7.56 ;" in text
    for pin, direction in (("A", "INPUT"), ("B", "INPUT"), ("C", "INPUT"), ("X", "OUTPUT")):
        block = text[text.index(f"  PIN {pin}\n"):text.index(f"  END {pin}\n")]
        assert f"DIRECTION {direction} ;" in block and "LAYER Metal1 ;" in block
    assert "USE POWER" in text and "USE GROUND" in text


def test_every_metal1_shape_is_under_a_pin_or_obstruction(voter_gds, monkeypatch):
    monkeypatch.chdir(ROOT)
    lines = library_lines(["hiward_maj3_1"], str(voter_gds))
    obs = lines.index("  OBS")
    metal2 = next(i for i, line in enumerate(lines) if line.strip() == "LAYER Metal2 ;")
    layout = db.Layout()
    layout.read(str(voter_gds))
    top = layout.cell("hiward_maj3_1")
    metal1 = db.Region(top.begin_shapes_rec(layout.find_layer(8, 0))).merged()
    drawn = metal1.area() / 1e6
    written = rect_area(lines, 0, metal2)
    assert written == pytest.approx(drawn, abs=1e-6)
    assert rect_area(lines, metal2, len(lines)) > 0
    assert obs < metal2


def test_missing_gds_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "hiward.lef", "hiward_maj3_1", "--gds",
                             str(tmp_path / "none.gds"), "--out", str(tmp_path / "out.lef")],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode == 2 and "none.gds" in result.stderr
    assert not (tmp_path / "out.lef").exists()


def test_gds_without_the_cell_fails(voter_gds, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    layout = db.Layout()
    layout.read(str(voter_gds))
    layout.cell("hiward_maj3_1").name = "nocell"
    path = tmp_path / "renamed.gds"
    layout.write(str(path))
    with pytest.raises(LefError, match="has no cell hiward_maj3_1"):
        library_lines(["hiward_maj3_1"], str(path))


def test_port_without_label_fails(voter_gds, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    layout = db.Layout()
    layout.read(str(voter_gds))
    top = layout.cell("hiward_maj3_1")
    texts = top.shapes(layout.find_layer(8, 25))
    for shape in list(texts.each()):
        if shape.text_string == "C":
            texts.erase(shape)
    path = tmp_path / "unlabelled.gds"
    layout.write(str(path))
    with pytest.raises(LefError, match="no labelled Metal1 for C"):
        library_lines(["hiward_maj3_1"], str(path))
