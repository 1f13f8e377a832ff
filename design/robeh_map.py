"""The drawn design's figures and the feasibility map, on the drawn-rectifier model.

design/robeh_rect.py predicts the drawn rectifier; the rect bench holds it to the transistors
at every corner (row rect_error). Here it gives:
  - the two binding points of the drawn design at each corner: V_L after the switch at -14 dBm
    into 1 uA plus the IP's own current (sensitivity), and PCE at -10 dBm into 100 kohm behind
    the switch (pce), each from the rectifier alone with the own current as a DC sink;
  - the inductor that gives the best worst-corner V_L of a design (not centred), the C_in of
    each corner and its spread beside the inductor's +/- 2 %, and V_L at both edges;
  - the map: for each N, designs near the drawn tile (robeh_rect.variant: diode width, coupling
    MIMs, match MIM), each with its own best inductor, and the best worst-corner figure of
    each row.
"""
import itertools
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import brentq

import robeh_extract as ex
import robeh_model as m
import robeh_rect as rr

# The corners that a design is judged at: the sign-off corners and fast transistors in the cold
# (signoff/robeh_cold.toml; passives typical and low), where the tank is detuned as at fast_hot
# without the hot diodes.
CORNERS = ex.SIGNOFF_CORNERS + ("ff_cold", "ff_cold_rclow", "ff_cool")
R_ANT, Q_L = 50.0, 10.0
P_SENSE_DBM, I_LOAD, V_SENSE_MIN = -14.0, 1e-6, 1.03     # sensitivity budget, after the switch
P_PCE_DBM, R_LOAD, V_PCE_MIN = -10.0, 100e3, 1.12        # pce budget (12 % needs 1.095 V)
ROW_SENSE, ROW_PCE = 1.0, 0.12                            # the rows' limits
R_SWITCH = 20e-3 / 11e-6        # the load switch's budget: <= 20 mV at 11 uA
# The IP's own current at 1.0 V (detector, clamp and switch; the larger of the open and closed
# holds), as the rect bench's iq run measured it at each corner: signoff sim of the rect bench,
# commit 1f5f340 (2026-12-24); ff_cold and ff_cool: the rect bench's iq run at ff, -40 and -20 C
# (2026-12-26); ff_cold_rclow: the same at ff, -40 C, resistors and capacitors low (signoff sim
# of signoff/robeh_cold.toml, 2026-12-26). The rect bench itself passes its own run's figure to
# the script.
I_OWN = {"typ": 68.2e-9, "slow_cold": 39.3e-9, "fast_hot": 222.6e-9,
         "ff_cold": 59.4e-9, "ff_cold_rclow": 68.8e-9, "ff_cool": 67.8e-9}
L_TOL = 0.02                    # the inductor's part class, +/- 2 %

# The map's grid around the drawn tile (robeh_rect.variant): N, diode width over the drawn
# width (7.5 um), coupling-MIM area over the drawn area (30 um plates: the kit's largest), the
# match MIM at the kit's least plate (2 um; doc/failures.md, note 50); the inductor is chosen
# for each design and row.
MAP_N = (4, 6, 8, 10)
MAP_W = (0.67, 1.0, 1.5, 2.5)
MAP_CC = (0.28, 0.6, 1.0)
MAP_CM = (2.0,)
L_GRID = tuple(np.round(np.arange(100e-9, 400.1e-9, 20e-9), 12))
L_GRID_PCE = tuple(np.round(np.arange(100e-9, 400.1e-9, 30e-9), 12))


def v_ant(p_dbm):
    return m.source_peak_voltage(m.dbm_to_watt(p_dbm), R_ANT)


def calibrate_all(tile, workers=5):
    """The diode law at each corner, from its block run (robeh_rect.calibrate), in parallel."""
    def one(corner):
        folder = os.path.join(ex.BUILD, "rect", corner)
        return corner, rr.DiodeLaw(rr.calibrate(corner, tile["fingers"][2], folder))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, CORNERS))


def kits():
    return {c: ex.Kit(ex.extract_corner_runs(workers=1, corners=[c], kinds=("ac",)))
            for c in CORNERS}


def sense_point(rect, l_match, corner, p_dbm=P_SENSE_DBM):
    """V_L after the switch into 1 uA, the rectifier carrying 1 uA plus the own current."""
    op = rect.operating_point(v_ant(p_dbm), R_ANT, l_match, Q_L, I_LOAD + I_OWN[corner])
    op["v_after"] = op["v_l"] - I_LOAD * R_SWITCH
    return op


