"""The Verilog-A model's parameters from block simulations (model/robeh.va).

benches/model.py runs the blocks at the corner and hands their curves and figures to these
functions; tests/test_model.py runs them on curves of known parameters. The Bessel law is that
of design/robeh_model.py ([P1] and [P2] as named there):
  [P1] "Maximizing the Power Conversion Efficiency of Ultra-Low-Voltage CMOS Multi-Stage
       Rectifiers", (6), (8), (10), Appendix A;
  [P2] "Analysis of the Rectifier Circuit Valid Down to Its Low-Voltage Limit", (11).
Units: V, A, ohm, F.
"""
import os
import sys

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "design"))
import robeh_model as bessel  # noqa: E402  (design/robeh_model.py)


class FitError(Exception):
    """A block's curve from which a parameter cannot be taken."""


def fit_diode(v, i, i_l):
    """I_S and n phi_t of I = I_S exp(V/n phi_t), least squares on ln I over the forward points
    whose current lies within [0.5, 12] I_L: the window where the multiplier's diodes work at
    the load current I_L (the design script's window, design/robeh_design.py)."""
    v = np.asarray(v, float)
    i = np.asarray(i, float)
    sel = (v > 0.02) & (i >= 0.5 * i_l) & (i <= 12.0 * i_l)
    if sel.sum() < 3:
        raise FitError(f"diode: {int(sel.sum())} points within 0.5-12 x {i_l:g} A")
    slope, icpt = np.polyfit(v[sel], np.log(i[sel]), 1)
    if slope <= 0:
        raise FitError("diode: current does not rise with voltage in the window")
    return float(np.exp(icpt)), float(1.0 / slope)


def solve_alpha(v_a, v_o, i_out, n_d, nphit, i_s):
    """alpha_P of [P2] (11) from one point of the drawn multiplier: the alpha for which [P1] (6),
    V_L = N n phi_t ln[I0(alpha V_A/n phi_t)/(1 + I_L/I_S)], gives the block's output current
    i_out at V_A = v_a and V_L = v_o."""
    if i_out <= -i_s:
        raise FitError(f"multiplier: output current {i_out:g} A at or below -I_S")
    target = v_o / (n_d * nphit) + np.log1p(i_out / i_s)

    def f(a):
        return float(bessel.ln_i0(a * v_a / nphit)) - target

    if f(1e-3) > 0:
        raise FitError("multiplier: output above what any coupling gives")
    if f(1.0) < 0:
        raise FitError("multiplier: output above what alpha_P = 1 gives")
    return float(brentq(f, 1e-3, 1.0, xtol=1e-9))


def diode_conductance(v_a, v_o, n_d, nphit, i_s, alpha):
    """The diodes' share of the RF-node conductance, G = 2 P_in/V_A^2 with P_in of [P1] (8)
    and the current of (6) at V_L = v_o, each diode seeing alpha V_A."""
    z = alpha * v_a / nphit
    i_l = i_s * (np.exp(float(bessel.ln_i0(z)) - v_o / (n_d * nphit)) - 1.0)
    p_in = bessel.input_power(v_a, n_d, nphit, i_s, i_l, alpha)
    return 2.0 * p_in / v_a ** 2


def node_loss(g_node, g_diodes, r_max=1e12):
    """The RF node's own loss as a parallel resistance: what the block's conductance holds beyond
    the diodes' Bessel-law share. A block that takes less than that share gives r_max (no loss)
    and the shortfall is reported by the caller."""
    g_p = g_node - g_diodes
    return (1.0 / g_p if g_p > 1.0 / r_max else r_max), g_p


def clamp_current(v, a, b, c, vk, vw, v0, k):
    """The clamp's DC current at VOUT = v: the sense path's leak below the knee, handed over
    within vw of vk to the mirror-fed shunt in saturation, k (V - v0)^2 above v0."""
    v = np.asarray(v, float)
    leak = np.exp(np.minimum(a + b * (v - 1.0) + c * (v - 1.0) ** 2, 0.0))
    on = 0.5 * (1.0 + np.tanh((v - vk) / vw))
    return (1.0 - on) * leak + on * k * np.maximum(v - v0, 0.0) ** 2


