"""A cell's simulated netlist from its flat extraction: the top subcircuit renamed, ports checked.

    python3 layout/pex_ports.py [--merge] [--series] [--xhigh-tc] [--hier SCHEMATIC] OUT CELL PORT...

Reads OUT/pex/CELL_flat.spice (layout/robeh_mult_pex.tcl) and writes OUT/CELL.pex.spice, whose
subcircuit CELL has exactly the ports PORT... in that order; a missing file or a port missing or
out of order stops it with exit 1 and no file written.

--hier also keeps CELL's subcircuits as SCHEMATIC has them (robeh_clamp: its sense and its shunt,
which the loop bench instantiates apart): each subcircuit that SCHEMATIC's CELL instantiates is
read from its own flat extraction OUT/pex/SUB_flat.spice, with SCHEMATIC's ports for it, and
written before CELL. CELL stays the flat extraction of the whole cell; Magic's names of its
subcells' nets (xsense.REF) are written xsense_REF, as signoff names the inner nets of an
extracted cell when a deck probes v(xdut.xsense.ref).

--merge joins the fingers of one device, as the schematic writes them: MOS instances of one
model, gate, bulk, length and finger width between the same two nodes (drain and source either
way round) become one instance with w the sum, nf the count, and each side's diffusion area and
perimeter the sum over the fingers of that side. Magic writes each finger as its own instance, so
a 48-finger switch costs the chain's transients 48 device evaluations where the schematic costs
one; the currents and junction charges are the same sums.

--series joins res_xhigh_po units drawn in series, as the schematic writes each segment: a node
that no port, no other device and exactly two such units reach (capacitors aside) is an inner
node of a chain, and the chain becomes one instance of the summed length between its two ends.
Each capacitor on an inner node is shared between the chain's ends in proportion to the node's
place along the chain, so the chain keeps its capacitance and, to first order, where it sits
(a capacitor between two inner nodes of one chain keeps only its share across the chain's ends).
The detector's divider drawn as 50 units so costs a transient five devices, as the schematic
does, and not fifty-odd, which made the chain's start-up run overrun its 30-minute time-out; the
kit's 0.0592 um end correction then counts once a segment, as in the schematic.

--xhigh-tc writes each res_xhigh_po instance's length l=L as l={L*xhigh_tc}, as the schematic
writes it: ngspice drops the kit's temperature coefficient of res_xhigh_po (its body is an
expression), so the corner's parameter xhigh_tc carries the resistance factor at the corner's
temperature. L is written in um without a scale suffix (Magic writes 1.35107k). As in the
schematic, a line .param xhigh_tc = 1 goes before the subcircuit, for the checks that read the
sizes; every run sets the corner's value after the cells' files, and the last .param holds.

Always: each subcircuit's capacitors are written in one order, sorted by their two nodes and
value and numbered C0, C1, ... in that order. Magic writes them in an order that changes from one
build to the next (the same capacitors), and ngspice orders its matrix by the netlist, so two
builds of the same drawing gave mismatch samples of the detector's slow-ramp thresholds that
differed by up to 50 mV where a closing dwells mid-way (doc/failures.md note 77); sorted, each
build of a drawing gives the same netlist.
"""
import re
import sys
from pathlib import Path


def fail(msg):
    sys.exit(f"pex_ports: {msg}")


PARAM = re.compile(r"(\w+)=(\S+)")


def merge_fingers(text):
    """The --merge rule on a flat netlist's text; other lines are kept as they are."""
    groups, order, keep = {}, [], []
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] in "xX" and len(f) >= 6 and "sky130_fd_pr__" in f[5] and "fet" in f[5]:
            d, g, s_, b, model = f[1:6]
            par = dict(PARAM.findall(" ".join(f[6:])))
            if not {"w", "l", "ad", "as", "pd", "ps"} <= set(par) or "nf" in par or "m" in par:
                fail(f"unread MOS instance: {line}")
            key = (model, g, b, par["l"], par["w"], frozenset((d, s_)))
            if key not in groups:
                groups[key] = {"d": d, "s": s_, "n": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                order.append(key)
                keep.append(key)
            gr = groups[key]
            same = d == gr["d"]
            gr["n"] += 1
            gr["ad"] += float(par["ad"] if same else par["as"])
            gr["pd"] += float(par["pd"] if same else par["ps"])
            gr["as"] += float(par["as"] if same else par["ad"])
            gr["ps"] += float(par["ps"] if same else par["pd"])
        else:
            keep.append(line)
    out = []
    for k, item in enumerate(keep):
        if isinstance(item, tuple):
            model, g, b, l_, w = item[0], item[1], item[2], item[3], item[4]
            gr = groups[item]
            out.append(f"XM{k} {gr['d']} {g} {gr['s']} {b} {model} w={float(w) * gr['n']:.6g} l={l_} "
                       f"nf={gr['n']} ad={gr['ad']:.6g} as={gr['as']:.6g} pd={gr['pd']:.6g} ps={gr['ps']:.6g}")
        else:
            out.append(item)
    return "\n".join(out) + "\n", len(order)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}
