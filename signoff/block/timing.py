"""Timing of the CML chain in a routed block: OpenSTA with the flow's parasitics against ngspice
on the routed path.

    $PYTHON_EXE signoff/block/timing.py --results RES --kit-lib K.lib --lib L.. --masters M..
        --netlist N.. --out DIR [--spef S] [--reference REF.json] [--corner typ]

RES is the flow's results folder (6_final.odb, 6_final.sdc, 6_final.spef); --lib, --netlist: one
file per master (our Liberty views; the cells' extracted netlists, build/pex/<c>/<c>.spice).

sta     openroad reads the kit Liberty and ours, the final database, the SDC and the SPEF (--spef,
        default RES/6_final.spef) and, with its default delay calculator (dmp_ceff_elmore, what
        the flow and a user's scripts use), gives at every pin of the CML chain its latest rise
        and fall arrival and transition (sta.tcl); it also lists the chain: each CML instance's
        master and the nets of its pins.
spice   the same routed path in ngspice (one deck, one thread): each CML instance as its master's
        extracted netlist; every net of the chain (the ports' nets, the nets between the stages)
        as the SPEF gives it: its resistors, its ground capacitances and its coupling
        capacitances to ground, as OpenSTA takes them without a crosstalk analysis; the SDC's
        driving cell (set_driving_cell: one CML cell whose two outputs drive the input ports),
        its inputs taking a CML edge of the SDC's input transition as the Liberty defines one
        (the cell's own edge in a row of its copies, bench/characterize.py's own_chain,
        stretched), mid-swing at each edge's start; the SDC's load (set_load) on the output
        ports; vbias from the benches' bias reference, decoupled. Two edges (inp rising, then
        falling). At each pin the crossing of mid-swing and the transition (spec views: 50 %,
        20-80 %) are measured against that pin's own levels before and after the edge: the
        reference reads nothing of the Liberty but the driving cell's levels (its source's
        swing). Without --reference the simulation runs (RES/6_final.spef) and is written to
        DIR/reference.json; with it, that file is the reference (tests reuse make's run).
routes  every net of the chain, from the SPEF OpenSTA reads: the Elmore delay from its driver
        (a stage's output, or the input port the SDC's driving cell drives) to each load pin (the
        next stage's input, with its Liberty capacitance, or an output port with the SDC's load),
        every capacitance to ground; DIR/routes.tsv. OpenSTA's default calculator carries the
        driver's transition to a load pin nearly unchanged, while a CML input behind a route's
        resistance slows its own edge far more than a plain capacitance would: past
        limits.block_timing_elmore_ps on a route into a CML input the load pin's transition is not
        shown to agree, and the gate fails naming the net, its Elmore delay and the limit, whatever
        the figures say. A route into an output port (the SDC's capacitance, a linear load) is
        compared, not bounded. A net whose pin the SPEF's resistors do not join to its driver
        fails, named.
compare per stage, output pin and edge: the delay to the pin the output's net loads (the next
        stage's input or the output port) from the stage's inputs, in OpenSTA from the later of
        its two input edges (the latest arc wins), in ngspice from their mean (the differential
        zero crossing, where the tables' delays start); the transition at the output pin and at
        that load pin. For the driving cell its transitions at the input ports and the first
        stage's pins (not its delay: OpenSTA puts only the load-dependent part of a driving
        cell's delay into a port's arrival). OpenSTA against ngspice within
        max(limits.block_timing_rel * |ngspice|, limits.block_timing_abs_ps); every figure
        OpenSTA gives on the chain finite and positive.
Ends with `PASS timing: ...` or `FAIL timing: ...`; DIR/timing.tsv holds the comparison.
"""
import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "spec"))
import gatelib as g  # noqa: E402
import views_lib as vl  # noqa: E402
import pitail_spec as spec  # noqa: E402
import spice  # noqa: E402
import spef as spefmod  # noqa: E402
import liberty  # noqa: E402
import characterize  # noqa: E402
from views_indep import cross  # noqa: E402  (first crossing of a level, interpolated)

