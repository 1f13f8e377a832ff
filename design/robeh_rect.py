"""The drawn rectifier at the fundamental: a diode law from block runs and the tile as extracted.

The multiplier and match are read from what the benches simulate: the drawn multiplier's
extraction (build/layout/robeh_mult.pex.spice: its diode fingers, coupling MIMs, Magic's
capacitors and the pockets' junction) and the match (its extraction where drawn, else
cells/robeh_match.spice). The RF node is solved at the fundamental as a linear network of those
capacitors and one admittance a diode, Y_k = G_k + j omega C_k, with

  - each diode's DC current, G and C taken from a block run of one diode as drawn (its fingers
    from the extraction): a 900 MHz sine of peak a across it on a DC bias V_b, over a grid of a
    and V_b (calibrate()). That is the per-unit law at the large-signal swing: it holds the
    square-law top of the lvt's curve, its reverse current and its capacitance over the swing,
    which Shockley's law with one I_S, n phi_t and a small-signal C(V) leave out;
  - every diode carrying the DC load current I_L, so V_b,k is where the law gives I_L at the
    diode's own swing a_k = |v_(k-1) - v_k|, and V_L = -sum V_b,k (the Dickson's DC chain);
  - the kit's MIM per area at the corner for the MIM devices, Magic's capacitors as extracted,
    and the pocket junction of the kit at the corner over the drawn area and perimeter at the
    bias that the extraction gives it (VOUT = 1.0 V, node k at k/N V).

The swings set the diodes' admittances and these the swings, so the network is iterated; then
V_A follows from the antenna, the inductor with its Q and the node's admittance. Harmonics are
left out: the RF node is taken as a sine, each diode's swing as the fundamental of its node
voltages.
"""
import os
import re
import subprocess

import numpy as np
from scipy.optimize import brentq

import robeh_extract as ex
from robeh_cells import spice_number, CellError

ROOT = ex.ROOT
MULT_PEX = os.path.join("build", "layout", "robeh_mult.pex.spice")
MATCH_PEX = os.path.join("build", "layout", "robeh_match.pex.spice")
MATCH_SCH = os.path.join("cells", "robeh_match.spice")
STORE_SCH = os.path.join("cells", "robeh_store.spice")
W_RF = 2.0 * np.pi * ex.F_RF

CAL_AMP = np.round(np.arange(0.05, 1.2001, 0.05), 3)    # V, peak swing across one diode
CAL_BIAS = np.round(np.arange(-0.55, 0.1001, 0.05), 3)  # V, its DC anode - cathode
CAL_CYCLES = (3, 2)                                      # cycles to settle, cycles measured
CAL_STEP = 1e-12
HARMONICS = (2, 3)                                       # the RF node's harmonics taken in
# An RF-side MIM's bottom plate to the substrate, F per um2 of plate, on its stage node: Magic's
# odd-node capacitance to VSS of the drawn tile with 15.8 um and with 30 um plates (7-10 fF and
# 17-21 fF, layout/robeh_mult.tcl), for the map's other plate sizes.
BOTTOM_PLATE = 0.0163e-15


# ---- the netlists -------------------------------------------------------------------------
def _body(path, name):
    if not os.path.exists(path):
        raise CellError(f"{path} is missing (make layout)")
    lines, inside, ports = [], False, None
    for raw in open(path):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        w = line.split()
        if w[0].lower() == ".subckt" and w[1].lower() == name:
            inside, ports = True, [p.upper() for p in w[2:]]
            continue
        if inside and w[0].lower() == ".ends":
            return ports, lines
        if inside:
            lines.append(line)
    raise CellError(f"no subcircuit {name} in {path}")


def _params(words):
    return {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}


def read_netlist(path, name):
    """Devices of a cell's netlist: ("fet", [d, g, s, b], params), ("mim", [top, bottom], params),
    ("cap", [a, b], farad, params) with params holding tc1, tc2 and scale where given."""
    ports, body = _body(path, name)
    out = []
    for line in body:
        w = line.split()
        pos = [x for x in w[1:] if "=" not in x]
        p = _params(w[1:])
        kind = w[0][0].upper()
        if kind == "X":
            model = pos[-1].lower()
            nodes = [x.upper() for x in pos[:-1]]
            if model == "sky130_fd_pr__nfet_01v8_lvt":
                out.append(("fet", nodes, {k: spice_number(v) for k, v in p.items()}))
            elif model == "sky130_fd_pr__cap_mim_m3_1":
                out.append(("mim", nodes, {k: spice_number(v) for k, v in p.items()}))
            else:
                raise CellError(f"{path}: {w[0]}: device {model} is outside the model")
        elif kind == "C":
            out.append(("cap", [pos[0].upper(), pos[1].upper()], spice_number(pos[2]),
                        {k: v for k, v in p.items()}))
        else:
            raise CellError(f"{path}: element outside the model: {line}")
    return ports, out


