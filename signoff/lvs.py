"""LVS gate: the kit's run_lvs.py in deep mode, verdict from its log, plus a port-name check.

    $PYTHON_EXE signoff/lvs.py --gds G --cdl C --top T --out DIR

- run_lvs.py exits 0 on a mismatch: the verdict is read from DIR/<gds stem>.log
  ("Congratulations! Netlists match." and no "Netlists don't match"), and the log must show
  IGNORE_TOP_PORTS_MISMATCH false (the kit turns it on by itself for some SRAM cells).
- Port names: every port of `.SUBCKT T` in the CDL must be a pin of the extracted top circuit,
  and the layout net on that pin must be cross-referenced (lvsdb xref) to the schematic net of
  the same name. Inputs swapped on a symmetric cell match as a netlist; only this sees it.
- Port order: the `.SUBCKT T` line is the cell's interface wherever it is instantiated by
  position (a SPICE testbench, a schematic symbol, a block's netlist), and the kit's deck pairs
  pins by name only, so the line is compared with the interface the cell declares: the ports of
  `module T` in its Verilog model cells/T/T.v, or --interface V (a Verilog file holding
  `module T`), or --ports "a b ..." (for a top that is no cell of the library: a primitive, an
  assembly). Same names in the same order, or FAIL naming the first place they differ; a top
  with no declared interface fails.
On a mismatch the unmatched nets, devices and pins from the lvsdb are printed.
"""
import argparse
import json
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gatelib as g  # noqa: E402

GATE = "lvs"
MATCH = "Congratulations! Netlists match."
NOMATCH = "Netlists don't match"


def _name(x):
    if x is None:
        return None
    n = x.name() if callable(getattr(x, "name", None)) else x.name
    return n if n else (x.expanded_name() if hasattr(x, "expanded_name") else "?")


def xref_report(lvsdb, top):
    """(pairs of the top circuit, list of text lines about non-matching objects)."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    lines, top_pair = [], None
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        an, bn = (a.name if a else None), (b.name if b else None)
        if (an or "").lower() == top.lower() or (bn or "").lower() == top.lower():
            top_pair = cp
        if str(cp.status()) != "Match":
            lines.append(f"circuit {an} <-> {bn}: {cp.status()}")
        for np_ in xref.each_net_pair(cp):
            if str(np_.status()) != "Match":
                lines.append(f"  net {np_.first() and np_.first().expanded_name()} <-> "
                             f"{np_.second() and np_.second().expanded_name()}: {np_.status()}")
        for dp in xref.each_device_pair(cp):
            if str(dp.status()) != "Match":
                lines.append(f"  device {dp.first() and dp.first().expanded_name()} <-> "
                             f"{dp.second() and dp.second().expanded_name()}: {dp.status()}")
        for pp in xref.each_pin_pair(cp):
            if str(pp.status()) != "Match":
                lines.append(f"  pin {pp.first() and pp.first().name()} <-> "
                             f"{pp.second() and pp.second().name()}: {pp.status()}")
    return lvs, xref, top_pair, lines


def log_messages(lvsdb):
    """Comparer messages stored in the lvsdb (`M(E B('...'))`): [(severity, text)]."""
    text = pathlib.Path(lvsdb).read_text(errors="replace")
    out = []
    for sev, msg in re.findall(r"M\((E|W|I)\s+B\('((?:[^'\\]|\\.)*)'\)", text):
        out.append((sev, msg.replace("\\'", "'")))
    return out


def port_check(lvsdb, cdl, top):
    """(problems, ports): problems is empty when every CDL port is a same-named, cross-referenced layout pin)."""
    ports = g.parse_cdl_ports(cdl, top)
    lvs, xref, cp, _ = xref_report(lvsdb, top)
    lay = lvs.netlist().circuit_by_name(top)
    if lay is None:
        return [f"no circuit {top} in the extracted layout netlist"], ports
    if cp is None:
        return [f"no cross-reference for circuit {top}"], ports
    pins = {}
    for p in lay.each_pin():
        pins.setdefault((p.name() or "").lower(), p)
    net_xref = {}
    for np_ in xref.each_net_pair(cp):
        if np_.first() is not None:
            net_xref[np_.first().cluster_id] = np_.second()
    problems = []
    for port in ports:
        p = pins.get(port.lower())
        if p is None:
            problems.append(f"port {port}: no top-level pin of that name in the layout "
                            f"(layout pins: {sorted(n for n in pins if n)})")
            continue
        net = lay.net_for_pin(p.id())
        if net is None:
            problems.append(f"port {port}: layout pin has no net")
            continue
        other = net_xref.get(net.cluster_id)
        if other is None:
            problems.append(f"port {port}: layout net {net.expanded_name()} is not cross-referenced")
        elif (other.name or "").lower() != port.lower():
            problems.append(f"port {port}: layout net {net.expanded_name()} is matched to schematic net "
                            f"{other.name}")
    extra = sorted(n for n in pins if n and n not in {q.lower() for q in ports})
    if extra:
        print(f"  note: layout pins not among the CDL ports (labels on other nets): {extra}")
    return problems, ports


def declared_interface(top, ports=None, interface=None):
    """(ports in order, where they were read): --ports, else module top of --interface, else of
    the cell's Verilog model cells/<top>/<top>.v. GateFail when none is there."""
    if ports is not None and interface is not None:
        raise g.GateFail("give the interface once: --ports or --interface, not both")
    if ports is not None:
        names = ports.split() if isinstance(ports, str) else [str(x) for x in ports]
        if not names:
            raise g.GateFail("--ports is empty")
        return names, "--ports"
    path = pathlib.Path(interface) if interface is not None else g.ROOT / "cells" / top / f"{top}.v"
    if interface is None and not path.is_file():
        raise g.GateFail(f"{top} declares no interface: no cells/{top}/{top}.v (give --interface V or --ports)")
    return g.verilog_ports(path, top), str(path)


