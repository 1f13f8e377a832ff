"""Writes doc/cost.md: the cost of each bench in a sign-off run, from its run folders.

    python3 doc/cost_table.py BUILD_SIGNOFF_DIR [LABEL]    e.g. /tmp/ci/proj/build/signoff

For each configuration folder (robeh, multiplier) it reads report.json (each check's seconds) and
spec/BENCH/RUN/ (one folder a run): a run's time is the span of its folder's file times, from the
first file written to the last. In a run with -j N on N cores that span is about the run's CPU
time; on fewer cores it is longer. The table says which run it came from (LABEL).
"""
import json
import os
import sys


def run_spans(spec_dir):
    out = {}
    for bench in sorted(os.listdir(spec_dir)):
        bdir = os.path.join(spec_dir, bench)
        if not os.path.isdir(bdir):
            continue
        spans = []
        for run in sorted(os.listdir(bdir)):
            rdir = os.path.join(bdir, run)
            if not os.path.isdir(rdir):
                continue
            times = [os.stat(os.path.join(rdir, f)).st_mtime for f in os.listdir(rdir)
                     if os.path.isfile(os.path.join(rdir, f))]
            if len(times) >= 2:
                spans.append(max(times) - min(times))
        if spans:
            out[bench] = spans
    return out


def main(argv):
    if not argv:
        print(__doc__)
        return 2
    root, label = argv[0], (argv[1] if len(argv) > 1 else argv[0])
    lines = ["# Cost of the sign-off run", "",
             f"Made by `python3 doc/cost_table.py` from {label}. A run's time is the span of its "
             "folder's file times (about its CPU time where as many runs ran as there were cores).",
             ""]
    grand = 0.0
    for cfg in sorted(os.listdir(root)):
        rep = os.path.join(root, cfg, "report.json")
        if not os.path.exists(rep):
            continue
        with open(rep) as f:
            r = json.load(f)
        lines += [f"## {cfg}: verdict {r.get('verdict', '?')}", "",
                  "| check | seconds (wall) |", "|---|---|"]
        for name, ch in r["checks"].items():
            lines.append(f"| {name} | {ch.get('seconds', 0):.0f} |")
        lines.append("")
        spec = os.path.join(root, cfg, "spec")
        if os.path.isdir(spec):
            spans = run_spans(spec)
            lines += ["| bench | runs | minutes, all runs | minutes, longest run |",
                      "|---|---|---|---|"]
            total = 0.0
            for bench, s in spans.items():
                total += sum(s)
                lines.append(f"| {bench} | {len(s)} | {sum(s) / 60:.1f} | {max(s) / 60:.1f} |")
            lines.append(f"| all | {sum(len(s) for s in spans.values())} | {total / 60:.1f} | |")
            lines.append("")
            grand += total
    lines.append(f"All bench runs: {grand / 60:.0f} minutes (the faults' reruns are in the faults "
                 "check's seconds above).")
    text = "\n".join(lines) + "\n"
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cost.md")
    with open(path, "w") as f:
        f.write(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