def fit_clamp(v, i):
    """The clamp's parameters from its DC I-V (0 .. 2 V):
    - the shunt's turn-on: the steepest rise of ln I above 1.3 V gives the knee; above it
      (from 50 mV past the knee) the square law of the mirror-fed shunt in saturation,
      I = k (V - v0)^2, a straight line of sqrt(I) against V;
    - the leak below: ln I = a + b (V-1) + c (V-1)^2, least squares from 0.8 V to 100 mV short
      of the knee;
    - the turn-on's centre vk and width vw: where the current passes 50 % of the way from the
      leak to the square law, and its 10-90 % span over 2 atanh(0.8).
    Returns dict(a, b, c, vk, vw, v0, k)."""
    v = np.asarray(v, float)
    i = np.asarray(i, float)
    if v.size < 50 or v.min() > 0.8 or v.max() < 1.9:
        raise FitError("clamp: the curve must cover 0.8-1.9 V")
    pos = i > 0
    hi = (v > 1.3) & pos
    lv, li = v[hi], np.log(i[hi])
    if lv.size < 10:
        raise FitError("clamp: too few positive points above 1.3 V")
    n = int(np.argmax(np.diff(li) / np.diff(lv)))
    knee = 0.5 * (lv[n] + lv[n + 1])
    on = (v >= knee + 0.05) & pos
    if on.sum() < 5:
        raise FitError(f"clamp: knee at {knee:.3f} V leaves no on-branch below 2 V")
    slope, icpt = np.polyfit(v[on], np.sqrt(i[on]), 1)
    if slope <= 0:
        raise FitError("clamp: current does not rise above the knee")
    k = slope ** 2
    v0 = -icpt / slope
    lk = (v >= 0.8) & (v <= knee - 0.1) & (i > 1e-15)
    if lk.sum() < 5:
        raise FitError("clamp: too few leak points below the knee")
    c, b, a = np.polyfit(v[lk] - 1.0, np.log(i[lk]), 2)
    leak = np.exp(np.minimum(a + b * (v - 1.0) + c * (v - 1.0) ** 2, 0.0))
    law = k * np.maximum(v - v0, 0.0) ** 2
    gap = law - leak
    frac = np.where(gap > 0, (i - leak) / np.where(gap > 0, gap, 1.0), 0.0)
    # below v0 the law is zero and the fraction 0: a shunt whose square law starts at the knee
    # itself hands over within one step (vw at its floor of 1 mV)
    win = (v > knee - 0.2) & (v < knee + 0.2)
    vv, ff = v[win], np.clip(frac[win], 0.0, 1.0)
    ff = np.maximum.accumulate(ff)            # monotonic for interpolation
    if ff[0] > 0.1 or ff[-1] < 0.9:
        raise FitError("clamp: the turn-on is not resolved within 0.2 V of the knee")
    v10, v50, v90 = (float(np.interp(q, ff + 1e-12 * np.arange(ff.size), vv)) for q in (0.1, 0.5, 0.9))
    vw = max(float(v90 - v10) / (2.0 * float(np.arctanh(0.8))), 1e-3)
    return dict(a=float(a), b=float(b), c=float(c), vk=v50, vw=vw, v0=float(v0), k=float(k))


# ---- the sweep's staircase and its figures ----------------------------------------------------
def staircase(p_lo=-20.0, p_hi=0.0, step_db=1.0, t_first=100e-6, t_hold=40e-6, t_edge=100e-9):
    """The available power's staircase from p_lo up to p_hi and back down, one level a step:
    the first step holds t_first (the start from empty), the others t_hold; each change takes
    t_edge. Returns (levels, directions, step ends, PWL points [(t, p)])."""
    n = int(round((p_hi - p_lo) / step_db))
    up = [p_lo + k * step_db for k in range(n + 1)]
    down = [p_hi - k * step_db for k in range(1, n + 1)]
    levels = up + down
    dirs = ["up"] * len(up) + ["down"] * len(down)
    pts, ends, t = [(0.0, levels[0])], [], 0.0
    for k, lev in enumerate(levels):
        if k > 0:
            pts.append((t + t_edge, lev))
        t += t_first if k == 0 else t_hold
        pts.append((t, lev))
        ends.append(t)
    return levels, dirs, ends, pts


def step_figures(t, cols, ends, settle=10e-6, window=10e-6):
    """Each step's figures from a uniformly sampled run: the mean of each column over the last
    `window` of the step, and `cycling` = 1 when the switch's state (column "st") both rises
    and falls through 0.5 after the step's first `settle` (a closing and an opening within one
    step: the switch cycles at that power), else 0. Steps end at `ends`; the first starts at 0.
    A step that the run does not cover raises FitError."""
    t = np.asarray(t, float)
    if t.size < 2 or t[-1] < ends[-1] - 1e-12:
        raise FitError(f"sweep: the run ends at {t[-1] if t.size else 0:g} s, before {ends[-1]:g} s")
    rows, start = [], 0.0
    for end in ends:
        w = (t >= end - window - 1e-15) & (t <= end + 1e-15)
        if w.sum() < 2:
            raise FitError(f"sweep: no samples in the step ending at {end:g} s")
        row = {k: float(np.mean(np.asarray(v, float)[w])) for k, v in cols.items()}
        s = np.asarray(cols["st"], float)[(t >= start + settle) & (t <= end + 1e-15)]
        above = s > 0.5
        rises = int(np.sum(~above[:-1] & above[1:]))
        falls = int(np.sum(above[:-1] & ~above[1:]))
        row["cycling"] = 1 if (rises >= 1 and falls >= 1) else 0
        rows.append(row)
        start = end
    return rows