GATE = "timing"
EDGE_PS = 100.0          # first edge (inp rises) starts here
WINDOW_PS = 1000.0       # each edge settles in its window
VBIAS_DECAP_PF = 10.0    # vbias decoupled, as a bias line from a pin is: the edges do not move it
MIN_EDGE_V = 0.05        # a pin that moves less on an edge does not switch
PRE_PS = 90.0            # a pin's level before an edge: this long before its start
_VIEWS = spec.load()["views"]
SLEW = tuple(float(x) for x in _VIEWS["slew_fractions"])   # of each pin's own swing, as the views
DELAY = float(_VIEWS["delay_fraction"])
OUTS = ("outp", "outn")
INS = ("inp", "inn")


# ------------------------------------------------------------------------------------ sta
def sta(results, kit_lib, libs, spef, masters, out, env=None):
    """Run sta.tcl; return {"chain": {inst: {"master", "pins": {pin: net}}}, "ports": {port: net},
    "pins": {inst/pin or port: {"rise": [arrival_ps, slew_ps], "fall": [...]}}}."""
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    env = dict(env or os.environ, PITAIL_ODB=str(results / "6_final.odb"), PITAIL_SDC=str(results / "6_final.sdc"),
               PITAIL_SPEF=str(spef), PITAIL_LIBS=" ".join(map(str, [kit_lib, *libs])),
               PITAIL_MASTERS=" ".join(masters), PITAIL_JSON=str(out / "sta.json"))
    log = out / "sta.log"
    if (out / "sta.json").exists():
        (out / "sta.json").unlink()
    with open(log, "w") as f:
        p = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(HERE / "sta.tcl")], stdout=f,
                           stderr=subprocess.STDOUT, env=env, stdin=subprocess.DEVNULL)
    if p.returncode != 0 or not (out / "sta.json").exists():
        tail = log.read_text(errors="replace").splitlines()[-5:]
        raise g.GateFail(f"openroad sta.tcl exit {p.returncode}: {' | '.join(tail)}")
    return json.loads((out / "sta.json").read_text())


def number(s):
    """OpenSTA's figure as a float: INF, -INF, NaN and empty become inf / nan."""
    try:
        return float(s)
    except (TypeError, ValueError):
        return math.nan


def sdc_port_figures(sdc_text, ports):
    """What the SDC (as the flow writes it: ns, pF, the kit Liberty's units) says of the CML
    ports: {"driver": {"cell", "from_pin", "transition_ps", "pins": {port: driving cell's pin}},
    "load_ff": {port: fF}}. The chain's input ports must be driven by the two outputs of one CML
    cell kind (set_driving_cell, one -from_pin, one input transition)."""
    sdc_text = re.sub(r"\\\s*\n", " ", sdc_text)      # continued lines joined
    drv = {}
    for m in re.finditer(r"^set_driving_cell\s+(.*?)\[get_ports\s+\{?([^}\]]+)\}?\]", sdc_text, flags=re.M):
        opts = dict(re.findall(r"-(\w+)\s+\{?([^\s}]+)\}?", m.group(1)))
        for port in m.group(2).split():
            drv[port] = opts
    ld = {}
    for m in re.finditer(r"^set_load\s+(?:-\S+\s+)*([-\d.eE+]+)\s+\[get_ports\s+\{?([^}\]]+)\}?\]", sdc_text, flags=re.M):
        for port in m.group(2).split():
            ld[port] = float(m.group(1)) * 1e3
    ins = {p: drv.get(p) for p in ports if p in drv}
    cells = {(o.get("lib_cell"), o.get("from_pin"), o.get("input_transition_rise"), o.get("input_transition_fall"))
             for o in ins.values()}
    if len(ins) != 2 or len(cells) != 1 or None in next(iter(cells)):
        raise ValueError(f"SDC: the chain's two input ports need set_driving_cell with one -lib_cell, "
                         f"-from_pin and input transition (got {drv})")
    cell, from_pin, tr_r, tr_f = next(iter(cells))
    if float(tr_r) != float(tr_f):
        raise ValueError(f"SDC: set_driving_cell's rise and fall transitions differ ({tr_r}, {tr_f})")
    pins = {p: o["pin"] for p, o in ins.items()}
    if sorted(pins.values()) != sorted(OUTS):
        raise ValueError(f"SDC: the input ports' driving pins are {pins}, not the two outputs of one cell")
    return {"driver": {"cell": cell, "from_pin": from_pin, "transition_ps": float(tr_r) * 1e3, "pins": pins},
            "load_ff": {p: ld[p] for p in ports if p in ld}}


