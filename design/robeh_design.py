"""ROBEH sizing: stage count N, diode width W and length L_d, the coupling MIMs, C_match and the
inductor L, by the steady-state model of the two papers.

The model is design/robeh_model.py (the Shockley-Bessel equations of "Maximizing the Power
Conversion Efficiency of Ultra-Low-Voltage CMOS Multi-Stage Rectifiers", [P1], and of "Analysis
of the Rectifier Circuit Valid Down to Its Low-Voltage Limit", [P2]); the diode, pocket and MIM
parameters come from ngspice runs made here (design/robeh_extract.py).

    python3 design/robeh_design.py            extract, size, print, write build/design/robeh_design.json
    python3 design/robeh_design.py --verify   also simulate the chosen multiplier and match with
                                              transistors at each corner, and the built multiplier
                                              against the model (about 6 CPU-min)

The chain that is built (cells/robeh_mult.spice, cells/robeh_match.spice, the inductor of
benches/lib/robeh_bench.spice) was chosen by transistor runs, not by this script; the script
reads it from those files and evaluates it with the same model beside its own choice. Every design failure, of either, is printed, and then the script exits 1.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, asdict, replace

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import robeh_model as m                                     # noqa: E402
import robeh_extract as ex                                  # noqa: E402
import robeh_cells as cells                                 # noqa: E402
import robeh_rect as rr                                     # noqa: E402

# ---- conditions: the rows and the blocks' budgets ------------------------------------------
F_RF = ex.F_RF
R_ANT = 50.0
Q_L = 10.0                      # series inductor, Q at 900 MHz: R_L = omega L / Q
P_SENSE_DBM, I_LOAD, V_SENSE_MIN = -14.0, 1e-6, 1.03     # sensitivity budget, after the switch
P_PCE_DBM, R_LOAD, V_PCE_MIN = -10.0, 100e3, 1.12        # pce budget (12 % needs 1.095 V)
P_CLAMP_DBM, V_CLAMP = 0.0, 1.85                         # clamp sizing point
R_SWITCH = 20e-3 / 11e-6        # load switch: <= 20 mV at 11 uA (its budget)
I_OWN = {"typ": 100e-9, "slow_cold": 100e-9, "fast_hot": 400e-9}   # IP's own current budget
V_SIZING = 1.03                 # V_L in the optimum (16)
C_MATCH_MIN = 20e-15            # robeh_match keeps at least this for the trim

# ---- parasitics until the multiplier is drawn ----------------------------------------------
BOTTOM_PLATE = 0.02     # MIM bottom plate to substrate, fraction of the MIM, on the stage node
TOP_PLATE = 0.005       # MIM top plate (shielded by its bottom plate) to substrate, on RF:
                        # edge fringe of met4 per the kit's Magic tech (36.7 aF/um at 2 fF/um2)
C_WIRE_NODE = 3e-15     # each stage node: about 30 um of 1 um met2 (Magic tech: 17.5 aF/um2,
                        # 37.8 aF/um)
C_RAIL_PER_UM = 0.09e-15   # RF rail, 2 um met4: 2 x 8.42 aF/um2 + 2 x 36.7 aF/um
C_WIRE_RF = 10e-15      # RF port to robeh_match and the bench inductor
MIM_MAX = 30.0          # um, largest plate side of cap_mim_m3_1
MIM_SPACE = 1.2         # um between plates
DNW_ENCL, DNW_SPACE = 1.03, 6.3   # um: n-well ring inside the deep n-well, deep n-well spacing

N_GRID = (2, 4, 6, 8, 10)
L_MATCH_GRID = tuple(np.round(np.arange(60e-9, 240.1e-9, 20e-9), 12))
ALPHA_TARGETS = (0.90, 0.93)
TUNE_GRID = (1.0, 0.97, 0.95, 0.93, 0.90)
CORNER_ORDER = ("typ", "slow_cold", "fast_hot")


@dataclass
class Design:
    n: int                  # diodes N
    w: float                # diode total width, um
    l_d: float              # diode length, um
    l_match: float          # series inductor, H
    alpha_target: float     # coupling ratio the MIMs were sized for (worst corner)
    cc_side: float          # coupling MIM plate side, um
    cc_count: int           # plates per coupling MIM
    cm_side: float = 0.0    # robeh_match plate side, um
    cm_count: int = 0
    tune: float = 1.0       # RF-node capacitance at typ over the V_A-peaking capacitance: below
                            # 1 centres the tank nearer slow_cold, whose MIMs and junctions are
                            # 10-17 % larger
    is_source: str = ""     # "optimum (16)" or "width limit"
    pocket_node: str = "VOUT"   # the deep n-well's tie: "VOUT" (the stage node sees the p-well
                            # to deep n-well junction) or "anode" (the deep n-well on the p-well's
                            # own node: that junction carries no signal and the node sees the deep
                            # n-well to substrate junction of the larger outline instead)
    cell: dict = None       # a built cell (robeh_cells.read_all): its MIM plates and wire loads
                            # replace the estimates above; None for the script's own designs


# ---- the RF network of the multiplier -------------------------------------------------------
def mim_for(kit, corner, c_target):
    """Smallest plate set (side, count) of cap_mim_m3_1 giving at least c_target at `corner`."""
    count = max(1, int(np.ceil(c_target / kit.mim_cap(corner, MIM_MAX))))
    side = brentq(lambda s: kit.mim_cap(corner, s, count) - c_target, 0.5, MIM_MAX + 1.0)
    return float(np.ceil(side * 100.0) / 100.0), count


def coupling_cap(kit, corner, d):
    if d.cell:
        return (kit.mim_cap_wl(corner, d.cell["cc"]["w"], d.cell["cc"]["l"])
                + d.cell.get("cc_extra", 0.0))
    return kit.mim_cap(corner, d.cc_side, d.cc_count)


def match_cap(kit, corner, d):
    if d.cell:
        return sum(kit.mim_cap_wl(corner, w, l) for w, l in d.cell["match"])
    return kit.mim_cap(corner, d.cm_side, d.cm_count) if d.cm_count else 0.0


def node_loads(kit, corner, d, v_l):
    """Capacitance of each stage node j (index 0..N-1) to AC ground besides the diodes and its
    coupling MIM: (pocket, other). pocket: the p-well of diode j+1 to its deep n-well on VOUT;
    other: bottom plate and wiring. From the estimates at the top of this file, or, for a built
    cell, its wire loads to VOUT and to VSS (with cell["pocket"] == "kit": the kit's pw2dn
    junction of a pocket drawn by the rule of robeh_extract.diode_geometry instead of the cell's
    loads to VOUT)."""
    n = d.n
    if d.cell is None:
        geo = ex.diode_geometry(d.w, d.l_d)
        cc = coupling_cap(kit, corner, d)
        if d.pocket_node == "anode":
            dx, dy = geo["pocket_x"] + 2 * DNW_ENCL, geo["pocket_y"] + 2 * DNW_ENCL
            pocket = [kit.dnw_cap(corner, dx * dy, 2 * (dx + dy), v_l * j / n)
                      for j in range(n)]
        else:
            pocket = [kit.pocket_cap(corner, geo["pocket_area"], geo["pocket_perim"],
                                     v_l * (1.0 - j / n)) for j in range(n)]
        other = [C_WIRE_NODE + (BOTTOM_PLATE * cc if j % 2 else 0.0) for j in range(n)]
        return pocket, other
    loads = d.cell["node_loads"]
    pocket = [0.0] + [sum(c for _, o, c in loads[j] if o == "VOUT") for j in range(1, n)]
    other = [0.0] + [sum(c for _, o, c in loads[j] if o == "VSS") for j in range(1, n)]
    if d.cell.get("drawn"):
        if d.cell.get("geometry") is None:
            # drawn but not built here: the script's estimates stand in
            cc = coupling_cap(kit, corner, d)
            other = [0.0] + [C_WIRE_NODE + (BOTTOM_PLATE * cc if j % 2 else 0.0)
                             for j in range(1, n)]
        else:
            # the tile's own extracted wiring, to VSS and VOUT alike (both AC ground here)
            other = [0.0] + [sum(c for _, _, c in loads[j]) for j in range(1, n)]
    if d.cell.get("pocket") == "kit" or d.cell.get("drawn"):
        area, perim = pocket_geometry(d)
        pocket = [kit.pocket_cap(corner, area, perim, v_l * (1.0 - j / n)) for j in range(n)]
    return pocket, other


def pocket_geometry(d):
    """Area (um2) and perimeter (um) of one diode's p-well pocket: as drawn where the layout is
    built (build/layout/robeh_mult.geom), else by the rule of robeh_extract.diode_geometry."""
    geo = d.cell.get("geometry") if d.cell else None
    if geo:
        return geo["pocket_area_um2"], geo["pocket_perim_um"]
    g = ex.diode_geometry(d.w, d.l_d, d.cell["diode"]["nf"] if d.cell else None)
    return g["pocket_area"], g["pocket_perim"]


def drawn_rf_loads(kit, corner, d):
    """RF-side loads of a drawn cell by the script's estimates: the top plates of the RF-side
    MIMs and the RF rail (its drawn length where measured)."""
    cc = coupling_cap(kit, corner, d)
    geo = d.cell.get("geometry") or {}
    rail = geo.get("rail_len_um")
    if rail is None:
        g = ex.diode_geometry(d.w, d.l_d, d.cell["diode"]["nf"])
        pitch = max(max(g["pocket_x"], g["pocket_y"]) + 2 * DNW_ENCL + DNW_SPACE,
                    d.cell["cc"]["w"] + MIM_SPACE)
        rail = d.n * pitch
    return {"top plates of the RF-side MIMs": (d.n // 2) * TOP_PLATE * cc,
            "RF rail": C_RAIL_PER_UM * rail}


def stage_network(kit, corner, d, v_l, amp):
    """Capacitive network of the Dickson at RF (RF = 1, VSS and VOUT at AC ground).

    Node k (1..N-1): diode k between k-1 and k, diode k+1 between k and k+1 (C_D each, at DC bias
    -V_L/N and swing amp); odd nodes couple to RF by C_c and carry its bottom plate; even nodes
    couple to VSS by C_c; node k carries the p-well pocket of diode k+1 (to the deep n-well on
    VOUT, reverse biased by V_L (1 - k/N)) and its wiring. Returns the swing alpha_k of each
    diode (the alpha_P of [P2] (11)), each node's coupling ratio, C_in and the RF-node terms."""
    n = d.n
    cd = kit.diode_cap(corner, d.l_d, d.w, -v_l / n, amp)
    cc = coupling_cap(kit, corner, d)
    pocket, other = node_loads(kit, corner, d, v_l)
    y = np.zeros((n - 1, n - 1))
    b = np.zeros(n - 1)
    ratio = []
    for j in range(1, n):
        i = j - 1
        if j % 2:       # RF-coupled node
            c_gnd = other[j] + pocket[j]
            y[i, i] += cc
            b[i] = cc
            ratio.append(m.coupling_factor(cc, c_gnd + 2.0 * cd))
        else:           # VSS-coupled node: share held at VSS against the diodes to RF
            c_gnd = cc + other[j] + pocket[j]
            ratio.append(c_gnd / (c_gnd + 2.0 * cd))
        y[i, i] += c_gnd + 2.0 * cd
    for j in range(1, n - 1):
        y[j - 1, j] -= cd
        y[j, j - 1] -= cd
    v = np.concatenate(([0.0], np.linalg.solve(y, b), [0.0]))
    alphas = np.abs(v[:-1] - v[1:])
    odd = list(range(1, n, 2))
    c_in = sum(cc * (1.0 - v[j]) for j in odd)
    if d.cell is None:
        geo = ex.diode_geometry(d.w, d.l_d)
        terms = {
            "N C_D": n * cd,
            "pockets on RF-coupled nodes": sum(pocket[j] for j in odd),
            "bottom plates on RF-coupled nodes": len(odd) * BOTTOM_PLATE * cc,
            "wiring of RF-coupled nodes": len(odd) * C_WIRE_NODE,
        }
        terms["series reduction through C_c (alpha < 1)"] = c_in - sum(terms.values())
        terms["top plates of the RF-side MIMs"] = len(odd) * TOP_PLATE * cc
        pitch = max(max(geo["pocket_x"], geo["pocket_y"]) + 2 * DNW_ENCL + DNW_SPACE,
                    d.cc_count * (d.cc_side + MIM_SPACE))
        terms["RF rail and port wiring"] = C_WIRE_RF + C_RAIL_PER_UM * n * pitch
    else:
        pitch = None
        terms = {
            "N C_D": n * cd,
            "pockets on RF-coupled nodes": sum(pocket[j] for j in odd),
            "cell loads on RF-coupled nodes": sum(other[j] for j in odd),
        }
        terms["series reduction through C_c (alpha < 1)"] = c_in - sum(terms.values())
        terms["cell loads on RF"] = sum(c for _, c in d.cell["rf_loads"])
        if d.cell.get("drawn"):
            if d.cell.get("geometry") is None:
                terms["cell loads on RF"] += sum(drawn_rf_loads(kit, corner, d).values())
            terms["cell loads on RF"] += C_WIRE_RF
    c_fixed = sum(terms.values())
    c_match = match_cap(kit, corner, d)
    terms["robeh_match (C_match)"] = c_match
    return dict(cd=cd, cc=cc, pocket=pocket, alphas=alphas, node_ratio=ratio, v_nodes=v,
                c_in=c_in, c_fixed=c_fixed, c_node=c_fixed + c_match, terms=terms,
                tile_pitch=pitch)


