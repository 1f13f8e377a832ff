#!/usr/bin/env python3
"""Writes doc/datasheet.md from its template doc/datasheet.in.md and a sign-off run.

Usage, from the project's root:
    python3 doc/datasheet_fill.py RUNDIR --run TEXT --sweep TEXT [SWEEPDIR] > doc/datasheet.md
RUNDIR is the folder of `signoff run signoff/robeh.toml` (build/signoff/robeh): its
spec/values.csv, with that of signoff/robeh_cold.toml's run beside it (RUNDIR/../robeh_cold), gives {{ROW.least}}, {{ROW.typ}} and {{ROW.greatest}} (the least and greatest
value of the row over every corner and sample, the values at the typical corner joined by " / "
in the file's order), and the model bench's command.log of each corner (spec/model/CORNER_*/)
gives {{MODEL_TABLE}}, and the rect bench's gives {{RECT_TABLE}}; the sense and pce runs' run.log
of each corner (-14 dBm into 1 uA, -10 dBm into 100 kohm) give {{CLOSED_TABLE}}, what the load
sees while the switch is closed; doc/sensitivity.md (make sensitivity) gives {{SENS_TABLE}}; SWEEPDIR (default build/sweep, as `make sweep` leaves it: CORNER.csv)
gives {{SWEEP_ROWS}}, the model's rows of the electrical characteristics. TEXT names the run
({{RUN}}) and the sweep ({{SWEEP}}). A placeholder
whose row has no value in the run is printed as "no value"; a placeholder that names no row of
signoff/robeh.limits.toml, signoff/robeh.toml or signoff/robeh_cold.toml, or a missing file,
fails.
"""
import csv
import glob
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "doc", "datasheet.in.md")
CORNERS = ("typ", "slow_cold", "fast_hot")
PLACE = re.compile(r"\{\{(\w+)\.(least|typ|greatest)\}\}")
FIG = re.compile(r"^(\w+) = (\S+)\s*$")


def fmt(x):
    return f"{x:.4g}"


def shown(figs, c, k):
    """A bench's figure k at corner c as the tables print it: a number, its word, or 'not
    printed'."""
    v = figs[c].get(k)
    if v is None:
        return "not printed"
    try:
        return fmt(float(v))
    except ValueError:
        return v


def model_table(run_dir):
    figs = bench_figures(run_dir, "model")
    rows = [
        ("Diode I_S (fit over 0.5-12 I_L)", "par_i_s_pa", "pA"),
        ("Diode n phi_t", "par_nphit_mv", "mV"),
        ("alpha_P (RF node in its tank at -14 dBm)", "par_alpha", ""),
        ("C_in of the RF node (multiplier and match)", "par_c_in_ff", "fF"),
        ("RF node's loss beside the diodes", "par_r_p_mohm", "Mohm"),
        ("V_A and VOUT of that block point", None, "V"),
        ("Store", "par_c_store_pf", "pF"),
        ("Clamp at 1.0 V / 1.2 V (fit)", None, "nA"),
        ("Clamp's turn-on (fit)", "par_clamp_knee", "V"),
        ("Detector close / open threshold", None, "V"),
        ("Detector current at 1.2 V", "par_i_det_na", "nA"),
        ("Switch on-resistance at 1.0 V", "par_r_on_ohm", "ohm"),
        ("V_A: model / transistors", ("model_va", "sense_v_a"), "V"),
        ("R_in: model / transistors", ("model_rin_kohm", "sense_r_in_kohm"), "kohm"),
        ("P_in: model / transistors", ("model_pin_uw", "sense_p_in_uw"), "uW"),
        ("s11: model / transistors", ("model_s11_db", "sense_s11_db"), "dB"),
        ("VOUT: model / transistors", ("model_vout", "sense_vout"), "V"),
        ("Load lost: model / transistors", ("model_load_lost", "sense_load_lost"), ""),
        ("Switch cycles in the model", "model_cycles", ""),
        ("**V_L: model / transistors**", ("vl_model", "vl_transistors"), "V"),
        ("**vl_error_mv (model_agreement, at most 40)**", "vl_error_mv", "mV"),
    ]

    g = lambda c, k: shown(figs, c, k)

    out = ["| Figure (model bench) | " + " | ".join(CORNERS) + " | Unit |",
           "|---|---|---|---|---|"]
    for label, key, unit in rows:
        cells = []
        for c in CORNERS:
            if label.startswith("V_A and VOUT"):
                cells.append(f"{g(c, 'par_rf_va')} / {g(c, 'par_rf_vout')}")
            elif label.startswith("Clamp at"):
                cells.append(f"{g(c, 'par_clamp_i1v0_na')} / {g(c, 'par_clamp_i1v2_na')}")
            elif label.startswith("Detector close"):
                cells.append(f"{g(c, 'par_v_close')} / {g(c, 'par_v_open')}")
            elif isinstance(key, tuple):
                cells.append(" / ".join(g(c, k) for k in key))
            else:
                cells.append(g(c, key))
        out.append(f"| {label} | " + " | ".join(cells) + f" | {unit} |")
    return "\n".join(out)


