"""multcap: the multiplier's RF-node capacitance, as simulated, against the design script's sum.

A command bench of signoff/multiplier.toml (cell robeh_mult): one ngspice .ac run at 900 MHz on
the netlist that signoff simulates ($SIGNOFF_NETLIST, after $SIGNOFF_HEADER), with RF at 0 V DC
driven by 1 V AC, VOUT held at 1.0 V DC by a source and VSS = 0 (both at AC ground). The figure
is C = -Im(I_RF)/(2 pi f): the coupling MIMs in series with their stage nodes (diodes at their
DC bias, pockets, bottom plates, wiring), the RF rail and the top plates, all at RF. Then it
runs `python3 design/robeh_design.py --rf-node-sum CORNER` for the same condition and prints

    rf_node_ff = ...       rf_node_sum_ff = ...      err_pct = 100 (rf_node - sum)/sum

and the stage nodes' DC voltages (v_n1 ... v_nN-1). A missing script, a failed run or an unread
line gives no figure and exit 1.

benches/matchcap.py runs its decks through env(), ac_cap() and spice() here.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import simrun  # noqa: E402

F_RF = 900e6
V_OUT = 1.0


def fail(msg, bench="multcap"):
    print(f"{bench}: {msg}")
    sys.exit(1)


def env(bench):
    """signoff's corner, kit header, netlist and run folder for a command bench."""
    corner = os.environ.get("SIGNOFF_CORNER")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not (corner and header and netlist):
        fail("SIGNOFF_CORNER, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run it from signoff)", bench)
    for f in (header, netlist):
        if not Path(f).is_file():
            fail(f"{f} is missing", bench)
    return corner, header, netlist, work


def ac_cap(name, source):
    """ngspice lines: the capacitance in fF that SOURCE (RF side +, 1 V AC) drives at F_RF, after
    an .ac run at F_RF, printed as NAME."""
    return f"let {name} = -imag(i({source}))/(2*pi*{F_RF:g})*1e15\nprint {name}"


def spice(bench, body, work):
    """Run a deck (a title line, then BODY) with signoff's kit header and netlist, one thread and
    signoff's expression rules, in WORK; its printed figures. A failed run exits 1."""
    deck = work / f"{bench}.deck"
    deck.write_text(body)
    (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    try:
        return simrun.run(bench, str(deck), str(work))
    except simrun.BenchError as e:
        fail(str(e).removeprefix(f"{bench}: "), bench)


def figure(bench, figs, key):
    try:
        return simrun.number(figs, key, bench)
    except simrun.BenchError as e:
        fail(str(e).removeprefix(f"{bench}: "), bench)


def main():
    corner, header, netlist, work = env("multcap")
    text = Path(netlist).read_text()
    m = re.search(r"^\.subckt\s+robeh_mult\s+(.*)$", text, re.M | re.I)
    if not m:
        fail(f"no subcircuit robeh_mult in {netlist}")
    stages = sorted({int(k) for k in re.findall(r"\bn(\d+)\b", text)})
    figs = spice("multcap", f"""* multcap: RF-node capacitance of robeh_mult at {F_RF / 1e6:g} MHz, RF at 0 V DC, VOUT at {V_OUT} V
xmult rf vout 0 robeh_mult
vrf rf 0 dc 0 ac 1
vout vout 0 dc {V_OUT}
.control
op
{chr(10).join(f"let v_n{k} = v(xmult.n{k}){chr(10)}print v_n{k}" for k in stages)}
ac lin 1 {F_RF:g} {F_RF:g}
{ac_cap("c_rf", "vrf")}
.endc
.end
""", work)
    volts = {k: figure("multcap", figs, f"v_n{k}") for k in stages}
    rf_node = figure("multcap", figs, "c_rf")
    if not rf_node > 0:
        fail(f"RF-node capacitance {rf_node} fF is not capacitive")
    for k, v in volts.items():
        print(f"v_n{k} = {v:.4f}")
    print(f"rf_node_ff = {rf_node:.3f}")

    script = Path("design/robeh_design.py")
    if not script.exists():
        fail(f"{script} is missing: no sum to compare with")
    ref = subprocess.run([sys.executable, str(script), "--rf-node-sum", corner],
                         capture_output=True, text=True)
    s = re.search(r"^rf_node_sum_ff\s*=\s*([-+0-9.eE]+)\s*$", ref.stdout, re.M)
    if ref.returncode != 0 or not s:
        tail = (ref.stdout + ref.stderr).strip().splitlines()[-3:]
        fail(f"design/robeh_design.py --rf-node-sum {corner} gave no rf_node_sum_ff "
             f"(exit {ref.returncode}): {' | '.join(tail)}")
    total = float(s.group(1))
    if not total > 0:
        fail(f"rf_node_sum_ff = {total} is no capacitance")
    print(f"rf_node_sum_ff = {total:.3f}")
    print(f"err_pct = {100.0 * (rf_node - total) / total:.3f}")


if __name__ == "__main__":
    main()
