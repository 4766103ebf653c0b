"""A SPEF reader for the block's timing gate: the detailed nets (*D_NET) of a few nets, with
names resolved through *NAME_MAP and values in farads and ohms.

    nets = read(path, names)      {net: Net}: conn [(kind 'P'|'I', node, direction)], caps
                                  [(node, node or None, F)], ress [(node, node, ohm)], total_f
    scale_net_caps(text, net, k)  the SPEF text with every capacitance of one net (its ground
                                  and coupling entries and its *D_NET total) times k

Node names are as the SPEF writes them after the map: `inst:pin` for an instance pin, the port
name for a port, `net:k` for an inner node. A coupling capacitance is listed in both nets' *CAP
sections, in either order of its two nodes (OpenROAD writes the other net's node first where that
net came first): in each Net's caps it is (this net's node, the other net's node, F).
"""
import pathlib
import re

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
                ln = ln.replace(t[2], f"{float(t[2]) * k:.6g}", 1)
        elif t and t[0] in ("*CONN", "*CAP", "*RES"):
            sec = t[0]
        elif t and t[0] == "*END":
            inside = False
        elif inside and sec == "*CAP" and len(t) in (3, 4):
            t[-1] = f"{float(t[-1]) * k:.6g}"
            ln = " ".join(t) + "\n"
        out.append(ln)
    if not hit:
        raise ValueError(f"SPEF: no *D_NET {net}")
    return "".join(out)
