import types

import pytest

from shelfchar import cells
from shelfchar.__main__ import selection

ROOT = cells.CELLS.parent


def write(tmp_path, text):
    path = tmp_path / "ci.sample"
    path.write_text(text)
    return path


def options(sample=None, libraries=None, names=None):
    return types.SimpleNamespace(sample=sample, libraries=libraries, cells=names, list=str(ROOT / "cells/release1.list"))


def test_ci_sample_names_the_planned_pairs_in_order():
    assert cells.read_sample(ROOT / "cells/ci.sample") == [
        ("hdll", "inv_8"), ("hdll", "a21oi_2"), ("hdll", "dfrtp_1"), ("hd", "inv_8"), ("hd", "a21oi_2")]


def test_sample_keeps_the_file_order_and_skips_comments(tmp_path):
    path = write(tmp_path, "# sample\nhd a21oi_2\n\nhdll inv_8  # first hdll cell\n")
    assert cells.read_sample(path) == [("hd", "a21oi_2"), ("hdll", "inv_8")]


@pytest.mark.parametrize("text, message", [
    ("nokit inv_8\n", "expected a library"),
    ("hdll\n", "expected a library"),
    ("hdll inv_8 dfrtp_1\n", "expected a library"),
    ("hdll inv_8\nhdll inv_8\n", "listed twice"),
    ("# nothing\n\n", "names no cell"),
])
def test_garbled_sample_fails(tmp_path, text, message):
    with pytest.raises(cells.CellError, match=message):
        cells.read_sample(write(tmp_path, text))


def test_missing_sample_fails(tmp_path):
    with pytest.raises(cells.CellError, match="no sample list"):
        cells.read_sample(tmp_path / "none.sample")


def test_selection_of_the_ci_sample_sets_apart_the_cells_not_built():
    ready, waiting = selection(options(sample=str(ROOT / "cells/ci.sample")))
    assert ready == [("hdll", "inv_8"), ("hdll", "a21oi_2"), ("hdll", "dfrtp_1"), ("hd", "inv_8"),
                     ("hd", "a21oi_2")]
    assert waiting == []


def test_selection_without_a_sample_takes_every_library_and_the_list():
    ready, _ = selection(options())
    assert {library for library, _ in ready} == {"hdll", "hd"}
    assert ("hd", "dfrtp_1") in ready and ("hdll", "dfrtp_1") in ready
    assert selection(options(libraries=["hd"], names=["inv_8"]))[0] == [("hd", "inv_8")]


@pytest.mark.parametrize("libraries, names", [(["hd"], None), (None, ["inv_8"])])
def test_sample_with_a_library_or_a_cell_is_refused(libraries, names):
    with pytest.raises(SystemExit, match="names its own libraries and cells"):
        selection(options(str(ROOT / "cells/ci.sample"), libraries, names))
