"""matchcap: the extracted match's capacitance from RF to VSS against its schematic's, at 900 MHz.

A command bench of signoff/match.toml (cell robeh_match): one ngspice .ac run at 900 MHz holding
two copies side by side, each with RF at 0 V DC driven by 1 V AC and VSS = 0: the netlist that
signoff simulates ($SIGNOFF_NETLIST, the extraction) and cells/robeh_match.spice, its subcircuit
renamed robeh_match_sch in this deck. C = -Im(I_RF)/(2 pi f) for each; it prints

    c_extracted_ff = ...   c_schematic_ff = ...   err_pct = 100 (extracted - schematic)/schematic

and c_rf_parasitic_ff, the sum of the plain capacitors on RF in the extraction (beside the MIM
device): Magic's capacitance of the RF node to the substrate, which the cell ties to VSS, so it
is told apart from the MIM but not from a coupling to the bottom plate. A missing file, a failed
run or an unread line gives no figure and exit 1.
"""
import re
from pathlib import Path

from multcap import F_RF, ac_cap, env, fail, figure, spice

BENCH = "matchcap"
SCHEMATIC = Path("cells/robeh_match.spice")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


def value(text):
    """A SPICE number (1.43f, 2e-15, 3meg) in SI units; None if it is not one."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", text.lower())
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0) if m else None


def subckt(text, name, where):
    """Ports and body lines of subcircuit NAME in TEXT (continuation lines joined)."""
    m = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends\b", text.replace("\n+", " "),
                  re.M | re.I | re.S)
    if not m:
        fail(f"no subcircuit {name} in {where}", BENCH)
    return m.group(1).split(), m.group(2).splitlines()


def cap_against_schematic(bench, cell, pin, schematic):
    """A two-port cell's PIN-to-VSS capacitance at F_RF, extraction and schematic side by side.

    The netlist that signoff simulates must hold CELL with ports PIN VSS and at least one plain
    capacitor on PIN (Magic's parasitics); SCHEMATIC holds CELL once, renamed CELL_sch in the
    deck. Returns (c_extracted_ff, c_schematic_ff, the sum of the plain capacitors on PIN in F);
    any missing part stops the bench (fail)."""
    corner, header, netlist, work = env(bench)
    ports, body = subckt(Path(netlist).read_text(), cell, netlist)
    if ports != [pin, "VSS"]:
        fail(f"{cell} in {netlist} has ports {ports}, not {pin} VSS", bench)
    para = []
    for line in body:
        f = line.split()
        if f and f[0][0] in "cC" and pin in f[1:3]:
            c = value(f[3]) if len(f) > 3 else None
            if c is None:
                fail(f"unread capacitor on {pin} in {netlist}: {line}", bench)
            para.append(c)
    if not para:
        fail(f"no parasitic capacitor on {pin} in {netlist}: not an extraction with capacitance", bench)
    if not schematic.is_file():
        fail(f"{schematic} is missing", bench)
    sch = schematic.read_text()
    subckt(sch, cell, schematic)
    sch, n = re.subn(rf"^(\.subckt\s+{cell})\b", r"\1_sch", sch, flags=re.M | re.I)
    sch = re.sub(rf"^(\.ends\s+{cell})\b", r"\1_sch", sch, flags=re.M | re.I)
    if n != 1:
        fail(f"{schematic} holds {n} subcircuits {cell}, not one", bench)
    figs = spice(bench, f"""* {bench}: {pin}-to-VSS capacitance of {cell} at {F_RF / 1e6:g} MHz, extracted and schematic
* {schematic}, its subcircuit renamed {cell}_sch
{sch}
xext pe 0 {cell}
xsch ps 0 {cell}_sch
vpe pe 0 dc 0 ac 1
vps ps 0 dc 0 ac 1
.control
ac lin 1 {F_RF:g} {F_RF:g}
{ac_cap("c_ext", "vpe")}
{ac_cap("c_sch", "vps")}
.endc
.end
""", work)
    c_ext = figure(bench, figs, "c_ext")
    c_sch = figure(bench, figs, "c_sch")
    if not (c_ext > 0 and c_sch > 0):
        fail(f"not capacitive: extracted {c_ext} fF, schematic {c_sch} fF", bench)
    return c_ext, c_sch, sum(para)


def main():
    c_ext, c_sch, para = cap_against_schematic(BENCH, "robeh_match", "RF", SCHEMATIC)
    print(f"c_extracted_ff = {c_ext:.4f}")
    print(f"c_schematic_ff = {c_sch:.4f}")
    print(f"c_rf_parasitic_ff = {para * 1e15:.4f}")
    print(f"err_pct = {100.0 * (c_ext - c_sch) / c_sch:.3f}")


if __name__ == "__main__":
    main()
