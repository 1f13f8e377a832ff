"""ROBEH design script: the Shockley-Bessel optimum, the drawn design's figures at every corner,
the model's error against the transistors, and the feasibility map.

The model of the two papers (design/robeh_model.py: "Maximizing the Power Conversion
Efficiency of Ultra-Low-Voltage CMOS Multi-Stage Rectifiers", [P1], and "Analysis of the
Rectifier Circuit Valid Down to Its Low-Voltage Limit", [P2]) gives the optimum (16): the I_S,
and so the lvt width, that each N asks at 85 C. That width puts far more capacitance on the RF
node than the inductor can resonate, so the diodes are capacitance-limited and the design is
decided by the drawn rectifier's network: design/robeh_rect.py (the drawn tile as extracted, a
diode law from block runs at the swing, the RF node's harmonics), held to the transistors by the
rect bench's row rect_error at every corner. design/robeh_map.py gives the drawn design's two
binding points and the map of designs near it.

    python3 design/robeh_design.py              all of it (after make layout); exits 1 on a
                                                design failure (a binding point below its budget)
    python3 design/robeh_design.py --predict    the drawn design's figures only (a design move)
    python3 design/robeh_design.py --rect CORNER --pav DBM --isink A
                                                the rect bench's prediction
    python3 design/robeh_design.py --rf-node-sum CORNER
                                                the multiplier's RF-node sum (its own row)
"""
import argparse
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import robeh_model as m                                     # noqa: E402
import robeh_extract as ex                                  # noqa: E402
import robeh_cells as cells                                 # noqa: E402
import robeh_rect as rr                                     # noqa: E402
import robeh_map as mp                                      # noqa: E402

F_RF = ex.F_RF
R_ANT = 50.0
Q_L = 10.0                      # series inductor, Q at 900 MHz: R_L = omega L / Q
P_SENSE_DBM, I_LOAD, V_SENSE_MIN = -14.0, 1e-6, 1.03     # sensitivity budget, after the switch
P_PCE_DBM, R_LOAD, V_PCE_MIN = -10.0, 100e3, 1.12        # pce budget (12 % needs 1.095 V)
R_SWITCH = 20e-3 / 11e-6        # load switch: <= 20 mV at 11 uA (its budget)
I_OWN_BUDGET = 100e-9          # the IP's own current at typ (quiescent row), for the optimum
V_SIZING = 1.03                 # V_L in the optimum (16)

CORNER_ORDER = mp.CORNERS                # the sign-off corners, then ff in the cold


def optimum_width(kit, n, l_d):
    """W whose I_S at 85 C (typical process) meets the optimum (16) at V_L = V_SIZING,
    I_L = 1 uA + own current. I_S per um falls with width, so iterate."""
    i_l = I_LOAD + I_OWN_BUDGET
    w = 50.0
    for _ in range(8):
        i_s, nphit = kit.shockley_fit("tt_85c", l_d, w, 0.5 * i_l, 12 * i_l)
        w = w * m.optimum_saturation_current(V_SIZING, i_l, n, nphit) / i_s
    return w


def rf_node_sum(corner):
    """The multiplier alone: its RF node's small-signal capacitance at 900 MHz with VOUT held at
    1.0 V and RF at 0 V DC (every diode reverse biased by 1/N V), the condition of the
    multiplier's own bench (benches/multcap): the drawn tile's network (robeh_rect) with the
    kit's MIM and pocket junction at the corner and the kit's small-signal capacitance of the
    drawn diode's fingers, from the script's own runs."""
    tile = rr.read_tile()
    dev = dict(cells.read_multiplier()["diode"], fingers=tile["fingers"][2])
    kit = ex.Kit(ex.extract_corner_runs(workers=1, extra={"cell": dev}, corners=[corner],
                                        kinds=("ac",)))
    vb, c = kit.exact("cell", dev).diode_cap_table(corner, dev["l"], dev["w"])
    c_d = float(np.interp(-1.0 / tile["n"], vb, c))
    return rr.rf_node_small_signal(kit, corner, tile, c_d)


