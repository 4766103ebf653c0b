"""A SPEF reader for the block's timing gate: the detailed nets (*D_NET) of a few nets, with
names resolved through *NAME_MAP and values in farads and ohms.

    nets = read(path, names)      {net: Net}: conn [(kind 'P'|'I', node, direction)], caps
                                  [(node, node or None, F)], ress [(node, node, ohm)], total_f
    scale_net_caps(text, net, k)  the SPEF text with every capacitance of one net (its ground
                                  and coupling entries and its *D_NET total) times k
    scale_net(text, net, k, section)  the same for "*CAP" or "*RES" (its resistances)
    driver(net)                   the node that drives a net: its one output instance pin or
                                  input port
    elmore(net, pin_f)            {load node: (Elmore delay s, resistance ohm)} from the driver to
                                  each other pin of the net: the first moment of the net's RC
                                  network (every capacitance to ground, coupling ones too, as
                                  OpenSTA takes them without a crosstalk analysis; pin_f adds the
                                  pins' own capacitance at their nodes), and the resistance
                                  between the driver and that pin

Node names are as the SPEF writes them after the map: `inst:pin` for an instance pin, the port
name for a port, `net:k` for an inner node. A coupling capacitance is listed in both nets' *CAP
sections, in either order of its two nodes (OpenROAD writes the other net's node first where that
net came first): in each Net's caps it is (this net's node, the other net's node, F).
"""
import pathlib
import re

import numpy as np

UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6,
         "OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6}


class Net:
    def __init__(self, name, total_f):
        self.name, self.total_f = name, total_f
        self.conn, self.caps, self.ress = [], [], []


def _unmap(tok, names):
    """*12:3 -> name:3, *12 -> name."""
    def one(t):
        return names.get(t, t) if t.startswith("*") else t
    if ":" in tok:
        a, b = tok.split(":", 1)
        return f"{one(a)}:{b}"
    return one(tok)


def _header_unit(text, key):
    m = re.search(rf"^\*{key}\s+([\d.eE+-]+)\s+(\w+)", text, flags=re.M)
    if not m:
        raise ValueError(f"SPEF: no *{key}")
    return float(m.group(1)) * UNITS[m.group(2).upper()]


def name_map(text):
    m = re.search(r"^\*NAME_MAP\s*\n(.*?)(?=^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b)", text, flags=re.M | re.S)
    out = {}
    if m:
        for ln in m.group(1).splitlines():
            t = ln.split()
            if len(t) >= 2 and t[0].startswith("*"):
                out[t[0]] = t[1].replace("\\", "")
    return out


def _own(n, node):
    """True when node is one of net n's: an inner node `net:k`, the net's port, a pin in its
    *CONN section (read before *CAP)."""
    return node == n.name or node.rsplit(":", 1)[0] == n.name or any(node == c[1] for c in n.conn)


def read(path_or_text, names=None):
    text = path_or_text if "\n" in str(path_or_text) else pathlib.Path(path_or_text).read_text()
    c_unit, r_unit = _header_unit(text, "C_UNIT"), _header_unit(text, "R_UNIT")
    nm = name_map(text)
    out = {}
    for block in re.findall(r"^\*D_NET\s.*?^\*END\b", text, flags=re.M | re.S):
        lines = block.splitlines()
        head = lines[0].split()
        net = _unmap(head[1], nm)
        if names is not None and net not in names:
            continue
        n = Net(net, float(head[2]) * c_unit)
        sec = None
        for ln in lines[1:]:
            t = ln.split()
            if not t:
                continue
            if t[0] in ("*CONN", "*CAP", "*RES", "*END"):
                sec = t[0]
                continue
            if sec == "*CONN" and t[0] in ("*P", "*I"):
                n.conn.append((t[0][1], _unmap(t[1], nm), t[2]))
            elif sec == "*CAP" and len(t) == 3:
                n.caps.append((_unmap(t[1], nm), None, float(t[2]) * c_unit))
            elif sec == "*CAP" and len(t) == 4:
                a, b = _unmap(t[1], nm), _unmap(t[2], nm)
                if not _own(n, a) and _own(n, b):
                    a, b = b, a
                if not _own(n, a):
                    raise ValueError(f"SPEF: *D_NET {net}: coupling capacitance {t[0]} joins {a} and {b}, "
                                     f"neither of them a node of {net}")
                n.caps.append((a, b, float(t[3]) * c_unit))
            elif sec == "*RES" and len(t) == 4:
                n.ress.append((_unmap(t[1], nm), _unmap(t[2], nm), float(t[3]) * r_unit))
        out[net] = n
    if names is not None:
        missing = set(names) - set(out)
        if missing:
            raise ValueError(f"SPEF: no *D_NET for {sorted(missing)}")
    return out