def diodes_of(devices, n):
    """The fingers of each diode k (1..n), from anode node k-1 to cathode node k: [(params,
    drain is anode)]. A finger is a lvt whose gate and bulk are the anode."""
    name = lambda j: "VSS" if j == 0 else ("VOUT" if j == n else f"N{j}")
    fingers = {k: [] for k in range(1, n + 1)}
    for kind, nodes, *rest in devices:
        if kind != "fet":
            continue
        d, g, s, b = nodes
        if g != b:
            raise CellError(f"a finger with gate {g} and bulk {b}: not a diode")
        k = next((k for k in fingers if name(k - 1) == g), None)
        if k is None or {d, s} != {g, name(k)}:
            raise CellError(f"a finger from {d} to {s} with gate {g} is not in the chain")
        fingers[k].append((rest[0], d == g))
    if any(not f for f in fingers.values()):
        raise CellError("a diode of the chain has no finger")
    return fingers


# ---- the diode law from block runs ----------------------------------------------------------
def cal_deck(corner, fingers):
    """One diode as drawn (its fingers) at every point of the grid: a sine of peak a on DC bias
    V_b from anode to cathode (cathode at 0), each point its own copy."""
    lines = [f"* ROBEH design: one diode as drawn under a 900 MHz swing, {corner}",
             ex.header(corner, tight=False)]
    k = 0
    for a in CAL_AMP:
        for vb in CAL_BIAS:
            lines.append(f"V{k} a{k} 0 dc {vb:g} sin({vb:g} {a:g} {ex.F_RF:g})")
            for j, (p, d_is_anode) in enumerate(fingers):
                dn, sn = (f"a{k}", "0") if d_is_anode else ("0", f"a{k}")
                geo = " ".join(f"{q}={p[q]:g}" for q in ("ad", "pd", "as", "ps", "w", "l")
                               if q in p)
                lines.append(f"X{k}_{j} {dn} a{k} {sn} a{k} sky130_fd_pr__nfet_01v8_lvt {geo}")
            k += 1
    t_set, t_meas = CAL_CYCLES
    t_end = (t_set + t_meas) / ex.F_RF
    lines += [".options reltol=1e-5 abstol=1e-15 vntol=1e-7",
              ".save " + " ".join(f"i(V{j})" for j in range(k)),
              ".control", "set num_threads=1",
              f"tran {CAL_STEP:g} {t_end:.6e} 0 {CAL_STEP:g}",
              "linearize", "wrdata cal.dat " + " ".join(f"i(V{j})" for j in range(k)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def calibrate(corner, fingers, folder):
    """Run the block and return the law at the corner: dict(amp, bias, i_dc[a, b], g[a, b],
    c[a, b]) in A, S and F, per diode as drawn."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "cal.sp"), "w") as f:
        f.write(cal_deck(corner, fingers))
    res = subprocess.run(["ngspice", "-b", "cal.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=1800)
    with open(os.path.join(folder, "cal.log"), "w") as f:
        f.write(res.stdout + res.stderr)
    if res.returncode != 0 or re.search(r"^\s*Error", res.stdout + res.stderr, re.M):
        raise RuntimeError(f"ngspice failed on {folder}/cal.sp (see cal.log)")
    raw = np.loadtxt(os.path.join(folder, "cal.dat"))
    t = raw[:, 0]
    cur = -raw[:, 1::2]                     # current from the source into the anode
    t_set, t_meas = CAL_CYCLES
    sel = t >= t_set / ex.F_RF - 1e-15
    t, cur = t[sel], cur[sel]
    span = t[-1] - t[0]
    if abs(span * ex.F_RF - t_meas) > 1e-3:
        raise RuntimeError(f"{folder}/cal.dat covers {span * ex.F_RF:.4f} cycles, not {t_meas}")
    ph = W_RF * t
    mean = np.trapezoid(cur, t, axis=0) / span
    s_part = 2.0 / span * np.trapezoid(cur * np.sin(ph)[:, None], t, axis=0)
    c_part = 2.0 / span * np.trapezoid(cur * np.cos(ph)[:, None], t, axis=0)
    shape = (len(CAL_AMP), len(CAL_BIAS))
    amp = CAL_AMP[:, None] * np.ones(shape)
    harm = {}
    for h in HARMONICS:
        sh = 2.0 / span * np.trapezoid(cur * np.sin(h * ph)[:, None], t, axis=0)
        ch = 2.0 / span * np.trapezoid(cur * np.cos(h * ph)[:, None], t, axis=0)
        harm[h] = (sh + 1j * ch).reshape(shape)
    return law_table(mean.reshape(shape), s_part.reshape(shape) / amp,
                     c_part.reshape(shape) / amp / W_RF, harm)


def law_table(i_dc, g, c, harm=None):
    """The grid's figures and kappa = G a / (2 I_dc): where a grid point carries too little
    forward current for the ratio to mean anything (below 1 nA), it takes its neighbour's value
    towards forward bias."""
    amp = CAL_AMP[:, None] * np.ones_like(i_dc)
    kappa = np.where(i_dc > 1e-9, g * amp / (2.0 * np.where(i_dc > 1e-9, i_dc, 1.0)), np.nan)
    for j in range(kappa.shape[0]):
        row = kappa[j]
        for k in range(len(row) - 2, -1, -1):
            if not np.isfinite(row[k]):
                row[k] = row[k + 1]
    for j in range(kappa.shape[0] - 2, -1, -1):        # a small swing with no forward current
        bad = ~np.isfinite(kappa[j])
        kappa[j, bad] = kappa[j + 1, bad]
    if not np.all(np.isfinite(kappa)) or np.any(c <= 0):
        raise RuntimeError("the diode's block run gives no forward current or a capacitance"
                           " of zero or less somewhere on the grid")
    return dict(amp=CAL_AMP, bias=CAL_BIAS, i_dc=i_dc, g=g, c=c, kappa=kappa, harm=harm or {})


class DiodeLaw:
    """The block run's law, scaled by `scale` (the width over the calibrated diode's)."""

    def __init__(self, cal, scale=1.0):
        self.cal, self.scale = cal, scale

    def bias_for(self, a, i_l):
        """V_b at which the diode carries I_L under a swing of peak a (ln I linear in V_b
        between grid points, V_b linear in a between grid amplitudes)."""
        c = self.cal
        a = float(np.clip(a, c["amp"][0], c["amp"][-1]))
        j = int(np.clip(np.searchsorted(c["amp"], a) - 1, 0, len(c["amp"]) - 2))
        vbs = []
        for jj in (j, j + 1):
            i = c["i_dc"][jj] * self.scale
            if i_l >= i[-1]:
                vbs.append(c["bias"][-1] + 0.0)     # beyond the grid: hold its edge
                continue
            pos = i > 0
            k = int(np.argmax(pos & (i >= i_l)))    # first point at or above I_L
            if k == 0:
                vbs.append(c["bias"][0])
                continue
            lo, hi = i[k - 1], i[k]
            if lo <= 0:
                t = (i_l - lo) / (hi - lo)
            else:
                t = np.log(i_l / lo) / np.log(hi / lo)
            vbs.append(c["bias"][k - 1] + t * (c["bias"][k] - c["bias"][k - 1]))
        t = (a - c["amp"][j]) / (c["amp"][j + 1] - c["amp"][j])
        return (1 - t) * vbs[0] + t * vbs[1]

    def admittance(self, a, vb, i_l):
        """G + j omega C of the diode's fundamental at (a, V_b), where it carries I_L. Both grow
        about as fast as the current does with a and V_b, so they are not interpolated as they
        stand: G from the power ratio kappa = G a / (2 I_dc), about 1 near the working point
        (the power that a diode takes for its DC current, P = kappa I_L a), and C from ln C,
        each bilinear on the grid."""
        c = self.cal
        a = float(np.clip(a, c["amp"][0], c["amp"][-1]))
        vb = float(np.clip(vb, c["bias"][0], c["bias"][-1]))
        j = int(np.clip(np.searchsorted(c["amp"], a) - 1, 0, len(c["amp"]) - 2))
        k = int(np.clip(np.searchsorted(c["bias"], vb) - 1, 0, len(c["bias"]) - 2))
        ta = (a - c["amp"][j]) / (c["amp"][j + 1] - c["amp"][j])
        tb = (vb - c["bias"][k]) / (c["bias"][k + 1] - c["bias"][k])

        def bil(z):
            return ((1 - ta) * (1 - tb) * z[j, k] + ta * (1 - tb) * z[j + 1, k]
                    + (1 - ta) * tb * z[j, k + 1] + ta * tb * z[j + 1, k + 1])
        return (2.0 * bil(c["kappa"]) * i_l / a
                + 1j * W_RF * self.scale * float(np.exp(bil(np.log(c["c"])))))


    def harmonic(self, a, vb, i_l, h):
        """The diode's current at harmonic h (phasor I_h, i = Im(I_h e^(j h w t)) for a swing
        a sin(w t)), where it carries I_L: the block's I_h / I_dc, bilinear, times I_L."""
        c = self.cal
        a = float(np.clip(a, c["amp"][0], c["amp"][-1]))
        vb = float(np.clip(vb, c["bias"][0], c["bias"][-1]))
        j = int(np.clip(np.searchsorted(c["amp"], a) - 1, 0, len(c["amp"]) - 2))
        k = int(np.clip(np.searchsorted(c["bias"], vb) - 1, 0, len(c["bias"]) - 2))
        ta = (a - c["amp"][j]) / (c["amp"][j + 1] - c["amp"][j])
        tb = (vb - c["bias"][k]) / (c["bias"][k + 1] - c["bias"][k])
        idc = np.where(c["i_dc"] > 1e-9, c["i_dc"], np.nan)
        with np.errstate(invalid="ignore", divide="ignore"):
            z = c["harm"][h] / idc
        pts = [((1 - ta) * (1 - tb), z[j, k]), (ta * (1 - tb), z[j + 1, k]),
               ((1 - ta) * tb, z[j, k + 1]), (ta * tb, z[j + 1, k + 1])]
        good = [(w, v) for w, v in pts if np.isfinite(v)]
        if not good or sum(w for w, _ in good) <= 0:
            return 0j
        return i_l * sum(w * v for w, v in good) / sum(w for w, _ in good)

    def slope(self, a, i_l):
        """n phi_t of the law at swing a and current I_L: dV_b / d ln I."""
        return (self.bias_for(a, 1.1 * i_l) - self.bias_for(a, i_l)) / np.log(1.1)