def main_rf_node_sum(corner):
    """--rf-node-sum CORNER: print rf_node_sum_ff for the multiplier as drawn."""
    if corner not in ex.SIGNOFF_CORNERS and corner not in ex.CROSSINGS:
        print(f"rf_node_sum: unknown corner {corner!r}")
        return 2
    try:
        total, terms = rf_node_sum(corner)
    except (cells.CellError, OSError, RuntimeError) as err:
        print(f"rf_node_sum: the drawn multiplier cannot be read ({err}); make layout builds it")
        return 1
    print(f"RF node of robeh_mult at {corner}, VOUT 1.0 V, RF 0 V DC, 900 MHz, the drawn tile:")
    for k, v in terms.items():
        print(f"  {k:76s} {v * 1e15:8.2f} fF")
    print(f"rf_node_sum_ff = {total * 1e15:.3f}")
    return 0


def main_rect(corner, p_dbm, i_sink):
    """--rect CORNER --pav DBM --isink A: the rectifier-only prediction for the rect bench, as
    rect_NAME = value lines: the drawn multiplier and match (design/robeh_rect.py, its diode law
    from a block run at the corner) behind the antenna and the bench's inductor, into a DC sink
    of i_sink. The cells must be drawn (make layout): the script predicts the drawn tile."""
    if corner not in ex.SIGNOFF_CORNERS and corner not in ex.CROSSINGS:
        print(f"rect: unknown corner {corner!r}")
        return 2
    try:
        ind = cells.read_inductor()
        kit = ex.Kit(ex.extract_corner_runs(workers=1, corners=[corner], kinds=("ac",)))
        rect, _ = rr.build(kit, corner, folder=os.path.join(ex.BUILD, "rect", corner))
        v_ant = m.source_peak_voltage(m.dbm_to_watt(p_dbm), R_ANT)
        op = rect.operating_point(v_ant, R_ANT, ind["l_match"], ind["q_l"], i_sink)
    except (cells.CellError, OSError, RuntimeError, ValueError) as err:
        print(f"rect: no prediction ({err})")
        return 1
    print(f"rectifier alone at {corner}, {p_dbm:g} dBm, DC sink {i_sink * 1e6:.4g} uA, "
          f"L = {ind['l_match'] * 1e9:g} nH, Q = {ind['q_l']:g}:")
    print("  diode  swing (V)  equivalent (V)  bias (V)   3rd harmonic of the swing (mV)")
    for k, (a, ae, vb, hk) in enumerate(zip(op["swing"], op["swing_eq"], op["bias"],
                                           op["harms"]), 1):
        h3 = hk.get(3, 0j)
        print(f"  {k:5d}  {a:9.4f}  {ae:14.4f}  {vb:8.4f}   {abs(h3) * 1e3:6.2f}")
    print(f"rect_vout = {op['v_l']:.6g}")
    print(f"rect_va = {op['v_a']:.6g}")
    print(f"rect_p_in_uw = {op['p_in'] * 1e6:.6g}")
    print(f"rect_r_in_kohm = {op['r_in'] * 1e-3:.6g}")
    print(f"rect_c_in_ff = {op['c_in'] * 1e15:.6g}")
    print(f"rect_alpha = {float(np.mean(op['swing'])) / op['v_a']:.6g}")
    return 0



# ---- the optimum of [P1] (16) -----------------------------------------------------------------
def report_optimum(kit, log=print):
    """For each N: the I_S that (16) asks at V_L = 1.03 V, I_L = 1 uA plus the own current, at
    85 C (typical process), the lvt width (L = 0.15 um) that gives it, and N C_D of that width
    against the node capacitance that resonates the drawn design's inductor."""
    i_l = I_LOAD + I_OWN_BUDGET
    ind = cells.read_inductor()
    c_peak = m.node_capacitance_for_peak(ind["l_match"], ind["q_l"], R_ANT, F_RF)
    i_s, nphit = kit.shockley_fit("tt_85c", 0.15, 15.0, 0.5 * i_l, 12 * i_l)
    log("\nThe optimum of [P1] (16) at 85 C (typical process), V_L = 1.03 V, I_L = 1 uA + "
        f"{I_OWN_BUDGET * 1e9:.0f} nA; k_C = R_ant I_L V_L/(n phi_t)^2 = "
        f"{m.rectifier_parameter_kc(R_ANT, i_l, V_SIZING, nphit):.4f} (n phi_t {nphit * 1e3:.1f} mV):")
    log("   N   I_S optimum (A)   lvt width (um)   N C_D (fF)   node that the inductor resonates")
    out = {}
    for n in (2, 4, 6, 8, 10):
        w = optimum_width(kit, n, 0.15)
        i_opt = m.optimum_saturation_current(V_SIZING, i_l, n, nphit)
        cd = kit.diode_cap("typ", 0.15, w, -V_SIZING / n, 0.5)
        log(f"  {n:2d}   {i_opt:12.3e}   {w:12.0f}   {n * cd * 1e15:10.0f}   "
            f"{c_peak * 1e15:.0f} fF")
        out[n] = dict(i_s_optimum=i_opt, width_um=w, n_c_d=n * cd)
    log("  The optimum's width puts tens to thousands of times the node's capacitance on RF: the"
        " diodes are capacitance-limited, and the width comes from the drawn network below.")
    return out


