"""storecap: the extracted store's capacitance from VOUT to VSS against its schematic's.

A command bench of signoff/store.toml (cell robeh_store): one ngspice .ac run at 900 MHz (the
ripple that the store takes from the multiplier) holding two copies side by side, each with VOUT
at 0 V DC driven by 1 V AC and VSS = 0: the netlist that signoff simulates ($SIGNOFF_NETLIST, the
extraction) and cells/robeh_store.spice, its subcircuit renamed robeh_store_sch in this deck.
C = -Im(I_VOUT)/(2 pi f) for each; it prints

    c_extracted_pf = ...   c_schematic_pf = ...   err_pct = 100 (extracted - schematic)/schematic

and c_vout_parasitic_ff, the sum of the plain capacitors on VOUT in the extraction (beside the
MIM devices): Magic's capacitance of the top plates' metal 4 and the VOUT bar to the bottom-plate
plane and the substrate, both VSS. A missing file, a failed run or an unread line gives no figure
and exit 1.
"""
import re
from pathlib import Path

from matchcap import subckt, value
from multcap import F_RF, ac_cap, env, fail, figure, spice

BENCH = "storecap"
SCHEMATIC = Path("cells/robeh_store.spice")


def main():
    corner, header, netlist, work = env(BENCH)
    ports, body = subckt(Path(netlist).read_text(), "robeh_store", netlist)
    if ports != ["VOUT", "VSS"]:
        fail(f"robeh_store in {netlist} has ports {ports}, not VOUT VSS", BENCH)
    para = []
    for line in body:
        f = line.split()
        if f and f[0][0] in "cC" and "VOUT" in f[1:3]:
            c = value(f[3]) if len(f) > 3 else None
            if c is None:
                fail(f"unread capacitor on VOUT in {netlist}: {line}", BENCH)
            para.append(c)
    if not para:
        fail(f"no parasitic capacitor on VOUT in {netlist}: not an extraction with capacitance", BENCH)
    if not SCHEMATIC.is_file():
        fail(f"{SCHEMATIC} is missing", BENCH)
    sch = SCHEMATIC.read_text()
    subckt(sch, "robeh_store", SCHEMATIC)
    sch, n = re.subn(r"^(\.subckt\s+robeh_store)\b", r"\1_sch", sch, flags=re.M | re.I)
    sch = re.sub(r"^(\.ends\s+robeh_store)\b", r"\1_sch", sch, flags=re.M | re.I)
    if n != 1:
        fail(f"{SCHEMATIC} holds {n} subcircuits robeh_store, not one", BENCH)
    figs = spice(BENCH, f"""* storecap: VOUT-to-VSS capacitance of robeh_store at {F_RF / 1e6:g} MHz, extracted and schematic
* {SCHEMATIC}, its subcircuit renamed robeh_store_sch
{sch}
xext ve 0 robeh_store
xsch vs 0 robeh_store_sch
vve ve 0 dc 0 ac 1
vvs vs 0 dc 0 ac 1
.control
ac lin 1 {F_RF:g} {F_RF:g}
{ac_cap("c_ext", "vve")}
{ac_cap("c_sch", "vvs")}
.endc
.end
""", work)
    c_ext = figure(BENCH, figs, "c_ext")
    c_sch = figure(BENCH, figs, "c_sch")
    if not (c_ext > 0 and c_sch > 0):
        fail(f"not capacitive: extracted {c_ext} fF, schematic {c_sch} fF", BENCH)
    print(f"c_extracted_pf = {c_ext / 1e3:.5f}")
    print(f"c_schematic_pf = {c_sch / 1e3:.5f}")
    print(f"c_vout_parasitic_ff = {sum(para) * 1e15:.3f}")
    print(f"err_pct = {100.0 * (c_ext - c_sch) / c_sch:.3f}")


if __name__ == "__main__":
    main()
