#!/usr/bin/env python3
"""Writes doc/datasheet.md from its template doc/datasheet.in.md and a sign-off run.

Usage, from the project's root:
    python3 doc/datasheet_fill.py RUNDIR --run TEXT --sweep TEXT > doc/datasheet.md
RUNDIR is the folder of `signoff run signoff/robeh.toml` (build/signoff/robeh): its
spec/values.csv gives {{ROW.least}}, {{ROW.typ}} and {{ROW.greatest}} (the least and greatest
value of the row over every corner and sample, the values at the typical corner joined by " / "
in the file's order), and the model bench's command.log of each corner (spec/model/CORNER_*/)
gives {{MODEL_TABLE}}. TEXT names the run ({{RUN}}) and the sweep ({{SWEEP}}). A placeholder
whose row has no value in the run is printed as "no value"; a placeholder that names no row of
signoff/robeh.limits.toml or signoff/robeh.toml, or a missing file, fails.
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


def model_table(run_dir):
    figs = {}
    for c in CORNERS:
        logs = glob.glob(os.path.join(run_dir, "spec", "model", f"{c}_*", "command.log"))
        if len(logs) != 1:
            raise SystemExit(f"datasheet_fill: {len(logs)} model runs at {c} in {run_dir}")
        f = {}
        with open(logs[0]) as fh:
            for line in fh:
                m = FIG.match(line.strip())
                if m:
                    f[m.group(1)] = m.group(2)
        figs[c] = f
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

    def g(c, k):
        v = figs[c].get(k)
        if v is None:
            return "not printed"
        try:
            return fmt(float(v))
        except ValueError:
            return v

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


def main(argv):
    if len(argv) < 5 or argv[1] != "--run" or argv[3] != "--sweep":
        raise SystemExit(__doc__)
    run_dir, run_text, sweep_text = argv[0], argv[2], argv[4]
    values = os.path.join(run_dir, "spec", "values.csv")
    if not os.path.isfile(values):
        raise SystemExit(f"datasheet_fill: {values} is missing")
    rows = {}
    with open(values) as fh:
        for r in csv.DictReader(fh):
            rows.setdefault(r["row"], []).append(r)
    with open(TEMPLATE) as fh:
        text = fh.read()

    known = set()
    for cfg in ("robeh.limits.toml", "robeh.toml"):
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
            typ = [fmt(v) for w, v in nums if w.split()[0] == "typ"]
            return " / ".join(typ) if typ else "no value"
        if not nums:
            return "no value"
        vals = [v for _, v in nums]
        return fmt(min(vals) if which == "least" else max(vals))

    text = PLACE.sub(sub, text)
    text = text.replace("{{RUN}}", run_text).replace("{{SWEEP}}", sweep_text)
    text = text.replace("{{MODEL_TABLE}}", model_table(run_dir))
    text = text.replace("{{GENERATED}}", "Generated by `python3 doc/datasheet_fill.py` from "
                        "doc/datasheet.in.md and the sign-off run named below; do not edit this "
                        "file, edit the template and run it again.")
    left = re.findall(r"\{\{[^}]*\}\}", text)
    if left:
        raise SystemExit(f"datasheet_fill: placeholders left: {', '.join(sorted(set(left)))}")
    sys.stdout.write(text)


if __name__ == "__main__":
    main(sys.argv[1:])
