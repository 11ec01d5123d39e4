import re
import subprocess
import sys

import pytest

from gopeli import stress
from gopeli.headroom import read_netlists

CELLS = """.subckt leaf D G S B
XM1 D G S B sg13_hv_nmos w=1u l=1u ng=1
XR1 D S B rppd w=1u l=4u b=0
.ends
.subckt core A B C VDD VSS
xl1 A n1 VSS VSS leaf
XM2 n1 C VDD VDD sg13_hv_pmos
+ w=4u l=1u ng=1
.ends
.subckt gopeli INP INN OUTP OUTN VOCM IREF PD AVDD AVSS
xcore OUTP PD INP AVDD AVSS core
XM3 OUTN PD AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1
CW1 OUTN AVSS 20f
.ends
"""

HEADER = ["supply 3.6", "output_peak 1.99"]

# xmk1 is an exception in power-down and transition only, and 3.3 V itself is within the rating
ROWS = [
    "xbias.xmi1 normal 3.52 3.52 0.003",
    "xbias.xmi1 powerdown 0.36 3.61 3.61",
    "xbias.xmi1 transition 3.6 3.6 3.6",
    "xcore.xota.xm11 normal 3.45 1.2 2.0",
    "xcore.xota.xm11 powerdown 0.1 1.8 1.8",
    "xcore.xota.xm11 transition 0.5 1.0 1.0",
    "xcore.xota.xm13 normal 1.0 2.4 3.09",
    "xcore.xota.xm13 powerdown 0.2 2.43 3.35",
    "xcore.xota.xm13 transition 1.0 2.0 3.0",
    "xbias.xmk1 normal 0.0 1.33 3.4",
    "xbias.xmk1 powerdown 3.58 3.59 0.01",
    "xbias.xmk1 transition 3.7 3.6 1.3",
    "xcore.xota.xm5 normal 1.0 0.7 3.3",
    "xcore.xota.xm5 powerdown 2.0 0.0 2.0",
    "xcore.xota.xm5 transition 3.42 0.0 2.0",
]


def run(*args, env=None):
    return subprocess.run([sys.executable, "-m", "gopeli.stress", *args], capture_output=True, text=True, env=env)


def write_cells(tmp_path, text=CELLS):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return read_netlists([netlist])


def test_devices_found_through_hierarchy(tmp_path):
    found = stress.devices(write_cells(tmp_path), "gopeli", "xdut", list(stress.TOP_NETS))
    assert found == [
        ("xdut.xcore.xl1.xm1", "outp", "xdut.xcore.n1", "0"),
        ("xdut.xcore.xm2", "xdut.xcore.n1", "inp", "avdd"),
        ("xdut.xm3", "outn", "pd", "0"),
    ]


def test_deck_probes_terminal_nodes(tmp_path):
    deck = stress.write_deck(write_cells(tmp_path))
    assert deck.splitlines()[1].startswith("* typed out by python3 -m gopeli.stress deck")
    saves = re.search(r"^save (.*)$", deck, re.M).group(1).split()
    assert sorted(saves) == sorted(["v(avdd)", "v(inp)", "v(outn)", "v(outp)", "v(pd)", "v(xdut.xcore.n1)"])
    assert "let vgs = vecmax(mask*abs(v(xdut.xcore.n1)))" in deck
    assert "let vgd = vecmax(mask*abs(v(inp) - v(xdut.xcore.n1)))" in deck
    assert "let vds = vecmax(mask*abs(v(xdut.xcore.n1) - v(avdd)))" in deck
    assert 'echo "xcore.xl1.xm1 $state $&vgs $&vgd $&vds" >> stress.txt' in deck
    assert 'echo "xm3 $state' in deck
    assert "xr1" not in deck
    assert ".param vsig=0.525 " in deck
    assert "xdut inp inn outp outn vocm iref pd avdd 0 gopeli" in deck


def test_unknown_cell_fails(tmp_path):
    cells = write_cells(tmp_path, CELLS.replace("VSS VSS leaf\n", "VSS VSS nokit_leaf\n"))
    with pytest.raises(stress.StressError, match="unknown cell nokit_leaf"):
        stress.write_deck(cells)


def test_port_count_mismatch_fails(tmp_path):
    cells = write_cells(tmp_path, CELLS.replace("xcore OUTP PD INP AVDD AVSS core", "xcore OUTP PD AVDD AVSS core"))
    with pytest.raises(stress.StressError):
        stress.write_deck(cells)


