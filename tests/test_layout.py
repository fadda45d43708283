import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
EXTBLOCK = ROOT / "layout" / "extblock.py"

# The layout steps run under the EDA Python, which has the klayout module.
PYTHON_EXE = os.environ.get("PYTHON_EXE", sys.executable)

WRITE = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
for layer, datatype, x1, y1, x2, y2 in {boxes}:
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[1])
"""

READ = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
index = layout.find_layer(111, 0)
region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
for polygon in region.each():
    box = polygon.bbox()
    print(polygon.num_points(), box.left, box.bottom, box.right, box.top)
"""


def run(code, *args):
    return subprocess.run([PYTHON_EXE, "-c", code, *map(str, args)],
                          capture_output=True, text=True, check=False)


def write_gds(path, boxes):
    result = run(WRITE.format(boxes=boxes), path)
    assert result.returncode == 0, result.stderr


def extblock(path):
    return subprocess.run([PYTHON_EXE, str(EXTBLOCK), str(path)],
                          capture_output=True, text=True, check=False)


def test_block_covers_body_and_heads(tmp_path):
    gds = tmp_path / "cell.gds"
    # rppd body 1 x 7.5 um with its two poly heads, and a poly gate far away
    write_gds(gds, [(128, 0, 0, 0, 1, 7.5), (5, 0, 0, -0.5, 1, 0), (5, 0, 0, 7.5, 1, 8),
                    (5, 0, 20, 0, 20.13, 4)])
    result = extblock(gds)
    assert result.returncode == 0, result.stderr
    assert "1 resistor" in result.stdout
    blocks = run(READ, gds).stdout.split()
    # one rectangle, heads included, grown by 0.18 um on every side
    assert blocks == ["4", "-180", "-680", "1180", "8180"]


def test_two_resistors_give_two_blocks(tmp_path):
    gds = tmp_path / "cell.gds"
    write_gds(gds, [(128, 0, 0, 0, 1, 7.5), (5, 0, 0, 7.5, 1, 8),
                    (128, 0, 5, 0, 6, 15), (5, 0, 5, 15, 6, 15.5)])
    result = extblock(gds)
    assert result.returncode == 0, result.stderr
    assert "2 resistor" in result.stdout
    lines = run(READ, gds).stdout.strip().splitlines()
    heights = sorted(int(line.split()[4]) - int(line.split()[2]) for line in lines)
    assert heights == [8360, 15860]


def test_layout_without_resistor_fails(tmp_path):
    gds = tmp_path / "cell.gds"
    write_gds(gds, [(8, 0, 0, 0, 10, 1)])
    assert extblock(gds).returncode != 0


def test_missing_file_fails(tmp_path):
    assert extblock(tmp_path / "missing.gds").returncode != 0


@pytest.mark.parametrize("text", ["", "not a gds file\n"])
def test_garbled_file_fails(tmp_path, text):
    gds = tmp_path / "cell.gds"
    gds.write_text(text)
    assert extblock(gds).returncode != 0
