"""OpenSTA reads a Liberty view: arc count, senses, delays as the tables say.

    $PYTHON_EXE signoff/views_sta.py --lib views/C_typ.lib --cell C --out DIR [--sdc signoff/sta.sdc]

Runs `sta -no_init -exit signoff/sta.tcl` on the Liberty with a one-instance netlist (written
to DIR) and the SDC. Fails when
  - the Liberty is missing, empty or cut short, holds no cell C, or declares levels that do not
    rise from VL to VH (vil >= vih, vol >= voh, vimin/vimax, vomin/vomax: OpenSTA reads them
    without a word), naming the file and the levels; the SDC or --view is missing or empty,
  - sta exits non-zero or prints a Warning / Error (a table naming a missing template only warns),
  - the file's arcs and senses are not the cell's (bench/characterize.ARCS),
  - the arc sets after read_liberty are not the file's timing groups, or an arc set is not the
    rise/fall pair its timing_sense says (positive_unate: rise->rise fall->fall),
  - a delay or slew OpenSTA computes at the SDC point differs from the bilinear look-up of the
    file's table by more than the printed resolution (1 fs),
  - with --view: a Verilog view delay differs from OpenSTA's by more than its rounding.
Power (a second sta run, DIR/power.tcl on DIR/power.v: two instances of the cell, u1 and u0):
  - the file's leakage_power groups are not one per input state (bench/characterize.WHEN), or a
    value or cell_leakage_power is not > 0;
  - `report_power -instances` at OpenSTA's default input activity (duty 0.5 on every input) is
    not the states' mean: OpenSTA weights each value by P(when) and cell_leakage_power by
    1 - sum of P(when), with P(inp&!inn) = P(!inp&inn) = 0.25: 0.25 P1 + 0.25 P0 + 0.5 C, the
    mean when C (cell_leakage_power) is the mean, as written;
  - with the inputs' duty set to the states (u1: inp 1, inn 0; u0: inp 0, inn 1, density 0)
    an instance's leakage is not its state's value, or the total not their sum.
  Compared within POWER_REL (OpenSTA's float figures and its 9 printed digits); DIR/power.json
  holds the figures.
"""
import json
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import views_lib as vl  # noqa: E402
import gatelib  # noqa: E402
import views_sdc  # noqa: E402
import views_verilog  # noqa: E402
import characterize  # noqa: E402  (bench/characterize.py: the arcs a cell has)

GATE = "views_sta"
TCL = vl.ROOT / "signoff" / "sta.tcl"
TOP = "sta_top"
RES_PS = 1.5e-3      # OpenSTA prints 6 digits of ns: 1 fs, plus rounding of the file's figures
POWER_REL = 1e-6     # OpenSTA keeps power as float (2^-24 relative), prints 9 digits
W_PER_UW = 1e-6
POWER_TCL = """# written by signoff/views_sta.py: report_power on two instances, default and set activities
read_liberty {lib}
read_verilog power.v
link_design {top}
read_sdc {sdc}
puts "POWER default"
report_power -instances [get_cells *] -digits 9
{activities}
puts "POWER states"
report_power -instances [get_cells *] -digits 9
report_power -digits 9
puts "STA-DONE"
"""
EDGES = {"positive_unate": {("rise", "rise"), ("fall", "fall")},
         "negative_unate": {("rise", "fall"), ("fall", "rise")}}


def netlist(cell, pins_in, pins_out):
    ports = [f"{p}_x" for p in pins_in + pins_out]
    conn = ", ".join(f".{p}({p}_x)" for p in pins_in + pins_out)
    return (f"module {TOP} ({', '.join(ports)});\n"
            f"  input {', '.join(p + '_x' for p in pins_in)};\n"
            f"  output {', '.join(p + '_x' for p in pins_out)};\n"
            f"  {cell} u0 ({conn});\nendmodule\n")


def power_netlist(cell, pins_in, pins_out, insts):
    ports = [f"{p}_{u}" for u in insts for p in pins_in + pins_out]
    lines = [f"module {TOP} ({', '.join(ports)});",
             f"  input {', '.join(f'{p}_{u}' for u in insts for p in pins_in)};",
             f"  output {', '.join(f'{p}_{u}' for u in insts for p in pins_out)};"]
    for u in insts:
        lines.append(f"  {cell} {u} ({', '.join(f'.{p}({p}_{u})' for p in pins_in + pins_out)});")
    return "\n".join(lines + ["endmodule", ""])


