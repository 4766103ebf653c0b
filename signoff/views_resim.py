"""One arc of a Liberty view re-simulated by an independent deck at one table point.

    $PYTHON_EXE signoff/views_resim.py --lib views/C_<corner>.lib [--netlist N] --cell C
                                       --corner typ|slow --out DIR [--arc inp,outp] [--point 1,1]

--netlist defaults to the netlist the view names in its header (`Netlist:` line).
The deck is signoff/views_indep.py's single-edge bench (own levels, B-source stimulus, crossings
measured in Python), one rising and one falling input edge at table point (slew index i, load
index j; default the middle of the table). The arc's cell_rise, cell_fall and its pin's
rise_transition, fall_transition must each be within max(limits.resim_rel * |view|,
limits.resim_abs_ps) of the re-simulation.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import views_lib as vl  # noqa: E402
import views_indep  # noqa: E402
import gatelib  # noqa: E402

GATE = "views_resim"


def simulate(lib_text, netlist, cell, corner, out, arc, point):
    f = views_indep.lib_facts(lib_text, cell)
    if arc not in f["arcs"]:
        raise gatelib.GateFail(f"no arc {arc[0]}->{arc[1]} in the view")
    b = views_indep.Indep(netlist, cell, corner, out)
    b.levels()
    i, j = point
    sim = {}
    for rising in (True, False):
        for k, v in b.point(f, i, j, rising).items():
            if (len(k) == 3 and k[:2] == arc) or (len(k) == 2 and k[0] == arc[1]):
                sim[k[-1]] = v
    return sim, b.run_s


def check(lib_text, cell, arc, point, sim, rel=None, abs_ps=None):
    """Misses of the view's figures at one point against the re-simulation `sim` {table: ps}."""
    lim = vl.limits()
    rel = lim["resim_rel"] if rel is None else rel
    abs_ps = lim["resim_abs_ps"] if abs_ps is None else abs_ps
    d = vl.arc_tables_ps(lib_text, cell)[arc]
    i, j = point
    misses, rows = [], []
    for tab in vl.TIME_TABLES:
        v = d[tab][2][i][j]
        ref = sim[tab]
        rows.append(f"{tab} {v:.3f}/{ref:.3f}")
        if not vl.within(v, ref, rel, abs_ps):
            misses.append(f"{tab}: {v:.3f} ps in the view, {ref:.3f} ps re-simulated "
                          f"(tolerance {vl.tol(ref, rel, abs_ps):.3f} ps)")
    return misses, rows


def main(argv=None):
    ap = gatelib.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--lib", required=True)
    ap.add_argument("--netlist", help="default: the view header's Netlist: line")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--arc", default="inp,outp")
    ap.add_argument("--point", default=None, help="i,j table indices (default: the middle)")

    def body():
        a = ap.parse_args(argv)
        text, _ = vl.read_lib(a.lib, cell=a.cell)
        a.netlist = a.netlist or vl.view_netlist(a.lib)
        if not a.netlist:
            raise gatelib.GateFail(f"no --netlist, and {a.lib} names none in its header")
        gatelib.read_input(a.netlist, "netlist")
        arc = tuple(a.arc.split(","))
        out = gatelib.run_dir(a.out)
        f = views_indep.lib_facts(text, a.cell)
        point = (tuple(int(x) for x in a.point.split(",")) if a.point
                 else (len(f["slews"]) // 2, len(f["loads"]) // 2))
        sim, run_s = simulate(text, a.netlist, a.cell, a.corner, out, arc, point)
        misses, rows = check(text, a.cell, arc, point, sim)
        where = (f"{arc[0]}->{arc[1]} at slew {f['slews'][point[0]]:g} ps, "
                 f"load {f['loads'][point[1]]:g} fF")
        if misses:
            raise gatelib.GateFail(f"{a.lib} {where}: " + "; ".join(misses))
        return f"{a.lib} {where}: view/re-simulated " + ", ".join(rows)

    gatelib.gate_main(GATE, body)


if __name__ == "__main__":
    main()
