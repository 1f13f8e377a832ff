"""The multiplier, match and inductor as built, read from the cells and the bench library.

design/robeh_design.py evaluates the built chain with the same model as its own choice, so it reads the sizes here instead of copying them: the diodes, coupling MIMs and
wire loads of cells/robeh_mult.spice, the MIMs of cells/robeh_match.spice and the l_match .param
of benches/lib/robeh_bench.spice. The reader checks that the multiplier is the Dickson the model
describes and raises CellError where it is not.
"""
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MULT = os.path.join("cells", "robeh_mult.spice")
MATCH = os.path.join("cells", "robeh_match.spice")
BENCH_LIB = os.path.join("benches", "lib", "robeh_bench.spice")

DIODE_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


class CellError(ValueError):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix (185n, 16.5f, 1meg, 2.9)."""
    mt = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                      text.strip().lower())
    if not mt:
        raise CellError(f"not a number: {text!r}")
    return float(mt.group(1)) * _SCALE.get(mt.group(2) or "", 1.0)


def _lines(path):
    """Logical lines of a SPICE file: comments and $ tails dropped, + continuations joined."""
    out = []
    with open(path) as f:
        for raw in f:
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+") and out:
                out[-1] += " " + line.lstrip()[1:]
            else:
                out.append(line.strip())
    return out


def _subckt(path, name):
    body, inside, ports = [], False, None
    for line in _lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            inside, ports = True, [w.upper() for w in words[2:] if "=" not in w]
        elif words[0].lower() == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(line)
    raise CellError(f"no subcircuit {name} in {path}")


def _instance(line):
    """Nodes (upper case), model and parameters of an X line."""
    words = line.split()
    params = {}
    for w in words[1:]:
        if "=" in w:
            k, v = w.split("=", 1)
            params[k.lower()] = spice_number(v)
    pos = [w for w in words[1:] if "=" not in w]
    return words[0], [p.upper() for p in pos[:-1]], pos[-1].lower(), params


def read_multiplier(root=ROOT):
    """cells/robeh_mult.spice: N, the diode instance, the coupling MIMs and the wire loads.

    Returns dict(n, diode=dict(w, l, nf, ad, as, pd, ps) in um and um2, cc=dict(w, l) in um,
    node_loads={node index: [(name, other node, farad)]}, rf_loads=[(name, farad)]). Node 0 is
    VSS, node N is VOUT."""
    path = os.path.join(root, MULT)
    ports, body = _subckt(path, "robeh_mult")
    if ports != ["RF", "VOUT", "VSS"]:
        raise CellError(f"robeh_mult ports {ports}, expected RF VOUT VSS")
    diodes, mims, caps = [], [], []
    for line in body:
        kind = line[0].upper()
        if kind == "X":
            name, nodes, model, p = _instance(line)
            if model == DIODE_MODEL:
                diodes.append((name, nodes, p))
            elif model == MIM_MODEL:
                mims.append((name, nodes, p))
            else:
                raise CellError(f"{name}: device {model} is outside the model of the multiplier")
        elif kind == "C":
            w = line.split()
            caps.append((w[0], w[1].upper(), w[2].upper(), spice_number(w[3])))
        else:
            raise CellError(f"element outside the model of the multiplier: {line}")
    n = len(diodes)
    if n < 2 or n % 2:
        raise CellError(f"{n} diodes: the model needs an even number")

    def index(node):
        if node == "VSS":
            return 0
        if node == "VOUT":
            return n
        mt = re.fullmatch(r"N(\d+)", node)
        if not mt or not 0 < int(mt.group(1)) < n:
            raise CellError(f"node {node} is not a stage node n1..n{n - 1}")
        return int(mt.group(1))

    keys = ("w", "l", "nf", "ad", "as", "pd", "ps")
    first = {k: diodes[0][2].get(k) for k in keys}
    chain = {}
    for name, (d, g, s, b), p in diodes:
        a, c = index(d), index(s)
        if not (d == g == b and c == a + 1):
            raise CellError(f"{name}: not a diode-connected lvt with drain = gate = bulk on "
                            f"node k-1 and source on node k")
        if {k: p.get(k) for k in keys} != first:
            raise CellError(f"{name}: sized unlike {diodes[0][0]}; the model takes equal diodes")
        chain[c] = name
    if sorted(chain) != list(range(1, n + 1)):
        raise CellError("the diodes do not form one chain VSS -> n1 -> ... -> VOUT")
    if first["nf"] is None:
        first["nf"] = 1.0
    if None in first.values():
        raise CellError(f"{diodes[0][0]}: give w, l, ad, as, pd and ps (junction capacitance)")
    coupled = {}
    for name, (top, bot), p in mims:
        j = index(bot) if top in ("RF", "VSS") else index(top)
        other = top if top in ("RF", "VSS") else bot
        want = "RF" if j % 2 else "VSS"
        if other != want or not 0 < j < n:
            raise CellError(f"{name}: node n{j} must couple to {want}")
        if j % 2 and top != "RF":
            raise CellError(f"{name}: the RF-side MIM has its top plate on RF in the model")
        coupled.setdefault(j, []).append((p["w"], p["l"]))
    if sorted(coupled) != list(range(1, n)):
        raise CellError("every stage node n1..n(N-1) needs its coupling MIM")
    plates = set(tuple(v) for v in coupled.values())
    if len(plates) != 1 or len(next(iter(plates))) != 1:
        raise CellError("the model takes one equal MIM plate on every stage node")
    cc_w, cc_l = next(iter(plates))[0]
    node_loads = {j: [] for j in range(1, n)}
    rf_loads = []
    for name, a, b, c in caps:
        nodes = {a, b}
        if nodes == {"RF", "VSS"}:
            rf_loads.append((name, c))
            continue
        if "RF" in nodes:
            raise CellError(f"{name}: a load from RF to a stage node is outside the model")
        stage = [x for x in nodes if x not in ("VSS", "VOUT")]
        if len(stage) != 1:
            continue        # between VSS and VOUT: across the store, no part of the RF network
        other = (nodes - set(stage)).pop()
        node_loads[index(stage[0])].append((name, other, c))
    drawn = not caps
    out = dict(n=n, diode=first, cc=dict(w=cc_w, l=cc_l), node_loads=node_loads,
               rf_loads=rf_loads, drawn=drawn, geometry=None, cc_extra=0.0)
    if drawn:
        out["geometry"] = read_geometry(root)
        pex = read_extracted_loads(n, root)
        if pex is not None:
            out["node_loads"], out["rf_loads"], out["cc_extra"] = pex
    return out


GEOMETRY = os.path.join("build", "layout", "robeh_mult.geom")
EXTRACTED = os.path.join("build", "layout", "robeh_mult.pex.spice")


def read_extracted_loads(n, root=ROOT):
    """The drawn tile's wiring from its extraction (build/layout/robeh_mult.pex.spice, `make
    layout`): the capacitors that Magic found, less the pockets (Cpw_*, which the script takes
    from the kit's junction itself). Returns (node_loads, rf_loads, cc_extra): each stage node's
    capacitors to VSS or VOUT, or to a neighbouring stage node (counted to VSS: the model's
    network holds VSS, VOUT and the even nodes at AC ground); RF's capacitors to VSS, VOUT and the
    even nodes; and the mean metal-over-plate capacitance from RF to the odd nodes, which lies in
    parallel with the coupling MIMs. None where the layout is not built."""
    path = os.path.join(root, EXTRACTED)
    if not os.path.exists(path):
        return None
    node_loads = {j: [] for j in range(1, n)}
    rf_loads, rf_odd = [], []

    def index(node):
        mt = re.fullmatch(r"N(\d+)", node)
        return int(mt.group(1)) if mt and 0 < int(mt.group(1)) < n else None

    for line in _lines(path):
        w = line.split()
        if not w[0].upper().startswith("C") or w[0].lower().startswith("cpw"):
            continue
        a, b, c = w[1].upper(), w[2].upper(), spice_number(w[3])
        nodes = {a, b}
        if "RF" in nodes:
            other = (nodes - {"RF"}).pop()
            j = index(other)
            if j is not None and j % 2:
                rf_odd.append(c)
            else:
                rf_loads.append((w[0], c))
            continue
        stage = [x for x in (a, b) if index(x) is not None]
        if not stage:
            continue            # VOUT to VSS: across the store
        for x in stage:
            other = b if x == a else a
            node_loads[index(x)].append((w[0], "VSS" if index(other) is not None else other, c))
    cc_extra = sum(rf_odd) / max(1, (n // 2)) if rf_odd else 0.0
    return node_loads, rf_loads, cc_extra


def read_geometry(root=ROOT):
    """The drawn multiplier's pocket and rail, as `make layout` measures them from the GDS
    (layout/robeh_mult_pockets.py writes build/layout/robeh_mult.geom: "name = value" lines:
    pocket_area_um2, pocket_perim_um, rail_len_um); None where the layout is not built."""
    path = os.path.join(root, GEOMETRY)
    if not os.path.exists(path):
        return None
    out = {}
    with open(path) as f:
        for line in f:
            line = line.split("#")[0].strip()
            if not line:
                continue
            k, _, v = line.partition("=")
            out[k.strip()] = float(v)
    for k in ("pocket_area_um2", "pocket_perim_um", "rail_len_um"):
        if k not in out:
            raise CellError(f"{GEOMETRY}: no {k}")
    return out


def read_match(root=ROOT):
    """cells/robeh_match.spice: its MIM plates [(w, l)] in um, from RF to VSS."""
    path = os.path.join(root, MATCH)
    _, body = _subckt(path, "robeh_match")
    plates = []
    for line in body:
        if line[0].upper() != "X":
            raise CellError(f"robeh_match: element outside the model: {line}")
        name, nodes, model, p = _instance(line)
        if model != MIM_MODEL or set(nodes) != {"RF", "VSS"}:
            raise CellError(f"robeh_match: {name} is not a MIM from RF to VSS")
        plates.append((p["w"], p["l"]))
    if not plates:
        raise CellError("robeh_match holds no MIM")
    return plates


def read_inductor(root=ROOT):
    """benches/lib/robeh_bench.spice: the l_match .param (H), the f_rf .param (Hz) and the Q of
    the inductor's series loss, R = 2 pi f_rf l_match / Q."""
    found = {}
    for line in _lines(os.path.join(root, BENCH_LIB)):
        mt = re.match(r"\.param\s+(l_match|f_rf)\s*=\s*(\S+)", line, re.I)
        if mt:
            found[mt.group(1).lower()] = spice_number(mt.group(2))
        mt = re.search(r"f_rf\s*\*\s*l_match\s*/\s*([0-9.]+)\s*}", line)
        if mt and line.split()[0].upper().startswith("R"):
            found["q_l"] = float(mt.group(1))
    for k in ("l_match", "f_rf", "q_l"):
        if k not in found:
            raise CellError(f"{BENCH_LIB}: no {k} (.param l_match, .param f_rf, the inductor's "
                            f"series R = 2 pi f_rf l_match / Q)")
    return found


def read_all(root=ROOT):
    mult = read_multiplier(root)
    mult["match"] = read_match(root)
    mult.update(read_inductor(root))
    return mult