def bench_figures(run_dir, bench, pattern="*", log="command.log"):
    """Each corner's figures of a bench's run: spec/BENCH/CORNER_PATTERN/LOG (command.log for a
    command bench, run.log for a deck); PATTERN may list alternatives split by '|' (signoff run
    names a folder pav_dbm_-14, signoff sim pav_dbm_-14.0)."""
    figs = {}
    for c in CORNERS:
        logs = sorted({g for pat in pattern.split("|")
                       for g in glob.glob(os.path.join(run_dir, "spec", bench, f"{c}_{pat}", log))})
        if len(logs) != 1:
            raise SystemExit(f"datasheet_fill: {len(logs)} {bench} runs {pattern} at {c} in {run_dir}")
        f = {}
        with open(logs[0], errors="replace") as fh:
            for line in fh:
                m = FIG.match(line.strip())
                if m:
                    f[m.group(1)] = m.group(2)
        figs[c] = f
    return figs


def rect_table(run_dir):
    """The rect bench's figures: the RF input and the rectifier alone, transistors and script."""
    figs = bench_figures(run_dir, "rect")
    rows = [
        ("C_in of the RF node (multiplier and match): transistors / script", ("tr_rf_c_ff", "script_c_in_ff"), "fF"),
        ("V_A at RF: transistors / script", ("tr_v_a", "script_va"), "V"),
        ("R_in = V_A^2 / (2 P_in): transistors / script", ("tr_r_in_kohm", "script_r_in_kohm"), "kohm"),
        ("P_in into the core: transistors / script", ("tr_p_in_uw", "script_p_in_uw"), "uW"),
        ("IP's own current at 1.0 V (iq), in the DC sink", ("i_own_na",), "nA"),
        ("**Rectifier-only V_L: transistors / script**", ("vl_transistors", "vl_script"), "V"),
        ("**rect_error_mv (at most 30)**", ("rect_error_mv",), "mV"),
    ]

    g = lambda c, k: shown(figs, c, k)
    out = ["| Figure (rect bench, -14 dBm, DC sink of 1 uA + own current) | " + " | ".join(CORNERS)
           + " | Unit |", "|---|---|---|---|---|"]
    for label, keys, unit in rows:
        out.append(f"| {label} | " + " | ".join(" / ".join(g(c, k) for k in keys) for c in CORNERS)
                   + f" | {unit} |")
    return "\n".join(out)


def closed_table(run_dir):
    """What the load sees while the switch is closed: the sense and pce runs' lowest VLOAD with
    GATE below half of VOUT, beside their end state."""
    sense = bench_figures(run_dir, "sense", "iload_1e-06_pav_dbm_-14|iload_1e-06_pav_dbm_-14.0", "run.log")
    pce = bench_figures(run_dir, "pce", "pav_dbm_-10_*|pav_dbm_-10.0_*", "run.log")
    rows = [
        ("sense (-14 dBm, 1 uA): lowest VLOAD while closed", sense, "vload_closed_min", "V"),
        ("sense: VLOAD at the end / load lost", sense, ("vload", "load_lost"), "V / -"),
        ("pce (-10 dBm, 100 kohm): lowest VLOAD while closed", pce, "vload_closed_min", "V"),
        ("pce: openings in the run / pce_pct", pce, ("n_open", "pce_pct"), "- / %"),
    ]
    out = ["| Figure | " + " | ".join(CORNERS) + " | Unit |", "|---|---|---|---|---|"]
    for label, figs, keys, unit in rows:
        keys = keys if isinstance(keys, tuple) else (keys,)
        out.append(f"| {label} | " + " | ".join(" / ".join(shown(figs, c, k) for k in keys)
                                                for c in CORNERS) + f" | {unit} |")
    return "\n".join(out)


def sens_table():
    """The table of doc/sensitivity.md (make sensitivity), its lines from the first '|' on."""
    path = os.path.join(ROOT, "doc", "sensitivity.md")
    if not os.path.isfile(path):
        raise SystemExit(f"datasheet_fill: {path} is missing (run make sensitivity)")
    with open(path) as fh:
        lines = [ln.rstrip("\n") for ln in fh if ln.startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"datasheet_fill: {path} holds no table")
    return "\n".join(lines)