def size_coupling(kit, d, alpha_target, v_l=V_SIZING, amp=0.5):
    """C_c (same plates on every node) for a coupling ratio >= alpha_target on every node at
    every signoff corner. With a = alpha/(1 - alpha): an odd node needs C_c >= a (b C_c + C_rest),
    b the bottom-plate fraction and C_rest its diodes, pocket and wiring; an even node needs
    C_c + pocket + wiring >= a 2 C_D."""
    a = alpha_target / (1.0 - alpha_target)
    if a * BOTTOM_PLATE >= 1.0:
        raise ValueError("alpha target out of reach with this bottom-plate fraction")
    probe = replace(d, cc_side=1.0, cc_count=1)
    need = {}
    for corner in ex.SIGNOFF_CORNERS:
        net = stage_network(kit, corner, probe, v_l, amp)
        cd, pk = net["cd"], net["pocket"]
        c_odd = max(a * (2 * cd + pk[j] + C_WIRE_NODE) / (1.0 - a * BOTTOM_PLATE)
                    for j in range(1, d.n, 2))
        c_even = max([a * 2 * cd - pk[j] - C_WIRE_NODE for j in range(2, d.n, 2)] + [0.0])
        need[corner] = max(c_odd, c_even)
    # plates: as few as hold the largest need, equal sides, on a 0.01 um grid
    count = max(max(1, int(np.ceil(c / kit.mim_cap(k, MIM_MAX)))) for k, c in need.items())
    side = max(np.sqrt(c / count / kit.data[k]["mim_ca"]) - kit.data[k]["mim_dw"]
               for k, c in need.items())
    return replace(d, cc_side=float(np.ceil(side * 100.0) / 100.0), cc_count=count)


# ---- operating points -----------------------------------------------------------------------
def operating_point(kit, d, corner, p_dbm, load, value, i_own=None):
    """Solve the multiplier and its match at one corner.

    load "current": I_L = value + own current (i_own, else the budget I_OWN); "resistor": value after the switch, I_L = V/R +
    own current; "clamp": V_L held at value, I_L what the multiplier then delivers. IS and
    n phi_t are fitted over the diode's working range at this point, from half the load
    current to the conduction peak, about sqrt(2 pi z) I_L with z = alpha V_A/n phi_t near 20;
    C_D is taken at the point's bias and swing. Three passes settle both."""
    v_ant = m.source_peak_voltage(m.dbm_to_watt(p_dbm), R_ANT)
    q_l = d.cell["q_l"] if d.cell else Q_L
    i_own = I_OWN[corner] if i_own is None else i_own
    v_l, v_a = (V_CLAMP if load == "clamp" else 1.05), 0.6
    i_l = {"current": value + i_own, "resistor": 1.1 / value + i_own, "clamp": 1e-4}[load]
    net = stage_network(kit, corner, d, v_l, 0.9 * v_a)
    for _ in range(3):
        i_fit = max(i_l, 1e-7)
        i_s, nphit = kit.shockley_fit(corner, d.l_d, d.w, 0.5 * i_fit, 12.0 * i_fit)
        net = stage_network(kit, corner, d, v_l, float(np.mean(net["alphas"])) * v_a)
        alphas, c_node = net["alphas"], net["c_node"]

        def load_line(va):
            if load == "current":
                il = value + i_own
                return m.stage_output_voltage(va, alphas, nphit, i_s, il), il
            if load == "resistor":
                def g(vl):
                    il = vl / (value + R_SWITCH) + i_own
                    return vl - m.stage_output_voltage(va, alphas, nphit, i_s, il)
                v_open = m.stage_output_voltage(va, alphas, nphit, i_s, i_own)
                if v_open <= 0.0:
                    return 0.0, i_own
                vl = brentq(g, 0.0, v_open, xtol=1e-7)
                return vl, vl / (value + R_SWITCH) + i_own
            lnr = (nphit * float(np.sum(m.ln_i0(alphas * va / nphit))) - value) / (d.n * nphit)
            return value, (i_s * np.expm1(lnr) if lnr > 0 else 0.0)

        def mismatch(va):
            il = load_line(va)[1]
            r_in = m.stage_input_resistance(va, alphas, nphit, i_s, il)
            return m.node_voltage(v_ant, R_ANT, d.l_match, q_l, F_RF, r_in, c_node) - va

        v_a = brentq(mismatch, 1e-4, 20.0, xtol=1e-7)
        v_l, i_l = load_line(v_a)
    r_in = m.stage_input_resistance(v_a, alphas, nphit, i_s, i_l)
    p_av = m.dbm_to_watt(p_dbm)
    if load == "current":
        v_after = v_l - value * R_SWITCH
        p_load = value * v_after
    elif load == "resistor":
        v_after = v_l * value / (value + R_SWITCH)
        p_load = v_after ** 2 / value
    else:
        v_after, p_load = v_l, i_l * v_l
    a_mean = float(np.mean(alphas))
    v_rev = v_l / d.n + a_mean * v_a
    return dict(corner=corner, p_dbm=p_dbm, load=load, value=value, v_ant=v_ant, v_a=v_a,
                r_in=r_in, p_in=v_a ** 2 / (2 * r_in), v_out=v_l, v_l=v_after, i_l=i_l,
                pce=p_load / p_av, i_s=i_s, nphit=nphit, z=a_mean * v_a / nphit,
                il_over_is=i_l / i_s, alphas=[float(a) for a in alphas], c_d=net["cd"],
                c_c=net["cc"], c_node=c_node, terms=net["terms"], node_ratio=net["node_ratio"],
                i_reverse=kit.reverse_current(corner, d.l_d, d.w, v_rev), v_reverse=v_rev)