# ------------------------------------------------------------------------------ the chain
def stages(topo):
    """The chain in order: [(inst, master, {pin: net})], from the instance driven by the input
    ports to the one driving the output ports; ValueError when the CML instances are not one
    chain."""
    chain = topo["chain"]
    drivers = {}
    for inst, d in chain.items():
        for pin in OUTS:
            drivers[d["pins"][pin]] = inst
    order, seen = [], set()
    first = [i for i, d in chain.items() if all(d["pins"][p] not in drivers for p in INS)]
    if len(first) != 1:
        raise ValueError(f"the CML instances are not one chain: {len(first)} driven from outside ({first})")
    cur = first[0]
    while cur is not None:
        if cur in seen:
            raise ValueError(f"the CML chain loops at {cur}")
        seen.add(cur)
        order.append((cur, chain[cur]["master"], chain[cur]["pins"]))
        nxt = [i for i, d in chain.items() if d["pins"]["inp"] == chain[cur]["pins"]["outp"]]
        cur = nxt[0] if nxt else None
    if len(order) != len(chain):
        raise ValueError(f"the CML chain has {len(order)} of {len(chain)} instances in one line")
    return order


def loads_of(order, topo):
    """{(inst, out pin): the pin its net loads: 'inst/pin' of the next stage or the port name}."""
    out = {}
    for k, (inst, _, pins) in enumerate(order):
        for pin in OUTS:
            net = pins[pin]
            if k + 1 < len(order):
                nxt, _, npins = order[k + 1]
                inp = next(p for p in INS if npins[p] == net)
                out[(inst, pin)] = f"{nxt}/{inp}"
            else:
                port = [p for p, n in topo["ports"].items() if n == net]
                if len(port) != 1:
                    raise ValueError(f"{inst}/{pin} (net {net}) drives {len(port)} ports")
                out[(inst, pin)] = port[0]
    return out


# ------------------------------------------------------------------------------------ routes
def routes(order, topo, nets, caps_ff):
    """[(net, driver, load, elmore_ps, r_ohm, pin_ff, cml)] of every net of the chain (the input
    ports' nets, driven by the SDC's driving cell; the nets between the stages; the output ports'
    nets), one row per load pin: the Elmore delay of the SPEF's network from the net's driver to
    that pin, with the pin's own capacitance at its node (a stage's input from its master's
    Liberty, caps_ff {master: {pin: fF}}; an output port the SDC's set_load), the resistance
    between them, and whether the load is a CML input (cml) or an output port. ValueError naming
    the net when its driver or a pin is missing or cut off."""
    cap = {}
    for inst, master, pins in order:
        for pin in INS:
            ff = caps_ff.get(master, {}).get(pin)
            if ff is None or not math.isfinite(ff) or ff <= 0:
                raise ValueError(f"{master}: its Liberty gives input {pin} no capacitance ({ff})")
            cap[f"{inst}:{pin}"] = ff
    for port, ff in topo.get("load_ff", {}).items():
        cap[port] = ff
    rows = []
    for net in sorted({n for _, _, pins in order for p, n in pins.items() if p in (*INS, *OUTS)}):
        n = nets[net]
        figs = spefmod.elmore(n, {k: v * 1e-15 for k, v in cap.items()})
        drv = spefmod.driver(n)
        for load, (e, r) in sorted(figs.items()):
            if load not in cap:
                raise ValueError(f"net {net}: {load} is neither a stage's input nor a loaded output port")
            rows.append((net, drv.replace(":", "/"), load.replace(":", "/"), e * 1e12, r, cap[load], ":" in load))
    return rows


def route_misses(rows, limit_ps, name="block_timing_elmore_ps"):
    """The routes into a CML input whose Elmore delay is past the spec's bound, each as the gate
    says it. A route into an output port (the SDC's capacitance, a linear load) is not bounded."""
    return [f"net {net} ({drv} -> {load}) Elmore delay {e:.2f} ps past the spec's {name} {limit_ps:g} ps "
            f"(route {r:.0f} ohm, pin {c:.1f} fF)" for net, drv, load, e, r, c, cml in rows
            if cml and not e <= limit_ps]


