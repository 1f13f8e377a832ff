#!/usr/bin/env python3
"""model: the Verilog-A model against the transistors, one command bench of signoff/robeh.toml.

signoff runs it once a corner from the project's root with $SIGNOFF_DIR (its run folder),
$SIGNOFF_HEADER (the kit's models at the corner), $SIGNOFF_NETLIST (the cells it lists, the
multiplier as drawn and extracted) and SIGNOFF_PAV_DBM, SIGNOFF_ILOAD. In that folder it:
  1. runs the blocks (benches/model/*.sp) through the header and the netlist:
       diode.sp   one multiplier diode's DC I-V        -> I_S, n phi_t (fit over 0.5-12 I_L)
       clamp.sp   robeh_clamp's DC I-V                 -> the clamp's leak and shunt
       store.sp   robeh_store at 1 MHz                 -> c_store
       det.sp     robeh_det on a 1 V/ms ramp           -> v_close, v_open, its current
       switch.sp  robeh_switch at 1.0 V, 1 uA          -> r_on
       rf.sp      robeh_mult + robeh_match at V_A      -> alpha_P, C_in, the node's loss
     (model/robeh_params.py takes the parameters from their curves);
  2. runs the model (benches/model/env.sp, build/model/robeh.osdi from `make model`) from empty
     at the corner's power into iload, with the bench's inductor (l_match, its Q and the carrier
     from benches/lib/robeh_bench.spice); runs rf.sp again at the VOUT where the model ends
     and refits alpha_P, C_in and the loss there;
  3. runs the model through the sense bench's own procedure (benches/model/latched.sp): the
     switch latched closed at the start (the detector's state at 1, VOUT and VLOAD at vst), the
     estimating passes of lib/settle.spice, the 4 us run proper, the drift rule on its last
     1 us and the sense bench's load-lost rule: vl_model, model_load_lost. Where that run's
     VOUT lies more than 5 mV from the RF fit's, rf.sp runs again there and the latched run is
     repeated, at most three times (model_refits): the tank, a millivolt per 0.02 fF, needs
     C_in at the held point (the model's own, never the transistors');
  4. runs its own transistor sense run (benches/sense.sp, the same deck as the sense bench, with
     the header and the netlist): vl_transistors, sense_load_lost.
It prints vl_model, vl_transistors, both load states, the parameters, and the model's V_A, R_in,
P_in and s11 beside the transistors'. vl_error_mv = |vl_model - vl_transistors| in mV when both
sides end in the same state (load held, or load lost); the word state_differs when they do not,
and a side's word (unsettled) when its V_L has no value. It exits non-zero when a simulation
fails (ngspice's exit status, an error in its log, or a figure not printed); a figure that a run
gives as a word (unsettled) is printed as that word.

With --sweep (the sweep bench, `make sweep`) it runs steps 1 and 2, the model from empty again with
the refitted parameters (its figures printed as before), and then the model from -20 to 0 dBm and
back (benches/model/sweep.sp), writing sweep.csv in the run folder; no latched or sense run.
"""
import os
import shutil
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import robeh_params as rp  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "benches"))
from simrun import BenchError, run, number, curve, write, out  # noqa: E402

BLOCKS = os.path.join(ROOT, "benches", "model")
OSDI = os.path.join(ROOT, "build", "model", "robeh.osdi")
VA_SOURCE = os.path.join(ROOT, "model", "robeh.va")
sys.path.insert(0, os.path.join(ROOT, "design"))
import robeh_cells  # noqa: E402
_MULT = robeh_cells.read_multiplier(ROOT)
N_DIODES = _MULT["n"]                                     # cells/robeh_mult.spice
# its coupling MIMs at the kit's nominal 2 fF/um2 (for c_pump only: the charge that VOUT's rise
# stores in the stage capacitors)
C_COUPLE = 2e-15 * _MULT["cc"]["w"] * _MULT["cc"]["l"]
# the bench's off-core inductor (benches/lib/robeh_bench.spice: l_match, its Q, the carrier), which
# the model's L-match must carry: its own defaults are a first design's
_IND = robeh_cells.read_inductor(ROOT)
INDUCTOR = {"l_m": _IND["l_match"], "q_l": _IND["q_l"], "freq": _IND["f_rf"]}
def blocks(run_dir, i_l):
    """Step 1: every block but the RF node; returns the model's parameters so far."""
    p = {}
    run("diode", os.path.join(BLOCKS, "diode.sp"), run_dir)
    v, i = curve(run_dir, "diode_iv.txt", "diode")
    p["i_s"], p["nphit"] = rp.fit_diode(v, i, i_l)

    run("clamp", os.path.join(BLOCKS, "clamp.sp"), run_dir)
    v, i = curve(run_dir, "clamp_iv.txt", "clamp")
    c = rp.fit_clamp(v, i)
    p.update(cl_a=c["a"], cl_b=c["b"], cl_c=c["c"], cl_vk=c["vk"], cl_vw=c["vw"],
             cl_v0=c["v0"], cl_k=c["k"])
    p["_clamp_curve"] = (v, i)

    f = run("store", os.path.join(BLOCKS, "store.sp"), run_dir)
    p["c_store"] = number(f, "c_store_pf", "store") * 1e-12

    f = run("det", os.path.join(BLOCKS, "det.sp"), run_dir)
    p["v_close"] = number(f, "v_close", "det")
    p["v_open"] = number(f, "v_open", "det")
    p["i_det"] = max(number(f, "i_det_na", "det"), 0.0) * 1e-9

    write(run_dir, "params.spice", [".param vsw=1.0"])
    f = run("switch", os.path.join(BLOCKS, "switch.sp"), run_dir)
    p["r_on"] = number(f, "r_on_ohm", "switch")
    if p["r_on"] <= 0:
        raise BenchError(f"switch: on-resistance {p['r_on']} ohm")
    # the multiplier's coupling and stage capacitors charge with VOUT, node k by k/N of it
    p["c_pump"] = C_COUPLE * sum((k / N_DIODES) ** 2 for k in range(1, N_DIODES))
    return p


