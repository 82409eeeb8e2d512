"""Shared test helpers."""

import os

import klayout.db as kdb
import pytest

from curmulti import tech
from curmulti.primitives.params import ParameterError


def files_in(folder):
    found = []
    for root, _, names in os.walk(folder):
        found += [os.path.join(root, name) for name in names]
    return found


def bind(write, *leading):
    """Return a generator call with its leading arguments fixed."""
    def call(**values):
        return write(*leading, **values)
    return call


def refused(write, tmp_path, **values):
    """Call a generator that must refuse, and check that it wrote nothing."""
    with pytest.raises(ParameterError) as caught:
        write(outdir=str(tmp_path), **values)
    assert files_in(tmp_path) == [], "a refused call wrote a file"
    return str(caught.value)


def accepted(write, tmp_path, **values):
    """Call a generator that must accept, and check both files."""
    name = write(outdir=str(tmp_path), **values)
    assert os.path.isfile(tmp_path / "gds" / f"{name}.gds")
    assert os.path.isfile(tmp_path / "netlist" / f"{name}.spice")
    return name


def read_cell(folder, name):
    """Read CELL.gds and return its layout, top cell and a merged-region reader by layer name."""
    layout = kdb.Layout()
    layout.read(str(folder / "gds" / f"{name}.gds"))
    top = layout.top_cell()

    def region(key):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[key]))).merged()
    return layout, top, region


def labels(layout, top, metal):
    """Return the labels on a metal's label layer, by text, with their spots."""
    found = {}
    for shape in top.shapes(layout.layer(*tech.LAYERS[f"{metal}.label"])).each():
        if shape.is_text():
            found.setdefault(shape.text.string, []).append(shape.text.trans.disp)
    return found
