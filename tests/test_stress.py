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
    "xbias.xmi1 settled 0.0 3.6 3.6",
    "xcore.xota.xm11 normal 3.45 1.2 2.0",
    "xcore.xota.xm11 powerdown 0.1 1.8 1.8",
    "xcore.xota.xm11 transition 0.5 1.0 1.0",
    "xcore.xota.xm11 settled 0.0 0.0 0.0",
    "xcore.xota.xm13 normal 1.0 2.4 3.09",
    "xcore.xota.xm13 powerdown 0.2 2.43 3.35",
    "xcore.xota.xm13 transition 1.0 2.0 3.0",
    "xcore.xota.xm13 settled 0.0 2.4 2.4",
    "xbias.xmk1 normal 0.0 1.33 3.4",
    "xbias.xmk1 powerdown 3.58 3.59 0.01",
    "xbias.xmk1 transition 3.7 3.6 1.3",
    "xbias.xmk1 settled 3.6 3.59 0.01",
    "xcore.xota.xm5 normal 1.0 0.7 3.3",
    "xcore.xota.xm5 powerdown 2.0 0.0 2.0",
    "xcore.xota.xm5 transition 3.42 0.0 2.0",
    "xcore.xota.xm5 settled 0.1 3.5 3.58",
]

# the clamped tail puts the whole supply across the tail source and its clamp
CLAMPED_TAIL = [
    "xcore.xota.xm0 normal 1.0 0.5 1.2",
    "xcore.xota.xm0 powerdown 0.0 3.601 3.601",
    "xcore.xota.xm0 transition 1.0 3.604 3.601",
    "xcore.xota.xm0 settled 0.0 3.6 3.6",
    "xcore.xota.xmc5 normal 0.0 2.1 2.1",
    "xcore.xota.xmc5 powerdown 3.6 3.601 0.001",
    "xcore.xota.xmc5 transition 3.6 3.601 3.551",
    "xcore.xota.xmc5 settled 3.6 3.6 0.0",
    "xcore.xota.xmc6 normal 0.0 0.75 0.75",
    "xcore.xota.xmc6 powerdown 3.6 3.6 0.0",
    "xcore.xota.xmc6 transition 3.6 3.735 3.551",
    "xcore.xota.xmc6 settled 3.6 3.6 0.0",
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
    assert deck.count("let vgs = vecmax(mask*abs(v(xdut.xcore.n1)))") == 2
    assert deck.count("let vgd = vecmax(mask*abs(v(inp) - v(xdut.xcore.n1)))") == 2
    assert deck.count("let vds = vecmax(mask*abs(v(xdut.xcore.n1) - v(avdd)))") == 2
    assert deck.count('echo "xcore.xl1.xm1 $state $&vgs $&vgd $&vds" >> stress.txt') == 2
    assert 'echo "xm3 $state' in deck
    assert "xr1" not in deck
    assert ".param vsig=0.525 " in deck
    assert "xdut inp inn outp outn vocm iref pd avdd 0 gopeli" in deck


def test_deck_lists_settled_powerdown_from_operating_point(tmp_path):
    deck = stress.write_deck(write_cells(tmp_path))
    lines = deck.splitlines()
    assert "VPD pdsource 0 dc {vdd} pwl(0 0 3e-05 0 3.001e-05 {vdd} 8e-05 {vdd} 8.001e-05 0)" in lines
    settled = lines.index("set state = settled")
    assert lines.index("op") < settled < lines.index("tran 10n 0.00012 0 20n")
    assert lines.index('echo "supply $&supply" > stress.txt') < settled
    assert 'echo "xm3 $state $&vgs $&vgd $&vds" >> stress.txt' in lines[settled:lines.index("tran 10n 0.00012 0 20n")]
    assert "foreach state normal powerdown transition" in lines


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
        "stress_unlisted = 5",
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
    assert re.search(r"xcore\.xota\.xm5 +settled .*NOT LISTED", log)
    assert re.search(r"xbias\.xmk1 +settled .*clamp", log)
    assert not re.search(r"xcore\.xota\.xm5 +(normal|powerdown)", log)


@pytest.mark.parametrize("order", [1, -1])
def test_clamped_tail_is_listed(tmp_path, order):
    listing = tmp_path / "stress.txt"
    listing.write_text("\n".join(HEADER + CLAMPED_TAIL[::order]) + "\n")
    result = run("listing", str(listing))
    assert result.returncode == 0, result.stderr
    assert "stress_unlisted = 0" in result.stdout.splitlines()
    for state in ("powerdown", "transition", "settled"):
        assert re.search(rf"xcore\.xota\.xm0 +{state} .*tail source", result.stderr)
    assert re.search(r"xcore\.xota\.xmc5 +transition .*clamp on TAIL", result.stderr)
    assert re.search(r"xcore\.xota\.xmc6 +transition .*clamp on F1 or F2", result.stderr)


def test_new_clamps_listed_like_the_others():
    for state in ("powerdown", "settled"):
        for device in ("xcore.xota.xmc5", "xcore.xota.xmc6", "xcore.xota.xmc7", "xcore.xota.xmc1"):
            assert stress.EXCEPTIONS[(device, state)] == stress.CLAMP
        for device in ("xcore.xota.xm7", "xcore.xota.xm8", "xbias.xmb1", "xbias.xmb7"):
            assert (device, state) in stress.EXCEPTIONS
        assert stress.EXCEPTIONS[("xcore.xota.xm0", state)] == stress.TAIL_SOURCE
    assert ("xcore.xota.xm0", "normal") not in stress.EXCEPTIONS


def test_signoff_dir_default(tmp_path):
    (tmp_path / "stress.txt").write_text("\n".join(HEADER + ROWS[:4]) + "\n")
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
    "\n".join(HEADER + [row for row in ROWS if " settled " not in row]),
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


HOT_ROWS = [row.replace("xbias.xmk1 normal 0.0 1.33 3.4", "xbias.xmk1 normal 0.0 1.33 3.5")
            .replace("xcore.xota.xm5 settled 0.1 3.5 3.58", "xcore.xota.xm5 settled 0.1 3.1 3.2") for row in ROWS]


def write_runs(tmp_path, hot=HOT_ROWS):
    runs = []
    for label, rows in (("-40", ROWS), ("105", hot)):
        folder = tmp_path / label
        folder.mkdir()
        (folder / "stress.txt").write_text("\n".join(HEADER + rows) + "\n")
        runs.append((label, folder / "stress.txt"))
    return runs


def test_document_marks_exceptions(tmp_path):
    text = stress.document(write_runs(tmp_path), "ff_cold")
    flat = " ".join(text.split())
    assert f"wrote in {tmp_path / '-40'} and {tmp_path / '105'}." in flat
    assert "across the PD edges at ff_cold, at -40 C and 105 C." in flat
    assert "At -40 C, AVDD was 3.60 V and the differential output peaked at 1.990 V" in flat
    assert ("3 in normal operation, 3 in power-down, 3 in PD transition and 3 in settled power-down exceed 3.3 V. "
            "5 of them") in flat
    assert ("3 in normal operation, 3 in power-down, 3 in PD transition and 2 in settled power-down exceed 3.3 V. "
            "4 of them") in flat
    lines = text.splitlines()
    header = lines.index("   * - Device")
    assert lines[header:header + 9] == [
        "   * - Device",
        "     - State",
        "     - VGS at -40 C",
        "     - VGD at -40 C",
        "     - VDS at -40 C",
        "     - VGS at 105 C",
        "     - VGD at 105 C",
        "     - VDS at 105 C",
        "     - Exception",
    ]
    start = lines.index("   * - xbias.xmk1")
    assert lines[start:start + 18] == [
        "   * - xbias.xmk1",
        "     - normal",
        "     - 0.000",
        "     - 1.330",
        "     - 3.400",
        "     - 0.000",
        "     - 1.330",
        "     - 3.500",
        "     - not listed",
        "   * - xbias.xmk1",
        "     - power-down",
        "     - 3.580",
        "     - 3.590",
        "     - 0.010",
        "     - 3.580",
        "     - 3.590",
        "     - 0.010",
        f"     - {stress.CLAMP}",
    ]
    settled = lines.index("     - settled power-down", lines.index("   * - xcore.xota.xm5"))
    assert lines[settled + 1:settled + 8] == [
        "     - 0.100",
        "     - 3.500",
        "     - 3.580",
        "     - 0.100",
        "     - 3.100",
        "     - 3.200",
        "     - not listed",
    ]
    assert lines.count("     -") == 7


def test_document_of_unlike_runs_fails(tmp_path):
    with pytest.raises(stress.StressError, match="other devices"):
        stress.document(write_runs(tmp_path, hot=ROWS[:4]), "ff_cold")


def test_document_of_missing_listing_fails(tmp_path):
    result = run("table", "--corner", "ff_cold", "--run", "-40", str(tmp_path / "stress.txt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "gopeli.stress: error" in result.stderr


def test_document_command_reads_both_runs(tmp_path):
    (cold, cold_path), (hot, hot_path) = write_runs(tmp_path)
    result = run("table", "--corner", "ff_cold", "--run", cold, str(cold_path), "--run", hot, str(hot_path))
    assert result.returncode == 0, result.stderr
    assert "     - VDS at 105 C" in result.stdout.splitlines()