# ---- the model's error against the transistors ------------------------------------------------
# Transistor figures of built chains, each with the run that made it.
RECORDED_SCHEMATIC = dict(
    chain="N = 6, W = 15 um, L_d = 0.15 um, C_c 15.8 um, 185 nH, fixed 16.5 fF pockets",
    run="signoff run signoff/robeh.toml on commit 9a1c228 (schematic with wire loads); the "
        "model of the papers with one fitted I_S, n phi_t, V_L after the switch",
    model=dict(typ=1.250, slow_cold=0.935, fast_hot=1.176),
    transistors=dict(typ=1.1905, slow_cold=0.9537, fast_hot=1.139))
# The rect bench (rectifier alone, into 1 uA plus the own current): script and transistors.
RECORDED_DRAWN = dict(
    chain="N = 6, W = 15 um, C_c 15.8 um, C_match 3.16 um drawn, 185 nH",
    run="signoff sim signoff/robeh.toml rect at each corner, commit 1f5f340 (2026-12-24)",
    model=dict(typ=1.3125, slow_cold=0.46101, fast_hot=1.0728),
    transistors=dict(typ=1.3131, slow_cold=0.45237, fast_hot=1.0676))


def report_errors(log=print):
    log("\nThe model's error against transistor runs (V_L, model - transistors):")
    out = {}
    for name, r in (("drawn rectifier (design/robeh_rect.py)", RECORDED_DRAWN),
                    ("schematic chain (the papers' model, replaced)", RECORDED_SCHEMATIC)):
        errs = {c: r["model"][c] - r["transistors"][c] for c in r["model"]}
        log(f"  {name}: " + ", ".join(f"{c} {1e3 * e:+.1f} mV" for c, e in errs.items()))
        log(f"    {r['chain']}; {r['run']}")
        out[name] = errs
    return out


