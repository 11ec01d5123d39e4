import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
WRITER = ROOT / "tests" / "cases" / "rules" / "write_cases.py"

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]

# violations per case, every rule not named must report none
EXPECTED = {
    "lu_left_inside": {},
    "lu_left_outside": {"LU.b": 1},
    "lu_right_inside": {},
    "lu_right_outside": {"LU.b": 1},
    "lu_diagonal_inside": {},
    "lu_diagonal_outside": {"LU.b": 1},
    "lu_oblique_inside": {},
    "lu_oblique_outside": {"LU.b": 1},
    "lu_ntap_in_nwell": {},
    "lu_pplus_in_nwell": {"LU.b": 1},
    "lu_pwell_block": {},
    "lu_thick_oxide": {"LU.b": 1},
    "lu_worst_left": {"LU.b": 2},
    "lu_worst_right": {"LU.b": 2},
    "m1_e_worst_left": {"M1.e": 2},
    "m1_e_worst_right": {"M1.e": 2},
    "m1_e_upper_space": {},
    "m2_e_metal1_width": {},
    "tm2_inductor": {},
}
for prefix, rule in [("m1_e", "M1.e"), ("m2_e", "M2.e"), ("m1_f", "M1.f"), ("m2_f", "M2.f"), ("tm2", "TM2.bR")]:
    for side in ("left", "right"):
        EXPECTED[f"{prefix}_{side}_inside"] = {}
        EXPECTED[f"{prefix}_{side}_outside"] = {rule: 1}
    EXPECTED[f"{prefix}_narrow"] = {}
    EXPECTED[f"{prefix}_run_under"] = {}
    EXPECTED[f"{prefix}_run_at"] = {}
    EXPECTED[f"{prefix}_run_over"] = {rule: 1}
for n in (3, 4, 5):
    EXPECTED[f"m{n}_e_outside"] = {f"M{n}.e": 1}
    EXPECTED[f"m{n}_f_outside"] = {f"M{n}.f": 1}

LINE = re.compile(r"^(\S+): (\d+) violations(?:, worst .* at \((\S+), (\S+)\) um)?$")


def interpreter():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, so the klayout checks cannot run")
    probe = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        pytest.fail(f"{python} has no klayout module: {probe.stderr.strip()}")
    return python


def run(*args):
    return subprocess.run([interpreter(), str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def parse(stdout):
    found = {}
    for line in stdout.splitlines():
        match = LINE.match(line)
        assert match, line
        count = int(match[2])
        worst = (float(match[3]), float(match[4])) if match[3] else None
        found[match[1]] = (count, worst)
    assert list(found) == RULES
    return found


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    written = subprocess.run([interpreter(), str(WRITER), str(folder)], capture_output=True, text=True)
    assert written.returncode == 0, written.stderr
    return folder


def test_every_case_is_written(cases):
    assert {path.stem for path in cases.glob("*.gds")} == set(EXPECTED) | {"two_tops"}


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_case(cases, case):
    result = run(cases / f"{case}.gds")
    found = parse(result.stdout)
    counts = {rule: count for rule, (count, _) in found.items()}
    assert counts == {rule: EXPECTED[case].get(rule, 0) for rule in RULES}
    assert result.returncode == (1 if EXPECTED[case] else 0), result.stderr


@pytest.mark.parametrize("side, sign", [("left", -1), ("right", 1)])
def test_largest_uncovered_piece_is_worst(cases, side, sign):
    result = run(cases / f"lu_worst_{side}.gds")
    assert parse(result.stdout)["LU.b"] == (2, (sign * 21.5, 0.5))
    assert "2.0000 um2" in result.stdout


@pytest.mark.parametrize("side, sign", [("left", 1), ("right", -1)])
def test_smallest_space_is_worst(cases, side, sign):
    result = run(cases / f"m1_e_worst_{side}.gds")
    assert parse(result.stdout)["M1.e"] == (2, (sign * 0.495, 2.0))
    assert "space 0.190 um" in result.stdout


def test_top_cell_by_name(cases):
    result = run(cases / "two_tops.gds", "--top", "first")
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["LU.b"] == (0, None)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert result.stdout == ""


@pytest.mark.parametrize("content", [b"", b"not a layout\n", "truncated"])
def test_garbled_file_fails(cases, tmp_path, content):
    if content == "truncated":
        content = (cases / "m1_e_left_outside.gds").read_bytes()[:120]
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(content)
    result = run(garbled)
    assert result.returncode == 2
    assert result.stdout == ""


@pytest.mark.parametrize("args", [["two_tops.gds"], ["lu_left_inside.gds", "--top", "absent"]])
def test_unclear_top_cell_fails(cases, args):
    result = run(cases / args[0], *args[1:])
    assert result.returncode == 2
    assert result.stdout == ""