def pce_point(rect, l_match, corner, p_dbm=P_PCE_DBM, r_load=R_LOAD):
    """The resistive load behind the switch: V_L where the rectifier's output at the current it
    then carries (V_L/(R + R_on) plus the own current) equals V_L; PCE of the load's power."""
    def out(v):
        return rect.operating_point(v_ant(p_dbm), R_ANT, l_match, Q_L,
                                    v / (r_load + R_SWITCH) + I_OWN[corner])
    op_open = out(0.0)
    if op_open["v_l"] <= 0.0:
        op_open.update(v_after=0.0, pce=0.0)
        return op_open
    if out(1e-3)["v_l"] <= 1e-3:
        op = out(1e-3)
        op.update(v_after=0.0, pce=0.0)
        return op
    v = brentq(lambda x: out(x)["v_l"] - x, 1e-3, op_open["v_l"], xtol=2e-4)
    op = out(v)
    v_after = v * r_load / (r_load + R_SWITCH)
    op.update(v_after=v_after, pce=v_after ** 2 / r_load / m.dbm_to_watt(p_dbm))
    return op


def worst(rects, l_match, fn=sense_point, key="v_after", edges=(1.0,)):
    """The worst corner's figure of one row (over the inductor's edges too, as factors on
    l_match), None where a corner leaves the calibrated law or has no operating point."""
    vals = {}
    for c in CORNERS:
        for e in edges:
            try:
                op = fn(rects[c], l_match * e, c)
            except ValueError:          # no operating point found: counted as no design
                return None, vals
            if not op["in_law"]:
                return None, vals
            vals[c] = min(vals.get(c, np.inf), op[key])
    return min(vals.values()), vals


def best_inductor(rects, grid=L_GRID, edges=(1.0,)):
    """The inductor with the best worst-corner V_L at -14 dBm (with edges: over the inductor's
    edges too): the grid, then +/- one grid step at a fifth of it, then +/- that at 1 nH.
    Returns (L, worst V_L, V_L by corner)."""
    best = (None, -np.inf, {})

    def scan(values):
        nonlocal best
        for l_m in values:
            w, vals = worst(rects, float(l_m), edges=edges)
            if w is not None and w > best[1]:
                best = (float(l_m), w, vals)
    scan(grid)
    if best[0] is None:
        return best
    g = grid[1] - grid[0]
    for step in (g / 5.0, 1e-9):
        c0 = best[0]
        scan(np.arange(c0 - 5 * step, c0 + 5 * step + 1e-15, step))
        g = step
    return best


def c_in_spread(rects):
    """C_in at each corner at the -14 dBm point (small signal is not the working point), and the
    spread (largest - least)/2 over typ, against the inductor's +/- 2 %."""
    c = {k: r.solve(0.7, I_LOAD + I_OWN[k])["c_in"] for k, r in rects.items()}
    return c, (max(c.values()) - min(c.values())) / 2.0 / c["typ"]


def design_figures(rects, l_match):
    """Both rows at each corner, and the sensitivity point at the inductor's edges."""
    out = {}
    for c in CORNERS:
        s = sense_point(rects[c], l_match, c)
        p = pce_point(rects[c], l_match, c)
        edges = [sense_point(rects[c], l_match * (1 + e), c)["v_after"]
                 for e in (-L_TOL, L_TOL)]
        out[c] = dict(v_sense=s["v_after"], v_a=s["v_a"], r_in=s["r_in"], c_in=s["c_in"],
                      p_in=s["p_in"], in_law=s["in_law"] and p["in_law"],
                      v_pce=p["v_after"], pce=p["pce"], v_edges=edges)
    return out


def _map_one(args):
    kit, laws, tile, n, ws, cs, cm = args
    t = rr.variant(tile, n=n, w_scale=ws, cc_scale=cs, cm_side=cm)
    rects = {c: rr.rectifier(kit[c], c, t, laws[c], scale=ws) for c in CORNERS}
    l_m, w_s, vals = best_inductor(rects)
    if l_m is None:
        return (n, ws, cs, cm), None
    w_p, pvals = worst(rects, l_m, pce_point, "pce")
    # pce with its own inductor, on a coarser grid
    l_p, best_p = l_m, (w_p, pvals)
    for l_try in L_GRID_PCE:
        wp, pv = worst(rects, l_try, pce_point, "pce")
        if wp is not None and (best_p[0] is None or wp > best_p[0]):
            l_p, best_p = l_try, (wp, pv)
    c, spread = c_in_spread(rects)
    return (n, ws, cs, cm), dict(l_match=l_m, sense=w_s, sense_by=vals, pce_at_l=w_p,
                                 pce=best_p[0], pce_by=best_p[1], pce_l=l_p, c_in=c,
                                 spread=spread)


def feasibility_map(kit, laws, tile, workers=4, grid=None):
    """Every design of the grid with its best inductor: {(N, w, cc, cm): figures}."""
    from multiprocessing import get_context
    grid = grid or list(itertools.product(MAP_N, MAP_W, MAP_CC, MAP_CM))
    jobs = [(kit, laws, tile, *g) for g in grid]
    with get_context("fork").Pool(workers) as pool:
        return dict(pool.map(_map_one, jobs))
