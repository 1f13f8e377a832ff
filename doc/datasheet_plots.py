#!/usr/bin/env python3
"""The datasheet's curves (doc/datasheet.md, "Curves"), from a signoff run and the model's sweep.

Usage, from the project's root:
    build/venv/bin/python doc/datasheet_plots.py RUNDIR [SWEEPDIR] [--only NAMES] [--out DIR]
                                                  [--run-name TEXT]
RUNDIR is a signoff run folder of signoff/robeh.toml (build/signoff/robeh after `make test`, or
the --out folder of `signoff sim ... startup thresh`); SWEEPDIR holds the model's sweep of
`make sweep`, one CSV a corner (CORNER.csv: dir,pav_dbm,vout,vload,va,rin_kohm,cin_ff,s11_db,
pin_uw,pce_pct,cycling), default build/sweep. It writes, into doc/ or --out:
  startup.png     VOUT, VLOAD and GATE against time, from empty at -14 dBm into 1 uA, typ
                  (RUNDIR/spec/startup/typ_.../startup_wave.txt, written by benches/startup.sp);
  hysteresis.png  VLOAD and GATE against VOUT on the thresh ramp, typ, nominal sample
                  (RUNDIR/spec/thresh/typ/thresh_wave.txt, written by benches/thresh.sp);
  vl_pce.png      V_L and PCE against available power: the model's sweep as lines (up and down,
                  three corners), the transistor figures of RUNDIR/spec/values.csv as markers.
--only startup,hysteresis,vl_pce draws some of them. Every input that a chosen figure needs is
checked before anything is drawn: a missing file, a missing corner or an empty curve ends the
script with a message and exit status 1, and no PNG is written. --run-name is printed under each
figure (default: RUNDIR and the date of its runs); the datasheet names the command and commit.
"""
import argparse
import csv
import datetime
import pathlib
import re
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["typ", "slow_cold", "fast_hot"]
COLOURS = {"typ": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
SWEEP_COLUMNS = ["dir", "pav_dbm", "vout", "vload", "va", "rin_kohm", "cin_ff", "s11_db",
                 "pin_uw", "pce_pct", "cycling"]
# about 800 x 500 px
FIGSIZE = (8.0, 5.0)
DPI = 100
# the start-up figure's conditions (the startup row: -14 dBm, 1 uA behind the switch)
STARTUP_AT = {"pav_dbm": -14.0, "iload": 1e-6}
# the sweep's load: `make sweep` runs the sweep bench with --at iload=1e-6 (Makefile, sweep)
SWEEP_LOAD = "1 uA behind the switch"
# the detector's thresholds by design, drawn as guides
V_CLOSE_DESIGN = 1.05
V_OPEN_DESIGN = 0.90


class InputError(Exception):
    """An input that a figure needs is missing or empty."""


def read_wave(path, names=("time", "vout", "vload", "gate")):
    """A wrdata file with a single scale and vector names (set wr_singlescale, wr_vecnames)."""
    if not path.is_file():
        raise InputError(f"no waveform file {path}")
    with open(path) as f:
        header = f.readline().split()
    if header[:len(names)] != list(names):
        raise InputError(f"{path}: header {header}, expected {list(names)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise InputError(f"{path}: unreadable ({e})")
    if data.shape[0] < 100 or data.shape[1] < len(names) or not np.all(np.isfinite(data)):
        raise InputError(f"{path}: {data.shape[0]} rows, too few or not finite: truncated run?")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise InputError(f"{path}: time does not rise")
    return {n: data[:, i] for i, n in enumerate(names)}


def run_params(run_sp):
    """The .param lines that signoff wrote at the head of a run's deck."""
    params = {}
    for line in run_sp.read_text().splitlines():
        m = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)\s*$", line.strip())
        if m:
            try:
                params.setdefault(m.group(1), float(m.group(2)))
            except ValueError:
                pass
    return params


def startup_folder(rundir):
    """The typical-corner startup run at -14 dBm and 1 uA (the name's number format varies)."""
    base = rundir / "spec" / "startup"
    if not base.is_dir():
        raise InputError(f"no startup runs in {base}")
    found = []
    for d in sorted(base.glob("typ_*")):
        run_sp = d / "run.sp"
        if not run_sp.is_file():
            continue
        p = run_params(run_sp)
        if all(k in p and abs(p[k] - v) <= 1e-9 * max(1.0, abs(v)) for k, v in STARTUP_AT.items()):
            found.append(d)
    if len(found) != 1:
        raise InputError(f"{base}: {len(found)} typical runs at -14 dBm and 1 uA, expected 1")
    return found[0]


def run_date(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise InputError(f"no run.log in {folder}")
    return datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc).strftime(
        "%Y-%m-%d")


def read_values(rundir):
    """spec/values.csv of the run: {row: [(where, value, unit, netlist)]}."""
    path = rundir / "spec" / "values.csv"
    if not path.is_file():
        raise InputError(f"no {path}")
    rows = {}
    with open(path, newline="") as f:
        for r in csv.DictReader(f):
            try:
                value = float(r["value"])
            except (TypeError, ValueError):
                continue
            rows.setdefault(r["row"], []).append((r["where"], value, r["unit"], r["netlist"]))
    if not rows:
        raise InputError(f"{path}: no figures")
    return rows


def where_parts(where):
    """'typ iload=1e-06 pav_dbm=-14' -> ('typ', {'iload': 1e-06, 'pav_dbm': -14.0})."""
    words = where.replace(",", " ").split()
    params = {}
    for w in words[1:]:
        if "=" in w:
            k, v = w.split("=", 1)
            try:
                params[k] = float(v)
            except ValueError:
                pass
    return words[0], params


def points(values, row, **at):
    """[(corner, value, netlist)] of a row at the given parameters, one a corner."""
    out = []
    for where, value, _unit, netlist in values.get(row, []):
        corner, params = where_parts(where)
        if corner in CORNERS and all(abs(params.get(k, np.nan) - v) <= 1e-9 * max(1, abs(v))
                                     for k, v in at.items()):
            out.append((corner, value, netlist))
    return out


def read_sweep(sweepdir):
    """{corner: {'up': arrays, 'down': arrays}} from SWEEPDIR/CORNER.csv."""
    sweep = {}
    for corner in CORNERS:
        path = sweepdir / f"{corner}.csv"
        if not path.is_file():
            raise InputError(f"no sweep file {path} (make sweep)")
        with open(path, newline="") as f:
            reader = csv.DictReader(f)
            if reader.fieldnames != SWEEP_COLUMNS:
                raise InputError(f"{path}: columns {reader.fieldnames}, expected {SWEEP_COLUMNS}")
            rows = list(reader)
        curves = {}
        for d in ("up", "down"):
            sel = [r for r in rows if r["dir"] == d]
            if len(sel) < 2:
                raise InputError(f"{path}: {len(sel)} '{d}' steps")
            try:
                curves[d] = {k: np.array([float(r[k]) for r in sel])
                             for k in ("pav_dbm", "vload", "pce_pct", "cycling")}
            except ValueError as e:
                raise InputError(f"{path}: a '{d}' step is not a number ({e})")
        sweep[corner] = curves
    return sweep


def stamp(fig, text):
    fig.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")


def save(fig, path):
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = path.stat().st_size
    print(f"wrote {path} ({size // 1024} kB)")
    if size > 100 * 1024:
        print(f"warning: {path} is over 100 kB", file=sys.stderr)


def draw_startup(wave, figures_note, path):
    t = wave["time"] * 1e6
    fig, ax = plt.subplots(figsize=FIGSIZE)
    # VOUT wide beneath: GATE lies on it while the switch is off, VLOAD once it is on
    ax.plot(t, wave["vout"], color="tab:blue", lw=4, alpha=0.45, label="VOUT (store)")
    ax.plot(t, wave["vload"], color="tab:green", lw=1.3, label="VLOAD (after the switch)")
    ax.plot(t, wave["gate"], color="tab:orange", lw=1.1, ls="--",
            label="GATE (switch off at GATE = VOUT)")
    ax.axhline(0.9, color="0.5", ls=":", lw=1)
    ax.text(t[-1], 0.9, "0.9 V (start-up limit)", ha="right", va="bottom", fontsize=8, color="0.4")
    ax.axvline(15, color="0.5", ls="--", lw=1)
    ax.text(15.2, 0.05, "15 us limit", fontsize=8, color="0.4")
    ax.set_xlabel("time from RF on, from empty (us)")
    ax.set_ylabel("V")
    ax.set_xlim(0, t[-1])
    ax.set_ylim(-0.05, max(1.4, float(np.max(wave["vout"])) + 0.1))
    ax.set_title("Start-up from empty, typ: -14 dBm available, 1 uA and 1 pF behind the switch\n"
                 "(every cell as drawn and extracted)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(loc="center right", fontsize=8)
    stamp(fig, figures_note)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    save(fig, path)


def draw_hysteresis(wave, figures_note, path):
    t, vout, vload, gate = wave["time"], wave["vout"], wave["vload"], wave["gate"]
    i_peak = int(np.argmax(t >= 1.4e-3))
    i_low = int(np.argmax(t >= 2.5e-3))
    fig, ax = plt.subplots(figsize=FIGSIZE)
    # the first cycle: up 0 -> 1.4 V, down to 0.3 V; the later half of the ramp repeats it
    ax.plot(vout[:i_peak], vload[:i_peak], color="tab:green", label="VLOAD, VOUT rising")
    ax.plot(vout[i_peak:i_low], vload[i_peak:i_low], color="tab:purple", ls="--",
            label="VLOAD, VOUT falling")
    ax.plot(vout[:i_low], vout[:i_low] - gate[:i_low], color="tab:orange", lw=0.8, alpha=0.7,
            label="VOUT - GATE (switch's drive), both ways")
    for v, name in ((V_CLOSE_DESIGN, "closes (design 1.05 V)"), (V_OPEN_DESIGN,
                                                                 "opens (design 0.90 V)")):
        ax.axvline(v, color="0.5", ls=":", lw=1)
        ax.text(v - 0.004, 0.02, name, rotation=90, fontsize=8, color="0.4", va="bottom",
                ha="right")
    ax.set_xlabel("VOUT (V)")
    ax.set_ylabel("V")
    ax.set_xlim(0.6, 1.4)
    ax.set_ylim(-0.05, 1.45)
    ax.annotate("", xy=(1.2, 1.12), xytext=(1.1, 1.02),
                arrowprops=dict(arrowstyle="->", color="tab:green"))
    ax.annotate("", xy=(0.93, 0.5), xytext=(0.95, 0.75),
                arrowprops=dict(arrowstyle="->", color="tab:purple"))
    ax.text(1.07, 0.35, "At each transition the 1 uA load, drawn through the\n"
            "bench's 100 kohm source, steps VOUT by about 0.1 V:\n"
            "down as the switch closes, up as it opens.", fontsize=8, color="0.3")
    ax.set_title("Load switch against the output, typ (extracted detector, switch, clamp and store; nominal sample)\n"
                 "thresh ramp 0 -> 1.4 -> 0.3 V at 1 V/ms through 100 kohm, 1 uA behind the "
                 "switch", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(loc="upper left", fontsize=8)
    stamp(fig, figures_note)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    save(fig, path)


def draw_vl_pce(sweep, values, figures_note, path):
    from matplotlib.lines import Line2D
    fig, (ax_v, ax_p) = plt.subplots(2, 1, figsize=FIGSIZE, sharex=True)
    for corner in CORNERS:
        c = COLOURS[corner]
        for d, ls in (("up", "-"), ("down", "--")):
            s = sweep[corner][d]
            ax_v.plot(s["pav_dbm"], s["vload"], color=c, ls=ls, lw=1.2)
            ax_p.plot(s["pav_dbm"], s["pce_pct"], color=c, ls=ls, lw=1.2)
            cyc = s["cycling"] > 0.5
            if np.any(cyc):
                ax_v.plot(s["pav_dbm"][cyc], s["vload"][cyc], ls="none", marker="x", ms=5,
                          color=c)
                ax_p.plot(s["pav_dbm"][cyc], s["pce_pct"][cyc], ls="none", marker="x", ms=5,
                          color=c)
    # the transistor figures of the sign-off run (every cell as extracted)
    marks = [
        ("sensitivity", {"pav_dbm": -14, "iload": 1e-6}, ax_v, "o", "V_L, -14 dBm, 1 uA"),
        ("sensitivity_m17", {"pav_dbm": -17, "iload": 1e-6}, ax_v, "s", "V_L, -17 dBm, 1 uA"),
        ("clamp", {"pav_dbm": 0}, ax_v, "^", "VOUT max, 0 dBm,\nload off (clamp)"),
        ("pce", {"pav_dbm": -10, "rload": 100e3}, ax_p, "D", "PCE, -10 dBm, 100 kohm"),
    ]
    missing = []
    mark_handles = []
    for row, at, ax, marker, what in marks:
        pts = points(values, row, **at)
        if not pts:
            missing.append(f"{row} ({what})".replace("\n", " "))
            continue
        for corner, value, _netlist in pts:
            ax.plot([at["pav_dbm"]], [value], ls="none", marker=marker, ms=7, mfc="none",
                    mew=1.5, color=COLOURS[corner])
        mark_handles.append(Line2D([], [], ls="none", marker=marker, ms=7, mfc="none", mew=1.5,
                                   color="0.2", label=what))
    ax_v.axhline(1.0, color="0.5", ls=":", lw=1)
    ax_v.set_ylabel("V_L after the switch (V)")
    ax_p.set_ylabel("PCE (%)")
    ax_p.set_xlabel("available power at the 50 ohm antenna (dBm), 900 MHz")
    ax_v.set_title("V_L and PCE against available power", fontsize=10)
    for ax in (ax_v, ax_p):
        ax.grid(alpha=0.3)
        ax.set_xlim(-20.5, 0.5)
    model_handles = [Line2D([], [], color=COLOURS[c], label=c) for c in CORNERS] + [
        Line2D([], [], color="0.2", ls="-", label="model, up"),
        Line2D([], [], color="0.2", ls="--", label="model, down"),
        Line2D([], [], color="0.2", ls="none", marker="x", label="switch cycling")]
    ax_v.legend(handles=model_handles, loc="upper left", bbox_to_anchor=(1.01, 1.0),
                fontsize=7, title=f"model sweep,\n{SWEEP_LOAD}", title_fontsize=7)
    ax_p.legend(handles=mark_handles, loc="upper left", bbox_to_anchor=(1.01, 1.25),
                fontsize=7, title="transistors", title_fontsize=7)
    note = figures_note
    if missing:
        note += "\nno transistor figure in values.csv for: " + ", ".join(missing)
        print("note: no transistor figure for " + ", ".join(missing), file=sys.stderr)
    stamp(fig, note)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    save(fig, path)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("rundir", type=pathlib.Path)
    ap.add_argument("sweepdir", type=pathlib.Path, nargs="?", default=ROOT / "build" / "sweep")
    ap.add_argument("--only", default="startup,hysteresis,vl_pce")
    ap.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    ap.add_argument("--run-name", default=None)
    a = ap.parse_args(argv)
    chosen = [n.strip() for n in a.only.split(",") if n.strip()]
    unknown = set(chosen) - {"startup", "hysteresis", "vl_pce"}
    if unknown or not chosen:
        ap.error(f"--only takes startup, hysteresis, vl_pce (got {a.only})")

    # every input first: nothing is drawn unless all that the chosen figures need is there
    todo = []
    try:
        if not a.rundir.is_dir():
            raise InputError(f"no run folder {a.rundir}")
        name = a.run_name or f"run {a.rundir}"
        if "startup" in chosen:
            folder = startup_folder(a.rundir)
            wave = read_wave(folder / "startup_wave.txt")
            if wave["time"][-1] < 20e-6:
                raise InputError(f"{folder}: the run ends at {wave['time'][-1]} s, before 20 us")
            note = f"{name}\nbench startup, typ, -14 dBm, 1 uA; simulated {run_date(folder)}"
            todo.append((draw_startup, (wave, note, a.out / "startup.png")))
        if "hysteresis" in chosen:
            folder = a.rundir / "spec" / "thresh" / "typ"
            wave = read_wave(folder / "thresh_wave.txt")
            if wave["time"][-1] < 2.5e-3:
                raise InputError(f"{folder}: the ramp ends at {wave['time'][-1]} s, before 2.5 ms")
            note = f"{name}\nbench thresh, typ, nominal sample; simulated {run_date(folder)}"
            todo.append((draw_hysteresis, (wave, note, a.out / "hysteresis.png")))
        if "vl_pce" in chosen:
            values = read_values(a.rundir)
            if not points(values, "sensitivity", pav_dbm=-14, iload=1e-6):
                raise InputError(f"{a.rundir}/spec/values.csv: no sensitivity figure at -14 dBm")
            sweep = read_sweep(a.sweepdir)
            date = datetime.datetime.fromtimestamp(
                (a.rundir / "spec" / "values.csv").stat().st_mtime,
                datetime.timezone.utc).strftime("%Y-%m-%d")
            sdate = datetime.datetime.fromtimestamp(
                (a.sweepdir / "typ.csv").stat().st_mtime,
                datetime.timezone.utc).strftime("%Y-%m-%d")
            note = (f"markers: {name} (spec/values.csv, {date})\nlines: model sweep "
                    f"{a.sweepdir} ({sdate})")
            todo.append((draw_vl_pce, (sweep, values, note, a.out / "vl_pce.png")))
    except InputError as e:
        print(f"datasheet_plots: {e}; nothing drawn", file=sys.stderr)
        return 1
    a.out.mkdir(parents=True, exist_ok=True)
    for draw, args in todo:
        draw(*args)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
