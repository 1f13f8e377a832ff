"""Diode, pocket and MIM parameters of SKY130 for the ROBEH sizing, from ngspice runs.

The multiplier's diode is a diode-connected sky130_fd_pr__nfet_01v8_lvt with gate, drain and bulk
(its own p-well, in deep n-well) on the anode and the source on the cathode. Per corner this module runs two decks in build/design/extract/CORNER/:
  dc.sp  DC sweep of the diode current, anode -1.2 .. 1.0 V, source at 0, for a grid of widths
         and lengths (the sizing interpolates between widths: the kit's current per um falls
         with total width, by about 2x from 10 um to 200 um at slow_cold);
  ac.sp  small-signal capacitance at 900 MHz of the same diodes at DC biases -1.15 .. 0.55 V; of
         the p-well/deep-n-well junction (the kit's sky130_fd_pr__model__parasitic__diode_pw2dn,
         its "Isolated Pwell to Nwell Diode Model"; sky130_fd_pr__diode_pw2nd_05v5 is the n+ to
         p-well junction instead) per area and per perimeter at reverse biases 0 .. 1.8 V; and
         of two cap_mim_m3_1 plates.
Models are loaded as signoff lists them per corner (continuous models, corner and rescap files,
no .lib section), leaving out the bipolar and resistor models, with mismatch off.
"""
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "design")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")

F_RF = 900e6

# The signoff corners and the specification's sizing point.
CORNERS = {
    "typ": dict(fet="tt", res="typical", cap="typical", temp=27),
    "slow_cold": dict(fet="ss", res="high", cap="high", temp=-40),
    "fast_hot": dict(fet="ff", res="low", cap="low", temp=85),
    "tt_85c": dict(fet="tt", res="typical", cap="typical", temp=85),
}
SIGNOFF_CORNERS = ("typ", "slow_cold", "fast_hot")
# The crossings: ff_cold and ff_cold_rclow as signoff/robeh_cold.toml has them, ff_cool as
# crossings/robeh_sense_crossings.toml's ff_m20 (the rated output with fast transistors in the
# cold), the others as crossings/robeh_crossings.toml.
CROSSINGS = {
    "ss_hot": dict(fet="ss", res="typical", cap="typical", temp=85),
    "ff_cold": dict(fet="ff", res="typical", cap="typical", temp=-40),
    "ff_cold_rclow": dict(fet="ff", res="low", cap="low", temp=-40),
    "ff_cool": dict(fet="ff", res="typical", cap="typical", temp=-20),
    "tt_rc_high": dict(fet="tt", res="high", cap="high", temp=27),
    "tt_rc_low": dict(fet="tt", res="low", cap="low", temp=27),
}

L_GRID = (0.15, 0.25, 0.35, 0.5, 0.8, 1.2)   # diode lengths tried, um
W_GRID = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)   # total widths extracted, um
V_DC = (-1.2, 1.0, 0.005)                     # anode sweep, V
V_BIAS = np.round(np.arange(-1.15, 0.6, 0.1), 3)    # diode biases for C(V), V; 0 V itself is
                                                    # left out: BSIM4 swaps source and drain there
V_REV = np.round(np.arange(0.0, 1.801, 0.1), 3)      # pocket reverse biases, V

FINGER_MAX = 8.0      # um, widest finger; an even finger count puts the sources inside
DIFF_LEN = 0.29       # um, contacted source/drain strip along the channel (kit's xschem rule)
POCKET_MARGIN_X = 0.47  # um, p-well beyond the active area along the channel: the body tap
                        # butted to each outer strip (0.34) and its 0.13 to the n-well ring
POCKET_MARGIN_Y = 0.34  # um, across: the n+ diffusion's spacing to the n-well ring
                        # (layout/robeh_mult.tcl draws the pocket so)