def rf_point(run_dir, p, v_o, tag):
    """rf.sp with VOUT at v_o at the corner's power: alpha_P from the output current at the V_A
    found there, C_in and the node's loss from the admittance at the fundamental."""
    write(run_dir, "params.spice", [f".param vo={v_o:.6g}"])
    name = f"rf_{tag}"
    f = run(name, os.path.join(BLOCKS, "rf.sp"), run_dir)
    i_out = number(f, "i_out_na", name) * 1e-9
    g = number(f, "rf_g_us", name) * 1e-6
    c = number(f, "rf_c_ff", name) * 1e-15
    va_meas = number(f, "rf_va", name)
    alpha = rp.solve_alpha(va_meas, v_o, i_out, N_DIODES, p["nphit"], p["i_s"])
    g_d = rp.diode_conductance(va_meas, v_o, N_DIODES, p["nphit"], p["i_s"], alpha)
    r_p, g_p = rp.node_loss(g, g_d)
    return dict(alpha=alpha, c_in=c, r_p=r_p, _g_excess=g_p, _g=g, _i_out=i_out, _va=va_meas,
                _vo=v_o)


MODEL_KEYS = ("i_s", "nphit", "alpha", "c_in", "r_p", "c_pump", "c_store", "cl_a", "cl_b", "cl_c",
              "cl_vk", "cl_vw", "cl_v0", "cl_k", "v_close", "v_open", "i_det", "r_on")


def model_card(p):
    vals = " ".join(f"{k}={p[k]:.8g}" for k in MODEL_KEYS)
    tank = " ".join(f"{k}={v:.8g}" for k, v in INDUCTOR.items())
    return f".model robeh robeh_model n_d={N_DIODES} {tank} {vals}"


def prepare_osdi(run_dir):
    if not os.path.isfile(OSDI):
        raise BenchError(f"{OSDI} is missing: run `make model`")
    if os.path.getmtime(OSDI) < os.path.getmtime(VA_SOURCE):
        raise BenchError(f"{OSDI} is older than model/robeh.va: run `make model`")
    shutil.copy(OSDI, os.path.join(run_dir, "robeh.osdi"))


def run_model(run_dir, p, pav_dbm, i_l, tag, t_end=200e-6):
    write(run_dir, "params.spice", [model_card(p), f".param pav_dbm={pav_dbm} iload={i_l}"])
    write(run_dir, "ctl.spice", [f"let t_end = {t_end}", f"let v_open_v = {p['v_open']}"])
    # cr_t: the state may never pass 0.5 (model_v_close_first is then the word never)
    return run(f"model_{tag}", os.path.join(BLOCKS, "env.sp"), run_dir, kit=False,
               may_fail=("cr_t",))


REFITS = 3          # at most three refits of the RF node after the from-empty run's
REFIT_TOL = 0.005   # V: the latched run's VOUT within 5 mV of the fit's point


def run_latched(run_dir, p, pav_dbm, i_l):
    """The model through the sense bench's procedure (benches/model/latched.sp)."""
    write(run_dir, "params.spice", [model_card(p), f".param pav_dbm={pav_dbm} iload={i_l}"])
    return run("model_latched", os.path.join(BLOCKS, "latched.sp"), run_dir, kit=False)