def sweep_rows(sweep_dir):
    data = {}
    for c in CORNERS:
        path = os.path.join(sweep_dir, c + ".csv")
        if not os.path.isfile(path):
            raise SystemExit(f"datasheet_fill: {path} is missing (run make sweep)")
        with open(path) as fh:
            data[c] = [r for r in csv.DictReader(fh)]

    def up(c, p, key):
        for r in data[c]:
            if r["dir"] == "up" and abs(float(r["pav_dbm"]) - p) < 1e-9:
                return float(r[key])
        raise SystemExit(f"datasheet_fill: no {p} dBm step at {c}")

    def row(label, cond, vals, unit):
        return (f"| {label} | {cond} | {fmt(min(vals.values()))} | {fmt(vals['typ'])} | "
                f"{fmt(max(vals.values()))} | | {unit} | model |")

    lines = []
    first = {}
    for c in CORNERS:
        ok = [float(r["pav_dbm"]) for r in data[c] if r["dir"] == "up" and float(r["vload"]) >= 1.0
              and r["cycling"] == "0"]
        if not ok:
            raise SystemExit(f"datasheet_fill: V_L never reaches 1.0 V at {c} in the sweep")
        first[c] = min(ok)
    lines.append(row("Lowest available power with V_L >= 1.0 V, switch not cycling",
                     "power rising in 1 dB steps, 1 uA", first, "dBm"))
    lines.append(row("V_L after the switch, -12 dBm", "1 uA", {c: up(c, -12, "vload") for c in CORNERS}, "V"))
    lines.append(row("V_L after the switch, 0 dBm", "1 uA (the clamp holds VOUT)",
                     {c: up(c, 0, "vload") for c in CORNERS}, "V"))
    lines.append(row("PCE, -14 dBm", "1 uA, V_L x 1 uA over the available power",
                     {c: up(c, -14, "pce_pct") for c in CORNERS}, "%"))
    cyc = []
    for c in CORNERS:
        lv = sorted({float(r["pav_dbm"]) for r in data[c] if r["cycling"] == "1"})
        cyc.append(f"{c}: " + (", ".join(f"{x:g}" for x in lv) + " dBm" if lv else "none"))
    lines.append("| Steps where the switch cycles | 1 uA, up and down | " + "; ".join(cyc)
                 + " | | | | | model |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 5 or argv[1] != "--run" or argv[3] != "--sweep":
        raise SystemExit(__doc__)
    run_dir, run_text, sweep_text = argv[0], argv[2], argv[4]
    sweep_dir = argv[5] if len(argv) > 5 else os.path.join(ROOT, "build", "sweep")
    values = os.path.join(run_dir, "spec", "values.csv")
    if not os.path.isfile(values):
        raise SystemExit(f"datasheet_fill: {values} is missing")
    # the chain at ff, -40 C (signoff/robeh_cold.toml) ran beside it, into robeh_cold/
    cold = os.path.join(os.path.dirname(os.path.abspath(run_dir)), "robeh_cold", "spec",
                        "values.csv")
    if not os.path.isfile(cold):
        raise SystemExit(f"datasheet_fill: {cold} is missing")
    rows = {}
    for path in (values, cold):
        with open(path) as fh:
            for r in csv.DictReader(fh):
                rows.setdefault(r["row"], []).append(r)
    with open(TEMPLATE) as fh:
        text = fh.read()

    known = set()
    for cfg in ("robeh.limits.toml", "robeh.toml", "robeh_cold.toml"):
        with open(os.path.join(ROOT, "signoff", cfg)) as fh:
            known |= set(re.findall(r'^\[\[spec\]\]\s*\nname\s*=\s*"(\w+)"', fh.read(), re.M))

    def sub(m):
        row, which = m.group(1), m.group(2)
        if row not in known:
            raise SystemExit(f"datasheet_fill: {row} is no row of signoff/robeh*.toml")
        if row not in rows:
            return "no value"
        nums = []
        for r in rows[row]:
            try:
                nums.append((r["where"], float(r["value"])))
            except ValueError:
                pass
        if which == "typ":
            typ = [fmt(v) for w, v in nums if w.split()[0].rstrip(",") == "typ"]
            return " / ".join(typ) if typ else "no value"
        if not nums:
            return "no value"
        vals = [v for _, v in nums]
        return fmt(min(vals) if which == "least" else max(vals))

    text = PLACE.sub(sub, text).replace("no value %", "no value")
    text = text.replace("{{RUN}}", run_text).replace("{{SWEEP}}", sweep_text)
    text = text.replace("{{MODEL_TABLE}}", model_table(run_dir))
    text = text.replace("{{RECT_TABLE}}", rect_table(run_dir))
    text = text.replace("{{SWEEP_ROWS}}", sweep_rows(sweep_dir))
    if "{{CLOSED_TABLE}}" in text:
        text = text.replace("{{CLOSED_TABLE}}", closed_table(run_dir))
    if "{{SENS_TABLE}}" in text:
        text = text.replace("{{SENS_TABLE}}", sens_table())
    text = text.replace("{{GENERATED}}", "Generated by `python3 doc/datasheet_fill.py` from "
                        "doc/datasheet.in.md and the sign-off run named below; do not edit this "
                        "file, edit the template and run it again.")
    left = re.findall(r"\{\{[^}]*\}\}", text)
    if left:
        raise SystemExit(f"datasheet_fill: placeholders left: {', '.join(sorted(set(left)))}")
    sys.stdout.write(text)


if __name__ == "__main__":
    main(sys.argv[1:])