def equivalent_swing(a, harms, nphit):
    """The sine amplitude that conducts as much as the swing a sin(t) + sum Im(A_h e^(j h t)) near
    its peak (Laplace's method on exp(v / n phi_t)): with B_h = A_h j^h, the peak at t = pi/2 +
    phi is v0 + s phi - k phi^2 / 2, v0 = a + sum Im B_h, s = sum h Re B_h, k = a + sum h^2 Im B_h;
    a sine of amplitude a_e gives exp(a_e / n) sqrt(2 pi n / a_e), the swing
    exp((v0 + s^2 / 2k) / n) sqrt(2 pi n / k)."""
    v0, sl, k = a, 0.0, a
    for h, a_h in harms.items():
        b = a_h * (1j ** h)
        v0 += b.imag
        sl += h * b.real
        k += h * h * b.imag
    if not (np.isfinite(v0) and np.isfinite(sl) and np.isfinite(k) and nphit > 0):
        return a                            # a swing the law cannot weigh: left as it is
    if k <= 0.2 * a:
        k = 0.2 * a
    target = v0 + sl * sl / (2.0 * k) - 0.5 * nphit * np.log(k)
    f = lambda x: x - 0.5 * nphit * np.log(x) - target
    lo, hi = max(nphit, 0.25 * a), 4.0 * a          # f rises above n phi_t / 2
    if f(lo) >= 0:
        return lo
    if f(hi) <= 0:
        return hi
    return brentq(f, lo, hi)


