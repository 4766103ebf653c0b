"""OpenSTA reads a Liberty view: arc count, senses, delays as the tables say.

    $PYTHON_EXE signoff/views_sta.py --lib views/C_typ.lib --cell C --out DIR [--sdc signoff/sta.sdc]

Runs `sta -no_init -exit signoff/sta.tcl` on the Liberty with a one-instance netlist (written
to DIR) and the SDC. Fails when
  - sta exits non-zero or prints a Warning / Error (a table naming a missing template only warns),
  - the file's arcs and senses are not the cell's (bench/characterize.ARCS),
  - the arc sets after read_liberty are not the file's timing groups, or an arc set is not the
    rise/fall pair its timing_sense says (positive_unate: rise->rise fall->fall),
  - a delay or slew OpenSTA computes at the SDC point differs from the bilinear look-up of the
    file's table by more than the printed resolution (1 fs),
  - with --view: a Verilog view delay differs from OpenSTA's by more than its rounding.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import views_lib as vl  # noqa: E402
import views_sdc  # noqa: E402
import views_verilog  # noqa: E402
import characterize  # noqa: E402  (bench/characterize.py: the arcs a cell has)

GATE = "views_sta"
TCL = vl.ROOT / "signoff" / "sta.tcl"
TOP = "sta_top"
RES_PS = 1.5e-3      # OpenSTA prints 6 digits of ns: 1 fs, plus rounding of the file's figures
EDGES = {"positive_unate": {("rise", "rise"), ("fall", "fall")},
         "negative_unate": {("rise", "fall"), ("fall", "rise")}}


def netlist(cell, pins_in, pins_out):
    ports = [f"{p}_x" for p in pins_in + pins_out]
    conn = ", ".join(f".{p}({p}_x)" for p in pins_in + pins_out)
    return (f"module {TOP} ({', '.join(ports)});\n"
            f"  input {', '.join(p + '_x' for p in pins_in)};\n"
            f"  output {', '.join(p + '_x' for p in pins_out)};\n"
            f"  {cell} u0 ({conn});\nendmodule\n")


def run(lib, cell, out, sdc):
    out = pathlib.Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    text = pathlib.Path(lib).read_text()
    c = vl.liberty.cell(vl.liberty.parse(text), cell)
    pins_in = [p.args[0] for p in c.find("pin") if p.attr("direction") == "input"]
    pins_out = [p.args[0] for p in c.find("pin") if p.attr("direction") == "output"]
    arcs = vl.arc_tables_ps(text, cell)
    (out / "top.v").write_text(netlist(cell, pins_in, pins_out))
    env = dict(os.environ, PITAIL_LIB=str(pathlib.Path(lib).resolve()), PITAIL_CELL=cell,
               PITAIL_ARCS=str(len(arcs)), PITAIL_VERILOG=str(out / "top.v"), PITAIL_TOP=TOP,
               PITAIL_SDC=str(pathlib.Path(sdc).resolve()))
    p = subprocess.run(["sta", "-no_init", "-exit", str(TCL)], capture_output=True, text=True,
                       env=env, cwd=out, stdin=subprocess.DEVNULL, timeout=600)
    log = p.stdout + p.stderr
    (out / "sta.log").write_text(log)
    return p.returncode, log, arcs


def check(lib, cell, out, sdc, view=None):
    rc, log, arcs = run(lib, cell, out, sdc)
    misses = []
    want = {(r, p): s for r, p, s in characterize.ARCS}
    have = {k: d["sense"] for k, d in arcs.items()}
    if have != want:
        misses.append(f"the file's arcs {sorted(have.items())} are not the cell's {sorted(want.items())}")
    for ln in log.splitlines():
        if re.match(r"^\s*(Warning|Error)\b", ln) or ln.startswith("STA-FAIL"):
            misses.append(ln.strip())
    if rc != 0:
        misses.append(f"sta exit {rc}")
    if "STA-DONE" not in log:
        misses.append("sta did not finish signoff/sta.tcl")
        return misses, {}
    seen = {}
    for m in re.finditer(r"^ARC (\S+) (\S+) (\S+)((?: \S+->\S+)*)$", log, re.M):
        seen[(m.group(1), m.group(2))] = {tuple(e.split("->")) for e in m.group(4).split()}
    if set(seen) != set(arcs):
        misses.append(f"OpenSTA arcs {sorted(seen)} vs the file's {sorted(arcs)}")
    for k, edges in seen.items():
        if k in arcs and edges != EDGES.get(arcs[k]["sense"]):
            misses.append(f"arc {k}: OpenSTA edges {sorted(edges)} for timing_sense {arcs[k]['sense']}")
    # delays / slews OpenSTA computed vs the file's tables at the SDC point
    e = views_sdc.expected()
    x = e["input_transition"] * vl.liberty.PS_PER_UNIT
    y = e["load"] * vl.liberty.FF_PER_UNIT
    got = {}
    for blk in re.split(r"^DCALC ", log, flags=re.M)[1:]:
        rel, pin = blk.split("\n", 1)[0].split()
        for m in re.finditer(r"^(\S+) ([\^v]) -> (\S+) ([\^v])\n(.*?)(?=^\S+ [\^v] -> |\Z)", blk, re.M | re.S):
            oedge = "rise" if m.group(4) == "^" else "fall"
            dm = re.search(r"^Delay = ([-0-9.eE]+)", m.group(5), re.M)
            sm = re.search(r"^Slew = ([-0-9.eE]+)", m.group(5), re.M)
            if dm:
                got[(rel, pin, "cell_" + oedge)] = float(dm.group(1)) * vl.liberty.PS_PER_UNIT
            if sm:
                got[(rel, pin, oedge + "_transition")] = float(sm.group(1)) * vl.liberty.PS_PER_UNIT
    for (rel, pin), d in arcs.items():
        for tab in vl.TIME_TABLES:
            want = vl.liberty.interp(*d[tab], x, y)
            have = got.get((rel, pin, tab))
            if have is None:
                misses.append(f"{rel}->{pin} {tab}: OpenSTA computed none")
            elif abs(have - want) > RES_PS:
                misses.append(f"{rel}->{pin} {tab}: OpenSTA {have:.4f} ps, table look-up {want:.4f} ps")
    if view is not None:
        vd = views_verilog.view_delays(pathlib.Path(view).read_text())
        for (rel, pin), _ in arcs.items():
            for edge in ("rise", "fall"):
                n = views_verilog.pname(rel, pin, edge)
                have = got.get((rel, pin, "cell_" + edge))
                if n not in vd or have is None or abs(vd[n] - have) > views_verilog.ROUND_PS + RES_PS:
                    misses.append(f"view {n} = {vd.get(n)} ps, OpenSTA {have} ps")
    return misses, got


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--lib", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--sdc", default=str(views_sdc.SDC))
    ap.add_argument("--view", help="Verilog view whose delays must equal OpenSTA's")
    a = ap.parse_args(argv)
    misses, got = check(a.lib, a.cell, a.out, a.sdc, a.view)
    if misses:
        print(f"FAIL {GATE}: {a.lib}: " + "; ".join(misses[:12]) + (" ..." if len(misses) > 12 else ""))
        return 1
    d = got.get(("inp", "outp", "cell_rise"))
    print(f"PASS {GATE}: {a.lib}: OpenSTA read {len(got) // 4} arcs (rise and fall each) as the "
          f"file has them; inp->outp cell_rise {d:.3f} ps at the SDC point")
    return 0


if __name__ == "__main__":
    sys.exit(main())
