#!/usr/bin/env python3
"""Datasheet plot of the shunt clamp's DC I-V at the three sign-off corners.

Runs the clampiv bench at every corner through signoff (which supplies models, temperature and
the cell), collects the curve that the deck writes with wrdata, writes build/clamp_iv.csv and
draws doc/clamp_iv.png with the clamp's three budgets marked (>= 150 uA at 1.85 V slow_cold,
<= 10 nA at 1.0 V typ, <= 1 uA at 1.2 V fast_hot).

Usage, from the project's root:  python3 benches/clamp_iv_plot.py
Exits non-zero when a corner's run or curve is missing.
"""
import csv
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["typ", "slow_cold", "fast_hot"]
RUNS = ROOT / "build/signoff/robeh.sim.clampiv/spec/clampiv"
CSV = ROOT / "build/clamp_iv.csv"
PNG = ROOT / "doc/clamp_iv.png"
# (corner, VOUT, current in A, bound) for the marks
BUDGETS = [("slow_cold", 1.85, 150e-6, "min"), ("typ", 1.0, 10e-9, "max"), ("fast_hot", 1.2, 1e-6, "max")]
COLOURS = {"typ": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}


def run_bench():
    cmd = ["signoff", "sim", "signoff/robeh.toml", "clampiv"]
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    if done.returncode != 0:
        sys.stderr.write(done.stderr)
        sys.exit("clampiv failed: " + " ".join(cmd))


def read_curve(corner):
    path = RUNS / corner / "clampiv_iv.txt"
    if not path.is_file():
        sys.exit(f"no curve for {corner}: {path}")
    volts, amps = [], []
    for line in path.read_text().split("\n"):
        parts = line.split()
        if len(parts) >= 2:
            volts.append(float(parts[0]))
            amps.append(float(parts[1]))
    if len(volts) < 10:
        sys.exit(f"curve for {corner} has {len(volts)} points")
    return volts, amps


def main():
    run_bench()
    curves = {c: read_curve(c) for c in CORNERS}
    volts = curves[CORNERS[0]][0]
    for c in CORNERS[1:]:
        if curves[c][0] != volts:
            sys.exit(f"sweep points of {c} differ from {CORNERS[0]}")
    CSV.parent.mkdir(parents=True, exist_ok=True)
    with CSV.open("w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["vout_v"] + [f"i_{c}_a" for c in CORNERS])
        for k, v in enumerate(volts):
            w.writerow([f"{v:.4f}"] + [f"{curves[c][1][k]:.6e}" for c in CORNERS])

    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=120)
    for c in CORNERS:
        v, i = curves[c]
        pts = [(a, b) for a, b in zip(v, i) if a >= 0.5 and b > 0]
        ax.semilogy([p[0] for p in pts], [p[1] for p in pts], color=COLOURS[c], label=c)
    for c, v, i, kind in BUDGETS:
        marker = "^" if kind == "min" else "v"
        ax.plot([v], [i], marker=marker, color=COLOURS[c], markersize=9, linestyle="none")
        word = ">=" if kind == "min" else "<="
        ax.annotate(f"{c} {word} {i * 1e9:g} nA" if i < 1e-6 else f"{c} {word} {i * 1e6:g} uA",
                    (v, i), textcoords="offset points", xytext=(-110 if v > 1.5 else 8, 6),
                    fontsize=8, color=COLOURS[c])
    ax.set_xlim(0.5, 2.0)
    ax.set_ylim(1e-12, 1e-2)
    ax.set_xlabel("VOUT (V)")
    ax.set_ylabel("clamp current (A)")
    ax.set_title("robeh_clamp DC I-V (schematic), budgets marked")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(loc="lower right")
    fig.tight_layout()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(PNG)
    print(f"wrote {CSV.relative_to(ROOT)} and {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