# ---- the network --------------------------------------------------------------------------
class Rectifier:
    """The drawn multiplier and the match at one corner, as linear capacitors and diodes."""

    def __init__(self, kit, corner, law, n, caps, diodes, v_l_pockets=1.0):
        self.kit, self.corner, self.law, self.n = kit, corner, law, n
        self.caps = caps            # [(node a, node b, farad)] at the corner
        self.diodes = diodes        # diode k: (anode node, cathode node)
        self.nodes = [f"N{j}" for j in range(1, n)] + ["VOUT"]

    def solve(self, v_a, i_l, z_s=None, iters=80, passes=4):
        """The network at RF peak v_a and DC load i_l: node phasors, each diode's swing, bias
        and admittance, V_L, and the admittance into RF. With z_s (the source's series impedance
        at the fundamental: antenna, inductor and its loss), the diodes' currents at the
        harmonics flow in the network too, the RF node behind R + j h omega L, and each diode's
        DC law is taken at the equivalent swing of its fundamental and harmonics."""
        idx = {nd: j for j, nd in enumerate(self.nodes)}
        fixed = {"RF": v_a + 0j, "VSS": 0j}
        m = len(self.nodes)
        y0 = np.zeros((m, m), complex)
        b0 = np.zeros(m, complex)

        def stamp(y, b, a, c, adm, idx=idx, fixed=fixed):
            for p, q in ((a, c), (c, a)):
                if p in idx:
                    y[idx[p], idx[p]] += adm
                    if q in idx:
                        y[idx[p], idx[q]] -= adm
                    elif b is not None:
                        b[idx[p]] += adm * fixed[q]
        for a, c, cap in self.caps:
            stamp(y0, b0, a, c, 1j * W_RF * cap)
        v = {nd: (v_a if nd != "VOUT" and int(nd[1:]) % 2 else 0.0) + 0j for nd in self.nodes}
        harms = [{} for _ in self.diodes]
        for _ in range(passes if z_s is not None else 1):
            for _ in range(iters):
                y, b = y0.copy(), b0.copy()
                val = lambda nd: v[nd] if nd in v else fixed[nd]
                ydi, swing, bias, phase, a_eq = [], [], [], [], []
                for (an, ca), hk in zip(self.diodes, harms):
                    dv = val(an) - val(ca)
                    a_k = abs(dv)
                    a_e = (equivalent_swing(a_k, hk, self.law.slope(a_k, i_l)) if hk else a_k)
                    vb = self.law.bias_for(a_e, i_l)
                    yk = self.law.admittance(a_k, vb, i_l)
                    swing.append(a_k)
                    a_eq.append(a_e)
                    bias.append(vb)
                    phase.append(np.angle(dv))
                    ydi.append(yk)
                    stamp(y, b, an, ca, yk)
                sol = np.linalg.solve(y, b)
                new = {nd: sol[idx[nd]] for nd in self.nodes}
                delta = max(abs(new[nd] - v[nd]) for nd in self.nodes)
                v = {nd: 0.5 * (v[nd] + new[nd]) for nd in self.nodes}
                if delta < 1e-7:
                    break
            if z_s is None:
                break
            harms = self.harmonics(swing, bias, phase, ydi, i_l, z_s)
        val = lambda nd: v[nd] if nd in v else fixed[nd]
        i_rf = 0j
        for a, c, cap in self.caps:
            if "RF" in (a, c):
                other = c if a == "RF" else a
                i_rf += 1j * W_RF * cap * (v_a - val(other))
        for (an, ca), yk in zip(self.diodes, ydi):
            if "RF" in (an, ca):
                other = ca if an == "RF" else an
                i_rf += yk * (v_a - val(other))
        y_in = i_rf / v_a
        c = self.law.cal
        in_law = bool(all(c["amp"][0] <= x <= c["amp"][-1] for x in a_eq + swing)
                      and all(c["bias"][0] < x < c["bias"][-1] for x in bias))
        return dict(v=v, swing=np.array(swing), swing_eq=np.array(a_eq), bias=np.array(bias),
                    in_law=in_law,
                    y_diodes=ydi, harms=harms, v_l=float(-np.sum(bias)), y_in=y_in,
                    g_in=y_in.real, c_in=y_in.imag / W_RF)

    def harmonics(self, swing, bias, phase, ydi, i_l, z_s):
        """Each diode's swing at the harmonics, relative to its own fundamental: the diodes'
        harmonic currents (the block's, at their swing and bias) into the network at h omega,
        the diodes there as their capacitance, the RF node behind the antenna and the inductor
        (the source has no harmonics), VSS and VOUT at ground."""
        nodes = ["RF"] + self.nodes
        idx = {nd: j for j, nd in enumerate(nodes)}
        r_s = z_s.real
        l_s = z_s.imag / W_RF
        out = [{} for _ in self.diodes]
        for h in HARMONICS:
            y = np.zeros((len(nodes), len(nodes)), complex)
            b = np.zeros(len(nodes), complex)
            for a, c, cap in self.caps:
                self._stamp_h(y, idx, a, c, 1j * h * W_RF * cap)
            for (an, ca), yk, a_k, vb, ph in zip(self.diodes, ydi, swing, bias, phase):
                self._stamp_h(y, idx, an, ca, 1j * h * yk.imag)
                i_h = self.law.harmonic(a_k, vb, i_l, h) * np.exp(1j * h * ph)
                if an in idx:
                    b[idx[an]] -= i_h
                if ca in idx:
                    b[idx[ca]] += i_h
            y[0, 0] += 1.0 / (r_s + 1j * h * W_RF * l_s)
            vh = np.linalg.solve(y, b)
            val = lambda nd: vh[idx[nd]] if nd in idx else 0j
            for k, ((an, ca), ph) in enumerate(zip(self.diodes, phase)):
                out[k][h] = (val(an) - val(ca)) * np.exp(-1j * h * ph)
        return out

    @staticmethod
    def _stamp_h(y, idx, a, c, adm):
        for p, q in ((a, c), (c, a)):
            if p in idx:
                y[idx[p], idx[p]] += adm
                if q in idx:
                    y[idx[p], idx[q]] -= adm

    def operating_point(self, v_ant, r_ant, l_match, q_l, i_l):
        """V_A at the RF node behind the antenna and inductor (the node's admittance at that V_A),
        and the network there."""
        z_s = r_ant + W_RF * l_match / q_l + 1j * W_RF * l_match

        def f(va):
            return abs(v_ant / (1.0 + z_s * self.solve(va, i_l, z_s)["y_in"])) - va
        v_a = brentq(f, 1e-3, 3.0 * abs(v_ant) * max(1.0, W_RF * l_match / r_ant), xtol=1e-6)
        op = self.solve(v_a, i_l, z_s)
        op.update(v_a=v_a, p_in=0.5 * v_a ** 2 * op["g_in"],
                  r_in=1.0 / op["g_in"] if op["g_in"] > 0 else float("inf"))
        return op