# ------------------------------------------------------------------------------------ spice
def _node(name):
    return "n_" + spice._sanitize(name.replace("/", "_").replace(":", "_"))


def net_elements(nets):
    """SPICE lines of the nets as the SPEF gives them (R, ground C, and each coupling C to ground,
    as OpenSTA takes them without a crosstalk analysis) and {pin or port (inst/pin): node}."""
    lines, node_of = [], {}
    k_r = k_c = 0
    for net, n in nets.items():
        for a, b, ohm in n.ress:
            k_r += 1
            lines.append(f"R{k_r} {_node(a)} {_node(b)} {ohm:.6g}")
        for a, b, f in n.caps:
            k_c += 1
            lines.append(f"C{k_c} {_node(a)} 0 {f:.6g}" + (f" $ coupling to {b}, grounded" if b else ""))
        for _, node, _ in n.conn:
            node_of[node.replace(":", "/")] = _node(node)
    return lines, node_of


def spice_deck(order, topo, nets, netlists, corner, levels, shape):
    """The routed path's deck and the {pin or port: node} to measure."""
    s = spec.load()
    vdd = float(spec.corner(corner)["vdd"])
    ref, ref_params = spice.bias_reference()
    drv = topo["driver"]
    texts, ports_of = {}, {}
    for master in [drv["cell"]] + [m for _, m, _ in order]:
        if master not in texts:
            if master not in netlists:
                raise ValueError(f"no netlist for {master} (the SDC's driving cell or a stage)")
            texts[master], ports_of[master] = spice.cell_netlist(netlists[master], master)
    lines = [f"* CML chain of the routed block: {' -> '.join(i for i, _, _ in order)}",
             *spice.corner_lines(corner), *texts.values(),
             f"Vdd vdd 0 {vdd}", f"Iref vdd vbias {s['bias']['iref_ua']}u",
             f"Xref vbias vbias 0 0 {ref['model']} {ref_params}",
             f"Cvbias vbias 0 {VBIAS_DECAP_PF}p"]
    net_lines, node_of = net_elements(nets)
    lines += net_lines
    for inst, master, pins in order:
        conn = {p: _node(f"{inst}:{p}") for p in (*INS, *OUTS)}
        conn.update(vbias="vbias", VDD="vdd", VSS="0", sub="0")
        lines.append(spice.instance(inst, master, ports_of[master], conn))
    # the SDC's driving cell (one CML cell, its outputs on the input ports; its inputs take a
    # CML edge of the SDC's input transition, as the Liberty defines one: the cell's own edge,
    # mid-swing at each edge's start), and the SDC's load on the output ports
    by_pin = {pin: port for port, pin in drv["pins"].items()}
    lines.append(spice.instance("driver", drv["cell"], ports_of[drv["cell"]], dict(
        inp="drv_inp", inn="drv_inn", outp=_node(by_pin["outp"]), outn=_node(by_pin["outn"]),
        vbias="vbias", VDD="vdd", VSS="0", sub="0")))
    vl, vh = levels
    lead = max(-shape["rise"][0], -shape["fall"][0]) * drv["transition_ps"]
    if lead >= PRE_PS:
        raise ValueError(f"the SDC's input transition {drv['transition_ps']} ps: edges longer than the bench's lead")
    mids = (EDGE_PS, EDGE_PS + WINDOW_PS)
    up = characterize.shaped_pwl(shape, vl, vh, mids, drv["transition_ps"])
    dn = characterize.shaped_pwl(shape, vh, vl, mids, drv["transition_ps"])
    lines += [f"Vdrv_inp drv_inp 0 PWL({up})", f"Vdrv_inn drv_inn 0 PWL({dn})"]
    for port, ff in topo["load_ff"].items():
        lines.append(f"Cload_{port} {_node(port)} 0 {ff}f")
    ts = float(s["bench"]["tstep_ps"])
    tstop = EDGE_PS + 2 * WINDOW_PS
    probes = sorted(set(node_of.values()))
    lines += [f".tran {ts}p {tstop}p 0 {s['bench']['char_max_step_ps']}p", ".control", "run", "set wr_singlescale",
              "set wr_vecnames",
              "wrdata w.txt " + " ".join(f"v({n})" for n in probes), ".endc"]
    return lines, node_of