def order_problems(cdl_ports, declared, source):
    """Where the CDL's `.SUBCKT` port list differs from the declared interface (names compared
    case-insensitively, as the kit's deck does): [] when the same names stand in the same order."""
    a, b = [p.lower() for p in cdl_ports], [p.lower() for p in declared]
    if a == b:
        return []
    if sorted(a) != sorted(b):
        missing = [p for p in declared if p.lower() not in a]
        extra = [p for p in cdl_ports if p.lower() not in b]
        return [f".SUBCKT ports ({' '.join(cdl_ports)}) are not the interface ({' '.join(declared)}, {source}): "
                f"missing {missing or 'none'}, extra {extra or 'none'}"]
    k = next(i for i, (x, y) in enumerate(zip(a, b)) if x != y)
    return [f".SUBCKT port {k + 1} is {cdl_ports[k]}, the interface's is {declared[k]} "
            f"(.SUBCKT: {' '.join(cdl_ports)}; interface: {' '.join(declared)}, {source})"]


def gate(gds, cdl, top, out, ports=None, interface=None):
    gds = pathlib.Path(gds).resolve()
    cdl = pathlib.Path(cdl).resolve()
    g.read_layout(gds, top)
    cdl_ports = g.parse_cdl_ports(cdl, top)  # GateFail: no CDL, no .SUBCKT T, or cut short
    declared, source = declared_interface(top, ports, interface)
    ports = cdl_ports
    order = order_problems(ports, declared, source)
    out = g.run_dir(out)
    runner = g.kit_klayout_tech() / "lvs" / "run_lvs.py"
    cmd = [g.python_exe(), runner, f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}",
           f"--run_dir={out}", "--run_mode=deep"]
    rc, secs = g.run(cmd, out / "run_lvs.out")
    stem = gds.name.split(".")[0]
    log, lvsdb = out / f"{stem}.log", out / f"{stem}.lvsdb"
    if not log.exists() or not lvsdb.exists():
        raise g.GateFail(f"tool error: kit LVS exit {rc}, no {log.name} / {lvsdb.name} (see {out / 'run_lvs.out'})")
    text = log.read_text(errors="replace")
    # Ruby prints `false || nil` as an empty value: both mean off.
    m = re.search(r"Selected IGNORE_TOP_PORTS_MISMATCH option: *(\S*)", text)
    if m is None or m.group(1) not in ("", "false"):
        raise g.GateFail(f"the kit run ignored top port mismatches (see {log})")
    m = re.search(r"Selected IMPLICIT_NETS option: *(.*)", text)
    if m is None or m.group(1).strip() != "(none)":
        raise g.GateFail(f"the kit run joined nets implicitly (see {log})")
    matched = MATCH in text and NOMATCH not in text
    _, _, _, lines = xref_report(lvsdb, top)
    lines += [f"comparer {'error' if sev == 'E' else 'warning'}: {msg}" for sev, msg in log_messages(lvsdb)
              if sev in "EW"]
    problems, _ = port_check(lvsdb, cdl, top)
    (out / "lvs_summary.json").write_text(json.dumps(
        {"gds": str(gds), "cdl": str(cdl), "top": top, "match": matched, "ports": ports,
         "interface": declared, "interface_source": source, "order_problems": order,
         "port_problems": problems, "xref_mismatches": lines, "seconds": round(secs, 2)}, indent=1))
    for s in lines[:40]:
        print("  " + s)
    for s in problems + order:
        print("  " + s)
    if not matched:
        raise g.GateFail(f"netlists don't match for {top} ({len(lines)} problems listed above; {lvsdb})")
    if problems:
        raise g.GateFail(f"netlists match but {len(problems)} port name(s) wrong: " +
                         "; ".join(problems))
    if order:
        raise g.GateFail(f"netlists match by name but the port order is not the interface: {order[0]}")
    return (f"netlists match, {len(ports)} ports by name and in the interface's order ({', '.join(ports)}; "
            f"{pathlib.Path(source).name if source != '--ports' else source}), kit LVS {secs:.1f} s")


def main(argv=None):
    ap = g.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cdl", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", required=True, help="run folder (made fresh)")
    ap.add_argument("--interface", help="Verilog file whose `module TOP` port list is the interface "
                    "(default: cells/TOP/TOP.v)")
    ap.add_argument("--ports", help="the interface as names in order, for a top that is no cell")

    def body():
        a = ap.parse_args(argv)
        return gate(a.gds, a.cdl, a.top, a.out, ports=a.ports, interface=a.interface)
    g.gate_main(GATE, body)


if __name__ == "__main__":
    main()