def read_tile(root=ROOT):
    """The drawn multiplier, store and match as a tile: dict(n, fingers (of each diode), mims
    [(a, b, w, l)], caps [(a, b, farad)] (Magic's, fixed), pockets [(a, b, j)] (the p-well of
    the diode whose anode is node j), pocket (area um2, perimeter um) as drawn)."""
    ports, mult = read_netlist(os.path.join(root, MULT_PEX), "robeh_mult")
    if ports != ["RF", "VOUT", "VSS"]:
        raise CellError(f"{MULT_PEX}: ports {ports}")
    n = 1 + max(int(x[1:]) for kind, nodes, *_ in mult for x in nodes
                if re.fullmatch(r"N\d+", x))
    from robeh_cells import read_geometry
    geo = read_geometry(root)
    if geo is None:
        raise CellError("build/layout/robeh_mult.geom is missing (make layout)")
    tile = dict(n=n, fingers=diodes_of(mult, n), mims=[], caps=[], pockets=[],
                pocket=(geo["pocket_area_um2"], geo["pocket_perim_um"]), match_mims=[],
                match_caps=[], store=[])
    for kind, nodes, *rest in mult:
        if kind == "mim":
            tile["mims"].append((nodes[0], nodes[1], rest[0]["w"], rest[0]["l"]))
        elif kind == "cap":
            a, b = nodes
            if rest[1].get("scale") is not None:
                j = 0 if "VSS" in (a, b) else int((a if a != "VOUT" else b)[1:])
                tile["pockets"].append((a, b, j))
            else:
                tile["caps"].append((a, b, rest[0]))
    _, store = read_netlist(os.path.join(root, STORE_SCH), "robeh_store")
    for kind, nodes, *rest in store:
        if kind != "mim":
            raise CellError("robeh_store: a device other than a MIM")
        tile["store"].append((nodes[0], nodes[1], rest[0]["w"], rest[0]["l"]))
    path = MATCH_PEX if os.path.exists(os.path.join(root, MATCH_PEX)) else MATCH_SCH
    mports, match = read_netlist(os.path.join(root, path), "robeh_match")
    if mports != ["RF", "VSS"]:
        raise CellError(f"robeh_match: ports {mports}")
    for kind, nodes, *rest in match:
        if kind == "mim":
            tile["match_mims"].append((nodes[0], nodes[1], rest[0]["w"], rest[0]["l"]))
        elif kind == "cap":
            tile["match_caps"].append((nodes[0], nodes[1], rest[0]))
        else:
            raise CellError("robeh_match: a device other than a MIM or capacitor")
    tile["match_source"] = path
    return tile