@pytest.mark.parametrize("order", [1, -1])
def test_listing_counts_unlisted_states(tmp_path, order):
    listing = tmp_path / "stress.txt"
    listing.write_text("\n".join(HEADER + ROWS[::order]) + "\n")
    result = run("listing", str(listing))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "stress_max_normal_v = 3.520",
        "stress_max_pd_v = 3.610",
        "stress_max_transition_v = 3.700",
        "stress_unlisted = 4",
    ]
    log = result.stderr
    assert re.search(r"xbias\.xmi1 +normal .*PD inverter", log)
    assert re.search(r"xbias\.xmi1 +powerdown .*PD inverter", log)
    assert re.search(r"xbias\.xmk1 +powerdown .*clamp", log)
    assert re.search(r"xbias\.xmk1 +normal .*NOT LISTED", log)
    assert re.search(r"xcore\.xota\.xm11 +normal .*NOT LISTED", log)
    assert re.search(r"xcore\.xota\.xm13 +powerdown .*NOT LISTED", log)
    assert re.search(r"xbias\.xmk1 +transition .*clamp", log)
    assert re.search(r"xcore\.xota\.xm5 +transition .*NOT LISTED", log)
    assert not re.search(r"xcore\.xota\.xm5 +(normal|powerdown)", log)


def test_signoff_dir_default(tmp_path):
    (tmp_path / "stress.txt").write_text("\n".join(HEADER + ROWS[:3]) + "\n")
    result = run("listing", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert "stress_unlisted = 0" in result.stdout


@pytest.mark.parametrize("content", [
    None,
    "",
    "\n".join(HEADER),
    "\n".join(ROWS),
    "\n".join(HEADER[:1] + ROWS),
    "\n".join(HEADER + ROWS[:1]),
    "\n".join(HEADER + ROWS + ROWS[:1]),
    "\n".join(HEADER + ["xbias.xmi1 normal 3.52 3.52", "xbias.xmi1 powerdown 0.36 3.61 3.61"]),
    "\n".join(HEADER + ["xbias.xmi1 normal 3.52 x.52 0.003", "xbias.xmi1 powerdown 0.36 3.61 3.61"]),
    "\n".join(HEADER + ["xbias.xmi1 normal 3.52 nan 0.003", "xbias.xmi1 powerdown 0.36 3.61 3.61"]),
    "\n".join(HEADER + ["xbias.xmi1 normal -3.52 3.52 0.003", "xbias.xmi1 powerdown 0.36 3.61 3.61"]),
    "\n".join(HEADER + ["xbias.xmi1 idle 3.52 3.52 0.003", "xbias.xmi1 powerdown 0.36 3.61 3.61"]),
    "\n".join(["supply", HEADER[1]] + ROWS),
])
def test_bad_listing_fails(tmp_path, content):
    listing = tmp_path / "stress.txt"
    if content is not None:
        listing.write_text(content + "\n")
    result = run("listing", str(listing))
    assert result.returncode != 0
    assert "stress_" not in result.stdout
    assert "gopeli.stress: error" in result.stderr


def test_document_marks_exceptions(tmp_path):
    listing = tmp_path / "stress.txt"
    listing.write_text("\n".join(HEADER + ROWS) + "\n")
    text = stress.document(listing, "ff_cold")
    flat = " ".join(text.split())
    assert f"wrote in {tmp_path}." in flat
    assert "across the PD edges at ff_cold" in flat
    assert "AVDD was 3.60 V. The differential output peaked at 1.990 V" in flat
    assert "3 in normal operation, 3 in power-down and 3 in PD transition exceed 3.3 V. 4 of them" in flat
    lines = text.splitlines()
    start = lines.index("   * - xbias.xmk1")
    assert lines[start:start + 14] == [
        "   * - xbias.xmk1",
        "     - normal",
        "     - 0.000",
        "     - 1.330",
        "     - 3.400",
        "     - not listed",
        "   * - xbias.xmk1",
        "     - power-down",
        "     - 3.580",
        "     - 3.590",
        "     - 0.010",
        f"     - {stress.CLAMP}",
        "   * - xbias.xmk1",
        "     - PD transition",
    ]
    assert lines.count("     -") == 6


def test_document_of_missing_listing_fails(tmp_path):
    result = run("table", str(tmp_path / "stress.txt"), "--corner", "ff_cold")
    assert result.returncode != 0
    assert result.stdout == ""
