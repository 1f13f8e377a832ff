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
from pathlib import Path

from matchcap import cap_against_schematic

BENCH = "storecap"
SCHEMATIC = Path("cells/robeh_store.spice")


def main():
    c_ext, c_sch, para = cap_against_schematic(BENCH, "robeh_store", "VOUT", SCHEMATIC)
    print(f"c_extracted_pf = {c_ext / 1e3:.5f}")
    print(f"c_schematic_pf = {c_sch / 1e3:.5f}")
    print(f"c_vout_parasitic_ff = {para * 1e15:.3f}")
    print(f"err_pct = {100.0 * (c_ext - c_sch) / c_sch:.3f}")


if __name__ == "__main__":
    main()