def rectifier(kit, corner, tile, law, scale=1.0):
    """The tile at `corner`: the kit's MIM per area, Magic's capacitors as they are, each pocket
    the kit's junction over its area and perimeter at the reverse bias that the extraction gives
    it (VOUT 1.0 V, node j at j/N V), and the diode law (times scale, the width over the
    calibrated diode's)."""
    n = tile["n"]
    caps = [(a, b, kit.mim_cap_wl(corner, w, l)) for a, b, w, l in
            tile["mims"] + tile["store"] + tile["match_mims"]]
    caps += list(tile["caps"]) + list(tile["match_caps"])
    area, perim = tile["pocket"]
    caps += [(a, b, kit.pocket_cap(corner, area, perim, 1.0 * (1 - j / n)))
             for a, b, j in tile["pockets"]]
    name = lambda j: "VSS" if j == 0 else ("VOUT" if j == n else f"N{j}")
    diodes = [(name(k - 1), name(k)) for k in range(1, n + 1)]
    return Rectifier(kit, corner, DiodeLaw(law.cal, scale), n, caps, diodes)


def build(kit, corner, root=ROOT, law=None, folder=None):
    """The drawn rectifier at `corner` from its netlists (make layout), with its diode law from
    a block run at the corner (or `law`, given)."""
    tile = read_tile(root)
    if law is None:
        law = DiodeLaw(calibrate(corner, tile["fingers"][2], folder or os.path.join(
            ex.BUILD, "rect", corner)))
    return rectifier(kit, corner, tile, law), tile["fingers"]