def main(argv):
    sweep = "--sweep" in argv
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.path.isfile(os.environ.get(k, "")):
                raise BenchError(f"{k} is not a file")
        pav = float(os.environ["SIGNOFF_PAV_DBM"])
        i_l = float(os.environ["SIGNOFF_ILOAD"])
    except KeyError as e:
        print(f"model: {e.args[0]} is not set (signoff sets it)", file=sys.stderr)
        return 1
    except (BenchError, ValueError) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    try:
        prepare_osdi(run_dir)
        # one thread a run (ngspice reads .spiceinit from the folder it runs in); the kit's
        # compatibility mode, as its spinit: an instance of nf fingers binned by W/nf
        write(run_dir, ".spiceinit", ["set num_threads=1", "set ngbehavior=hsa"])
        p = blocks(run_dir, i_l)
        # pass 1: the RF node with VOUT at a first guess (1.2 V), the model from empty
        p.update(rp_keep(rf_point(run_dir, p, 1.2, "guess")))
        f1 = run_model(run_dir, p, pav, i_l, "first")
        vo1 = min(max(number(f1, "model_vout", "model_first"), 0.3), 1.9)
        # pass 2: the RF node with VOUT where the model ended
        rf = rf_point(run_dir, p, vo1, "end")
        p.update(rp_keep(rf))
        if sweep:
            f2 = run_model(run_dir, p, pav, i_l, "final")
            name = "model_final"
        else:
            # the RF node refitted where the model's own latched run settles, until that VOUT
            # is within REFIT_TOL of the fit's (at most REFITS more fits; never at the
            # transistors' figure)
            f2 = run_latched(run_dir, p, pav, i_l)
            name = "model_latched"
            refits = 0
            while refits < REFITS:
                vo2 = min(max(number(f2, "model_vout", name), 0.3), 1.9)
                if abs(vo2 - rf["_vo"]) <= REFIT_TOL:
                    break
                refits += 1
                rf = rf_point(run_dir, p, vo2, f"latched{refits}")
                p.update(rp_keep(rf))
                f2 = run_latched(run_dir, p, pav, i_l)
            f2["model_refits"] = str(refits)
        for key in ("model_va", "model_vout", "model_rin_kohm", "model_pin_uw", "model_s11_db"):
            number(f2, key, name)
        for key in ("vl_model", "model_load_lost", "model_settled", "model_cycles"):
            if key not in f2:
                raise BenchError(f"{name}: {key} not printed")
    except (BenchError, rp.FitError) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1

    print_params(p, rf)
    if sweep:
        for key in ("model_vout", "model_va", "model_rin_kohm", "model_pin_uw", "model_s11_db",
                    "model_n_close", "model_v_close_first", "model_load_lost", "model_cycles",
                    "model_settled"):
            out(key, f2.get(key, "failed"))
        out("vl_model", f2.get("vl_model", "failed"))
        try:
            return run_sweep(run_dir, p, i_l)
        except (BenchError, rp.FitError) as e:
            print(f"model: {e}", file=sys.stderr)
            return 1

    for key in ("model_vout", "model_va", "model_rin_kohm", "model_pin_uw", "model_s11_db",
                "model_n_close", "model_n_open", "model_cycles", "model_settled", "model_load_lost",
                "model_refits"):
        out(key, f2.get(key, "failed"))
    out("model_drift_mv", f2.get("drift_mv", "failed"))
    vl_model = f2["vl_model"]
    out("vl_model", vl_model)
    try:
        f = run("sense", os.path.join(ROOT, "benches", "sense.sp"), run_dir)
    except BenchError as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    for key in ("v_a", "r_in_kohm", "p_in_uw", "s11_db", "vout", "settled", "load_lost"):
        out("sense_" + key, f.get(key, "failed"))
    out("sense_drift_mv", f.get("drift_mv", "failed"))
    vl_tr = f.get("vload", "failed")
    out("vl_transistors", vl_tr)
    out("vl_error_mv", agreement(vl_model, f2["model_load_lost"], vl_tr,
                                 f.get("load_lost", "failed")))
    return 0


def as_float(text):
    try:
        x = float(text)
    except ValueError:
        return None
    return x if np.isfinite(x) else None


def agreement(vl_model, lost_model, vl_tr, lost_tr):
    """|vl_model - vl_transistors| in mV when both sides end in the same state; the word
    state_differs when one has lost the load and the other holds it; else the word that a side
    printed for its V_L (unsettled), or failed."""
    lm, lt = as_float(lost_model), as_float(lost_tr)
    if lm is None or lt is None or lm not in (0.0, 1.0) or lt not in (0.0, 1.0):
        return "failed"
    if lm != lt:
        return "state_differs"
    vm, vt = as_float(vl_model), as_float(vl_tr)
    if vm is None or vt is None:
        words = [w for w, v in ((vl_model, vm), (vl_tr, vt)) if v is None]
        return words[0]
    return abs(vm - vt) * 1e3


