import subprocess
import sys

import pytest

from gopeli import headroom

CELLS = """.subckt amp IN OUT VDD VSS
XM1 OUT IN VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XM2 OUT BIAS VDD VDD sg13_hv_pmos
+ w=4u l=1u ng=1
XR1 OUT VSS VSS rppd w=1u l=4u b=0
.ends
.subckt driver A B VDD VSS
XM11 A B VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XM12 B A VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends
.subckt gopeli IN OUT VDD VSS
xstage IN OUT VDD VSS amp
xcore IN OUT VDD VSS core
XM3 BIAS BIAS VDD VDD sg13_hv_pmos w=1u l=1u ng=1
.ends
.subckt core A B VDD VSS
xota A B VDD VSS driver
.ends
"""


def run(*args):
    return subprocess.run([sys.executable, "-m", "gopeli.headroom", *args],
                          capture_output=True, text=True)


def test_deck_reaches_every_transistor(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    deck = headroom.write_deck(headroom.read_subcircuits([netlist]))
    assert "@n.xdut.xstage.xm1.nsg13_hv_nmos[vds]" in deck
    assert "@n.xdut.xstage.xm2.nsg13_hv_pmos[vdss]" in deck
    assert "@n.xdut.xm3.nsg13_hv_pmos[ids]" in deck
    assert "xr1" not in deck
    assert "foreach frequency 20e3 1e6" in deck


def test_unknown_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.replace("amp\n", "nokit_amp\n", 1))
    with pytest.raises(headroom.HeadroomError):
        headroom.write_deck(headroom.read_subcircuits([netlist]))


def test_missing_driver_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.replace("XM11", "XM21"))
    with pytest.raises(headroom.HeadroomError):
        headroom.write_deck(headroom.read_subcircuits([netlist]))


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_margin_wins(tmp_path, order):
    rows = [
        "1.0 20e3 n.xdut.xm1.nsg13_hv_nmos 0.600",
        "1.8 1e6 n.xdut.xm2.nsg13_hv_pmos 0.070",
        "1.8 20e3 n.xdut.xm3.nsg13_hv_nmos 10.2",
    ]
    listing = tmp_path / "headroom.txt"
    listing.write_text("\n".join(rows[::order]) + "\n")
    result = run("margins", str(listing))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "min_margin_mv = 70.0"
    assert "xm2" in result.stderr


def test_negative_margin_is_kept(tmp_path):
    listing = tmp_path / "headroom.txt"
    listing.write_text("1.0 1e6 n.xdut.xm5.nsg13_hv_nmos -0.0613\n1.0 1e6 n.xdut.xm6.nsg13_hv_nmos 0.031\n")
    result = run("margins", str(listing))
    assert result.stdout.strip() == "min_margin_mv = -61.3"


def test_signoff_dir_default(tmp_path):
    (tmp_path / "headroom.txt").write_text("1.5 20e3 n.xdut.xm1.nsg13_hv_nmos 0.050\n")
    result = subprocess.run([sys.executable, "-m", "gopeli.headroom", "margins"],
                            capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.stdout.strip() == "min_margin_mv = 50.0"


@pytest.mark.parametrize("content", [None, "", "1.5 20e3 n.xdut.xm1 0.3 0.25\n", "1.5 20e3 n.xdut.xm1 x.25\n",
                                     "1.5 20e3 n.xdut.xm1 10.3\n"])
def test_bad_listing_fails(tmp_path, content):
    listing = tmp_path / "headroom.txt"
    if content is not None:
        listing.write_text(content)
    result = run("margins", str(listing))
    assert result.returncode != 0
    assert "min_margin_mv" not in result.stdout