def variant(tile, n=None, w_scale=1.0, cc_scale=1.0, cm_side=None, l_scale=None):
    """A design near the drawn one, for the map: its tile with N diodes (the drawn tile's first,
    middle and last stage nodes repeated), diodes w_scale times as wide (the law, the pockets by
    the rule of robeh_extract.diode_geometry, and Magic's capacitors across each diode scale
    with it), coupling MIMs cc_scale times the drawn area (with Magic's capacitors from the
    plates: RF to the odd nodes and the even nodes to VSS) and the match MIM's side cm_side (0:
    none). The wiring of other designs is this tile's: the model's error is known for the
    drawn tile alone."""
    n0 = tile["n"]
    n = n or n0
    src = lambda j: (1 if j == 1 else (n0 - 1 if j == n - 1 else (3 if j % 2 else 2)))
    name = lambda j, m: "VSS" if j == 0 else ("VOUT" if j == m else f"N{j}")
    idx = lambda nd, m: 0 if nd == "VSS" else (m if nd == "VOUT" else
                                               (-1 if nd == "RF" else int(nd[1:])))
    out = dict(tile, n=n, mims=[], caps=[], pockets=[])
    w0 = tile["mims"][0][2]
    w = w0 * np.sqrt(cc_scale)
    for j in range(1, n):
        out["mims"].append(("RF", name(j, n), w, w) if j % 2 else (name(j, n), "VSS", w, w))
    # Magic's capacitors of node j: those of its source node in the drawn tile, moved over
    for a, b, c in tile["caps"]:
        ia, ib = idx(a, n0), idx(b, n0)
        stage = [i for i in (ia, ib) if 0 < i < n0]
        if not stage:                       # RF, VSS and VOUT among themselves
            out["caps"].append((a, b, c * (n / n0 if {a, b} == {"RF", "VSS"} else 1.0)))
            continue
        if len(stage) == 2:                 # across one diode (neighbours) or two
            lo, hi = sorted(stage)
            for j in range(1, n - (hi - lo)):
                if src(j) == lo and (hi - lo) == 1 or (j % 2 == lo % 2 and hi - lo == 2
                                                       and src(j) == lo):
                    out["caps"].append((name(j, n), name(j + hi - lo, n),
                                        c * (w_scale if hi - lo == 1 else 1.0)))
            continue
        (i,) = stage
        other = b if ia == i else a
        for j in range(1, n):
            if src(j) != i:
                continue
            k = c
            if other == "RF" and j % 2:
                k = c * cc_scale
            if other == "VSS" and j % 2 == 0:
                k = c * cc_scale
            if other == "VSS" and j % 2:        # the bottom plate of an RF-side MIM
                k = c + BOTTOM_PLATE * w0 * w0 * (cc_scale - 1.0)
            out["caps"].append((name(j, n), other, k))
    g0 = ex.diode_geometry(15.0, 0.15, 3)
    g1 = ex.diode_geometry(15.0 * w_scale, 0.15, max(1, int(round(3 * w_scale))))
    area, perim = tile["pocket"]
    out["pocket"] = (area * g1["pocket_area"] / g0["pocket_area"],
                     perim * g1["pocket_perim"] / g0["pocket_perim"])
    out["pockets"] = [("VSS" if j == 0 else name(j, n), "VOUT", j) for j in range(n)]
    if cm_side is not None:
        out["match_mims"] = [("RF", "VSS", cm_side, cm_side)] if cm_side > 0 else []
        m0 = tile["match_mims"][0][2] if tile["match_mims"] else 1.0
        out["match_caps"] = [(a, b, c * (cm_side / m0) ** 2) for a, b, c in tile["match_caps"]]
    return out