XHIGH_L = re.compile(r"(\sl=)([0-9.eE+-]+)(meg|[tgkmunpf])?(?=\s|$)", re.I)


def xhigh_tc(text):
    """The --xhigh-tc rule on a flat netlist's text: l=L of res_xhigh_po instances as
    l={L*xhigh_tc}; other lines are kept as they are. Returns the text and the count."""
    out, n = [], 0
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] in "xX" and any(w.lower().startswith("sky130_fd_pr__res_xhigh_po") for w in f[1:]):
            m = XHIGH_L.search(line)
            if not m:
                fail(f"unread res_xhigh_po instance (no numeric l): {line}")
            val = float(m.group(2)) * SCALE.get((m.group(3) or "").lower(), 1.0)
            line = line[:m.start()] + f"{m.group(1)}{{{val:.6g}*xhigh_tc}}" + line[m.end():]
            n += 1
        out.append(line)
    return "\n".join(out) + "\n", n


def spice_num(v):
    """A SPICE number with an optional scale suffix (Magic writes 1.35107k)."""
    m = re.fullmatch(r"([0-9.eE+-]+)(meg|[tgkmunpf])?", v, re.I)
    if not m:
        fail(f"unread number {v}")
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def merge_series(text, ports):
    """The --series rule on a flat netlist's text (plain lengths, before --xhigh-tc)."""
    lines = text.splitlines()
    use, res = {}, {}
    for k, line in enumerate(lines):
        f = line.split()
        if not f or f[0][0] not in "xX":
            continue
        m = next((q for q, w in enumerate(f) if w.lower().startswith("sky130_")), None)
        if m is None:
            continue
        for n in f[1:m]:
            use[n] = use.get(n, 0) + 1
        if f[m].lower().startswith("sky130_fd_pr__res_xhigh_po"):
            par = dict(PARAM.findall(" ".join(f[m + 1:])))
            if m != 4 or set(par) != {"l"}:
                fail(f"unread res_xhigh_po instance: {line}")
            res[k] = (f[1], f[2], f[3], f[4], spice_num(par["l"]))
    at = {}
    for k, r in res.items():
        for n in r[:2]:
            at.setdefault(n, []).append(k)
    inner = {n for n, ks in at.items() if len(ks) == 2 and use[n] == 2 and n not in ports
             and res[ks[0]][2:4] == res[ks[1]][2:4]}
    share, chains, done = {}, [], set()
    for k in res:
        if k in done or (res[k][0] in inner and res[k][1] in inner):
            continue
        start = res[k][0] if res[k][0] not in inner else res[k][1]
        seq, n, cur = [], start, k
        while True:
            done.add(cur)
            a, b, sub, model, length = res[cur]
            n = b if a == n else a
            seq.append((length, n))
            if n not in inner:
                break
            cur = next(q for q in at[n] if q != cur)
        total = sum(x for x, _ in seq)
        pos = 0.0
        for length, node in seq[:-1]:
            pos += length
            share[node] = [(start, 1.0 - pos / total), (n, pos / total)]
        chains.append((start, n, res[k][2], res[k][3], total))
    if len(done) != len(res):
        fail("a res_xhigh_po chain closes on itself")
    out, caps, order = [], {}, []
    for k, line in enumerate(lines):
        f = line.split()
        if k in res:
            continue
        if f and f[0][0] in "cC" and len(f) >= 4 and (f[1] in share or f[2] in share):
            c = spice_num(f[3])
            for p_, wp in share.get(f[1], [(f[1], 1.0)]):
                for q_, wq in share.get(f[2], [(f[2], 1.0)]):
                    if p_ != q_:
                        key = tuple(sorted((p_, q_)))
                        if key not in caps:
                            order.append(key)
                        caps[key] = caps.get(key, 0.0) + c * wp * wq
            continue
        if line.lower().startswith(".ends"):
            for i, (a, b, sub, model, total) in enumerate(chains):
                out.append(f"XRSER{i} {a} {b} {sub} {model} l={total:.6g}")
            for i, key in enumerate(order):
                out.append(f"CSER{i} {key[0]} {key[1]} {caps[key] * 1e15:.6g}f")
        out.append(line)
    return "\n".join(out) + "\n", len(res), len(chains)