def sense_point(kit, d, corner):
    return operating_point(kit, d, corner, P_SENSE_DBM, "current", I_LOAD)


def pce_point(kit, d, corner):
    return operating_point(kit, d, corner, P_PCE_DBM, "resistor", R_LOAD)


def clamp_point(kit, d, corner):
    return operating_point(kit, d, corner, P_CLAMP_DBM, "clamp", V_CLAMP)


# ---- sizing ---------------------------------------------------------------------------------
def optimum_width(kit, n, l_d):
    """W whose I_S at 85 C (typical process) meets the optimum (16) at V_L = V_SIZING,
    I_L = 1 uA + own current. I_S per um falls with width, so iterate."""
    i_l = I_LOAD + I_OWN["typ"]
    w = 50.0
    for _ in range(8):
        i_s, nphit = kit.shockley_fit("tt_85c", l_d, w, 0.5 * i_l, 12 * i_l)
        w = w * m.optimum_saturation_current(V_SIZING, i_l, n, nphit) / i_s
    return w


def width_limit(kit, n, l_d, l_match, alpha_target, tune, v_l=V_SIZING, amp=0.5,
                pocket_node="VOUT"):
    """Largest W whose RF-node capacitance at typ, with its coupling MIMs and C_MATCH_MIN, still
    fits `tune` times the node capacitance that peaks V_A with this inductor; 0 if none fits."""
    c_peak = tune * m.node_capacitance_for_peak(l_match, Q_L, R_ANT, F_RF)
    c_min = C_MATCH_MIN

    def spare(w):
        d = size_coupling(kit, Design(n, w, l_d, l_match, alpha_target, 1.0, 1,
                                      pocket_node=pocket_node), alpha_target,
                          v_l, amp)
        return c_peak - c_min - stage_network(kit, "typ", d, v_l, amp)["c_fixed"]
    w_lo = 0.42 * 2
    if spare(w_lo) < 0:
        return 0.0
    if spare(ex.W_GRID[-1]) > 0:
        return ex.W_GRID[-1]
    return brentq(spare, w_lo, ex.W_GRID[-1], xtol=0.05)


def trim_match(kit, d):
    """C_match so that the RF node holds `tune` times the V_A-peaking capacitance at typ,
    -14 dBm, 1 uA."""
    c_peak = d.tune * m.node_capacitance_for_peak(d.l_match, Q_L, R_ANT, F_RF)
    d = replace(d, cm_side=0.0, cm_count=0)
    for _ in range(2):
        op = sense_point(kit, d, "typ")
        need = max(c_peak - (op["c_node"] - (kit.mim_cap("typ", d.cm_side, d.cm_count)
                                             if d.cm_count else 0.0)), C_MATCH_MIN)
        side, count = mim_for(kit, "typ", need)
        d = replace(d, cm_side=side, cm_count=count)
    return d


def build_design(kit, n, l_d, l_match, alpha_target, tune=1.0, pocket_node="VOUT"):
    """The sizing rule: W from the optimum (16) at 85 C, or the
    largest width the capacitance allows where the optimum needs more."""
    w_opt = optimum_width(kit, n, l_d)
    w_cap = width_limit(kit, n, l_d, l_match, alpha_target, tune, pocket_node=pocket_node)
    if w_cap <= 0:
        return None
    # refine the limit at the bias and swing of the real operating point
    d0 = size_coupling(kit, Design(n, min(w_opt, w_cap), l_d, l_match, alpha_target, 1.0, 1,
                                   tune=tune, pocket_node=pocket_node), alpha_target)
    op = sense_point(kit, d0, "typ")
    w_cap = width_limit(kit, n, l_d, l_match, alpha_target, tune, op["v_out"],
                        float(np.mean(op["alphas"])) * op["v_a"], pocket_node)
    if w_cap <= 0:
        return None
    source = "optimum (16)" if w_opt <= w_cap else "width limit"
    w = min(w_opt, w_cap)
    nf = ex.diode_geometry(w, l_d)["nf"]
    w = np.floor(w / nf * 100.0) / 100.0 * nf          # finger width on a 0.01 um grid
    if w < 0.42 * nf:
        return None
    d = size_coupling(kit, Design(n, float(w), l_d, l_match, alpha_target, 1.0, 1,
                                  is_source=source, tune=tune, pocket_node=pocket_node),
                      alpha_target,
                      op["v_out"], float(np.mean(op["alphas"])) * op["v_a"])
    return trim_match(kit, d)


def margins(kit, d):
    """Margin of both binding points at each corner (V after the switch less its budget)."""
    per_corner, ops = {}, {}
    for corner in CORNER_ORDER:
        worst = np.inf
        for name, fn, vmin in (("sense", sense_point, V_SENSE_MIN), ("pce", pce_point, V_PCE_MIN)):
            op = fn(kit, d, corner)
            ops[(name, corner)] = op
            worst = min(worst, op["v_l"] - vmin)
        per_corner[corner] = worst
    return per_corner, ops


POCKET_NODES = ("VOUT", "anode")


def _search_one(args):
    """One N and L_d over the inductor, coupling target, tuning and pocket node: the best
    worst-corner margin of both points, the best at typ alone, and the feasibility map's two
    figures, each maximised on its own: the worst-corner V_L at -14 dBm into 1 uA and the
    worst-corner PCE at -10 dBm into 100 kohm (with the design that gives each)."""
    kit, n, l_d = args
    best, best_typ = None, None
    fmap = {}
    for pocket_node in POCKET_NODES:
        for l_match in L_MATCH_GRID:
            for a_t in ALPHA_TARGETS:
                for tune in TUNE_GRID:
                    d = build_design(kit, n, l_d, l_match, a_t, tune, pocket_node)
                    if d is None:
                        continue
                    mc, ops = margins(kit, d)
                    mg = min(mc.values())
                    if best is None or mg > best[0]:
                        best = (mg, d, mc)
                    if best_typ is None or mc["typ"] > best_typ[2]["typ"]:
                        best_typ = (mg, d, mc)
                    for key, fig in (("sense", "v_l"), ("pce", "pce")):
                        worst = min(ops[(key, c)][fig] for c in CORNER_ORDER)
                        k = (key, pocket_node)
                        if k not in fmap or worst > fmap[k][0]:
                            fmap[k] = (worst, d)
    return n, best, best_typ, fmap


def search(kit, log=print, workers=2):
    """Every N, L_d, L, alpha target and tuning: the best worst-corner margin per N and overall,
    and, for reference, the design with the best margin at typ alone."""
    from multiprocessing import get_context
    jobs = [(kit, n, l_d) for n in N_GRID for l_d in ex.L_GRID]
    with get_context("fork").Pool(workers) as pool:
        results = pool.map(_search_one, jobs)
    per_n, best_typ = {}, None
    fmaps = {}
    for n, res, res_typ, fmap in results:
        for k, v in fmap.items():
            if (n, *k) not in fmaps or v[0] > fmaps[(n, *k)][0]:
                fmaps[(n, *k)] = v
        if res is not None and (n not in per_n or res[0] > per_n[n][0]):
            per_n[n] = res
        if res_typ is not None and (best_typ is None or
                                    res_typ[2]["typ"] > best_typ[2]["typ"]):
            best_typ = res_typ
    best = None
    for n in N_GRID:
        if n in per_n:
            mg, d, _ = per_n[n]
            if best is None or mg > best[0]:
                best = per_n[n]
        else:
            log(f"  N = {n:2d}: no width fits the RF node")
    return best, per_n, best_typ, fmaps


# Transistor figures of chains that were built, for the model's error (sign-off runs named).
RECORDED = (
    dict(chain=dict(n=6, w=15.0, l_d=0.15, cc=15.8, l_match=185e-9, pockets="fixed 16.5 fF"),
         run="signoff run signoff/robeh.toml on commit 9a1c228 (schematic with wire loads)",
         sense=dict(typ=1.1905, slow_cold=0.9537, fast_hot=1.139),
         model=dict(typ=1.250, slow_cold=0.935, fast_hot=1.176)),
)


def report_map(fmaps, log=print):
    """The feasibility map: for each N, the best worst-corner figure of each binding row over
    W (optimum or width limit), L_d, the coupling MIMs, the pocket node, the inductor and the
    shunt MIM (tuning), each row maximised on its own; then the model's recorded error."""
    log("\nFEASIBILITY MAP (model): best worst-corner figure of each binding row, each maximised"
        " on its own over W, L_d, C_c, the pocket node, L and C_match")
    log("  sensitivity: V_L after the switch at -14 dBm into 1 uA (row >= 1.0 V, budget 1.03 V);"
        " pce: -10 dBm into 100 kohm (row >= 12 %)")
    log(f"   N  pocket  | sense worst V_L   design (L, W, L_d)        | pce worst   design (L, W, "
        "L_d)")
    out = {}
    for n in N_GRID:
        for pn in POCKET_NODES:
            s_ = fmaps.get((n, "sense", pn))
            p_ = fmaps.get((n, "pce", pn))
            if s_ is None or p_ is None:
                log(f"  {n:2d}  {pn:6s}  | no width fits the RF node")
                continue
            fmt = lambda d: f"{d.l_match * 1e9:3.0f} nH, {d.w:5.1f} um, {d.l_d:.2f} um"
            log(f"  {n:2d}  {pn:6s}  |   {s_[0]:7.3f} V        {fmt(s_[1]):26s}|  {p_[0] * 100:6.2f} %"
                f"   {fmt(p_[1])}")
            out[f"{n}_{pn}"] = dict(sense_v=s_[0], pce=p_[0], sense_design=asdict(s_[1]),
                                    pce_design=asdict(p_[1]))
    best_s = max((v[0] for k, v in fmaps.items() if k[1] == "sense"), default=float("nan"))
    best_p = max((v[0] for k, v in fmaps.items() if k[1] == "pce"), default=float("nan"))
    log(f"  best over the map: sensitivity {best_s:.3f} V ({'reachable' if best_s >= 1.0 else 'BEYOND REACH'}"
        f" in the model), pce {best_p * 100:.2f} % ({'reachable' if best_p >= 0.12 else 'BEYOND REACH'}"
        " in the model)")
    log("  the model's error against transistor runs of built chains (V_L at -14 dBm, 1 uA):")
    for r in RECORDED:
        errs = ", ".join(f"{c} {1e3 * (r['model'][c] - r['sense'][c]):+.0f} mV"
                         for c in CORNER_ORDER)
        log(f"    {r['chain']}: model - transistors {errs} ({r['run']})")
    out["best_sense_v"], out["best_pce"] = best_s, best_p
    return out