def rf_node_small_signal(kit, corner, tile, c_diode):
    """The multiplier alone at small signal, as its own bench has it (RF at 0 V DC driven by
    1 V AC, VOUT held at 1.0 V, VSS and VOUT at AC ground): C at RF of the tile's MIMs at the
    corner, Magic's capacitors where they are, the pockets at the kit's junction (node j at
    j/N V) and each diode as its small-signal capacitance c_diode (the kit's, of the drawn
    fingers at 1/N V reverse). Returns (C, terms)."""
    n = tile["n"]
    area, perim = tile["pocket"]
    caps = [(a, b, kit.mim_cap_wl(corner, w, l)) for a, b, w, l in tile["mims"]]
    caps += list(tile["caps"])
    caps += [(a, b, kit.pocket_cap(corner, area, perim, 1.0 * (1 - j / n)))
             for a, b, j in tile["pockets"]]
    name = lambda j: "VSS" if j == 0 else ("VOUT" if j == n else f"N{j}")
    caps += [(name(k - 1), name(k), c_diode) for k in range(1, n + 1)]
    nodes = [f"N{j}" for j in range(1, n)]
    idx = {nd: j for j, nd in enumerate(nodes)}
    fixed = {"RF": 1.0, "VSS": 0.0, "VOUT": 0.0}
    y = np.zeros((len(nodes), len(nodes)))
    b = np.zeros(len(nodes))
    for a, c, cap in caps:
        for p, q in ((a, c), (c, a)):
            if p in idx:
                y[idx[p], idx[p]] += cap
                if q in idx:
                    y[idx[p], idx[q]] -= cap
                else:
                    b[idx[p]] += cap * fixed[q]
    v = dict(zip(nodes, np.linalg.solve(y, b)))
    val = lambda nd: v[nd] if nd in v else fixed[nd]
    terms = {"coupling MIMs (and Magic's RF-to-node capacitors) in series with the nodes": 0.0,
             "RF to VSS, VOUT and the even nodes (rail, top plates)": 0.0}
    for a, c, cap in caps:
        if "RF" in (a, c):
            other = c if a == "RF" else a
            key = ("coupling MIMs (and Magic's RF-to-node capacitors) in series with the nodes"
                   if other in idx and int(other[1:]) % 2 else
                   "RF to VSS, VOUT and the even nodes (rail, top plates)")
            terms[key] += cap * (1.0 - val(other))
    terms["each diode, small signal at 1/N V reverse"] = c_diode
    return sum(v_ for k, v_ in terms.items() if not k.startswith("each")), terms