# ---- the drawn design -------------------------------------------------------------------------
def drawn(kit, laws, tile, log=print):
    """The drawn tile, match and store with the bench's inductor: both binding points at each
    corner, C_in and its spread, V_L at the inductor's edges. Returns (figures, failures)."""
    ind = cells.read_inductor()
    l_m = ind["l_match"]
    rects = {c: rr.rectifier(kit[c], c, tile, laws[c]) for c in CORNER_ORDER}
    figs = mp.design_figures(rects, l_m)
    c_in, spread = mp.c_in_spread(rects)
    n = tile["n"]
    cc = tile["mims"][0]
    log(f"\nThe drawn design: N = {n}, {len(tile['fingers'][1])} fingers a diode, coupling MIMs "
        f"{cc[2]:g} x {cc[3]:g} um, match ({tile['match_source']}), L = {l_m * 1e9:g} nH, "
        f"Q = {ind['q_l']:g}; own current {', '.join(f'{c} {mp.I_OWN[c] * 1e9:.0f} nA' for c in CORNER_ORDER)}")
    log("  corner      V_A (V)  R_in (kohm)  C_in (fF) | V_L -14 dBm, 1 uA (V)  at L -2 %, +2 %"
        "    | V_L -10 dBm, 100 kohm (V)  PCE (%)")
    fails = []
    for c in CORNER_ORDER:
        f = figs[c]
        log(f"  {c:10s} {f['v_a']:7.3f}  {f['r_in'] / 1e3:10.1f}  {f['c_in'] * 1e15:9.1f} |"
            f"   {f['v_sense']:7.3f}          {f['v_edges'][0]:6.3f}, {f['v_edges'][1]:6.3f}  |"
            f"   {f['v_pce']:7.3f}              {100 * f['pce']:6.2f}"
            + ("" if f["in_law"] else "   (outside the calibrated law)"))
        if f["v_sense"] < mp.V_SENSE_MIN or not f["in_law"]:
            fails.append(("sense", c, f["v_sense"], mp.V_SENSE_MIN))
        if f["v_pce"] < mp.V_PCE_MIN or not f["in_law"]:
            fails.append(("pce", c, f["v_pce"], mp.V_PCE_MIN))
    log(f"  C_in spread over the corners: +/- {100 * spread:.1f} % ((largest - least)/2 over"
        f" typ), against the inductor's +/- {100 * mp.L_TOL:.0f} %")
    log("  V_L at -14 dBm per +1 fF on RF (a pad, its protection or wiring that the tuning does"
        " not hold): " + ", ".join(
            f"{c} {1e3 * (mp.sense_point(with_rf_cap(rects[c], 1e-15), l_m, c)['v_after'] - figs[c]['v_sense']):+.0f} mV"
            for c in CORNER_ORDER))
    l_best, w_best, v_best = mp.best_inductor(rects)
    l_edge, w_edge, v_edge = mp.best_inductor(rects, edges=(1 - mp.L_TOL, 1.0, 1 + mp.L_TOL))
    if l_best is not None and l_edge is not None:
        log(f"  the inductor with the best worst-corner V_L at -14 dBm for this tile: "
            f"{l_best * 1e9:.0f} nH, worst {w_best:.3f} V ("
            + ", ".join(f"{c} {v:.3f}" for c, v in v_best.items()) + "); with its +/- "
            f"{100 * mp.L_TOL:.0f} % edges: {l_edge * 1e9:.0f} nH, worst {w_edge:.3f} V ("
            + ", ".join(f"{c} {v:.3f}" for c, v in v_edge.items()) + ")")
    for name, c, v, vmin in fails:
        log(f"DESIGN FAILURE (drawn design): {name} at {c}: predicted {v:.3f} V < {vmin:.2f} V")
    return dict(figures=figs, c_in=c_in, spread=spread, l_match=l_m, l_best=l_best,
                worst_best_l=w_best, l_best_edges=l_edge, worst_best_l_edges=w_edge), fails


def with_rf_cap(rect, c):
    """The same rectifier with c more from RF to VSS."""
    return rr.Rectifier(rect.kit, rect.corner, rect.law, rect.n, rect.caps + [("RF", "VSS", c)],
                        rect.diodes)


def report_map(fm, err_mv, log=print):
    """Per N: the design with the best worst-corner V_L at -14 dBm, and the one with the best
    worst-corner PCE, each with its inductor."""
    log("\nFEASIBILITY MAP (design/robeh_rect.py on designs near the drawn tile, each row with its"
        " own best inductor; W and C_c as multiples of the drawn diode and plate; the wiring is"
        " the drawn tile's)")
    log(f"  the model's error on the drawn tile: at most {err_mv:.0f} mV (rect bench, above); "
        "other designs' wiring is estimated from it, so their error is not known")
    log("   N | best sense: worst V_L  (W x, C_c x, C_m, L)            spread | best pce: worst"
        " PCE  (W x, C_c x, C_m, L)")
    out = {}
    fmt = lambda k, r, l_m: (f"W {k[1]:.2f}, C_c {k[2]:.2f}, C_m {k[3]:.2f} um, "
                             f"{l_m * 1e9:.0f} nH")
    for n in mp.MAP_N:
        rows = {k: r for k, r in fm.items() if k[0] == n and r is not None}
        if not rows:
            log(f"  {n:2d} | no design within the calibrated law")
            continue
        ks = max(rows, key=lambda k: rows[k]["sense"])
        kp = max(rows, key=lambda k: rows[k]["pce"] if rows[k]["pce"] is not None else -1)
        rs, rp = rows[ks], rows[kp]
        pce = f"{100 * rp['pce']:6.2f} %" if rp["pce"] is not None else "  none"
        log(f"  {n:2d} | {rs['sense']:7.3f} V  ({fmt(ks, rs, rs['l_match'])})  "
            f"+/-{100 * rs['spread']:.1f} % | {pce}  ({fmt(kp, rp, rp['pce_l'])})")
        out[n] = dict(sense=rs["sense"], sense_design=list(ks), sense_l=rs["l_match"],
                      pce=rp["pce"], pce_design=list(kp), pce_l=rp["pce_l"])
    best_s = max((r["sense"] for r in fm.values() if r), default=float("nan"))
    best_p = max((r["pce"] for r in fm.values() if r and r["pce"] is not None),
                 default=float("nan"))
    log(f"  best over the map: sensitivity {best_s:.3f} V (row {mp.ROW_SENSE} V, budget "
        f"{mp.V_SENSE_MIN} V), pce {100 * best_p:.2f} % (row {100 * mp.ROW_PCE:.0f} %)")
    out["best_sense"], out["best_pce"] = best_s, best_p
    return out


