"""simrun: running ngspice decks from a command bench (benches/model.py, benches/rect.py).

A deck's includes are inlined (flatten), the kit's header and the cells' netlist that signoff
gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) go after its title line, ngspice runs in the bench's
run folder, and the figures it prints as "name = value" come back as strings. A run that fails
(ngspice's exit status, an error line in its log, a time-out) raises BenchError; number() raises
it for a figure that is missing or printed as a word.
"""
import os
import re
import subprocess

import numpy as np

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def subckts(path):
    """Names of the subcircuits that a netlist file defines (lower case)."""
    with open(path) as fh:
        return {n.lower() for n in SUBCKT.findall(fh.read())}


def flatten(path, run_dir, depth=0, drop=frozenset()):
    """The deck's text with every .include inlined: a path relative to the including file's
    folder, or else to the run folder (params.spice, ctl.spice). signoff inlines its plain decks
    the same way, and drops the deck's own copies of the cells it supplies: an included file
    whose subcircuits are all in `drop` is left out here too."""
    if depth > 8:
        raise BenchError(f"{path}: includes nested too deep")
    out = []
    with open(path) as fh:
        for line in fh:
            m = INCLUDE.match(line)
            if m:
                name = m.group(1).strip("'\"")
                cand = [name] if os.path.isabs(name) else [
                    os.path.join(os.path.dirname(path), name), os.path.join(run_dir, name)]
                hit = next((c for c in cand if os.path.isfile(c)), None)
                if hit is None:
                    raise BenchError(f"{path}: include {name} not found")
                own = subckts(hit)
                if own and own <= drop:
                    out.append(f"* .include {name}: given by the netlist\n")
                    continue
                out.append(f"* .include {name}\n")
                out.append(flatten(hit, run_dir, depth + 1, drop))
            else:
                out.append(line)
    return "".join(out)


def run(name, deck, run_dir, kit=True, timeout=1800, may_fail=()):
    """Write NAME.sp (the title line, then the header and the cells when kit, then the deck's
    flattened body) into the run folder, run ngspice -b there, and return its figures.
    Any error line in the log voids the run, but for a failed measure of a name in may_fail:
    one that an include presets and reports as a word (e.g. cr_t of lib/cross.spice when the
    crossing never comes)."""
    drop = subckts(os.environ["SIGNOFF_NETLIST"]) if kit else frozenset()
    body = flatten(deck, run_dir, drop=drop).splitlines(keepends=True)
    text = [body[0]]
    if kit:
        text.append(f".include {os.environ['SIGNOFF_HEADER']}\n")
        text.append(f".include {os.environ['SIGNOFF_NETLIST']}\n")
        # the corner's .params again after the cells, as signoff ends its own decks: a cell's own
        # value (robeh_det's xhigh_tc = 1, for LVS) gives way to the corner's
        with open(os.environ["SIGNOFF_HEADER"]) as fh:
            text += [l for l in fh if re.match(r"^\s*\.param\s", l, re.IGNORECASE)]
    text += body[1:]
    sp = os.path.join(run_dir, name + ".sp")
    with open(sp, "w") as fh:
        fh.writelines(text)
    log = os.path.join(run_dir, name + ".log")
    try:
        res = subprocess.run(["ngspice", "-b", sp], cwd=run_dir, capture_output=True, text=True,
                             timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {timeout} s")
    out = res.stdout + res.stderr
    with open(log, "w") as fh:
        fh.write(out)
    if res.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {res.returncode} (see {log})")
    allowed = [re.compile(r"^\s*Error: measure\s+" + re.escape(m) + r"\s") for m in may_fail]
    bad = [l for l in out.splitlines()
           if re.search(r"\berror\b", l, re.IGNORECASE) and "no error" not in l.lower()
           and not any(a.match(l) for a in allowed)]
    if bad:
        raise BenchError(f"{name}: {bad[0].strip()} (see {log})")
    figs = {}
    for line in out.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            figs[m.group(1)] = m.group(2)
    return figs


def number(figs, key, run_name):
    if key not in figs:
        raise BenchError(f"{run_name}: {key} not printed")
    try:
        x = float(figs[key])
    except ValueError:
        raise BenchError(f"{run_name}: {key} = {figs[key]}")
    if not np.isfinite(x):
        raise BenchError(f"{run_name}: {key} = {figs[key]}")
    return x


def curve(run_dir, fname, run_name):
    path = os.path.join(run_dir, fname)
    try:
        d = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise BenchError(f"{run_name}: cannot read {fname}: {e}")
    if d.ndim != 2 or d.shape[1] < 2 or d.shape[0] < 10:
        raise BenchError(f"{run_name}: {fname} holds no curve")
    return d[:, 0], d[:, 1]


def write(run_dir, name, lines):
    with open(os.path.join(run_dir, name), "w") as fh:
        fh.write("\n".join(lines) + "\n")


def out(name, value, fmt="{:.6g}"):
    if isinstance(value, str):
        print(f"{name} = {value}")
    else:
        print(f"{name} = " + fmt.format(value))