def scale_net_caps(text, net, k):
    """The SPEF text with net's capacitances (ground and coupling entries of its *CAP section
    and its *D_NET total) multiplied by k; other nets' entries stay."""
    return scale_net(text, net, k, "*CAP")


def scale_net(text, net, k, section):
    """The SPEF text with the values of net's `section` ("*CAP": its ground and coupling
    capacitances and its *D_NET total; "*RES": its resistances) multiplied by k; other nets'
    entries stay. ValueError when the text has no *D_NET net."""
    if section not in ("*CAP", "*RES"):
        raise ValueError(f"SPEF: scale_net section {section!r}: *CAP or *RES")
    widths = (3, 4) if section == "*CAP" else (4,)
    nm = name_map(text)
    inv = {v: key for key, v in nm.items()}
    key = inv.get(net, net)
    out, inside, sec, hit = [], False, None, False
    for ln in text.splitlines(keepends=True):
        t = ln.split()
        if t and t[0] == "*D_NET":
            inside = t[1] == key
            if inside:
                hit = True
                if section == "*CAP":
                    ln = ln.replace(t[2], f"{float(t[2]) * k:.6g}", 1)
        elif t and t[0] in ("*CONN", "*CAP", "*RES"):
            sec = t[0]
        elif t and t[0] == "*END":
            inside = False
        elif inside and sec == section and len(t) in widths:
            t[-1] = f"{float(t[-1]) * k:.6g}"
            ln = " ".join(t) + "\n"
        out.append(ln)
    if not hit:
        raise ValueError(f"SPEF: no *D_NET {net}")
    return "".join(out)


def driver(n):
    """The node that drives net n: its one output instance pin (*I ... O) or input port (*P ... I);
    ValueError naming the net when it has none or more than one."""
    drv = [node for kind, node, d in n.conn if (kind, d) in (("I", "O"), ("P", "I"))]
    if len(drv) != 1:
        raise ValueError(f"SPEF: *D_NET {n.name}: {len(drv)} drivers in its *CONN ({' '.join(drv) or 'none'})")
    return drv[0]


def elmore(n, pin_f=None):
    """{load node: (Elmore delay in s, resistance in ohm)} of net n from its driver to each of its
    other *CONN pins. The Elmore delay is the first moment of the net's RC network driven at the
    driver: with the driver's node held, G x = c (G the conductances among the other nodes, c each
    node's capacitance to ground: its ground entries, its coupling entries grounded, and pin_f's
    {node: F} of the pins themselves), x at a pin; for a tree it is the sum over the resistors on
    the path of R times the capacitance beyond it. The resistance is the one between the driver
    and the pin with the other pins open (the path's sum on a tree). ValueError naming the net
    and the pins when a pin is not joined to the driver by the net's resistors (a net cut, a
    resistor missing), or when the net has a resistor of no positive value."""
    pin_f = pin_f or {}
    src = driver(n)
    loads = [node for _, node, _ in n.conn if node != src]
    nodes = {src, *loads}
    for a, b, ohm in n.ress:
        if not (ohm > 0 and np.isfinite(ohm)):
            raise ValueError(f"SPEF: *D_NET {n.name}: resistor {a} - {b} of {ohm} ohm")
        nodes.update((a, b))
    for a, _, _ in n.caps:
        nodes.add(a)
    adj = {k: set() for k in nodes}
    for a, b, _ in n.ress:
        adj[a].add(b)
        adj[b].add(a)
    seen, todo = {src}, [src]
    while todo:
        for m in adj[todo.pop()] - seen:
            seen.add(m)
            todo.append(m)
    cut = [p for p in loads if p not in seen]
    if cut:
        raise ValueError(f"SPEF: *D_NET {n.name}: {' '.join(cut)} not joined to its driver {src} by the net's "
                         f"resistors (the net is cut)")
    inner = sorted(seen - {src})        # nodes not reached carry no current from the driver: left out
    idx = {k: i for i, k in enumerate(inner)}
    g = np.zeros((len(inner), len(inner)))
    c = np.zeros(len(inner))
    for a, b, ohm in n.ress:
        for u, v in ((a, b), (b, a)):
            if u in idx:
                g[idx[u], idx[u]] += 1.0 / ohm
                if v in idx:
                    g[idx[u], idx[v]] -= 1.0 / ohm
    for a, _, f in n.caps:
        if a in idx:
            c[idx[a]] += f
    for node, f in pin_f.items():
        if node in idx:
            c[idx[node]] += f
    out = {}
    if inner:
        x = np.linalg.solve(g, c)
        for p in loads:
            e = np.zeros(len(inner))
            e[idx[p]] = 1.0
            out[p] = (float(x[idx[p]]), float(np.linalg.solve(g, e)[idx[p]]))
    return out