def measure(t, v, start, end):
    """(direction, mid-swing crossing, transition) of the one edge of v in its window: its
    levels PRE_PS before the edge's start and before the next's (the driving ramps begin later),
    crossings searched from the first."""
    t0 = start - PRE_PS
    i0, i1 = int(np.searchsorted(t, t0)), int(np.searchsorted(t, end - PRE_PS))
    a, b = float(v[i0]), float(v[i1])
    if abs(b - a) < MIN_EDGE_V:
        raise g.GateFail(f"a pin moves {abs(b - a) * 1e3:.1f} mV on an edge: the chain does not switch")
    rising = b > a

    def lvl(f):
        return a + f * (b - a)
    tm = cross(t, v, lvl(DELAY), rising, t0)
    ta = cross(t, v, lvl(SLEW[0]), rising, t0)
    tb = cross(t, v, lvl(SLEW[1]), rising, ta if ta is not None else t0)
    if None in (tm, ta, tb):
        raise g.GateFail("a pin does not cross its thresholds within its edge's window")
    return ("rise" if rising else "fall"), tm, tb - ta


def simulate(order, topo, nets, netlists, corner, levels, out):
    out = pathlib.Path(out)
    cell = topo["driver"]["cell"]
    c = characterize.Cell(netlists[cell], cell, corner)
    shape, _, _ = characterize.own_chain(c, characterize.thresholds(c.vdd, levels[1], levels[0]), out / "own_edge")
    lines, node_of = spice_deck(order, topo, nets, netlists, corner, levels, shape)
    t0 = time.monotonic()
    log = spice.run("\n".join(lines) + "\n.end\n", out, name="path")
    secs = time.monotonic() - t0
    w = {k: np.array(v) for k, v in spice.read_wrdata(out / "w.txt").items()}
    t = w.pop("time") * 1e12
    res = {}
    for pin, node in node_of.items():
        v = w[f"v({node})"]
        res[pin] = {}
        for k in range(2):
            start = EDGE_PS + k * WINDOW_PS
            d, tm, tr = measure(t, v, start, start + WINDOW_PS)
            res[pin][d] = [tm - start, tr]
    return {"pins": res, "run_s": round(secs, 1), "levels": list(levels), "edge_shape": shape,
            "deck": str(out / "path.cir")}


# ---------------------------------------------------------------------------------- compare
def compare(order, loads, sta_pins, ref_pins, rel, abs_ps, driver=None):
    """Rows [stage, inst, pin, edge, figure, sta_ps, spice_ps, tol_ps, ok] and the misses.

    Per stage, output pin and edge: the delay to the pin its output net loads (the next stage's
    input or the output port) from its inputs' switching: in OpenSTA from the later of its two
    input edges (a stage's arrival is the latest over its arcs, each a table delay from its own
    input), in ngspice from their mean (a CML stage switches at the differential zero crossing,
    which is what the tables' delay starts from: both inputs at mid-swing together); and the
    transition at the pin and at the pin it loads. With driver ({port: driving cell's output
    pin}), stage -1 is the SDC's driving cell: its transitions at the input ports and at the
    first stage's pins (not its delay: OpenSTA puts only the load-dependent part of a driving
    cell's delay into a port's arrival, the input delay being taken to hold the rest)."""
    rows, misses = [], []

    def check(k, inst, master, pin, edge, fig, get):
        try:
            a = float(get(sta_pins, max))
        except (KeyError, TypeError, ValueError):
            a = math.nan
        b = float(get(ref_pins, mean))
        tol = max(rel * abs(b), abs_ps)
        ok = math.isfinite(a) and a > 0 and abs(a - b) <= tol
        rows.append([k, inst, pin, edge, fig, a, b, tol, ok])
        if not ok:
            misses.append(f"stage {k} {inst} ({master}) {pin} {edge} {fig}: OpenSTA {a:.2f} ps, "
                          f"ngspice {b:.2f} ps (limit {tol:.2f} ps)")

    def mean(a, b):
        return 0.5 * (a + b)

    items = []
    if driver:
        first = order[0]
        for port, pin in sorted(driver.items(), key=lambda kv: kv[1]):
            load = f"{first[0]}/{next(p for p in INS if first[2][p] == port)}"
            items.append((-1, "driver", "set_driving_cell", pin, port, load))
    for k, (inst, master, pins) in enumerate(order):
        for pin in OUTS:
            load = loads[(inst, pin)]
            items.append((k, inst, master, pin, f"{inst}/{pin}", load))
            for edge in ("rise", "fall"):
                up = "inp" if (pin == "outp") == (edge == "rise") else "inn"   # the input that rises
                down = INS[1 - INS.index(up)]
                check(k, inst, master, pin, edge, "delay", lambda p, start, load=load, edge=edge, up=up, down=down: (
                    p[load][edge][0] - start(p[f"{inst}/{up}"]["rise"][0], p[f"{inst}/{down}"]["fall"][0])))
    for k, inst, master, pin, drv, load in items:
        for edge in ("rise", "fall"):
            check(k, inst, master, pin, edge, "transition_out", lambda p, _: p[drv][edge][1])
            check(k, inst, master, pin, edge, "transition_load", lambda p, _: p[load][edge][1])
    return rows, misses


