"""Writes doc/sensitivity.md: the least available power that holds 1.0 V into 1 uA, at each corner.

    python3 doc/sensitivity_table.py RUNS_DIR [--source TEXT] > doc/sensitivity.md

RUNS_DIR holds one folder a corner (make sensitivity: `signoff sim signoff/robeh.toml sense
--corner C --at pav_dbm=GRID --at iload=1e-6 --out RUNS_DIR/C`), each with the sense bench's run
folders spec/sense/C_iload_1e-06_pav_dbm_P/ and their run.log. A point holds the load when its
run printed vload as a number of at least 1.0 V, settled = 1 and load_lost = 0; an unsettled or
lost point does not hold it. The corner's figure is the lowest grid point at and above which
every point holds; where the lowest point of the grid holds, the figure is "at most" that point;
where -14 dBm itself does not hold, "above" the highest point. A run folder without a run.log,
or a log without those three figures, stops the script with exit 1 (no table is written).
"""
import os
import re
import sys

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
RUN = re.compile(r"^(\w+)_iload_1e-06_pav_dbm_(-?[0-9.]+)$")


def fail(msg):
    sys.exit(f"sensitivity_table: {msg}")


def read_run(folder):
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        fail(f"{log} is missing")
    figs = {}
    with open(log, errors="replace") as fh:
        for line in fh:
            m = FIGURE.match(line.strip())
            if m:
                figs[m.group(1)] = m.group(2)
    for k in ("vload", "settled", "load_lost"):
        if k not in figs:
            fail(f"{log}: {k} not printed")
    return figs


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def holds(figs):
    v = number(figs["vload"])
    return v is not None and v >= 1.0 and figs["settled"] == "1" and figs["load_lost"] == "0"


def corner_points(corner_dir):
    spec = os.path.join(corner_dir, "spec", "sense")
    if not os.path.isdir(spec):
        fail(f"{spec} is missing")
    pts = []
    for name in os.listdir(spec):
        m = RUN.match(name)
        if m:
            pts.append((float(m.group(2)), read_run(os.path.join(spec, name))))
    if not pts:
        fail(f"no sense runs in {spec}")
    return sorted(pts, key=lambda x: -x[0])


def least_power(pts):
    """The lowest point at and above which every point holds, and how it is bounded."""
    best = None
    for p, figs in pts:          # from the highest power down
        if not holds(figs):
            break
        best = p
    if best is None:
        return f"above {pts[0][0]:g} dBm"
    if best == pts[-1][0]:
        return f"at most {best:g} dBm (the grid's lowest point)"
    return f"{best:g} dBm"


def cell(figs):
    v = figs["vload"]
    state = "lost" if figs["load_lost"] == "1" else ("" if figs["settled"] == "1" else "unsettled")
    if number(v) is None:                    # a word (unsettled, failed) is printed as it stands
        return v if v == state or not state else f"{v} ({state})"
    return f"{v} V" + (f" ({state})" if state else "")


def main(argv):
    if not argv:
        fail("usage: sensitivity_table.py RUNS_DIR [--source TEXT]")
    runs = argv[0]
    source = argv[argv.index("--source") + 1] if "--source" in argv else "the working tree"
    corners = [c for c in ("typ", "slow_cold", "fast_hot") if os.path.isdir(os.path.join(runs, c))]
    if not corners:
        fail(f"no corner folders in {runs}")
    data = {c: corner_points(os.path.join(runs, c)) for c in corners}
    grid = sorted({p for c in corners for p, _ in data[c]}, reverse=True)
    print("# Sensitivity in dBm: the least available power that holds 1.0 V into 1 uA\n")
    print(f"Made by `make sensitivity` (doc/sensitivity_table.py) from sense runs on {source}: the "
          "chain at each corner, 1 uA behind the switch with C_L = 1 pF, the switch latched closed "
          "at the start, judged as the sense bench judges it (the mean of VLOAD over the last 1 us, "
          "settled within 1 mV, the load not lost). A point holds when VLOAD is at least 1.0 V, "
          "settled and held.\n")
    print("| Corner | Least available power holding 1.0 V | "
          + " | ".join(f"{p:g} dBm" for p in grid) + " |")
    print("|---|---|" + "---|" * len(grid))
    for c in corners:
        by_p = dict(data[c])
        cells = [cell(by_p[p]) if p in by_p else "not run" for p in grid]
        print(f"| {c} | {least_power(data[c])} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
