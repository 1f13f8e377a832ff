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
"""
import os
import re
import subprocess
import sys
from pathlib import Path

F_RF = 900e6
V_OUT = 1.0


def fail(msg):
    print(f"multcap: {msg}")
    sys.exit(1)


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not (corner and header and netlist):
        fail("SIGNOFF_CORNER, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run it from signoff)")
    text = Path(netlist).read_text()
    m = re.search(r"^\.subckt\s+robeh_mult\s+(.*)$", text, re.M | re.I)
    if not m:
        fail(f"no subcircuit robeh_mult in {netlist}")
    stages = sorted({int(k) for k in re.findall(r"\bn(\d+)\b", text)})
    deck = f"""* multcap: RF-node capacitance of robeh_mult at {F_RF / 1e6:g} MHz, RF at 0 V DC, VOUT at {V_OUT} V
.include {header}
.include {netlist}
xmult rf vout 0 robeh_mult
vrf rf 0 dc 0 ac 1
vout vout 0 dc {V_OUT}
.control
op
{chr(10).join(f"print v(xmult.n{k})" for k in stages)}
ac lin 1 {F_RF:g} {F_RF:g}
let c_rf = -imag(i(vrf))/(2*pi*{F_RF:g})*1e15
print c_rf
.endc
.end
"""
    (work / "multcap.sp").write_text(deck)
    # one thread, and the expression rules that signoff's own runs use
    (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    run = subprocess.run(["ngspice", "-b", "multcap.sp"], cwd=work, capture_output=True, text=True)
    (work / "multcap.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr, re.M | re.I):
        fail(f"ngspice failed (exit {run.returncode}); see {work / 'multcap.log'}")
    c = re.search(r"^c_rf\s*=\s*([-+0-9.eE]+)", run.stdout, re.M)
    if not c:
        fail("no c_rf in the ngspice output")
    volts = {}
    for k in stages:
        v = re.search(rf"^v\(xmult\.n{k}\)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M | re.I)
        if not v:
            fail(f"no DC voltage of n{k} in the ngspice output")
        volts[k] = float(v.group(1))
    rf_node = float(c.group(1))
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
