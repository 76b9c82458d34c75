"""The column drawing script."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["bitcell", "precharge", "write_driver", "sense_amp"]
NODES = {"bitcell": ["q", "qb", "qg", "qbg"], "write_driver": ["lq", "lqb", "lqg", "lqbg"],
         "sense_amp": ["oq", "oqb", "oqg", "oqbg", "sn", "snb"]}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    print("drawing the column into", out)
    subprocess.run([sys.executable, str(ROOT / "layout" / "column.py"), str(out)], check=True)
    return out


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def boundary(layout, cell):
    """Height of the cell's own boundary box."""
    boxes = [shape.dbbox() for shape in cell.shapes(layout.layer(189, 4)).each()]
    assert len(boxes) == 1
    return boxes[0].height()


def test_column_is_abutted_from_its_cells(drawn):
    column = read(drawn / "column.gds")
    top = column.cell("column")
    counts = {}
    for instance in top.each_inst():
        name = instance.cell.name
        counts[name] = counts.get(name, 0) + 1
    assert counts == {"bitcell": 16, "precharge": 1, "write_driver": 1, "sense_amp": 1}

    heights = {}
    for name in LEAVES:
        leaf = read(drawn / f"{name}.gds")
        heights[name] = boundary(leaf, leaf.top_cell())
    total = heights["write_driver"] + heights["sense_amp"] + 16 * heights["bitcell"] + heights["precharge"]
    assert boundary(column, top) == pytest.approx(total, abs=0.005)


@pytest.mark.parametrize("name", ["bitcell", "write_driver", "sense_amp"])
def test_latch_resistors_share_shape_and_orientation(drawn, name):
    layout = read(drawn / f"{name}.gds")
    top = layout.top_cell()
    bodies = list(db.Region(top.begin_shapes_rec(layout.layer(128, 0))).merged().each())
    print(name, [body.bbox() for body in bodies])
    assert len(bodies) == 2

    # compare each body's poly, moved to the origin, so that a rotated or mirrored copy differs
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    shapes = []
    for body in bodies:
        box = body.bbox()
        shapes.append((poly & db.Region(box)).moved(-box.left, -box.bottom))
    assert (shapes[0] ^ shapes[1]).is_empty()
    assert not shapes[0].is_empty()


@pytest.mark.parametrize("name", sorted(NODES))
def test_storage_and_gate_nodes_are_labelled(drawn, name):
    layout = read(drawn / f"{name}.gds")
    texts = set()
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                texts.add(shape.text_string.lower())
    assert set(NODES[name]) <= texts


@pytest.mark.parametrize("name", ["bitcell", "precharge"])
def test_cell_devices_are_mirror_symmetric(drawn, name):
    layout = read(drawn / f"{name}.gds")
    top = layout.top_cell()
    mirror = db.Trans(db.Trans.M90, db.Vector(round(12.0 / layout.dbu), 0))
    for layer in [(1, 0), (31, 0)]:
        region = db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
        print(name, layer, region.area())
        assert not region.is_empty()
        assert (region ^ region.transformed(mirror)).is_empty()
