"""A cell's simulated netlist from its flat extraction: the top subcircuit renamed, ports checked.

    python3 layout/pex_ports.py OUT CELL PORT...

Reads OUT/pex/CELL_flat.spice (layout/robeh_mult_pex.tcl) and writes OUT/CELL.pex.spice, whose
subcircuit CELL has exactly the ports PORT... in that order; a missing file or a port missing or
out of order stops it with exit 1 and no file written.
"""
import re
import sys
from pathlib import Path


def fail(msg):
    sys.exit(f"pex_ports: {msg}")


def main():
    if len(sys.argv) < 4:
        fail("usage: pex_ports.py OUT CELL PORT...")
    out, cell, ports = Path(sys.argv[1]), sys.argv[2], sys.argv[3:]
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
    head = (f"* {cell} as drawn: Magic's extraction (devices, capacitance) of {cell}.gds (make layout);\n"
            f"* written by layout/pex_ports.py\n")
    (out / f"{cell}.pex.spice").write_text(head + text)
    print(f"pex_ports: wrote {out / f'{cell}.pex.spice'} (.subckt {cell} {' '.join(ports)})")


if __name__ == "__main__":
    main()