# ---- transistor check of the chosen design (--verify) ---------------------------------------
VERIFY_STORE = 10e-12               # the store of robeh_store
VERIFY_TIME = (6e-6, 1e-6)          # run, then average VOUT over the last part


def multiplier_netlist(d, pocket, cc):
    """Transistor netlist of the chosen multiplier as the sizing assumed it: the diodes and
    coupling MIMs as devices; the pockets (pw2dn junction at the node's bias), the bottom plates
    and the wiring as wire-load capacitors, as the undrawn cell carries them. The kit's pw2dn model stalls ngspice's time step where the last pockets swing a few
    hundred mV forward of VOUT at the RF peak, so it is not used as a device here."""
    lines = [".subckt robeh_mult_check RF VOUT VSS"]
    name = lambda j: "VSS" if j == 0 else ("VOUT" if j == d.n else f"n{j}")
    for k in range(1, d.n + 1):
        lines.append(ex.diode_instance(f"D{k}", name(k - 1), name(k), d.w, d.l_d))
    for j in range(1, d.n):
        top = "RF" if j % 2 else "VSS"
        for p in range(d.cc_count):
            lines.append(f"XC{j}_{p} {top} {name(j)} sky130_fd_pr__cap_mim_m3_1 "
                         f"w={d.cc_side:g} l={d.cc_side:g}")
        load = pocket[j] + C_WIRE_NODE + (BOTTOM_PLATE * cc if j % 2 else 0.0)
        lines.append(f"Cw{j} {name(j)} VSS {load:.6g}   $ pocket of diode {j + 1}, wiring"
                     + (", bottom plate" if j % 2 else ""))
    lines.append(".ends robeh_mult_check")
    return "\n".join(lines)


def verify_deck(kit, d, corner, op):
    """Chain of the check: source, inductor with its loss, match MIM, multiplier, store and a
    constant load equal to the operating point's I_L; starts from the predicted DC state."""
    net = stage_network(kit, corner, d, op["v_out"], float(np.mean(op["alphas"])) * op["v_a"])
    cc = net["cc"]
    w = 2 * np.pi * F_RF
    lines = [f"* ROBEH design check: {corner}, {op['p_dbm']:g} dBm, I_L = {op['i_l']:.4g} A",
             ex.header(corner, tight=False), multiplier_netlist(d, net["pocket"], net["cc"])]
    lines += [f"Vant ant 0 sin(0 {op['v_ant']:.6g} {F_RF:g})",
              f"Rant ant a1 {R_ANT:g}",
              f"Rl a1 a2 {w * d.l_match / Q_L:.6g}",
              f"Ll a2 rf {d.l_match:.6g}",
              f"Crfw rf 0 {net['terms']['RF rail and port wiring'] + net['terms']['top plates of the RF-side MIMs']:.6g}",
              "XM rf vout 0 robeh_mult_check",
              f"Cst vout 0 {VERIFY_STORE:g}",
              f"Iown vout 0 {I_OWN[corner]:.6g}"]
    if op["load"] == "resistor":
        lines.append(f"Rload vout 0 {op['value'] + R_SWITCH:.6g}   $ load behind the switch's R_on")
    else:
        lines.append(f"Iload vout 0 {op['value']:.6g}")
    lines += [f"XCM{p} rf 0 sky130_fd_pr__cap_mim_m3_1 w={d.cm_side:g} l={d.cm_side:g}"
              for p in range(d.cm_count)]
    ics = [f"v(vout)={op['v_out']:.5f}"] + [f"v(xm.n{j})={op['v_out'] * j / d.n:.5f}"
                                            for j in range(1, d.n)]
    t_run, t_avg = VERIFY_TIME
    lines += [".ic " + " ".join(ics),
              ".save v(vout) v(rf)",
              f".meas tran va_pp pp v(rf) from={t_run - 20 / F_RF:g} to={t_run:g}",
              f".tran 20p {t_run:g} 0 20p uic",
              f".meas tran vout_avg avg v(vout) from={t_run - t_avg:g} to={t_run:g}",
              f".meas tran vout_early avg v(vout) from={t_run - 2 * t_avg:g} to={t_run - t_avg:g}",
              ".control", "set num_threads=1", "run", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def verify(kit, d, points, workers=2):
    def one(key):
        name, corner = key
        op = points[key]
        folder = os.path.join(ex.BUILD, "verify", f"{name}_{corner}")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "check.sp"), "w") as f:
            f.write(verify_deck(kit, d, corner, op))
        res = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True,
                             text=True, timeout=3600)
        with open(os.path.join(folder, "check.log"), "w") as f:
            f.write(res.stdout + res.stderr)
        vals = dict((k, float(v)) for k, v in
                    re.findall(r"^(vout_\w+|va_pp)\s*=\s*([-+0-9.eE]+)", res.stdout, re.M))
        return key, vals
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, list(points)))


# ---- report ---------------------------------------------------------------------------------
def fmt_f(c):
    return f"{c * 1e15:8.1f} fF"


