# Library cell list

import pytest

from hiward import library
from hiward.library import LibraryError

CONFIG_HEAD = 'include = "signoff/hiward.limits.toml"\n'


def write(tmp_path, text, name="hiward.toml"):
    path = tmp_path / name
    path.write_text(CONFIG_HEAD + text)
    return path


def test_project_lists_its_cells():
    cells = library.cells()
    print(f"library cells: {cells}")
    assert cells and all(name.startswith("hiward_") for name in cells)
    for cell in cells:
        assert (library.ROOT / "cells" / cell).is_dir(), f"{cell} has no folder under cells/"


def test_cells_keep_their_order_and_add_cell_entries(tmp_path):
    path = write(tmp_path, '[library]\ncells = ["hiward_b_1", "hiward_a_1"]\n'
                           '[[cell]]\nname = "hiward_c_1"\n[[cell]]\nname = "hiward_a_1"\n')
    assert library.cells(path) == ["hiward_b_1", "hiward_a_1", "hiward_c_1"]


def test_view_follows_the_pattern(tmp_path):
    path = write(tmp_path, '[library]\ncells = ["hiward_a_1"]\nlayout = "build/gds/{cell}.gds"\n')
    assert library.view("layout", "hiward_a_1", path) == library.ROOT / "build" / "gds" / "hiward_a_1.gds"
    with pytest.raises(LibraryError, match=r"\[library\] schematic is no path"):
        library.view("schematic", "hiward_a_1", path)


@pytest.mark.parametrize("text, words", [
    ('name = "bare"\n', r"has no \[library\] cells"),
    ('[library]\ncells = []\n', r"has no \[library\] cells"),
    ('[library]\ncells = ["hiward_a_1", ""]\n', r"has no \[library\] cells"),
    ('[library]\ncells = ["hiward_a_1", "hiward_a_1"]\n', "listed twice"),
    ('[library]\ncells = ["hiward_a_1"]\n[[cell]]\nlegal = "A"\n', r"\[\[cell\]\] entry has no name"),
    ('[library\ncells = ["hiward_a_1"]\n', "not valid TOML"),
])
def test_broken_configuration_fails_naming_the_file(tmp_path, text, words):
    path = write(tmp_path, text)
    with pytest.raises(LibraryError, match=words) as caught:
        library.cells(path)
    print(caught.value)
    assert str(path) in str(caught.value)


def test_missing_configuration_fails(tmp_path, capsys):
    assert library.main(["--config", str(tmp_path / "nothing.toml")]) == 2
    assert "nothing.toml: cannot be read" in capsys.readouterr().err