def print_params(p, rf):
    """The model's parameters, and the clamp's currents at 1.0 and 1.2 V."""
    out("par_i_s_pa", p["i_s"] * 1e12)
    out("par_nphit_mv", p["nphit"] * 1e3)
    out("par_alpha", p["alpha"])
    out("par_c_in_ff", p["c_in"] * 1e15)
    out("par_r_p_mohm", p["r_p"] * 1e-6)
    out("par_rf_va", rf["_va"])
    out("par_rf_vout", rf["_vo"])
    out("par_c_store_pf", p["c_store"] * 1e12)
    out("par_v_close", p["v_close"])
    out("par_v_open", p["v_open"])
    out("par_i_det_na", p["i_det"] * 1e9)
    out("par_r_on_ohm", p["r_on"])
    for vq, name in ((1.0, "par_clamp_i1v0_na"), (1.2, "par_clamp_i1v2_na")):
        out(name, float(rp.clamp_current(vq, *[p[k] for k in ("cl_a", "cl_b", "cl_c", "cl_vk",
                                                                "cl_vw", "cl_v0", "cl_k")])) * 1e9)
    out("par_clamp_knee", p["cl_vk"])


SWEEP_COLUMNS = ("pav", "vout", "vload", "va", "st", "rin_kohm", "pin_uw", "s11_db")


def run_sweep(run_dir, p, i_l):
    """The model from -20 to 0 dBm and back (benches/model/sweep.sp); sweep.csv in the run
    folder, one row a step: dir, pav_dbm, vout, vload, va, rin_kohm, cin_ff, s11_db, pin_uw,
    pce_pct (VLOAD x iload over the available power), cycling."""
    levels, dirs, ends, pts = rp.staircase()
    write(run_dir, "params.spice", [model_card(p), f".param iload={i_l}"])
    write(run_dir, "pwl.spice", ["Vpav PAV 0 PWL("] + [f"+ {a:.9g} {b:.6g}" for a, b in pts] + ["+ )"])
    write(run_dir, "ctl.spice", [f"let t_end = {ends[-1]:.9g}"])
    run("sweep", os.path.join(BLOCKS, "sweep.sp"), run_dir, kit=False)
    try:
        d = np.loadtxt(os.path.join(run_dir, "sweep_wave.txt"))
    except (OSError, ValueError) as e:
        raise BenchError(f"sweep: cannot read sweep_wave.txt: {e}")
    if d.ndim != 2 or d.shape[1] != 1 + len(SWEEP_COLUMNS):
        raise BenchError("sweep: sweep_wave.txt has not the columns written")
    cols = {k: d[:, j + 1] for j, k in enumerate(SWEEP_COLUMNS)}
    rows = rp.step_figures(d[:, 0], cols, ends)
    lines = ["dir,pav_dbm,vout,vload,va,rin_kohm,cin_ff,s11_db,pin_uw,pce_pct,cycling"]
    for lev, dr, r in zip(levels, dirs, rows):
        if abs(r["pav"] - lev) > 1e-3:
            raise BenchError(f"sweep: the step at {lev} dBm reads {r['pav']:.4f} dBm")
        pce = 100.0 * r["vload"] * i_l / (1e-3 * 10 ** (lev / 10))
        lines.append(f"{dr},{lev:g},{r['vout']:.5f},{r['vload']:.5f},{r['va']:.5f},"
                     f"{r['rin_kohm']:.4g},{p['c_in'] * 1e15:.2f},{r['s11_db']:.3f},"
                     f"{r['pin_uw']:.4g},{pce:.4f},{r['cycling']}")
    write(run_dir, "sweep.csv", lines)
    out("sweep_steps", len(rows))
    out("sweep_cycling_steps", sum(r["cycling"] for r in rows))
    up = [lev for lev, dr, r in zip(levels, dirs, rows) if dr == "up" and r["vload"] >= 1.0]
    out("sweep_up_1v0_dbm", min(up) if up else "never")
    down = [lev for lev, dr, r in zip(levels, dirs, rows) if dr == "down" and r["vload"] >= 1.0]
    out("sweep_down_1v0_dbm", min(down) if down else "never")
    return 0


def rp_keep(d):
    """The model's parameters of a dict (keys without a leading underscore)."""
    return {k: v for k, v in d.items() if not k.startswith("_")}


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