def report(kit, d, per_n, best_typ=None, log=print):
    out = {"design": asdict(d)}
    geo = ex.diode_geometry(d.w, d.l_d)
    log("\nExtracted diode (one diode-connected nfet_01v8_lvt, bulk on gate), chosen W and L_d:")
    log("  corner      I_S (A)    n phi_t   window (A)        | 0.15-0.3 V fit: I_S/um, n phi_t"
        " | C_D/um (bias -V_L/N, RF swing)")
    extraction = {}
    i_l = I_LOAD + I_OWN["typ"]
    for corner in ("tt_85c",) + ex.SIGNOFF_CORNERS:
        il = I_LOAD + I_OWN.get(corner, I_OWN["typ"])
        i_s, nphit = kit.shockley_fit(corner, d.l_d, d.w, 0.5 * il, 12 * il)
        v, i = kit.current(corner, d.l_d, d.w)
        lo = i[np.argmin(np.abs(v - 0.15))], i[np.argmin(np.abs(v - 0.30))]
        is_lo, n_lo = kit.shockley_fit(corner, d.l_d, d.w, lo[0] * 0.99, lo[1] * 1.01)
        cd = kit.diode_cap(corner, d.l_d, d.w, -V_SIZING / d.n, 0.5)
        extraction[corner] = dict(i_s=i_s, nphit=nphit, i_s_low=is_lo, nphit_low=n_lo,
                                  c_d_per_um=cd / d.w, pocket_area_0v5=float(
                                      np.interp(0.5, ex.V_REV, kit.data[corner]["pocket_area"])),
                                  mim_ca=float(kit.data[corner]["mim_ca"]),
                                  mim_dw=float(kit.data[corner]["mim_dw"]))
        log(f"  {corner:10s} {i_s:9.3e}  {nphit * 1e3:5.1f} mV  {0.5 * il:.1e}-{12 * il:.1e} |"
            f" {is_lo / d.w:9.3e}, {n_lo * 1e3:5.1f} mV | {cd / d.w * 1e15:.3f} fF/um")
    log("  pocket (pw2dn) and MIM per corner:")
    for corner in ex.SIGNOFF_CORNERS:
        e = extraction[corner]
        log(f"    {corner:10s} pocket {e['pocket_area_0v5'] * 1e15:.3f} fF/um2 at 0.5 V reverse;"
            f" MIM {e['mim_ca'] * 1e15:.3f} fF/um2, side growth {e['mim_dw']:+.3f} um")
    out["extraction"] = extraction

    log("\nBest design per N (margin = V_L after the switch less its budget, the worse of the two"
        " points; mV):")
    log("   N     L     W   L_d  C_c plates      tune  alpha   typ  slow_cold  fast_hot   worst")
    for n, (mg, dn, mc) in sorted(per_n.items()):
        log(f"  {n:2d} {dn.l_match * 1e9:4.0f}nH {dn.w:5.1f} {dn.l_d:5.2f}  {dn.cc_count} x "
            f"{dn.cc_side:5.2f} um  {dn.tune:5.2f}  {dn.alpha_target:4.2f} "
            f"{mc['typ'] * 1e3:+6.0f} {mc['slow_cold'] * 1e3:+9.0f} {mc['fast_hot'] * 1e3:+9.0f}"
            f" {mg * 1e3:+7.0f}   ({dn.is_source})")
    out["per_n"] = {str(n): dict(margin=mg, corner_margins=mc, design=asdict(dn))
                    for n, (mg, dn, mc) in per_n.items()}
    if best_typ is not None:
        mg, dn, mc = best_typ
        log(f"  for reference, best at typ alone: N = {dn.n}, L = {dn.l_match * 1e9:.0f} nH, "
            f"W = {dn.w:.1f} um, L_d = {dn.l_d}, tune {dn.tune}: typ {mc['typ'] * 1e3:+.0f} mV, "
            f"slow_cold {mc['slow_cold'] * 1e3:+.0f} mV, fast_hot {mc['fast_hot'] * 1e3:+.0f} mV")
        out["best_at_typ"] = dict(margin=mg, corner_margins=mc, design=asdict(dn))

    i_s85, n85 = extraction["tt_85c"]["i_s"], extraction["tt_85c"]["nphit"]
    i_opt = m.optimum_saturation_current(V_SIZING, i_l, d.n, n85)
    c_peak = m.node_capacitance_for_peak(d.l_match, Q_L, R_ANT, F_RF)
    log("\nChosen design:")
    log(f"  N = {d.n} diodes ({d.n // 2} stages), W = {d.w:.2f} um as {geo['nf']} fingers of "
        f"{geo['wf']:.2f} um, L_d = {d.l_d} um")
    log(f"  I_S at 85 C (tt) = {i_s85:.3e} A, n phi_t = {n85 * 1e3:.1f} mV; the optimum (16) asks "
        f"{i_opt:.3e} A: I_S set by the {d.is_source}")
    log(f"  coupling MIMs C_c: {d.cc_count} plate(s) of {d.cc_side:.2f} x {d.cc_side:.2f} um "
        f"= {fmt_f(kit.mim_cap('typ', d.cc_side, d.cc_count)).strip()} at typ, odd nodes top "
        f"plate on RF, even nodes bottom plate on VSS (sized for alpha >= {d.alpha_target})")
    log(f"  C_match: {d.cm_count} plate(s) of {d.cm_side:.2f} x {d.cm_side:.2f} um = "
        f"{fmt_f(kit.mim_cap('typ', d.cm_side, d.cm_count)).strip()} at typ")
    log(f"  L = {d.l_match * 1e9:.0f} nH, Q = {Q_L:g} (R_L = "
        f"{2 * np.pi * F_RF * d.l_match / Q_L:.1f} ohm); V_A-peaking node capacitance "
        f"{fmt_f(c_peak).strip()}, tuned to {d.tune:g} of it at typ")
    log(f"  pocket: {geo['pocket_x']:.2f} x {geo['pocket_y']:.2f} um p-well (active area + "
        f"{ex.POCKET_MARGIN} um each side), {geo['pocket_area']:.1f} um2, perimeter "
        f"{geo['pocket_perim']:.1f} um; source strips inside: as = {geo['as_']:.2f} um2, "
        f"ps = {geo['ps']:.2f} um")

    points = {}
    for corner in ex.SIGNOFF_CORNERS:
        points[("sense", corner)] = sense_point(kit, d, corner)
        points[("pce", corner)] = pce_point(kit, d, corner)
        points[("clamp", corner)] = clamp_point(kit, d, corner)
    op = points[("sense", "typ")]
    log("\nRF-node capacitance at typ, -14 dBm, 1 uA (term by term):")
    for k, v in op["terms"].items():
        log(f"  {k:44s} {fmt_f(v)}")
    log(f"  {'total':44s} {fmt_f(op['c_node'])}")
    log("  coupling ratio per node (odd: C_c/(C_c + C_node); even: share held at VSS):")
    for corner in ex.SIGNOFF_CORNERS:
        r = points[("sense", corner)]["node_ratio"]
        log(f"    {corner:10s} " + " ".join(f"{x:.3f}" for x in r)
            + f"   diode swings alpha_k: " + " ".join(f"{x:.3f}" for x in
                                                      points[("sense", corner)]["alphas"]))

    log("\nPredicted operating points (V_L after the switch, R_on = "
        f"{R_SWITCH / 1e3:.2f} kohm; own current typ/slow_cold {I_OWN['typ'] * 1e9:.0f} nA, "
        f"fast_hot {I_OWN['fast_hot'] * 1e9:.0f} nA):")
    log("  point          corner      V_A (V)  R_in (kohm)  V_L (V)  PCE (%)  I_L/I_S    "
        "z     I_S (A)   nphit  budget")
    fails = []
    for (name, corner), p in points.items():
        if name == "clamp":
            continue
        vmin = V_SENSE_MIN if name == "sense" else V_PCE_MIN
        ok = p["v_l"] >= vmin
        label = "-14 dBm, 1 uA" if name == "sense" else "-10 dBm, 100k"
        log(f"  {label:14s} {corner:10s} {p['v_a']:7.3f}  {p['r_in'] / 1e3:10.2f}  "
            f"{p['v_l']:7.3f}  {p['pce'] * 100:7.2f}  {p['il_over_is']:9.3g} {p['z']:5.1f} "
            f"{p['i_s']:9.3e} {p['nphit'] * 1e3:5.1f}  >= {vmin:.2f} V {'met' if ok else 'NOT MET'}")
        if not ok:
            fails.append((name, corner, p["v_l"], vmin))
    va_need = v_a_needed(kit, d, "slow_cold")
    va_cold = points[("sense", "slow_cold")]["v_a"]
    log(f"  V_A budget at slow_cold: {va_cold:.3f} V at RF; {V_SENSE_MIN} V after the switch needs "
        f"{va_need:.3f} V, + 10 % = {1.1 * va_need:.3f} V: "
        f"{'met' if va_cold >= 1.1 * va_need else 'NOT MET'}")
    log("  available power at which the chosen design would meet each budget:")
    out["power_needed_dbm"] = {}
    for corner in ex.SIGNOFF_CORNERS:
        p_s = power_needed(kit, d, corner, "current", I_LOAD, V_SENSE_MIN)
        p_p = power_needed(kit, d, corner, "resistor", R_LOAD, V_PCE_MIN)
        out["power_needed_dbm"][corner] = dict(sense=p_s, pce=p_p)
        log(f"    {corner:10s} {V_SENSE_MIN} V into 1 uA at {p_s:+.1f} dBm (row: {P_SENSE_DBM:+.0f});"
            f" {V_PCE_MIN} V into 100 kohm at {p_p:+.1f} dBm (row: {P_PCE_DBM:+.0f})")
    log("  0 dBm into a clamp holding VOUT at 1.85 V (robeh_clamp budget: sink 1.5 x this):")
    for corner in ex.SIGNOFF_CORNERS:
        p = points[("clamp", corner)]
        log(f"    {corner:10s} V_A = {p['v_a']:.3f} V, I = {p['i_l'] * 1e6:7.1f} uA")
    log("  reverse current of one diode at its largest reverse voltage, against its Shockley I_S:")
    for corner in ex.SIGNOFF_CORNERS:
        p = points[("sense", corner)]
        log(f"    {corner:10s} {p['i_reverse']:.3e} A at {p['v_reverse']:.3f} V reverse, I_S "
            f"{p['i_s']:.3e} A, I_L {p['i_l']:.3e} A")
    if fails:
        for name, corner, v, vmin in fails:
            log(f"DESIGN FAILURE: {name} at {corner}: predicted {v:.3f} V < {vmin:.2f} V")
    else:
        log("No design failure: every predicted V_L meets its budget at every corner.")
    below = all(points[("sense", c)]["i_reverse"] < points[("sense", c)]["i_s"]
                for c in ex.SIGNOFF_CORNERS)
    log("\nNotes: the model is Shockley-Bessel, (6) and (10) of [P1] diode by diode with the swing"
        " alpha_k of each diode ([P2] (11)); I_S and n phi_t are a local fit over the working"
        " range, so the lvt's body-effect and DIBL curvature over the cycle are left out. It takes"
        " the reverse current as Shockley's I_S: the kit's reverse current is "
        + ("below that I_S at every corner (above), so this errs on the safe side. "
           if below else "above that I_S at some corner (above): the model is optimistic there. ")
        + "It also leaves out the diodes' conduction in the capacitive network (alpha from"
        " capacitances only), the ripple on VOUT and the harmonics at RF. Parasitics of the"
        " undrawn multiplier are estimates (constants at the top of design/robeh_design.py); the"
        " pocket is the kit's pw2dn junction (p-well to deep n-well). --verify compares the model"
        " with a transistor transient of the same netlist.")
    # wire loads for the undrawn cell, per stage node at typ (-14 dBm, 1 uA bias)
    net = stage_network(kit, "typ", d, op["v_out"], float(np.mean(op["alphas"])) * op["v_a"])
    out["wire_loads_typ"] = {
        f"n{j}": dict(pocket=net["pocket"][j], wiring=C_WIRE_NODE,
                      bottom_plate=(BOTTOM_PLATE * net["cc"] if j % 2 else 0.0))
        for j in range(1, d.n)}
    out["geometry"] = dict(geo, ad=geo["ad"], as_=geo["as_"])
    out["points"] = {f"{k[0]}_{k[1]}": v for k, v in points.items()}
    out["v_a_needed_slow_cold"] = va_need
    out["design_failures"] = [dict(point=a, corner=b, v_l=c, budget=e) for a, b, c, e in fails]
    return out, points


def power_needed(kit, d, corner, load, value, v_min):
    """Available power (dBm) at which the point's V_L after the switch reaches v_min."""
    f = lambda p: operating_point(kit, d, corner, p, load, value)["v_l"] - v_min
    return brentq(f, -30.0, 10.0, xtol=0.05)


def v_a_needed(kit, d, corner):
    """V_A at which the multiplier gives V_SENSE_MIN after the switch into 1 uA + own current."""
    op = sense_point(kit, d, corner)
    il = I_LOAD + I_OWN[corner]
    target = V_SENSE_MIN + I_LOAD * R_SWITCH
    return brentq(lambda va: m.stage_output_voltage(va, op["alphas"], op["nphit"], op["i_s"], il)
                  - target, 1e-3, 5.0)


