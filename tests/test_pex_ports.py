"""layout/pex_ports.py on small flat netlists with known answers, no Magic: the --xhigh-tc rule
(res_xhigh_po lengths times the corner's xhigh_tc, as the schematic writes them), the --series
rule (units in series joined, their inner nodes' capacitors shared between the ends), the --hier
rule (a cell's halves beside its whole flat extraction, for the clamp's loop bench), and the
rename and port check that every drawn cell's extraction goes through."""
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


CHAIN = """.subckt robeh_y_flat A B M VSS
X0 A n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X1 n1 n2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=20
X2 n2 B VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
X3 B m1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=5
X4 m1 M VSS sky130_fd_pr__res_xhigh_po_0p35 l=5
X5 m1 VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 n1 VSS 6f
C1 n2 VSS 6f
C2 n1 n2 1f
C3 m1 VSS 2f
.ends
"""


def test_series_joins_a_chain_and_shares_its_capacitors():
    """A - 10 - n1 - 20 - n2 - 30 - B becomes one 60 um unit; n1 sits 1/6 of the way from A, n2
    half way: C0 gives 5 fF to A and 1 fF to B, C1 3 fF to each (8 and 4 fF to VSS), C2 (n1 to
    n2) keeps its share across the ends, 5/6 x 1/2 + 1/6 x 1/2 = 0.5 fF. m1 carries a transistor, so B - m1 - M stays
    two units, and C3 stays as it was."""
    text, n, m = pex_ports.merge_series(CHAIN, {"A", "B", "M", "VSS"})
    lines = text.splitlines()
    res = sorted(l.split(None, 1)[1] for l in lines if "res_xhigh_po" in l)
    assert (n, m) == (5, 3)
    assert res == ["A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=60",
                   "B m1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=5",
                   "m1 M VSS sky130_fd_pr__res_xhigh_po_0p35 l=5"]
    caps = {}
    for l in lines:
        f = l.split()
        if f and f[0][0] == "C":
            caps[tuple(sorted(f[1:3]))] = float(f[3].rstrip("f"))
    assert caps[("A", "VSS")] == pytest.approx(8.0)
    assert caps[("B", "VSS")] == pytest.approx(4.0)
    assert caps[("A", "B")] == pytest.approx(0.5)
    assert caps[("VSS", "m1")] == pytest.approx(2.0)
    assert "X5 m1 VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15" in lines


SCHEM = """* robeh_y: two halves joined at G
.subckt robeh_y A VSS
xs A G VSS robeh_y_s
xh A G VSS robeh_y_h
.ends robeh_y
.subckt robeh_y_s A G VSS
.ends robeh_y_s
.subckt robeh_y_h A G VSS
.ends robeh_y_h
"""


def _flat(name, ports, body):
    return f"* NGSPICE file created from {name}_flat.ext\n\n.subckt {name}_flat {ports}\n{body}.ends\n"


def test_hier_writes_the_halves_before_the_whole_cell(tmp_path):
    """--hier: each half from its own flat extraction with the schematic's ports, then the whole
    cell's flat extraction, whose subcell nets xs.R become xs_R; a half missing stops it."""
    (tmp_path / "pex").mkdir()
    (tmp_path / "pex" / "robeh_y_s_flat.spice").write_text(
        _flat("robeh_y_s", "A G VSS", "X0 G R VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"))
    (tmp_path / "pex" / "robeh_y_flat.spice").write_text(
        _flat("robeh_y", "A VSS", "X0 xs.G xs.R VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
              "X1 A xs.G VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.15 ad=3.6 as=3.6 pd=25.6 ps=25.6\n"
              "C0 xs.G VSS 3.3f\n"))
    (tmp_path / "robeh_y.spice").write_text(SCHEM)
    script = os.path.join(LAYOUT, "pex_ports.py")
    args = [sys.executable, script, "--hier", str(tmp_path / "robeh_y.spice"), str(tmp_path), "robeh_y", "A", "VSS"]
    bad = subprocess.run(args, capture_output=True, text=True)
    assert bad.returncode != 0 and "robeh_y_h_flat.spice is missing" in bad.stderr
    (tmp_path / "pex" / "robeh_y_h_flat.spice").write_text(
        _flat("robeh_y_h", "A G VSS", "X0 A G VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.15 ad=3.6 as=3.6 pd=25.6 ps=25.6\n"))
    subprocess.run(args, check=True, capture_output=True)
    out = (tmp_path / "robeh_y.pex.spice").read_text().splitlines()
    heads = [ln for ln in out if ln.startswith(".subckt")]
    assert heads == [".subckt robeh_y_s A G VSS", ".subckt robeh_y_h A G VSS", ".subckt robeh_y A VSS"]
    assert "X0 xs_G xs_R VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58" in out
    assert "C0 xs_G VSS 3.3f" in out


def test_sort_caps_gives_one_order_for_any_order_of_the_same_capacitors():
    """Magic writes the same capacitors in another order on each build: sorted by their two nodes
    and value and renumbered, two orders give one text; the devices keep their place and order,
    and a capacitor's trailing words (a comment) stay with it."""
    head = ".subckt robeh_x A B VSS\nX0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"
    caps = ["C0 B VSS 2f", "C1 A VSS 1.5f $ a note", "C2 VSS A 0.5f", "C3 A B 1p"]
    one = pex_ports.sort_caps(head + "\n".join(caps) + "\n.ends\n")
    two = pex_ports.sort_caps(head + "\n".join(reversed(caps)) + "\n.ends\n")
    assert one == two
    assert one.splitlines() == [
        ".subckt robeh_x A B VSS",
        "X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1",
        "C0 A B 1p",
        "C1 VSS A 0.5f",
        "C2 A VSS 1.5f $ a note",
        "C3 B VSS 2f",
        ".ends",
    ]
