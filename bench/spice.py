"""ngspice with the kit's models: one run folder per run, one thread per run.

- `cdl_to_spice(cdl_text)` turns a hand-written CDL (kit LVS form) into an ngspice subcircuit:
  M... sg13_lv_nmos -> X... sg13_lv_nmos, R... rppd -> X... rppd, ptap1 dropped (it is the
  substrate tie, a short in simulation), and `sub!`, where devices use it, becomes an extra last
  port `sub`.
- `corner_lines(corner)` gives the .lib/.temp lines of a spec corner.
- `run(deck, run_dir)` writes the deck beside a copy of the kit's .spiceinit and runs `ngspice -b`.
- `read_wrdata(path)` reads a `wrdata` file (wr_singlescale, wr_vecnames) into name -> list.
- `cell_netlist(path, cell, fmt=None)` -> (ngspice text, ports): the hand CDL (*.cdl) or an
  extracted netlist (`extracted_to_spice`: klayout-pex / KLayout LVS form, `sub!` port, escaped
  names); `instance(name, cell, ports, conn)` instantiates it by port name.
- `subckt_ports`, `cdl_devices`, `cdl_device` read .SUBCKT ports and CDL device lines.
"""
import os
import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "spec"))
import pitail_spec as spec  # noqa: E402


def cdl_to_spice(cdl_text):
    # a cell whose devices sit on `sub!` gets it as a last port; one tied to VSS inside does not
    has_sub = "sub!" in "\n".join(ln for ln in cdl_text.splitlines() if not ln.lstrip().startswith("*"))
    out = []
    for raw in cdl_text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            out.append(raw)
            continue
        up = line.upper()
        if up.startswith(".SUBCKT"):
            toks = line.split()
            out.append(" ".join(toks + (["sub"] if has_sub else [])))
            continue
        if up.startswith(".ENDS"):
            out.append(".ENDS")
            continue
        toks = line.replace("sub!", "sub").split()
        name = toks[0]
        if name[0] in "Mm":
            # M d g s b model params -> X d g s b model params (drop m=1 kept as is)
            out.append("X" + " ".join(toks))
        elif name[0] in "Rr" and len(toks) > 4 and toks[4] == "rppd":
            out.append("X" + " ".join(toks))
        elif name[0] in "Rr" and len(toks) > 3 and toks[3] in ("ptap1", "ntap1"):
            out.append("* " + line + "   (substrate tie: a short in simulation)")
        else:
            raise ValueError(f"cdl_to_spice: line not understood: {line}")
    return "\n".join(out) + "\n"


def corner_lines(corner_name):
    c = spec.corner(corner_name)
    return [
        f".lib cornerMOSlv.lib {c['mos']}",
        f".lib cornerRES.lib {c['res']}",
        f".temp {c['temp']}",
        ".option num_threads=1",
    ]


# KLU as the sparse solver, for the long PRBS transients only (run_bench, kit_compare): on the
# extracted chains the default solver's factorization took 73 % of a run; KLU gave the same
# waveforms (within 10 nV) 2.4x (cml_buf_x2) and 3.5x (cml_buf_x4) faster. Not everywhere: on
# some short characterization decks KLU reports a singular matrix at the operating point
# (sub-ohm extracted resistors), steps gmin and ran 9x slower than the default.
KLU = ".option klu"


def run(deck_text, run_dir, name="deck", timeout=1800):
    """Run one deck in its own folder; return (returncode, stdout+stderr)."""
    kit = spec.kit_root()
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", run_dir / ".spiceinit")
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit.parent)
    env["PDK"] = kit.name
    env["OMP_NUM_THREADS"] = "1"
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                       capture_output=True, text=True, timeout=timeout)
    log = p.stdout + p.stderr
    (run_dir / f"{name}.log").write_text(log)
    if p.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", log, re.M):
        raise RuntimeError(f"ngspice failed in {run_dir} (rc={p.returncode}); see {name}.log")
    return log


def read_wrdata(path):
    """Read a `wrdata` file written with wr_singlescale and wr_vecnames: dict name -> list."""
    lines = pathlib.Path(path).read_text().split("\n")
    names = lines[0].split()
    cols = {n: [] for n in names}
    for ln in lines[1:]:
        if not ln.strip():
            continue
        vals = ln.split()
        for n, v in zip(names, vals):
            cols[n].append(float(v))
    return cols


# ---------------------------------------------------------------------------------------------
# Netlists: CDL devices, .SUBCKT ports, extracted (klayout-pex) netlists, instances by port name.
# ---------------------------------------------------------------------------------------------