# ---- the cells as built ------------------------------------------------------------------
# The multiplier, match and inductor that the benches simulate were chosen by transistor runs of
# the sense bench, not by the search above. They are read from the cells and evaluated here with
# the same model, beside the script's own choice, so that the review can set both beside the
# benches. Differences from the script's designs: the diode is extracted as drawn in the cell
# (its own instance: finger count and source/drain junctions), and the pockets, bottom plates and
# wiring are the cell's wire-load capacitors instead of the estimates at the top of this file.
TERM_ROWS = (   # (row, terms of the script's design, terms of the built cell)
    ("N C_D", ("N C_D",), ("N C_D",)),
    ("pockets on RF-coupled nodes", ("pockets on RF-coupled nodes",),
     ("pockets on RF-coupled nodes",)),
    ("bottom plates + wiring on RF-coupled nodes",
     ("bottom plates on RF-coupled nodes", "wiring of RF-coupled nodes"),
     ("cell loads on RF-coupled nodes",)),
    ("series reduction through C_c (alpha < 1)", ("series reduction through C_c (alpha < 1)",),
     ("series reduction through C_c (alpha < 1)",)),
    ("RF-side loads (top plates, rail, port)",
     ("top plates of the RF-side MIMs", "RF rail and port wiring"), ("cell loads on RF",)),
    ("robeh_match (C_match)", ("robeh_match (C_match)",), ("robeh_match (C_match)",)),
)


def read_cells():
    """The built chain (robeh_cells.read_all), or (None, reason) where it cannot be read."""
    try:
        cell = cells.read_all()
    except (cells.CellError, OSError) as err:
        return None, str(err)
    if abs(cell["f_rf"] - F_RF) > 1.0:
        return None, f"the bench's f_rf is {cell['f_rf']:g} Hz, the model's {F_RF:g} Hz"
    return cell, ""


def built_design(cell, pocket=None):
    """A Design holding the built cell; pocket "kit": the kit's pw2dn pocket junctions in place
    of the cell's loads to VOUT (what the drawn cell will carry, robeh_extract.diode_geometry)."""
    dev = cell["diode"]
    cc, cm = cell["cc"], cell["match"]
    return Design(n=cell["n"], w=dev["w"], l_d=dev["l"], l_match=cell["l_match"],
                  alpha_target=0.0, cc_side=float(np.sqrt(cc["w"] * cc["l"])), cc_count=1,
                  cm_side=float(np.sqrt(cm[0][0] * cm[0][1])), cm_count=len(cm),
                  tune=float("nan"), is_source="built (transistor runs)",
                  cell=dict(cell, pocket=pocket))


def with_rf_load(d, extra):
    cell = dict(d.cell, rf_loads=list(d.cell["rf_loads"]) + [("delta", extra)])
    return replace(d, cell=cell)


def report_as_built(kit, kit_cell, cell, chosen=None, chosen_points=None, log=print):
    """Evaluate the built chain at each corner; print it beside the script's choice."""
    d = built_design(cell)
    dev = cell["diode"]
    geo = ex.diode_geometry(dev["w"], dev["l"], dev["nf"])
    c_peak = m.node_capacitance_for_peak(d.l_match, cell["q_l"], R_ANT, F_RF)
    pts = {}
    for corner in ex.SIGNOFF_CORNERS:
        pts[("sense", corner)] = sense_point(kit_cell, d, corner)
        pts[("pce", corner)] = pce_point(kit_cell, d, corner)
    d = replace(d, tune=pts[("sense", "typ")]["c_node"] / c_peak)
    i_l = I_LOAD + I_OWN["typ"]
    i_s85, n85 = kit_cell.shockley_fit("tt_85c", d.l_d, d.w, 0.5 * i_l, 12 * i_l)
    i_opt = m.optimum_saturation_current(V_SIZING, i_l, d.n, n85)
    rule = "=" * 96
    log("\n" + rule)
    log("THE CELLS AS BUILT, evaluated with the same model")
    log("  BUILT is the chain below, read from " + ", ".join((cells.MULT, cells.MATCH)) +
        f" and the l_match of {cells.BENCH_LIB}. It was chosen by transistor runs of the sense")
    log("  bench, not by this script: the script's own choice above is NOT built. Both are"
        " printed side by side.")
    log(rule)
    log(f"  built: N = {d.n} diodes, W = {dev['w']:g} um as {dev['nf']:g} fingers of "
        f"{dev['w'] / dev['nf']:g} um (ad = {dev['ad']:g}, as = {dev['as']:g} um2, pd = "
        f"{dev['pd']:g}, ps = {dev['ps']:g} um), L_d = {dev['l']:g} um")
    log(f"         I_S at 85 C (tt) = {i_s85:.3e} A, n phi_t = {n85 * 1e3:.1f} mV; the optimum (16)"
        f" asks {i_opt:.3e} A (the cell's diode extracted as drawn, its own ngspice instance)")
    log(f"         C_c {cell['cc']['w']:g} x {cell['cc']['l']:g} um = "
        f"{coupling_cap(kit, 'typ', d) * 1e15:.1f} fF at typ; C_match "
        + " + ".join(f"{w:g} x {l:g} um" for w, l in cell["match"])
        + f" = {match_cap(kit, 'typ', d) * 1e15:.1f} fF; L = {d.l_match * 1e9:g} nH, Q = "
        f"{cell['q_l']:g}; V_A-peaking node capacitance {c_peak * 1e15:.1f} fF")
    names = lambda other: " ".join(nm for j in range(1, d.n, 2)
                                   for nm, o, _ in cell["node_loads"][j] if o == other)
    if cell.get("drawn"):
        geo_d = cell.get("geometry")
        log("         drawn (layout/robeh_mult.tcl): " + (
            f"pockets of {geo_d['pocket_area_um2']:.2f} um2 and {geo_d['pocket_perim_um']:.2f} um "
            f"as drawn, with the kit's pw2dn at each corner; wiring from {cells.EXTRACTED}"
            if geo_d else "layout not built: pockets by rule, wiring by the estimates above"))
    else:
        log(f"         wire loads of the cell on the RF-coupled nodes: pockets {names('VOUT')} (to "
            f"VOUT), {names('VSS')} (to VSS); on RF "
            + " ".join(nm for nm, _ in cell["rf_loads"]))
    if chosen is not None:
        log(f"  chosen by the script (not built): N = {chosen.n}, W = {chosen.w:.2f} um, L_d = "
            f"{chosen.l_d} um, C_c {chosen.cc_count} x {chosen.cc_side:.2f} um, C_match "
            f"{chosen.cm_count} x {chosen.cm_side:.2f} um, L = {chosen.l_match * 1e9:.0f} nH; "
            "its parasitics are the estimates at the top of design/robeh_design.py")

    # RF-node capacitance, term by term
    log("\nRF-node capacitance at -14 dBm, 1 uA, term by term (fF):")
    head = "  " + f"{'term':44s}"
    if chosen_points:
        head += "  chosen: " + " ".join(f"{c:>9s}" for c in ex.SIGNOFF_CORNERS) + " |"
    head += "  built: " + " ".join(f"{c:>9s}" for c in ex.SIGNOFF_CORNERS)
    log(head)
    terms_out = {}
    for row, keys_chosen, keys_built in TERM_ROWS + (("total", None, None),):
        line = f"  {row:44s}"
        vals_b = []
        for corner in ex.SIGNOFF_CORNERS:
            t = pts[("sense", corner)]
            vals_b.append(t["c_node"] if keys_built is None else
                          sum(t["terms"].get(k, 0.0) for k in keys_built))
        if chosen_points:
            vals_c = []
            for corner in ex.SIGNOFF_CORNERS:
                t = chosen_points[("sense", corner)]
                vals_c.append(t["c_node"] if keys_chosen is None else
                              sum(t["terms"].get(k, 0.0) for k in keys_chosen))
            line += "          " + " ".join(f"{v * 1e15:9.1f}" for v in vals_c) + " |"
        line += "         " + " ".join(f"{v * 1e15:9.1f}" for v in vals_b)
        log(line)
        terms_out[row] = dict(zip(ex.SIGNOFF_CORNERS, vals_b))
    line = f"  {'node over the V_A-peaking capacitance':44s}"
    if chosen_points:
        cp = m.node_capacitance_for_peak(chosen.l_match, Q_L, R_ANT, F_RF)
        line += "          " + " ".join(f"{chosen_points[('sense', c)]['c_node'] / cp:9.3f}"
                                        for c in ex.SIGNOFF_CORNERS) + " |"
    line += "         " + " ".join(f"{pts[('sense', c)]['c_node'] / c_peak:9.3f}"
                                   for c in ex.SIGNOFF_CORNERS)
    log(line)
    log("  C_D per diode at the point's bias and swing: " + ", ".join(
        f"{c} {pts[('sense', c)]['c_d'] * 1e15:.2f} fF" for c in ex.SIGNOFF_CORNERS)
        + f" ({pts[('sense', 'typ')]['c_d'] / d.w * 1e15:.3f} fF/um at typ)")
    log("  built: coupling ratio alpha_P per node n1..n%d (odd: C_c/(C_c + C_node); even: share "
        "held at VSS) and diode swings alpha_k:" % (d.n - 1))
    for corner in ex.SIGNOFF_CORNERS:
        p = pts[("sense", corner)]
        log(f"    {corner:10s} " + " ".join(f"{x:.3f}" for x in p["node_ratio"])
            + "   alpha_k: " + " ".join(f"{x:.3f}" for x in p["alphas"]))

    # operating points side by side
    log("\nOperating points, the script's choice beside the built chain (V_L after the switch; "
        "own current as above):")
    log("  point          corner     |  chosen: V_A   R_in    V_L    PCE |  BUILT: V_A   R_in "
        "   V_L    PCE | budget")
    log("                            |          (V)  (kohm)   (V)    (%) |         (V)  (kohm)"
        "   (V)    (%) |")
    fails = []
    for name in ("sense", "pce"):
        label = "-14 dBm, 1 uA" if name == "sense" else "-10 dBm, 100k"
        vmin = V_SENSE_MIN if name == "sense" else V_PCE_MIN
        for corner in ex.SIGNOFF_CORNERS:
            b = pts[(name, corner)]
            fmt = lambda p: (f"{p['v_a']:6.3f} {p['r_in'] / 1e3:7.2f} {p['v_l']:6.3f} "
                             f"{p['pce'] * 100:6.2f}")
            c_txt = fmt(chosen_points[(name, corner)]) if chosen_points else " " * 28
            ok = b["v_l"] >= vmin
            log(f"  {label:14s} {corner:10s} |    {c_txt} |    {fmt(b)} | >= {vmin:.2f} V: "
                f"built {'met' if ok else 'NOT MET'}")
            if not ok:
                fails.append((name, corner, b["v_l"], vmin))

    # where the built chain and the earlier estimate part (typ, -14 dBm, 1 uA)
    log("\nThe built sizes under the script's assumptions, step by step to the built chain (typ,"
        " -14 dBm, 1 uA):")
    steps = [("the script's parasitic estimates, diode from the width grid",
              kit, replace(built_design(cell), cell=None)),
             ("the drawn tile's pockets and extracted wiring in place of the estimates"
              if cell.get("drawn") else "the cell's wire loads in place of the estimates",
              kit, built_design(cell)),
             ("and the cell's diode as drawn (nf = %g, its junctions): BUILT" % dev["nf"],
              kit_cell, built_design(cell))]
    steps_out = []
    for text, k, dd in steps:
        p = sense_point(k, dd, "typ")
        steps_out.append(dict(step=text, c_node=p["c_node"], c_d=p["c_d"], v_a=p["v_a"],
                              v_l=p["v_l"]))
        log(f"  {text:66s} RF node {p['c_node'] * 1e15:6.1f} fF (C_D {p['c_d'] * 1e15:5.2f} fF), "
            f"V_A {p['v_a']:.3f} V, V_L {p['v_l']:.3f} V")

    # sensitivity: tuning and the drawn pockets
    log("\nSensitivity of the built chain at -14 dBm, 1 uA:")
    sens = {}
    for corner in ex.SIGNOFF_CORNERS:
        up = sense_point(kit_cell, with_rf_load(d, 1e-15), corner)["v_l"]
        dn = sense_point(kit_cell, with_rf_load(d, -1e-15), corner)["v_l"]
        sens[corner] = (up - dn) / 2.0
    log("  V_L per +1 fF on the RF node: " + ", ".join(
        f"{c} {sens[c] * 1e3:+.0f} mV" for c in ex.SIGNOFF_CORNERS)
        + " (positive: the node is below the V_A-peaking capacitance)")
    if cell.get("drawn"):
        log("  (the cell is drawn: its pockets are already the kit's junction over the drawn area"
            " and perimeter at each corner. A negative V_L: the chain cannot carry the load"
            " current there.)")
        dk, kit_pts = None, {}
    else:
        dk = built_design(cell, pocket="kit")
        kit_pts = {c: sense_point(kit_cell, dk, c) for c in ex.SIGNOFF_CORNERS}
    if not cell.get("drawn"):
        pk = node_loads(kit_cell, "typ", dk, kit_pts["typ"]["v_out"])[0]
        cell_pk = [sum(c for _, o, c in cell["node_loads"][j] if o == "VOUT") for j in range(1, d.n)]
        span = lambda v: (f"{min(v) * 1e15:.1f}" if max(v) - min(v) < 0.05e-15 else
                          f"{min(v) * 1e15:.1f}-{max(v) * 1e15:.1f}")
        log(f"  with the kit's pw2dn junction for the pockets (rule of robeh_extract.diode_geometry: "
            f"{geo['pocket_x']:.2f} x {geo['pocket_y']:.2f} um, perimeter {geo['pocket_perim']:.1f} "
            f"um; {span(pk[1:])} fF at typ against the cell's {span(cell_pk)} fF):")
        log("    " + ", ".join(f"{c}: RF node {kit_pts[c]['c_node'] * 1e15:.1f} fF, V_A "
                               f"{kit_pts[c]['v_a']:.3f} V, V_L {kit_pts[c]['v_l']:.3f} V"
                               for c in ex.SIGNOFF_CORNERS))
        pa = float(np.interp(0.5, ex.V_REV, kit.data["typ"]["pocket_area"]))
        pp = float(np.interp(0.5, ex.V_REV, kit.data["typ"]["pocket_perim"]))
        log(f"  (the kit's pw2dn at typ, 0.5 V reverse: {pa * 1e15:.3f} fF/um2 and "
            f"{pp * 1e15:.3f} fF/um of perimeter; the cell's pocket loads are fixed capacitors, which follow neither the"
            " corner nor the bias. A negative V_L: the chain cannot carry the load current there.)")
    log("  --verify also compares the model with transistor runs of the built multiplier (the cell"
        " itself, ideal RF source, VOUT held).")
    for name, corner, v, vmin in fails:
        log(f"DESIGN FAILURE (built chain): {name} at {corner}: predicted {v:.3f} V < {vmin:.2f} V")
    out = dict(design=asdict(d), v_a_peaking_c=c_peak, i_s_85c=i_s85, nphit_85c=n85,
               i_s_optimum=i_opt, rf_node_terms=terms_out,
               points={f"{k[0]}_{k[1]}": v for k, v in pts.items()},
               steps_typ_sense=steps_out, dv_l_per_ff=sens,
               with_kit_pockets={c: dict(c_node=p["c_node"], v_a=p["v_a"], v_l=p["v_l"])
                                 for c, p in kit_pts.items()},
               design_failures=[dict(point=a, corner=b, v_l=c, budget=e)
                                for a, b, c, e in fails])
    return out, fails


