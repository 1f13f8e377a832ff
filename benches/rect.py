#!/usr/bin/env python3
"""rect: the rectifier alone, transistors against the design script, one command bench.

signoff runs it once a corner from the project's root with $SIGNOFF_DIR, $SIGNOFF_HEADER,
$SIGNOFF_NETLIST (the cells it lists: the multiplier and match as drawn and extracted, the
detector, clamp and switch as schematics), SIGNOFF_CORNER, SIGNOFF_PAV_DBM and SIGNOFF_ILOAD.
In that folder it:
  1. runs benches/iq.sp (detector, clamp and switch at VOUT = 1.0 V, open and closed): the IP's
     own current at the corner, i_own_na, the larger of the two holds;
  2. runs benches/rect.sp: the multiplier and match behind the antenna and inductor, into a DC
     sink of iload + i_own, to its steady state: vout_rect and the RF node's V_A, P_in, R_in, G
     and C at the fundamental;
  3. runs the design script's prediction for the same cells, corner and sink
     (`python3 design/robeh_design.py --rect CORNER --pav DBM --isink A`): its V_L, V_A, P_in,
     R_in and C of the RF node.
It prints both sides' figures, vl_transistors, vl_script and rect_error_mv = |vl_script -
vl_transistors| in mV. It exits non-zero when a simulation or the script fails or a figure is
not printed; a figure that a run gives as a word (unsettled) is printed as that word, and the
error then too.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from simrun import BenchError, run, number, write, out  # noqa: E402

SCRIPT = os.path.join(ROOT, "design", "robeh_design.py")
LINE = re.compile(r"^(rect_\w+) = (\S+)\s*$", re.M)
V_START = 1.0        # VOUT's start before the estimating passes


def predict(corner, pav, isink, run_dir):
    """The design script's rectifier-only operating point; its figures as strings."""
    cmd = [sys.executable, SCRIPT, "--rect", corner, "--pav", f"{pav:g}", "--isink", f"{isink:.6g}"]
    try:
        res = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        raise BenchError("the design script ran past 1800 s")
    log = os.path.join(run_dir, "script.log")
    with open(log, "w") as fh:
        fh.write(" ".join(cmd) + "\n" + res.stdout + res.stderr)
    if res.returncode != 0:
        raise BenchError(f"the design script exited with {res.returncode} (see {log})")
    figs = dict(LINE.findall(res.stdout))
    if "rect_vout" not in figs:
        raise BenchError(f"the design script printed no rect_vout (see {log})")
    return figs


def main():
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.path.isfile(os.environ.get(k, "")):
                raise BenchError(f"{k} is not a file")
        pav = float(os.environ["SIGNOFF_PAV_DBM"])
        i_l = float(os.environ["SIGNOFF_ILOAD"])
    except KeyError as e:
        print(f"rect: {e.args[0]} is not set (signoff sets it)", file=sys.stderr)
        return 1
    except (BenchError, ValueError) as e:
        print(f"rect: {e}", file=sys.stderr)
        return 1
    try:
        # one thread a run; the kit's compatibility mode (nf fingers binned by W/nf)
        write(run_dir, ".spiceinit", ["set num_threads=1", "set ngbehavior=hsa"])
        f = run("iq", os.path.join(ROOT, "benches", "iq.sp"), run_dir)
        i_own = number(f, "iq_na", "iq") * 1e-9
        isink = i_l + max(i_own, 0.0)
        write(run_dir, "params.spice", [f".param pav_dbm={pav:g} isink={isink:.6g} vst={V_START}"])
        t = run("rect", os.path.join(ROOT, "benches", "rect.sp"), run_dir)
        s = predict(corner, pav, isink, run_dir)
    except BenchError as e:
        print(f"rect: {e}", file=sys.stderr)
        return 1
    out("i_own_na", i_own * 1e9)
    out("isink_ua", isink * 1e6)
    for key in ("p_in_uw", "v_a", "r_in_kohm", "rf_g_us", "rf_c_ff"):
        out("tr_" + key, t.get(key, "failed"))
    for key in ("va", "p_in_uw", "r_in_kohm", "c_in_ff", "alpha"):
        out("script_" + key, s.get("rect_" + key, "failed"))
    vl_t, vl_s = t.get("vout_rect", "failed"), s["rect_vout"]
    out("vl_transistors", vl_t)
    out("vl_script", vl_s)
    try:
        out("rect_error_mv", abs(float(vl_s) - float(vl_t)) * 1e3)
    except ValueError:
        out("rect_error_mv", "failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