def setup(log=print):
    """The drawn tile, the kit at each corner and the diode law from its block runs."""
    tile = rr.read_tile()
    log("Extracting the kit's pocket and MIM, and the drawn diode's law under a 900 MHz swing, at "
        + ", ".join(CORNER_ORDER) + " (ngspice) ...")
    return tile, mp.kits(), mp.calibrate_all(tile)


def main_predict():
    try:
        tile, kit, laws = setup()
        out, fails = drawn(kit, laws, tile)
    except (cells.CellError, OSError, RuntimeError) as err:
        print(f"predict: {err}")
        return 1
    for c in CORNER_ORDER:
        f = out["figures"][c]
        print(f"predict_sense_{c} = {f['v_sense']:.6g}")
        print(f"predict_pce_{c} = {100 * f['pce']:.6g}")
    return 1 if fails else 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--predict", action="store_true", help="the drawn design's figures only")
    ap.add_argument("--no-map", action="store_true", help="leave the map out")
    ap.add_argument("--rf-node-sum", metavar="CORNER",
                    help="print only the multiplier's RF-node capacitance sum at CORNER (VOUT "
                         "1.0 V, RF 0 V DC), for the multiplier's own configuration")
    ap.add_argument("--rect", metavar="CORNER",
                    help="print only the rectifier-only prediction at CORNER for the rect bench"
                         " (with --pav and --isink)")
    ap.add_argument("--pav", type=float, default=P_SENSE_DBM, help="available power, dBm (--rect)")
    ap.add_argument("--isink", type=float, default=I_LOAD + I_OWN_BUDGET,
                    help="DC sink at VOUT, A (--rect)")
    args = ap.parse_args(argv)
    if args.rect:
        return main_rect(args.rect, args.pav, args.isink)
    if args.rf_node_sum:
        return main_rf_node_sum(args.rf_node_sum)
    if args.predict:
        return main_predict()
    os.makedirs(ex.BUILD, exist_ok=True)
    failures, out = [], {}
    try:
        kit_opt = ex.Kit(ex.extract_corner_runs(workers=2, corners=["tt_85c", "typ"]))
        out["optimum"] = report_optimum(kit_opt)
        tile, kit, laws = setup()
        out["drawn"], fails = drawn(kit, laws, tile)
        failures += [f"drawn design: {a} at {b}: predicted {v:.3f} V < {e:.2f} V"
                     for a, b, v, e in fails]
        errs = report_errors()
        out["errors"] = {k: v for k, v in errs.items()}
        if not args.no_map:
            err_mv = 1e3 * max(abs(e) for e in errs["drawn rectifier (design/robeh_rect.py)"].values())
            print("\nMapping the designs near the drawn tile ...", flush=True)
            fm = mp.feasibility_map(kit, laws, tile, workers=max(1, min(8, os.cpu_count() or 1)))
            out["map"] = report_map(fm, err_mv)
    except (cells.CellError, OSError, RuntimeError) as err:
        print(f"DESIGN FAILURE: the script could not run on the drawn design ({err}); "
              "make layout builds it")
        failures.append(str(err))
    out["failures"] = failures
    path = os.path.join(ex.BUILD, "robeh_design.json")
    with open(path, "w") as f:
        json.dump(out, f, indent=1, default=lambda x: float(x) if np.isscalar(x) else str(x))
    print(f"\nWrote {os.path.relpath(path, ex.ROOT)}")
    if failures:
        print(f"\n{len(failures)} design failure(s); the script exits 1:")
        for f in failures:
            print("  " + f)
        return 1
    print("\nNo design failure.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