def _leakage_rows(log, section):
    """{instance: leakage (W)} of one `report_power -instances` after `POWER <section>`."""
    m = re.search(rf"^POWER {section}\n(.*?)(?=^POWER |^Group |^STA-DONE)", log, re.M | re.S)
    rows = {}
    for r in re.finditer(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$", m.group(1) if m else "", re.M):
        try:
            rows[r.group(5)] = float(r.group(3))
        except ValueError:
            pass
    return rows


def power_check(lib, cell, out, sdc):
    """Misses of OpenSTA's report_power against the file's leakage figures, and the figures."""
    out = pathlib.Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    text = pathlib.Path(lib).read_text()
    c = vl.liberty.cell(vl.liberty.parse(text), cell)
    misses = []
    try:
        lk = vl.liberty.leakage_uw(c)
    except (TypeError, ValueError) as e:
        return [f"leakage: {e}"], {}
    want_when = set(characterize.WHEN.values())
    if set(lk) - {"cell"} != want_when:
        misses.append(f"leakage_power whens {sorted(set(lk) - {'cell'})}, the cell's states are {sorted(want_when)}")
    if any(not v > 0 for v in lk.values()):
        misses.append(f"leakage figures not all > 0: {lk}")
    if misses:
        return misses, {"file_uw": lk}
    pins_in = [p.args[0] for p in c.find("pin") if p.attr("direction") == "input"]
    pins_out = [p.args[0] for p in c.find("pin") if p.attr("direction") == "output"]
    insts = {"u1": "state1", "u0": "state0"}
    (out / "power.v").write_text(power_netlist(cell, pins_in, pins_out, list(insts)))
    # duty 1 on the input at VH in the state, 0 on the one at VL (characterize.STATES)
    act = [f"set_power_activity -input_ports {{{p}_{u}}} -density 0 -duty {int(lev == 'vh')}"
           for u, st in insts.items() for p, lev in zip(characterize.INPUTS, characterize.STATES[st])]
    (out / "power.tcl").write_text(POWER_TCL.format(lib=pathlib.Path(lib).resolve(), top=TOP,
                                                    sdc=pathlib.Path(sdc).resolve(), activities="\n".join(act)))
    p = subprocess.run(["sta", "-no_init", "-exit", "power.tcl"], capture_output=True, text=True,
                       cwd=out, stdin=subprocess.DEVNULL, timeout=600)
    log = p.stdout + p.stderr
    (out / "power.log").write_text(log)
    for ln in log.splitlines():
        if re.match(r"^\s*(Warning|Error)\b", ln):
            misses.append("power: " + ln.strip())
    if p.returncode != 0 or "STA-DONE" not in log:
        return misses + [f"power: sta exit {p.returncode}, did not finish power.tcl"], {"file_uw": lk}
    wh = characterize.WHEN
    mean_uw = 0.5 * (lk[wh["state1"]] + lk[wh["state0"]])
    want = {"default": {u: mean_uw for u in insts},
            "states": {u: lk[wh[st]] for u, st in insts.items()}}
    got = {sec: {u: w / W_PER_UW for u, w in _leakage_rows(log, sec).items()} for sec in want}
    m = re.search(r"^Total\s+\S+\s+\S+\s+(\S+)\s", log, re.M)
    got["total"] = float(m.group(1)) / W_PER_UW if m else None
    want["total"] = sum(want["states"].values())
    for sec in ("default", "states"):
        for u, w in want[sec].items():
            h = got[sec].get(u)
            if h is None or not abs(h - w) <= POWER_REL * w:   # nan: a miss
                what = "the mean of the file's states" if sec == "default" else f"the file's {wh[insts[u]]}"
                misses.append(f"report_power ({sec} activity) {u}: leakage {h} uW, {what} {w:.6f} uW")
    if got["total"] is None or not abs(got["total"] - want["total"]) <= POWER_REL * want["total"]:
        misses.append(f"report_power total leakage {got['total']} uW, the file's states sum to {want['total']:.6f} uW")
    figs = {"file_uw": lk, "want_uw": want, "sta_uw": got}
    (out / "power.json").write_text(json.dumps(figs, indent=1) + "\n")
    return misses, figs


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
    misses = [f"the declared levels do not rise from VL to VH: {m}"
              for m in vl.liberty.level_misses(vl.liberty.parse(pathlib.Path(lib).read_text()))]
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
            elif not abs(have - want) <= RES_PS:   # nan: a miss
                misses.append(f"{rel}->{pin} {tab}: OpenSTA {have:.4f} ps, table look-up {want:.4f} ps")
    if view is not None:
        vd = views_verilog.view_delays(pathlib.Path(view).read_text())
        for (rel, pin), _ in arcs.items():
            for edge in ("rise", "fall"):
                n = views_verilog.pname(rel, pin, edge)
                have = got.get((rel, pin, "cell_" + edge))
                if n not in vd or have is None or not abs(vd[n] - have) <= views_verilog.ROUND_PS + RES_PS:
                    misses.append(f"view {n} = {vd.get(n)} ps, OpenSTA {have} ps")
    misses += power_check(lib, cell, pathlib.Path(out) / "power", sdc)[0]
    return misses, got


def main(argv=None):
    ap = gatelib.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--lib", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--sdc", default=str(views_sdc.SDC))
    ap.add_argument("--view", help="Verilog view whose delays must equal OpenSTA's")

    def body():
        a = ap.parse_args(argv)
        # the file read first: missing, empty, cut short, without the cell, or with levels that do
        # not rise from VL to VH (OpenSTA accepts vil above vih without a word) fails here
        vl.read_lib(a.lib, cell=a.cell)
        gatelib.read_input(a.sdc, "SDC")
        if a.view is not None:
            gatelib.read_input(a.view, "Verilog view")
        misses, got = check(a.lib, a.cell, a.out, a.sdc, a.view)
        if misses:
            raise gatelib.GateFail(f"{a.lib}: " + "; ".join(misses[:12]) + (" ..." if len(misses) > 12 else ""))
        d = got.get(("inp", "outp", "cell_rise"))
        pw = json.loads((pathlib.Path(a.out) / "power" / "power.json").read_text())["sta_uw"]
        return (f"{a.lib}: OpenSTA read {len(got) // 4} arcs (rise and fall each) as the "
                f"file has them; inp->outp cell_rise {d:.3f} ps at the SDC point; report_power leakage "
                f"u1 (inp&!inn) {pw['states']['u1']:.3f} uW + u0 (!inp&inn) {pw['states']['u0']:.3f} uW "
                f"= {pw['total']:.3f} uW, as the file gives")
    gatelib.gate_main(GATE, body, needs_kit=False)


if __name__ == "__main__":
    main()
