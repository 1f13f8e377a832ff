"""robeh_mult's simulated netlist: Magic's extraction with each pocket's junction from the kit.

    python3 layout/robeh_mult_pockets.py [build/layout]

Reads OUT/pex/robeh_mult_flat.spice and .ext (layout/robeh_mult_pex.tcl), OUT/robeh_mult.pockets
and OUT/robeh_mult.drawn (layout/robeh_mult.tcl); writes OUT/robeh_mult.pex.spice (subcircuit
robeh_mult RF VOUT VSS) and OUT/robeh_mult.geom, the pocket as Magic measured it and the RF
rail as drawn, for the design script (design/robeh_cells.py reads it).

Magic's sky130A tech extracts the p-well to deep-n-well junction as 0.12 fF/um2 of area only
(`defaultoverlap pwell well dnwell dwell 120`), about a third of the kit's junction with its
sidewall. Here that share leaves Magic's capacitor from each pocket's p-well to its deep n-well,
and a capacitor equal to the kit's pw2dn junction (models_diodes.spice,
sky130_fd_pr__model__parasitic__diode_pw2dn) over the pocket's area and perimeter as Magic
measured them, at its reverse bias with VOUT = 1.0 V and stage node k at k/N V, takes its place.
The junction is linear here. The kit's diode device stops the chain's RF transient on "timestep
too small" (its series resistance, 900e-12 ohm um2, is some 40 pohm a pocket); with that
resistance left out, the kit's junction model gave the sense bench's V_L within 3 mV of this
netlist at typ.

Each value is numeric (the sign-off reads it): the junction at 27 C and the typical process. The
corner enters as the kit's own factors: scale = sw_func_pw_dnw_cj (both the area and the sidewall
capacitance of pw2dn are proportional to it), and tc1, tc2 through the junction's values at -40,
27 and 85 C (the corners' temperatures, where they are exact).
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pex_ports import sort_caps  # noqa: E402

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
V_L = 1.0           # V, output at which the pockets are biased: the specification's 1.0 V
MAGIC_AREA_CAP = 0.12e-15   # F/um2, what Magic extracts for the same junction
# pw2dn of the kit at the typical process (sw_func_pw_dnw_cj = 1); ngspice evaluates it at
# TNOM = 27 C (the model's tref is not an ngspice diode parameter), with tlevc = 1: cj, cjsw,
# pb and php linear in T - TNOM
CJ, MJ, PB, CTA, TPB = 3.824e-16, 0.33982, 0.58758, 0.0016157, 0.0025003      # per um2
CJSW, MJSW, PHP, CTP, TPHP = 3.743e-16, 0.23357, 0.5348, 0.0008, 0.001675     # per um
TNOM = 27.0
T_CORNERS = (-40.0, 27.0, 85.0)


def fail(msg):
    sys.exit(f"robeh_mult_pockets: {msg}")


def junction(area, perim, v_r, temp):
    dt = temp - TNOM
    return (area * CJ * (1 + CTA * dt) / (1 + v_r / (PB - TPB * dt)) ** MJ
            + perim * CJSW * (1 + CTP * dt) / (1 + v_r / (PHP - TPHP * dt)) ** MJSW)


def junction_line(name, a, b, area, perim, v_r):
    """Capacitor of the kit's junction: value at 27 C, tc1 and tc2 exact at the corners' temperatures."""
    c0 = junction(area, perim, v_r, TNOM)
    (t1, t2), (r1, r2) = [T_CORNERS[0], T_CORNERS[2]], [junction(area, perim, v_r, t) / c0 - 1
                                                          for t in (T_CORNERS[0], T_CORNERS[2])]
    d1, d2 = t1 - TNOM, t2 - TNOM
    tc2 = (r1 / d1 - r2 / d2) / (d1 - d2)
    tc1 = r1 / d1 - tc2 * d1
    worst = max(abs(c0 * (1 + tc1 * (t - TNOM) + tc2 * (t - TNOM) ** 2) / junction(area, perim, v_r, t) - 1)
                for t in range(-40, 86))
    if worst > 0.005:
        fail(f"{name}: the quadratic temperature law is {100 * worst:.2f} % off the junction")
    return f"{name} {a} {b} {c0 * 1e15:.6g}f tc1={tc1:.6g} tc2={tc2:.6g} scale={{sw_func_pw_dnw_cj}}"


def main():
    ext = OUT / "pex" / "robeh_mult_flat.ext"
    spice = OUT / "pex" / "robeh_mult_flat.spice"
    drawn_file = OUT / "robeh_mult.pockets"
    for f in (ext, spice, drawn_file, OUT / "robeh_mult.drawn"):
        if not f.exists():
            fail(f"{f} is missing (run make layout)")
    lines = ext.read_text().splitlines()
    scale = next((l.split() for l in lines if l.startswith("scale ")), None)
    if scale is None:
        fail(f"no scale line in {ext}")
    unit = float(scale[3]) * 1e-8          # um per .ext length unit
    # node records: name, R, C, x, y, type, then (area, perimeter) per resist class; the first
    # two classes of the sky130A tech are (pwell, isosub) and dnwell
    pwell, dnw = {}, []
    for l in lines:
        if not l.startswith(("node ", "substrate ")):
            continue
        f = l.split()
        name = f[1].strip('"')
        area, perim = float(f[7]) * unit ** 2, float(f[8]) * unit
        if area > 0:
            pwell[name] = (area, perim)
        if float(f[9]) > 0:
            dnw.append(name)
    if len(dnw) != 1:
        fail(f"expected every pocket's deep n-well on one net, found {dnw or 'none'}")
    well = dnw[0]
    drawn = {}
    for l in drawn_file.read_text().splitlines():
        if l.startswith("#") or not l.strip():
            continue
        dev, node, a, p = l.split()
        drawn[node] = (float(a), float(p))
    n = len(drawn)
    if sorted(pwell) != sorted(drawn):
        fail(f"pockets extracted on {sorted(pwell)}, drawn on {sorted(drawn)}")
    # Magic's capacitors in one order (layout/pex_ports.py sort_caps): the same netlist from
    # every build of the drawing
    text = sort_caps(spice.read_text())
    if ".subckt robeh_mult_flat RF VOUT VSS" not in text:
        fail(f"{spice} lacks the subcircuit robeh_mult_flat RF VOUT VSS")
    caps = {}
    for l in text.splitlines():
        f = l.split()
        if len(f) >= 4 and f[0].startswith("C") and f[3].endswith("f"):
            caps[frozenset(f[1:3])] = (l, float(f[3][:-1]) * 1e-15)
    extra = []
    for node in sorted(pwell, key=lambda s: (s != "VSS", s)):
        area, perim = pwell[node]
        a0, p0 = drawn[node]
        if abs(area - a0) > 0.01 * a0 or abs(perim - p0) > 0.01 * p0:
            fail(f"pocket on {node}: Magic's p-well {area:.2f} um2, {perim:.2f} um; drawn "
                 f"{a0:.2f} um2, {p0:.2f} um")
        m = re.fullmatch(r"n(\d+)", node)
        k = 0 if node == "VSS" else int(m.group(1)) if m else None
        if k is None:
            fail(f"pocket on an unknown net {node}")
        v_r = V_L * (1.0 - k / n)
        key = frozenset((node, well))
        if key not in caps or caps[key][1] < MAGIC_AREA_CAP * area:
            fail(f"Magic's capacitor from {node} to {well} is missing or below its p-well share")
        line, c = caps[key]
        f = line.split()
        text = text.replace(line + "\n", f"{f[0]} {f[1]} {f[2]} {(c - MAGIC_AREA_CAP * area) * 1e15:.6g}f"
                            f" $ less the p-well junction, {MAGIC_AREA_CAP * area * 1e15:.4g}f\n", 1)
        extra.append(f"* pocket on {node}: {area:.2f} um2, {perim:.2f} um, reverse bias {v_r:.4f} V")
        extra.append(junction_line(f"Cpw_{node}", node, well, area, perim, v_r))
    text = text.replace(".subckt robeh_mult_flat", ".subckt robeh_mult")
    head = ("* robeh_mult as drawn: Magic's extraction (devices, capacitance) of robeh_mult.gds (make layout)\n"
            "* with each pocket's p-well to deep n-well junction from the kit's pw2dn at the corner,\n"
            f"* linear at its reverse bias with VOUT = {V_L} V; written by layout/robeh_mult_pockets.py\n")
    text = text.replace(".ends", "\n".join(extra) + "\n.ends", 1)
    (OUT / "robeh_mult.pex.spice").write_text(head + text)
    sizes = {(round(a, 3), round(p, 3)) for a, p in pwell.values()}
    if len(sizes) != 1:
        fail(f"the pockets are not alike: {sorted(sizes)}")
    (area, perim), = sizes
    drawn_geo = {}
    for l in (OUT / "robeh_mult.drawn").read_text().splitlines():
        if "=" in l and not l.startswith("#"):
            k, v = l.split("=")
            drawn_geo[k.strip()] = float(v)
    if "rf_rail_len_um" not in drawn_geo:
        fail(f"no rf_rail_len_um in {OUT / 'robeh_mult.drawn'}")
    (OUT / "robeh_mult.geom").write_text(
        "# robeh_mult: each pocket's p-well as Magic measured it, the RF rail as drawn "
        "(written by layout/robeh_mult_pockets.py)\n"
        f"pocket_area_um2 = {area:.4f}\npocket_perim_um = {perim:.4f}\n"
        f"rail_len_um = {drawn_geo['rf_rail_len_um']:.3f}\n")
    print(f"robeh_mult_pockets: {len(extra) // 2} pockets on {well}, wrote {OUT / 'robeh_mult.pex.spice'}")


if __name__ == "__main__":
    main()