def non_finite(sta_pins):
    return sorted(f"{p} {e}" for p, d in sta_pins.items() for e, v in d.items()
                  if not all(math.isfinite(number(x)) for x in v))


def main(argv=None):
    ap = g.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--results", required=True)
    ap.add_argument("--kit-lib", required=True)
    ap.add_argument("--lib", nargs="+", required=True)
    ap.add_argument("--masters", nargs="+", required=True)
    ap.add_argument("--netlist", nargs="+", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--spef")
    ap.add_argument("--reference")
    ap.add_argument("--corner", default="typ")

    def body():
        a = ap.parse_args(argv)
        results = pathlib.Path(a.results)
        if len(a.lib) != len(a.masters) or len(a.netlist) != len(a.masters):
            raise g.GateFail("--lib and --netlist: one file per master")
        spef = pathlib.Path(a.spef) if a.spef else results / "6_final.spef"
        # every input read first, each failure naming its file: the flow's database, SDC and SPEF,
        # the kit Liberty and ours (missing, empty, cut short, a figure nan or inf, levels that do
        # not rise), the extracted netlists, the reference
        g.check_input(results / "6_final.odb", "database")
        g.read_input(results / "6_final.sdc", "SDC")
        spef_text = g.read_input(spef, "SPEF")
        n_net, n_end = (len(re.findall(rf"^\*{k}\b", spef_text, flags=re.M)) for k in ("D_NET", "END"))
        if n_net == 0 or n_end != n_net:
            raise g.GateFail(f"SPEF {spef}: {n_net} *D_NET, {n_end} *END (no net, or the file is cut short)")
        g.read_input(a.kit_lib, "kit Liberty")
        for m, lib in zip(a.masters, a.lib):
            vl.read_lib(lib, cell=m)
        for m, n in zip(a.masters, a.netlist):
            g.parse_cdl_ports(n, m)
        if a.reference:
            try:
                ref = json.loads(g.read_input(a.reference, "reference"))
                ref["pins"].items()
            except (ValueError, KeyError, TypeError, AttributeError) as e:
                raise g.GateFail(f"reference {a.reference}: not a timing reference ({type(e).__name__}: {e})") from None
        out = g.run_dir(a.out)
        lim = spec.load()["limits"]
        rel, abs_ps = float(lim["block_timing_rel"]), float(lim["block_timing_abs_ps"])
        topo = sta(results, a.kit_lib, a.lib, spef, a.masters, out / "sta")
        topo.update(sdc_port_figures((results / "6_final.sdc").read_text(), topo["ports"]))
        order = stages(topo)
        loads = loads_of(order, topo)
        # the bound of the views' agreement: every net of the chain, from the SPEF OpenSTA reads
        chain_nets = sorted({n for _, _, pins in order for n in pins.values()})
        caps_ff = {m: {k: v.get("capacitance") for k, v in vl.input_caps_ff(pathlib.Path(lib).read_text(), m).items()}
                   for m, lib in zip(a.masters, a.lib)}
        try:
            nets_read = spefmod.read(spef_text, chain_nets)
        except (ValueError, KeyError) as e:
            raise g.GateFail(f"{e} ({spef})") from None
        try:
            route_rows = routes(order, topo, nets_read, caps_ff)
        except ValueError as e:
            raise g.GateFail(f"{e} ({spef})" if str(e).startswith("SPEF") else str(e)) from None
        elmore_limit = float(lim["block_timing_elmore_ps"])
        with open(out / "routes.tsv", "w") as f:
            f.write("net\tdriver\tload\telmore_ps\troute_ohm\tpin_ff\tlimit_ps\tok\n")
            for r in route_rows:
                f.write(f"{r[0]}\t{r[1]}\t{r[2]}\t{r[3]:.3f}\t{r[4]:.1f}\t{r[5]:.2f}\t"
                        f"{f'{elmore_limit:g}' if r[6] else 'port'}\t{r[3] <= elmore_limit or not r[6]}\n")
        for r in route_rows:
            print(f"  net {r[0]} {r[1]} -> {r[2]}: Elmore {r[3]:.2f} ps (route {r[4]:.0f} ohm, "
                  f"{'pin' if r[6] else 'port load'} {r[5]:.1f} fF)")
        past = route_misses(route_rows, elmore_limit)
        if not a.reference:
            nets = spefmod.read(results / "6_final.spef", chain_nets)
            netlists = dict(zip(a.masters, a.netlist))
            cell = topo["driver"]["cell"]
            levels = liberty.levels(liberty.read(dict(zip(a.masters, a.lib))[cell]), cell)
            ref = simulate(order, topo, nets, netlists, a.corner, levels, out / "spice")
            ref["spef"] = str(results / "6_final.spef")
            (out / "reference.json").write_text(json.dumps(ref, indent=1) + "\n")
        sta_pins = {p: {e: [number(x) for x in v] for e, v in d.items()} for p, d in topo["pins"].items()}
        rows, misses = compare(order, loads, sta_pins, ref["pins"], rel, abs_ps, topo["driver"]["pins"])
        with open(out / "timing.tsv", "w") as f:
            f.write("stage\tinstance\tpin\tedge\tfigure\topensta_ps\tngspice_ps\tlimit_ps\tok\n")
            for r in rows:
                f.write("\t".join(str(x) if not isinstance(x, float) else f"{x:.3f}" for x in r) + "\n")
        for r in rows:
            if r[4] == "delay":
                print(f"  stage {r[0]} {r[1]} {r[2]} {r[3]}: delay OpenSTA {r[5]:.2f} ps, ngspice {r[6]:.2f} ps")
        bad = non_finite(sta_pins)
        if bad:
            raise g.GateFail(f"OpenSTA gives non-finite figures at {len(bad)} pin edges of the chain ({', '.join(bad[:4])})")
        off = f"{len(misses)} of {len(rows)} figures off: " + "; ".join(misses[:4])
        if past:
            # past the bound the views' agreement is not shown: the gate fails whatever the figures say
            raise g.GateFail("; ".join(past[:4]) + (f" ({len(past)} routes past it)" if len(past) > 4 else "") + "; "
                             + (off if misses else f"the {len(rows)} figures themselves within the limits"))
        if misses:
            raise g.GateFail(off)
        worst = max(rows, key=lambda r: abs(r[5] - r[6]) / r[7])
        far = max((r for r in route_rows if r[6]), key=lambda r: r[3])
        return (f"{len(order)} stages and the driving cell, {len(rows)} figures (delay, transition at the output "
                f"and load pins, rise and fall) within {rel:g} or {abs_ps:g} ps of ngspice on the routed path; worst "
                f"{worst[1]} {worst[2]} {worst[3]} {worst[4]} {worst[5]:.2f} vs {worst[6]:.2f} ps; every route "
                f"into a CML input within {elmore_limit:g} ps Elmore (longest: net {far[0]} -> {far[2]} {far[3]:.2f} ps)")

    g.gate_main(GATE, body)


if __name__ == "__main__":
    main()