SUBSTRATE_PORTS = ("sub", "sub!", "vsubs")   # the substrate port, whatever the netlist calls it
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RES_MODELS = ("rppd", "rsil", "rhigh")
TIE_MODELS = ("ptap1", "ntap1")


def logical_lines(text):
    """Lines with SPICE `+` continuations joined; comments and blank lines kept as they are."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and out and not out[-1].lstrip().startswith("*"):
            out[-1] = out[-1] + " " + s[1:].strip()
        else:
            out.append(raw)
    return out


def subckt_ports(text, cell):
    """Port names (as written) of `.SUBCKT cell ...` in a netlist; ValueError if it is not there."""
    for line in logical_lines(text):
        toks = line.split()
        if len(toks) >= 2 and toks[0].upper() == ".SUBCKT" and toks[1].lower() == cell.lower():
            return [t for t in toks[2:] if "=" not in t]
    raise ValueError(f"no .SUBCKT {cell} in netlist")


def _is_number(tok):
    return re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*", tok) is not None


def cdl_devices(cdl_text, cell=None):
    """Devices of a hand CDL: list of dicts {name, kind ('mos'|'res'|'tie'), nodes, model, params}."""
    devs, inside = [], cell is None
    for line in logical_lines(cdl_text):
        toks = line.split()
        if not toks or toks[0].startswith("*"):
            continue
        up = toks[0].upper()
        if up == ".SUBCKT":
            inside = cell is None or toks[1].lower() == cell.lower()
            continue
        if up.startswith(".ENDS"):
            inside = cell is None
            continue
        if not inside or up.startswith("."):
            continue
        params = {t.split("=", 1)[0].lower(): t.split("=", 1)[1] for t in toks if "=" in t}
        plain = [t for t in toks[1:] if "=" not in t]
        model = plain[-1]
        nodes = plain[:-1]
        kind = ("mos" if model in MOS_MODELS else "res" if model in RES_MODELS
                else "tie" if model in TIE_MODELS else None)
        if kind is None:
            raise ValueError(f"cdl_devices: model not understood: {line}")
        devs.append(dict(name=toks[0], kind=kind, nodes=nodes, model=model, params=params))
    return devs


def cdl_device(cdl_text, name, cell=None):
    for d in cdl_devices(cdl_text, cell):
        if d["name"].lower() == name.lower():
            return d
    raise KeyError(f"no device {name} in the CDL")


def bias_reference():
    """The benches' vbias reference: a diode-connected copy of the unit tail device, the MT line
    of the hand CDL of spec bias.unit_cell, fed with spec bias.iref_ua. Every cell's tail takes its
    gate voltage, so a drive-d buffer (tail d times the unit's) draws d times the unit's tail
    current from one shared vbias, as in a block where the cells share the abutted bias rail. The
    unit's tail current is below iref_ua: the tail's drain sits lower than the diode's (the
    datasheet's tail_ua). Returns (device dict, param string)."""
    s = spec.load()
    unit = s["bias"]["unit_cell"]
    dev = cdl_device((spec.cell_dir(unit) / f"{unit}.cdl").read_text(), "MT", unit)
    p = dev["params"]
    return dev, " ".join(f"{k}={p[k]}" for k in ("w", "l", "ng", "m") if k in p)


def _sanitize(node):
    """A node name ngspice reads: KLayout escapes (\\$12) and !, $, ;, ... become plain characters."""
    n = node.replace("\\", "")
    out = []
    for ch in n:
        if ch.isalnum() or ch in "_.":
            out.append(ch)
        elif ch == "!":
            out.append("_b")
        elif ch == "$":
            out.append("_d")
        else:
            out.append(f"_x{ord(ch):02x}")
    return "".join(out)


def extracted_to_spice(text, cell):
    """An extracted netlist (klayout-pex, KLayout LVS writer) as an ngspice subcircuit.

    Kit devices become subcircuit calls (M.. -> XM.., R.. rppd -> XR.. rppd with 3 terminals; a
    2-terminal rppd with a value gets the substrate port as bulk), substrate ties are dropped (a
    short in simulation), parasitic R and C are kept, node names are made ngspice-safe. A node
    named VSUBS that is not a port is tied to the substrate port. The port list is unchanged in
    order; its names are sanitized the same way, so instantiate by `subckt_ports()` of the input.
    """
    ports = subckt_ports(text, cell)
    sub_port = next((p for p in ports if p.lower() in SUBSTRATE_PORTS), None)

    def node(n):
        if n.lower() == "vsubs" and sub_port is not None and n not in ports:
            return _sanitize(sub_port)
        return _sanitize(n)

    out = [f"* {cell}: extracted netlist translated for ngspice by bench/spice.py"]
    for line in logical_lines(text):
        toks = line.split()
        if not toks or toks[0].startswith("*"):
            out.append(line)
            continue
        head = toks[0].upper()
        if head == ".SUBCKT":
            out.append(" ".join([".SUBCKT", toks[1]] + [node(t) for t in toks[2:]]))
            continue
        if head.startswith(".ENDS"):
            out.append(".ENDS")
            continue
        if head == ".END":
            continue
        if head.startswith("."):
            raise ValueError(f"extracted_to_spice: control line not understood: {line}")
        name = _sanitize(toks[0])
        params = [t for t in toks[1:] if "=" in t]
        plain = [t for t in toks[1:] if "=" not in t]
        letter = head[0]
        if letter == "M":
            if len(plain) != 5 or plain[4] not in MOS_MODELS:
                raise ValueError(f"extracted_to_spice: MOS line not understood: {line}")
            out.append(" ".join(["X" + name] + [node(n) for n in plain[:4]] + [plain[4]] + params))
        elif letter == "R" and plain and plain[-1] in TIE_MODELS:
            out.append("* " + line + "   (substrate tie: a short in simulation)")
        elif letter == "R" and plain and plain[-1] in RES_MODELS:
            nodes = plain[:-1]
            if len(nodes) == 3 and _is_number(nodes[2]) and not _is_number(nodes[1]):
                # a numeric third token is the value written by a plain writer: bulk = substrate
                nodes = nodes[:2]
            if len(nodes) == 2:
                if sub_port is None:
                    raise ValueError(f"extracted_to_spice: 2-terminal {plain[-1]} and no substrate port: {line}")
                nodes = nodes + [sub_port]
            if len(nodes) != 3:
                raise ValueError(f"extracted_to_spice: resistor line not understood: {line}")
            out.append(" ".join(["X" + name] + [node(n) for n in nodes] + [plain[-1]] + params))
        elif letter in "RC" and len(plain) == 3 and _is_number(plain[2]):
            out.append(" ".join([name] + [node(n) for n in plain[:2]] + [plain[2]] + params))
        elif letter == "X" and len(plain) >= 2:
            out.append(" ".join([name] + [node(n) for n in plain[:-1]] + [plain[-1]] + params))
        else:
            raise ValueError(f"extracted_to_spice: line not understood: {line}")
    return "\n".join(out) + "\n"


def cell_netlist(path, cell, fmt=None):
    """Read a cell netlist for simulation: (ngspice text, port names in order).

    fmt 'cdl' (the hand CDL, default for *.cdl) goes through cdl_to_spice; 'spice' (default
    otherwise) through extracted_to_spice. Port names are returned as the subcircuit has them
    after translation, in order; match them by name (case-insensitive) with `instance()`.
    """
    text = pathlib.Path(path).read_text()
    fmt = fmt or ("cdl" if str(path).lower().endswith(".cdl") else "spice")
    if fmt == "cdl":
        sp = cdl_to_spice(text)
    elif fmt == "spice":
        sp = extracted_to_spice(text, cell)
    else:
        raise ValueError(f"unknown netlist format {fmt}")
    return sp, subckt_ports(sp, cell)


def instance(name, cell, ports, conn):
    """`X<name> <nodes in port order> <cell>`, nodes taken by port name from conn.

    conn maps port names (case-insensitive) to bench nodes; the key 'sub' stands for any
    substrate port (sub, sub!, VSUBS and their sanitized forms), and it may go unused: a cell
    whose substrate is tied to VSS inside (template v2's tie strips) has no substrate port. Every
    port must be connected and every other key of conn must be a port: a netlist with other
    ports fails loudly.
    """
    low = {k.lower(): v for k, v in conn.items()}
    used, nodes = set(), []
    for p in ports:
        key = p.lower()
        if key not in low and (key in SUBSTRATE_PORTS or key in [_sanitize(s) for s in SUBSTRATE_PORTS]):
            key = "sub"
        if key not in low:
            raise ValueError(f"instance {name}: port {p} of {cell} is not connected")
        used.add(key)
        nodes.append(low[key])
    unused = set(low) - used - {"sub"}
    if unused:
        raise ValueError(f"instance {name}: {sorted(unused)} are not ports of {cell} ({ports})")
    return f"X{name} " + " ".join(nodes) + f" {cell}"