def sort_caps(text):
    """Each subcircuit's capacitor lines in one order (nodes, then value), renumbered C0, C1, ..."""
    out, caps, at = [], [], None
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0][:1] in ("c", "C") and len(f) >= 4:
            if at is None:
                at = len(out)
                out.append(None)
            caps.append((tuple(sorted(f[1:3])), f[3], f[1:3], f[4:]))
            continue
        if f and f[0].lower() == ".ends" and caps:
            caps.sort(key=lambda c: (c[0], spice_num(c[1]), c[1]))
            out[at:at + 1] = [" ".join([f"C{k}"] + c[2] + [c[1]] + c[3]) for k, c in enumerate(caps)]
            caps, at = [], None
        out.append(ln)
    if caps:
        fail("capacitors outside a subcircuit")
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


def flat_cell(out, cell, ports, merge, series=False, tc=False):
    """CELL's subcircuit from its flat extraction, renamed, its ports checked, with the options."""
    flat = out / "pex" / f"{cell}_flat.spice"
    if not flat.is_file():
        fail(f"{flat} is missing (run make layout)")
    text = flat.read_text()
    heads = re.findall(rf"^\.subckt\s+{cell}_flat\b(.*)$", text, re.M | re.I)
    if len(heads) != 1:
        fail(f"{flat} holds {len(heads)} subcircuits {cell}_flat, not one")
    if heads[0].split() != ports:
        fail(f"{flat}: ports {heads[0].split()}, expected {ports} in that order")
    text = re.sub(rf"^(\.subckt\s+){cell}_flat\b", rf"\g<1>{cell}", text, count=1, flags=re.M | re.I)
    head = (f"* {cell} as drawn: Magic's extraction (devices, capacitance) of its GDS (make layout);\n"
            f"* written by layout/pex_ports.py\n")
    if merge:
        text, n = merge_fingers(text)
        head += f"* fingers merged (--merge): {n} MOS instance(s)\n"
    if series:
        text, n, m = merge_series(text, set(ports))
        head += f"* res_xhigh_po units in series joined (--series): {n} unit(s) into {m} instance(s)\n"
    if tc:
        text, n = xhigh_tc(text)
        head += (f"* res_xhigh_po lengths times xhigh_tc (--xhigh-tc): {n} instance(s); each run sets\n"
                 f"* xhigh_tc after this file (1 here, for the checks that read the sizes)\n"
                 f".param xhigh_tc = 1\n")
    return head + sort_caps(text)


def hier_cell(out, cell, ports, merge, schematic):
    """--hier: CELL's subcircuits from their own extractions, then CELL's flat extraction."""
    text = Path(schematic).read_text()
    heads = {m[0].lower(): m[1].split() for m in re.findall(r"^\.subckt\s+(\S+)(.*)$", text, re.M | re.I)}
    body = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends\b", text, re.M | re.I | re.S)
    if not body:
        fail(f"{schematic} has no subcircuit {cell}")
    subs = [ln.split()[-1] for ln in body.group(1).splitlines() if ln[:1] in ("x", "X")]
    if not subs or any(sub.lower() not in heads for sub in subs):
        fail(f"{schematic}: {cell} instantiates no subcircuit of its own file")
    parts = [flat_cell(out, sub, heads[sub.lower()], merge) for sub in subs]
    top = re.sub(r"(?<![\w.])([xX]\w*)\.(\w+)", r"\1_\2", flat_cell(out, cell, ports, merge))
    return "\n".join(parts + [top])


def main():
    args = sys.argv[1:]
    merge = "--merge" in args
    tc = "--xhigh-tc" in args
    series = "--series" in args
    args = [a for a in args if a not in ("--merge", "--xhigh-tc", "--series")]
    schematic = None
    if "--hier" in args:
        k = args.index("--hier")
        if k + 1 >= len(args):
            fail("--hier needs the schematic")
        schematic = args[k + 1]
        del args[k:k + 2]
        if series or tc:
            fail("--hier takes no --series or --xhigh-tc")
    if len(args) < 3:
        fail("usage: pex_ports.py [--merge] [--series] [--xhigh-tc] [--hier SCHEMATIC] OUT CELL PORT...")
    out, cell, ports = Path(args[0]), args[1], args[2:]
    if schematic:
        text = hier_cell(out, cell, ports, merge, schematic)
    else:
        text = flat_cell(out, cell, ports, merge, series, tc)
    (out / f"{cell}.pex.spice").write_text(text)
    print(f"pex_ports: wrote {out / f'{cell}.pex.spice'} (.subckt {cell} {' '.join(ports)})")


if __name__ == "__main__":
    main()
