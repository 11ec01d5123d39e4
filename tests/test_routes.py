import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "routes.py"

# strips and cuts of known size, in um: Metal2 1 um wide for 5 um and 2 um wide for 5 um, Metal3
# 0.5 um wide for 5 um, four Via2 cuts where they meet, Metal1 0.25 x 2 um, Metal4 0.3 x 3 um, and
# Metal2 over Metal3, each 1 x 10 um
WRITER = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
box((10, 0), 0, 0, 5, 1)
box((10, 0), 5, -0.5, 10.5, 1.5)
box((30, 0), 9.5, 0.25, 15, 0.75)
for x in (9.6, 10.0):
    for y in (0.1, 0.5):
        box((29, 0), x, y, x + 0.19, y + 0.19)
box((8, 0), 0, 5, 2, 5.25)
box((50, 0), 0, 10, 3, 10.3)
box((10, 0), 0, 20, 10, 21)
box((30, 0), 0, 20, 10, 21)
layout.write(sys.argv[1])
"""

ROUTES = [
    {"name": "steps", "rest_ma": 0.4, "peak_ma": 0.5, "parts": [
        {"kind": "wire", "layers": ["Metal2"], "line": [0, 0.5, 10, 0.5]},
        {"kind": "cuts", "layer": "Via2", "box": [9.5, 0, 10.3, 0.8]},
        {"kind": "wire", "layers": ["Metal3"], "line": [10, 0.5, 15, 0.5]},
    ]},
    {"name": "metal1", "rest_ma": 0.3, "peak_ma": 0.4, "parts": [
        {"kind": "wire", "layers": ["Metal1"], "line": [0, 5.125, 2, 5.125], "share": 0.5},
    ]},
    {"name": "parallel", "rest_ma": 1.0, "peak_ma": 1.0, "parts": [
        {"kind": "wire", "layers": ["Metal2", "Metal3"], "line": [0, 20.5, 10, 20.5]},
    ]},
]
NARROW = {"name": "narrow", "rest_ma": 0.7, "peak_ma": 0.7, "parts": [
    {"kind": "wire", "layers": ["Metal4"], "line": [0, 10.15, 3, 10.15]},
]}


def interpreter():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, so the klayout checks cannot run")
    return python


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("routes") / "strips.gds"
    written = subprocess.run([interpreter(), "-c", WRITER, str(path)], capture_output=True, text=True)
    assert written.returncode == 0, written.stderr
    return path


def run(gds, routes, tmp_path, *args):
    path = tmp_path / "routes.json"
    path.write_text(json.dumps(routes))
    return subprocess.run([interpreter(), str(SCRIPT), str(gds), str(path), *args], capture_output=True, text=True)


def measured(gds, routes, tmp_path):
    result = run(gds, routes, tmp_path, "--json")
    assert result.returncode == 0, result.stderr
    return {r["name"]: r for r in json.loads(result.stdout)}


def test_known_route(gds, tmp_path):
    steps = measured(gds, ROUTES, tmp_path)["steps"]
    # 5 + 2.5 squares of Metal2, 10 of Metal3, four cuts
    assert steps["ohms"][0] == pytest.approx(17.5 * 0.088 + 9 / 4)
    assert steps["ohms"][1] == pytest.approx(17.5 * 0.103 + 20 / 4)
    assert steps["widths"] == pytest.approx({"Metal2": 1.0, "Metal3": 0.5})
    assert steps["cuts"] == {"Via2": 4}
    # the 0.5 um of Metal3 carries 1 mA, under the four cuts' 1.6 mA and Metal2's 2 mA
    assert steps["limit_ma"] == pytest.approx(1.0)
    assert steps["ratio"] == pytest.approx(0.5)


def test_metal1_and_share(gds, tmp_path):
    metal1 = measured(gds, ROUTES, tmp_path)["metal1"]
    # 0.25 mA for 0.25 um of Metal1, which takes half of the route's current
    assert metal1["limit_ma"] == pytest.approx(0.5)
    assert metal1["ratio"] == pytest.approx(0.8)
    assert metal1["ohms"][0] == pytest.approx(0.5 * 8 * 0.088)


def test_parallel_layers(gds, tmp_path):
    parallel = measured(gds, ROUTES, tmp_path)["parallel"]
    assert parallel["ohms"][0] == pytest.approx(10 * 0.088 / 2)
    assert parallel["limit_ma"] == pytest.approx(4.0)


def test_narrow_metal_over_limit(gds, tmp_path):
    result = run(gds, ROUTES + [NARROW], tmp_path)
    assert result.returncode == 1
    # 0.6 mA in all for Metal2 to Metal5 of 0.3 um and below
    assert "limit 0.60 mA, ratio 1.17" in result.stdout
    assert "over the kit's limit: narrow" in result.stderr


@pytest.mark.parametrize("part, says", [
    ({"kind": "wire", "layers": ["Metal3"], "line": [0, 5.125, 2, 5.125]}, "no Metal3 under the line"),
    ({"kind": "wire", "layers": ["Metal2"], "line": [0, 0, 3, 3]}, "not straight"),
    ({"kind": "cuts", "layer": "Via1", "box": [9.5, 0, 10.3, 0.8]}, "no Via1 cut"),
])
def test_missing_metal_fails(gds, tmp_path, part, says):
    result = run(gds, [{"name": "bad", "rest_ma": 0.1, "peak_ma": 0.1, "parts": [part]}], tmp_path)
    assert result.returncode == 2
    assert says in result.stderr
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds", ROUTES, tmp_path)
    assert result.returncode == 2
