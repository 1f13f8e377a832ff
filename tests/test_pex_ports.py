"""layout/pex_ports.py on small flat netlists with known answers, no Magic: the --xhigh-tc rule
(res_xhigh_po lengths times the corner's xhigh_tc, as the schematic writes them) and the rename
and port check that every drawn cell's extraction goes through."""
import os
import subprocess
import sys

import pytest

LAYOUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout")
sys.path.insert(0, LAYOUT)
import pex_ports  # noqa: E402

FLAT = """* NGSPICE file created from robeh_x_flat.ext - technology: sky130A

.subckt robeh_x_flat A B VSS
X0 A n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=116.25
X1 n1 B VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.35503k
X2 B n2 VSS sky130_fd_pr__res_high_po_0p35 l=20
X3 n2 A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
C0 A VSS 1.5f
.ends
"""


def test_xhigh_tc_scales_only_xhigh_lengths():
    """116.25 um and Magic's 1.35503k (1355.03 um) become {116.25*xhigh_tc} and
    {1355.03*xhigh_tc}; the high_po resistor, the MOS (its l=4 too) and the capacitor are kept."""
    text, n = pex_ports.xhigh_tc(FLAT)
    lines = text.splitlines()
    assert n == 2
    assert "X0 A n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l={116.25*xhigh_tc}" in lines
    assert "X1 n1 B VSS sky130_fd_pr__res_xhigh_po_0p35 l={1355.03*xhigh_tc}" in lines
    for keep in FLAT.splitlines()[5:9]:
        assert keep in lines


def test_xhigh_tc_refuses_an_unread_length():
    with pytest.raises(SystemExit):
        pex_ports.xhigh_tc("X0 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l={2*L}\n")


def test_main_renames_checks_ports_and_sets_the_default(tmp_path):
    """The written netlist: the subcircuit renamed robeh_x with its ports, .param xhigh_tc = 1 ahead
    of it (the corner's value follows in every run), the lengths scaled; a wrong port order
    writes nothing."""
    (tmp_path / "pex").mkdir()
    (tmp_path / "pex" / "robeh_x_flat.spice").write_text(FLAT)
    script = os.path.join(LAYOUT, "pex_ports.py")
    bad = subprocess.run([sys.executable, script, "--xhigh-tc", str(tmp_path), "robeh_x", "B", "A", "VSS"],
                         capture_output=True, text=True)
    assert bad.returncode != 0 and not (tmp_path / "robeh_x.pex.spice").exists()
    subprocess.run([sys.executable, script, "--xhigh-tc", str(tmp_path), "robeh_x", "A", "B", "VSS"],
                   check=True, capture_output=True)
    out = (tmp_path / "robeh_x.pex.spice").read_text().splitlines()
    head = out.index(".subckt robeh_x A B VSS")
    assert ".param xhigh_tc = 1" in out[:head]
    assert "X1 n1 B VSS sky130_fd_pr__res_xhigh_po_0p35 l={1355.03*xhigh_tc}" in out