BUILT_CHECK = tuple((v_l, v_a) for v_l in (0.9, 1.2) for v_a in (0.6, 0.7, 0.8))
BUILT_CHECK_TIME = (1.5e-6, 0.2e-6)     # run, then the window of the averages and phasors


def built_check_deck(corner, n):
    """The built multiplier (cells/robeh_mult.spice itself) in copies, each with an ideal RF
    source of peak V_A and VOUT held at V_L: the DC current it delivers and its admittance at
    900 MHz (fundamental phasors of v(RF) and i(RF) over the window)."""
    t_run, t_win = BUILT_CHECK_TIME
    w = 2 * np.pi * F_RF
    lines = [f"* ROBEH design: the built multiplier against the model, {corner}",
             ex.header(corner, tight=False),
             f".include {os.path.join(ex.ROOT, cells.MULT)}"]
    ics = []
    for k, (v_l, v_a) in enumerate(BUILT_CHECK):
        lines += [f"Vrf{k} rf{k} 0 sin(0 {v_a:g} {F_RF:g})", f"Vo{k} vo{k} 0 {v_l:g}",
                  f"XM{k} rf{k} vo{k} 0 robeh_mult",
                  f"Bc{k} c{k} 0 V = -i(Vrf{k})*cos({w:.9e}*time)",
                  f"Bs{k} s{k} 0 V = -i(Vrf{k})*sin({w:.9e}*time)",
                  f"Bi{k} ii{k} 0 V = i(Vo{k})"]
        ics += [f"v(xm{k}.n{j})={v_l * j / n:.4f}" for j in range(1, n)]
    lines += [".ic " + " ".join(ics), ".options reltol=1e-4 abstol=1e-13 vntol=1e-7",
              ".save " + " ".join(f"v(c{k}) v(s{k}) v(ii{k})" for k in range(len(BUILT_CHECK))),
              ".control", "set num_threads=1", f"tran 5p {t_run:g} 0 5p"]
    for k in range(len(BUILT_CHECK)):
        lines += [f"meas tran il{k} avg v(ii{k}) from={t_run - t_win:g} to={t_run:g}",
                  f"meas tran ic{k} integ v(c{k}) from={t_run - t_win:g} to={t_run:g}",
                  f"meas tran is{k} integ v(s{k}) from={t_run - t_win:g} to={t_run:g}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def verify_built(kit_cell, cell, log=print, workers=2):
    """Model against transistors for the built multiplier, at each signoff corner: at the
    transistors' V_A and I_L, the model's V_L, R_in and capacitance of the multiplier."""
    d = built_design(cell)
    t_run, t_win = BUILT_CHECK_TIME
    w = 2 * np.pi * F_RF

    def one(corner):
        folder = os.path.join(ex.BUILD, "verify", f"built_{corner}")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "check.sp"), "w") as f:
            f.write(built_check_deck(corner, cell["n"]))
        res = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True,
                             text=True, timeout=3600)
        with open(os.path.join(folder, "check.log"), "w") as f:
            f.write(res.stdout + res.stderr)
        return corner, dict((k, float(v)) for k, v in
                            re.findall(r"^(i[lcs]\d+)\s*=\s*([-+0-9.eE]+)", res.stdout, re.M))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = dict(pool.map(one, ex.SIGNOFF_CORNERS))
    log("\nThe built multiplier, model against transistors (ideal RF source of peak V_A, VOUT held"
        f" at V_L; mean over the last {t_win * 1e9:g} ns of {t_run * 1e6:g} us):")
    log("  corner      V_L   V_A   I_L (A)  | V_L model | R_in transistors, model (kohm) | "
        "C_mult transistors, model (fF)")
    out = []
    for corner in ex.SIGNOFF_CORNERS:
        r = runs[corner]
        for k, (v_l, v_a) in enumerate(BUILT_CHECK):
            if not all(f"{q}{k}" in r for q in ("il", "ic", "is")):
                log(f"  {corner:10s} {v_l:4.2f} {v_a:5.2f}  no result (see build/design/verify/)")
                continue
            i_l = r[f"il{k}"]
            if i_l < 1e-8:      # below the model's fitting window
                continue
            scale = 2.0 / t_win
            cur = scale * r[f"ic{k}"] - 1j * scale * r[f"is{k}"]
            y = cur / (-1j * v_a)          # v(RF) = V_A sin(wt): phasor -j V_A
            net = stage_network(kit_cell, corner, d, v_l, 0.9 * v_a)
            net = stage_network(kit_cell, corner, d, v_l, float(np.mean(net["alphas"])) * v_a)
            i_s, nphit = kit_cell.shockley_fit(corner, d.l_d, d.w, 0.5 * i_l, 12.0 * i_l)
            vl_m = m.stage_output_voltage(v_a, net["alphas"], nphit, i_s, i_l)
            rin_m = m.stage_input_resistance(v_a, net["alphas"], nphit, i_s, i_l)
            c_m = net["c_fixed"]
            log(f"  {corner:10s} {v_l:4.2f} {v_a:5.2f} {i_l:9.3e} |   {vl_m:6.3f}  | "
                f"{1e-3 / y.real:14.1f} {rin_m / 1e3:9.1f}       | {y.imag / w * 1e15:12.1f} "
                f"{c_m * 1e15:9.1f}")
            out.append(dict(corner=corner, v_l=v_l, v_a=v_a, i_l=i_l, v_l_model=vl_m,
                            r_in=1.0 / y.real, r_in_model=rin_m, c=y.imag / w, c_model=c_m))
    return out