def diode_geometry(w, l_d, nf=None):
    """Fingers, junction areas and the p-well pocket of one diode of total width w (um).

    nf is even, fingers at most FINGER_MAX wide, unless given (a built cell's diode). With nf
    even the source (cathode) takes the nf/2 inner strips, the drain (anode, on the bulk) the
    nf/2 + 1 strips with both ends, so only the inner ones load the diode: the drain junction is
    shorted by the bulk tie; with nf odd each takes (nf + 1)/2. The pocket is the active area,
    nf (L + 0.29) + 0.29 by the finger width, grown by POCKET_MARGIN_X along the channel and
    POCKET_MARGIN_Y across."""
    if nf is None:
        nf = max(2, 2 * int(np.ceil(w / (2.0 * FINGER_MAX))))
    nf = int(nf)
    wf = w / nf
    n_s, n_d = (nf // 2, nf // 2 + 1) if nf % 2 == 0 else ((nf + 1) // 2, (nf + 1) // 2)
    geo = dict(nf=nf, wf=wf,
               as_=n_s * wf * DIFF_LEN, ps=2.0 * n_s * (wf + DIFF_LEN),
               ad=n_d * wf * DIFF_LEN, pd=2.0 * n_d * (wf + DIFF_LEN))
    a_len = nf * (l_d + DIFF_LEN) + DIFF_LEN
    px, py = a_len + 2 * POCKET_MARGIN_X, wf + 2 * POCKET_MARGIN_Y
    geo.update(pocket_x=px, pocket_y=py, pocket_area=px * py, pocket_perim=2 * (px + py))
    return geo


def header(corner, tight=True):
    """Model files of `corner` as signoff lists them; tight: gmin and abstol fit for pA diodes."""
    c = CORNERS[corner] if corner in CORNERS else CROSSINGS[corner]
    res = {"typical": "nom"}.get(c["res"], c["res"])
    cap = {"typical": "nom"}.get(c["cap"], c["cap"])
    files = [f"continuous/parameters_fet_{c['fet']}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice",
             "continuous/models_global.spice",
             "continuous/models_fet.spice",
             "continuous/models_diodes.spice",
             "continuous/models_capacitors.spice",
             f"corners/{c['fet']}.spice",
             f"corners/{c['fet']}/specialized_cells.spice",
             f"rescap/res_{c['res']}__cap_{c['cap']}.spice",
             f"rescap/res_{c['res']}__cap_{c['cap']}__lin.spice"]
    lines = [f"* {corner}: {c['fet']}, {c['temp']} C, res {c['res']}, cap {c['cap']}",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 "
             "mismatch_factor=1"]
    lines += [f".include {os.path.join(KIT, f)}" for f in files]
    lines.append(f".temp {c['temp']}")
    if tight:
        lines.append(".option gmin=1e-18 abstol=1e-18")
    return "\n".join(lines)


def diode_instance(name, anode, cathode, w, l_d):
    g = diode_geometry(w, l_d)
    return (f"X{name} {anode} {anode} {cathode} {anode} sky130_fd_pr__nfet_01v8_lvt "
            f"w={w:g} l={l_d:g} nf={g['nf']} ad={g['ad']:.4f} as={g['as_']:.4f} "
            f"pd={g['pd']:.4f} ps={g['ps']:.4f}")


def exact_instance(name, anode, cathode, dev):
    """A diode as a cell draws it: dev holds w, l, nf, ad, as, pd, ps as in the cell's line, and,
    for a drawn cell, "fingers": its fingers as extracted [(params, drain is anode)], which are
    then the instance (an extracted finger is its own device, with its own junctions)."""
    if dev.get("fingers"):
        lines = []
        for j, (p, d_is_anode) in enumerate(dev["fingers"]):
            d, s = (anode, cathode) if d_is_anode else (cathode, anode)
            lines.append(f"X{name}_{j} {d} {anode} {s} {anode} sky130_fd_pr__nfet_01v8_lvt "
                         + " ".join(f"{k}={p[k]:g}" for k in ("w", "l", "ad", "as", "pd", "ps")
                                    if k in p))
        return "\n".join(lines)
    return (f"X{name} {anode} {anode} {cathode} {anode} sky130_fd_pr__nfet_01v8_lvt "
            + " ".join(f"{k}={dev[k]:g}" for k in ("w", "l", "nf", "ad", "as", "pd", "ps")))


def devices():
    return [(l_d, w) for l_d in L_GRID for w in W_GRID]


def dc_deck(corner, extra=None):
    """extra: {name: dev} of diodes drawn as a cell draws them (exact_instance), swept too."""
    extra = extra or {}
    lines = [f"* ROBEH design: diode I-V, {corner}", header(corner), "Vsw sw 0 0"]
    for k, (l_d, w) in enumerate(devices()):
        lines.append(f"E{k} a{k} 0 sw 0 1")
        lines.append(diode_instance(k, f"a{k}", "0", w, l_d))
    for name, dev in extra.items():
        lines.append(f"Ex{name} ax{name} 0 sw 0 1")
        lines.append(exact_instance(f"x{name}", f"ax{name}", "0", dev))
    cols = [f"i{k}" for k in range(len(devices()))] + [f"ix{name}" for name in extra]
    lines += [".control", "set num_threads=1", f"dc Vsw {V_DC[0]} {V_DC[1]} {V_DC[2]}"]
    lines += [f"let i{k} = -i(E{k})" for k in range(len(devices()))]
    lines += [f"let ix{name} = -i(Ex{name})" for name in extra]
    lines += ["wrdata dc.dat " + " ".join(cols), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(corner, extra=None):
    extra = extra or {}
    lines = [f"* ROBEH design: capacitances at {F_RF:g} Hz, {corner}", header(corner)]
    names = []
    for k, (l_d, w) in enumerate(devices()):
        for j, vb in enumerate(V_BIAS):
            n = f"d{k}_{j}"
            lines.append(f"V{n} n{n} 0 dc {vb} ac 1")
            lines.append(diode_instance(n, f"n{n}", "0", w, l_d))
            names.append(n)
    for name, dev in extra.items():
        for j, vb in enumerate(V_BIAS):
            n = f"x{name}_{j}"
            lines.append(f"V{n} n{n} 0 dc {vb} ac 1")
            lines.append(exact_instance(n, f"n{n}", "0", dev))
            names.append(n)
    # the pocket junction (pw2dn: p-well at 0, deep n-well at +V_R with the AC drive) and the deep
    # n-well to substrate (ps2dn, for a deep n-well tied to the stage node), each as two devices
    # of equal area and unequal perimeter, so that area and sidewall come apart
    for model, tags in (("pw2dn", ("pa", "pb")), ("ps2dn", ("sa", "sb"))):
        for j, vr in enumerate(V_REV):
            for tag, perim in zip(tags, (40.0, 400.0)):
                n = f"{tag}_{j}"
                lines.append(f"V{n} n{n} 0 dc {vr} ac 1")
                lines.append(f"X{n} 0 n{n} sky130_fd_pr__model__parasitic__diode_{model} "
                             f"area=100 perim={perim:g}")
                names.append(n)
    for side in (10, 30):
        n = f"mim{side}"
        lines.append(f"V{n} n{n} 0 dc 0 ac 1")
        lines.append(f"X{n} n{n} 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}")
        names.append(n)
    lines += [".control", "set num_threads=1", f"ac lin 1 {F_RF:g} {F_RF:g}",
              f"let wrf = {2 * np.pi * F_RF:.9e}"]
    lines += [f"let c_{n} = abs(imag(i(V{n})))/wrf" for n in names]
    lines += ["print " + " ".join(f"c_{n}" for n in names[i:i + 40])
              for i in range(0, len(names), 40)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _run(corner, kind, text):
    folder = os.path.join(BUILD, "extract", corner)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{kind}.sp"), "w") as f:
        f.write(text)
    res = subprocess.run(["ngspice", "-b", f"{kind}.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=600)
    with open(os.path.join(folder, f"{kind}.log"), "w") as f:
        f.write(res.stdout + res.stderr)
    if res.returncode != 0 or re.search(r"^\s*Error", res.stdout + res.stderr, re.M):
        raise RuntimeError(f"ngspice failed on {folder}/{kind}.sp (see {kind}.log)")
    return folder, res.stdout


def extract_corner_runs(workers=2, extra=None, corners=None, kinds=("dc", "ac")):
    """Run every deck, at most `workers` ngspice processes at once (one thread each). extra:
    {name: dev} of diodes as a cell draws them, extracted beside the grid (Kit.exact); corners
    and kinds: a part of the runs (all corners, both decks by default)."""
    extra = dict(extra or {})
    corners = list(corners or CORNERS)
    jobs = [(c, k, dc_deck(c, extra) if k == "dc" else ac_deck(c, extra))
            for c in corners for k in kinds]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        outs = list(pool.map(lambda j: _run(*j), jobs))
    data = {c: {} for c in corners}
    for (corner, kind, _), (folder, stdout) in zip(jobs, outs):
        if kind == "dc":
            raw = np.loadtxt(os.path.join(folder, "dc.dat"))
            data[corner]["v"] = raw[:, 0]
            cols = raw[:, 1::2].T                        # one row per device
            nd = len(devices())
            data[corner]["i"] = cols[:nd]
            data[corner].setdefault("exact", {})
            for k, name in enumerate(extra):
                data[corner]["exact"].setdefault(name, {})["i"] = cols[nd + k]
        else:
            vals = dict((m.group(1), float(m.group(2)))
                        for m in re.finditer(r"^c_(\S+)\s*=\s*(\S+)", stdout, re.M))
            nd = len(devices())
            data[corner]["c_diode"] = np.array(
                [[vals[f"d{k}_{j}"] for j in range(len(V_BIAS))] for k in range(nd)])
            data[corner].setdefault("exact", {})
            for name in extra:
                data[corner]["exact"].setdefault(name, {})["c"] = np.array(
                    [vals[f"x{name}_{j}"] for j in range(len(V_BIAS))])
            ca = np.array([vals[f"pa_{j}"] for j in range(len(V_REV))])
            cb = np.array([vals[f"pb_{j}"] for j in range(len(V_REV))])
            c_perim = (cb - ca) / 360.0                   # F per um of perimeter
            c_area = (ca - 40.0 * c_perim) / 100.0        # F per um2
            data[corner]["pocket_area"] = c_area
            data[corner]["pocket_perim"] = c_perim
            sa = np.array([vals[f"sa_{j}"] for j in range(len(V_REV))])
            sb = np.array([vals[f"sb_{j}"] for j in range(len(V_REV))])
            data[corner]["dnw_perim"] = (sb - sa) / 360.0
            data[corner]["dnw_area"] = (sa - 40.0 * data[corner]["dnw_perim"]) / 100.0
            s10, s30 = np.sqrt(vals["mim10"]), np.sqrt(vals["mim30"])
            k_lin = (s30 - s10) / 20.0                    # sqrt(C) = sqrt(ca) (side + dw)
            data[corner]["mim_ca"] = k_lin ** 2           # F per um2
            data[corner]["mim_dw"] = s10 / k_lin - 10.0   # um
    return data


class Kit:
    """The extracted data of one run, with interpolation in width."""

    def __init__(self, data):
        self.data = data
        self.devs = devices()

    def _rows(self, l_d):
        return [k for k, (ld, _) in enumerate(self.devs) if abs(ld - l_d) < 1e-9]

    def current(self, corner, l_d, w):
        """Diode current (A) over the sweep for total width w, interpolating ln(I/W) in ln W."""
        d = self.data[corner]
        rows = self._rows(l_d)
        ws = np.array([self.devs[k][1] for k in rows])
        lnw = np.log(np.clip(w, ws[0], ws[-1]))
        dens = np.log(np.abs(d["i"][rows]) / ws[:, None] + 1e-40)
        j = int(np.clip(np.searchsorted(np.log(ws), lnw) - 1, 0, len(ws) - 2))
        t = (lnw - np.log(ws[j])) / (np.log(ws[j + 1]) - np.log(ws[j]))
        mag = np.exp((1 - t) * dens[j] + t * dens[j + 1]) * w
        return d["v"], np.sign(d["i"][rows[j]]) * mag

    def shockley_fit(self, corner, l_d, w, i_lo, i_hi):
        """I_S and n phi_t of I = I_S exp(V/n phi_t), least squares on ln I over the forward
        points whose current lies in [i_lo, i_hi]."""
        v, i = self.current(corner, l_d, w)
        sel = (v > 0.02) & (i >= i_lo) & (i <= i_hi)
        if sel.sum() < 3:   # window narrower than the grid: take the 3 nearest points
            k = int(np.argmin(np.abs(np.log(np.abs(i) + 1e-40) - 0.5 * np.log(i_lo * i_hi))))
            sel = np.zeros_like(v, bool)
            sel[max(k - 1, 0):k + 2] = True
        slope, icpt = np.polyfit(v[sel], np.log(i[sel]), 1)
        return float(np.exp(icpt)), float(1.0 / slope)

    def reverse_current(self, corner, l_d, w, v_rev):
        v, i = self.current(corner, l_d, w)
        return float(-np.interp(-v_rev, v, i))

    def diode_cap_table(self, corner, l_d, w):
        """Small-signal anode-cathode capacitance (F) at V_BIAS for width w (linear in ln W of C/W)."""
        key = (corner, l_d, round(float(w), 6))
        cache = self.__dict__.setdefault("_cap_cache", {})
        if key not in cache:
            cache[key] = self._diode_cap_table(corner, l_d, w)
        return cache[key]

    def _diode_cap_table(self, corner, l_d, w):
        d = self.data[corner]
        rows = self._rows(l_d)
        ws = np.array([self.devs[k][1] for k in rows])
        dens = d["c_diode"][rows] / ws[:, None]
        lnw = np.log(np.clip(w, ws[0], ws[-1]))
        per_um = np.array([np.interp(lnw, np.log(ws), dens[:, j]) for j in range(len(V_BIAS))])
        return V_BIAS, per_um * w

    def diode_cap(self, corner, l_d, w, v0, amp):
        """Large-signal capacitance of one diode at DC bias v0 under an RF swing of peak amp: the
        quadrature fundamental of the charge, C = (2/pi) int_0^pi C(v0 + amp cos t) sin^2 t dt
        (App. A of [P1] takes C_D as the average diode capacitance)."""
        vb, c = self.diode_cap_table(corner, l_d, w)
        t = np.linspace(0.0, np.pi, 361)
        cv = np.interp(v0 + amp * np.cos(t), vb, c)
        return float(2.0 / np.pi * np.trapezoid(cv * np.sin(t) ** 2, t))

    def pocket_cap(self, corner, area, perim, v_rev):
        d = self.data[corner]
        return float(area * np.interp(v_rev, V_REV, d["pocket_area"])
                     + perim * np.interp(v_rev, V_REV, d["pocket_perim"]))

    def dnw_cap(self, corner, area, perim, v_rev):
        """Deep n-well to substrate (ps2dn) of a well of this area and perimeter at v_rev."""
        d = self.data[corner]
        return float(area * np.interp(v_rev, V_REV, d["dnw_area"])
                     + perim * np.interp(v_rev, V_REV, d["dnw_perim"]))

    def mim_cap(self, corner, side, count=1):
        d = self.data[corner]
        return count * d["mim_ca"] * (side + d["mim_dw"]) ** 2

    def mim_cap_wl(self, corner, w, l):
        d = self.data[corner]
        return d["mim_ca"] * (w + d["mim_dw"]) * (l + d["mim_dw"])

    def exact(self, name, dev):
        """This kit with the diode `name` (extracted as drawn, extract_corner_runs extra) in
        place of the width grid: current and capacitance of that one instance, no interpolation
        in width or finger count."""
        return ExactKit(self.data, name, dev)


class ExactKit(Kit):
    """A Kit whose diode is one instance as drawn in a cell (its w, l, nf and junctions)."""

    def __init__(self, data, name, dev):
        super().__init__(data)
        self.name, self.dev = name, dev

    def _check(self, l_d, w):
        if abs(l_d - self.dev["l"]) > 1e-9 or abs(w - self.dev["w"]) > 1e-9:
            raise ValueError(f"diode {self.name} is w={self.dev['w']:g} l={self.dev['l']:g}, "
                             f"asked for w={w:g} l={l_d:g}")

    def current(self, corner, l_d, w):
        self._check(l_d, w)
        return self.data[corner]["v"], self.data[corner]["exact"][self.name]["i"]

    def _diode_cap_table(self, corner, l_d, w):
        self._check(l_d, w)
        return V_BIAS, self.data[corner]["exact"][self.name]["c"]
