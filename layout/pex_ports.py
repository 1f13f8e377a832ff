"""A cell's simulated netlist from its flat extraction: the top subcircuit renamed, ports checked.

    python3 layout/pex_ports.py [--merge] [--hier SCHEMATIC] OUT CELL PORT...

Reads OUT/pex/CELL_flat.spice (layout/robeh_mult_pex.tcl) and writes OUT/CELL.pex.spice, whose
subcircuit CELL has exactly the ports PORT... in that order; a missing file or a port missing or
out of order stops it with exit 1 and no file written.

--hier also keeps CELL's subcircuits as SCHEMATIC has them (robeh_clamp: its sense and its shunt,
which the loop bench instantiates apart): each subcircuit that SCHEMATIC's CELL instantiates is
read from its own flat extraction OUT/pex/SUB_flat.spice, with SCHEMATIC's ports for it, and
written before CELL. CELL stays the flat extraction of the whole cell; Magic's names of its
subcells' nets (xsense.REF) are written xsense_REF, as signoff names the inner nets of an
extracted cell when a deck probes v(xdut.xsense.ref).

--merge joins the fingers of one device, as the schematic writes them: MOS instances of one
model, gate, bulk, length and finger width between the same two nodes (drain and source either
way round) become one instance with w the sum, nf the count, and each side's diffusion area and
perimeter the sum over the fingers of that side. Magic writes each finger as its own instance, so
a 48-finger switch costs the chain's transients 48 device evaluations where the schematic costs
one; the currents and junction charges are the same sums.
"""
import re
import sys
from pathlib import Path


def fail(msg):
    sys.exit(f"pex_ports: {msg}")


PARAM = re.compile(r"(\w+)=(\S+)")


def merge_fingers(text):
    """The --merge rule on a flat netlist's text; other lines are kept as they are."""
    groups, order, keep = {}, [], []
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] in "xX" and len(f) >= 6 and "sky130_fd_pr__" in f[5] and "fet" in f[5]:
            d, g, s_, b, model = f[1:6]
            par = dict(PARAM.findall(" ".join(f[6:])))
            if not {"w", "l", "ad", "as", "pd", "ps"} <= set(par) or "nf" in par or "m" in par:
                fail(f"unread MOS instance: {line}")
            key = (model, g, b, par["l"], par["w"], frozenset((d, s_)))
            if key not in groups:
                groups[key] = {"d": d, "s": s_, "n": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                order.append(key)
                keep.append(key)
            gr = groups[key]
            same = d == gr["d"]
            gr["n"] += 1
            gr["ad"] += float(par["ad"] if same else par["as"])
            gr["pd"] += float(par["pd"] if same else par["ps"])
            gr["as"] += float(par["as"] if same else par["ad"])
            gr["ps"] += float(par["ps"] if same else par["pd"])
        else:
            keep.append(line)
    out = []
    for k, item in enumerate(keep):
        if isinstance(item, tuple):
            model, g, b, l_, w = item[0], item[1], item[2], item[3], item[4]
            gr = groups[item]
            out.append(f"XM{k} {gr['d']} {g} {gr['s']} {b} {model} w={float(w) * gr['n']:.6g} l={l_} "
                       f"nf={gr['n']} ad={gr['ad']:.6g} as={gr['as']:.6g} pd={gr['pd']:.6g} ps={gr['ps']:.6g}")
        else:
            out.append(item)
    return "\n".join(out) + "\n", len(order)


def flat_cell(out, cell, ports, merge):
    """CELL's subcircuit from its flat extraction, renamed, its ports checked (and merged)."""
    flat = out / "pex" / f"{cell}_flat.spice"
    if not flat.is_file():
        fail(f"{flat} is missing (run make layout)")
    text = flat.read_text()
    heads = re.findall(rf"^\.subckt\s+{cell}_flat\b(.*)$", text, re.M | re.I)
    if len(heads) != 1:
        fail(f"{flat} holds {len(heads)} subcircuits {cell}_flat, not one")
    if heads[0].split() != ports:
        fail(f"{flat}: ports {heads[0].split()}, expected {ports} in that order")
    text = re.sub(rf"^(\.subckt\s+){cell}_flat\b", rf"\g<1>{cell}", text, count=1, flags=re.M | re.I)
    head = (f"* {cell} as drawn: Magic's extraction (devices, capacitance) of its GDS (make layout);\n"
            f"* written by layout/pex_ports.py\n")
    if merge:
        text, n = merge_fingers(text)
        head += f"* fingers merged (--merge): {n} MOS instance(s)\n"
    return head + text


def hier_cell(out, cell, ports, merge, schematic):
    """--hier: CELL's subcircuits from their own extractions, then CELL's flat extraction."""
    text = Path(schematic).read_text()
    heads = {m[0].lower(): m[1].split() for m in re.findall(r"^\.subckt\s+(\S+)(.*)$", text, re.M | re.I)}
    body = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends\b", text, re.M | re.I | re.S)
    if not body:
        fail(f"{schematic} has no subcircuit {cell}")
    subs = [ln.split()[-1] for ln in body.group(1).splitlines() if ln[:1] in ("x", "X")]
    if not subs or any(sub.lower() not in heads for sub in subs):
        fail(f"{schematic}: {cell} instantiates no subcircuit of its own file")
    parts = [flat_cell(out, sub, heads[sub.lower()], merge) for sub in subs]
    top = re.sub(r"(?<![\w.])([xX]\w*)\.(\w+)", r"\1_\2", flat_cell(out, cell, ports, merge))
    return "\n".join(parts + [top])


def main():
    args = sys.argv[1:]
    merge = "--merge" in args
    args = [a for a in args if a != "--merge"]
    schematic = None
    if "--hier" in args:
        k = args.index("--hier")
        if k + 1 >= len(args):
            fail("--hier needs the schematic")
        schematic = args[k + 1]
        del args[k:k + 2]
    if len(args) < 3:
        fail("usage: pex_ports.py [--merge] [--hier SCHEMATIC] OUT CELL PORT...")
    out, cell, ports = Path(args[0]), args[1], args[2:]
    text = hier_cell(out, cell, ports, merge, schematic) if schematic else flat_cell(out, cell, ports, merge)
    (out / f"{cell}.pex.spice").write_text(text)
    print(f"pex_ports: wrote {out / f'{cell}.pex.spice'} (.subckt {cell} {' '.join(ports)})")


if __name__ == "__main__":
    main()