def rf_node_sum(kit_cell, cell, corner):
    """The multiplier alone, term by term: its RF node's small-signal capacitance at 900 MHz with
    VOUT held at 1.0 V and RF at 0 V DC (every diode reverse biased by 1/N V, pocket k by
    1 - k/N V), the condition of the multiplier's own bench (benches/multcap). The port wiring
    to robeh_match and the inductor is outside the cell and left out."""
    d = built_design(cell, pocket="kit")
    net = stage_network(kit_cell, corner, d, 1.0, 1e-4)
    terms = dict(net["terms"])
    terms.pop("robeh_match (C_match)", None)
    if cell.get("drawn"):
        terms["cell loads on RF"] -= C_WIRE_RF
    return sum(terms.values()), terms


def main_rf_node_sum(corner):
    """--rf-node-sum CORNER: print rf_node_sum_ff for the multiplier as built."""
    if corner not in ex.SIGNOFF_CORNERS and corner not in ex.CROSSINGS:
        print(f"rf_node_sum: unknown corner {corner!r}")
        return 2
    cell, why = read_cells()
    if cell is None:
        print(f"rf_node_sum: the cells cannot be read ({why})")
        return 1
    kit = ex.Kit(ex.extract_corner_runs(workers=1, extra={"cell": cell["diode"]},
                                        corners=[corner], kinds=("ac",)))
    total, terms = rf_node_sum(kit.exact("cell", cell["diode"]), cell, corner)
    src = ("pocket and rail as drawn (" + cells.GEOMETRY + ")" if cell.get("geometry") else
           "pocket by the rule of robeh_extract.diode_geometry (layout not built)")
    print(f"RF node of robeh_mult at {corner}, VOUT 1.0 V, RF 0 V DC, 900 MHz; {src}:")
    for k, v in terms.items():
        print(f"  {k:44s} {v * 1e15:8.2f} fF")
    print(f"rf_node_sum_ff = {total * 1e15:.3f}")
    return 0


def main_rect(corner, p_dbm, i_sink):
    """--rect CORNER --pav DBM --isink A: the rectifier-only prediction for the rect bench, as
    rect_NAME = value lines: the drawn multiplier and match (design/robeh_rect.py, its diode law
    from a block run at the corner) behind the antenna and the bench's inductor, into a DC sink
    of i_sink. The cells must be drawn (make layout): the script predicts the drawn tile."""
    if corner not in ex.SIGNOFF_CORNERS:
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


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--verify", action="store_true",
                    help="simulate the chosen design and the built multiplier with transistors at"
                         " each corner")
    ap.add_argument("--rf-node-sum", metavar="CORNER",
                    help="print only the multiplier's RF-node capacitance sum at CORNER (VOUT "
                         "1.0 V, RF 0 V DC), for the multiplier's own configuration")
    ap.add_argument("--rect", metavar="CORNER",
                    help="print only the rectifier-only prediction at CORNER for the rect bench"
                         " (with --pav and --isink)")
    ap.add_argument("--pav", type=float, default=P_SENSE_DBM, help="available power, dBm (--rect)")
    ap.add_argument("--isink", type=float, default=I_LOAD + I_OWN["typ"],
                    help="DC sink at VOUT, A (--rect)")
    args = ap.parse_args(argv)
    if args.rect:
        return main_rect(args.rect, args.pav, args.isink)
    if args.rf_node_sum:
        return main_rf_node_sum(args.rf_node_sum)
    os.makedirs(ex.BUILD, exist_ok=True)
    failures = []           # every design failure, printed again at the end
    cell, why = read_cells()
    if cell is None:
        print(f"The built cells cannot be read ({why}): the as-built evaluation will not run.")
    print("Extracting the kit's diode, pocket and MIM at", ", ".join(ex.CORNERS), "(ngspice)"
          + (", and the built cell's diode as drawn" if cell else "") + " ...")
    kit = ex.Kit(ex.extract_corner_runs(workers=2,
                                        extra={"cell": cell["diode"]} if cell else None))
    print(f"Sizing over N {N_GRID}, L_d {ex.L_GRID} um, L {L_MATCH_GRID[0] * 1e9:.0f}-"
          f"{L_MATCH_GRID[-1] * 1e9:.0f} nH, alpha targets {ALPHA_TARGETS} ...")
    best, per_n, best_typ, fmaps = search(kit)
    out_map = report_map(fmaps)
    out, points, d = {"feasibility_map": out_map}, None, None
    if best is None:
        print("DESIGN FAILURE: no design fits the RF node")
        failures.append("script's choice: no design fits the RF node")
    else:
        mg, d, _ = best
        out, points = report(kit, d, per_n, best_typ)
        out["margin"] = mg
        failures += [f"script's choice (not built): {f['point']} at {f['corner']}: predicted "
                     f"{f['v_l']:.3f} V < {f['budget']:.2f} V" for f in out["design_failures"]]
    kit_cell = None
    if cell is not None:
        kit_cell = kit.exact("cell", cell["diode"])
        try:
            out["as_built"], fails = report_as_built(kit, kit_cell, cell, d, points)
            failures += [f"BUILT chain: {a} at {b}: predicted {v:.3f} V < {e:.2f} V"
                         for a, b, v, e in fails]
        except Exception as err:          # a check that cannot run fails, after the rest
            traceback.print_exc()
            print(f"DESIGN FAILURE: the as-built evaluation did not run ({err!r})")
            out["as_built"] = dict(error=repr(err))
            failures.append(f"the as-built evaluation did not run: {err!r}")
            kit_cell = None
    else:
        out["as_built"] = dict(error=why)
        failures.append(f"the built cells could not be evaluated: {why}")
    if args.verify and d is not None:
        keys = [(n, c) for n in ("sense", "pce") for c in ex.SIGNOFF_CORNERS]
        print("\nTransistor check of the script's choice (ngspice transient from the predicted "
              f"state, {VERIFY_TIME[0] * 1e6:g} us, store {VERIFY_STORE * 1e12:g} pF, the point's"
              " load and own current; VOUT before the switch):")
        res = verify(kit, d, {k: points[k] for k in keys})
        out["verify"] = {}
        for k in keys:
            p, r = points[k], res[k]
            if "vout_avg" in r:
                drift = r["vout_avg"] - r.get("vout_early", np.nan)
                va_t = r.get("va_pp", np.nan) / 2.0
                print(f"  {k[0]:6s} {k[1]:10s} VOUT model {p['v_out']:.3f} V, transistors "
                      f"{r['vout_avg']:.3f} V (moved {drift * 1e3:+.1f} mV in the last "
                      f"{VERIFY_TIME[1] * 1e6:g} us); V_A model {p['v_a']:.3f} V, transistors "
                      f"{va_t:.3f} V")
                out["verify"][f"{k[0]}_{k[1]}"] = dict(vout_model=p["v_out"],
                                                       vout_transistors=r["vout_avg"],
                                                       drift=drift, v_a_model=p["v_a"],
                                                       v_a_transistors=va_t)
            else:
                print(f"  {k[0]:6s} {k[1]:10s} no result (see build/design/verify/)")
                failures.append(f"transistor check of {k[0]} at {k[1]} gave no result")
    if args.verify and kit_cell is not None:
        out["verify_built"] = verify_built(kit_cell, cell)
    out["failures"] = failures
    path = os.path.join(ex.BUILD, "robeh_design.json")
    with open(path, "w") as f:
        json.dump(out, f, indent=1, default=float)
    print(f"\nWrote {os.path.relpath(path, ex.ROOT)}")
    if failures:
        print(f"\n{len(failures)} design failure(s); the script exits 1:")
        for f in failures:
            print("  " + f)
    else:
        print("\nNo design failure.")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
