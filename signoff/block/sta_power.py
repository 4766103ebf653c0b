"""Static power of the CML cells in a block: OpenSTA's report_power against our Liberty.

    $PYTHON_EXE signoff/block/sta_power.py --netlist 6_final.v --top pitail_block \
        --kit-lib sg13g2_stdcell_typ_1p20V_25C.lib --lib cml_buf_x1_typ.lib ... \
        --masters cml_buf_x1 ... [--sdc 6_final.sdc] [--min-insts 4] [--out DIR]

A CML cell draws its tail current from VDD all the time, switching or not: its power is static,
and its Liberty states it as `cell_leakage_power` (and `leakage_power` groups) in the library's
`leakage_power_unit`. OpenSTA (`sta`) reads the kit Liberty and ours and the block's netlist,
and `report_power -instances <the CML instances> -format json` gives each instance's power.
The gate passes when:
  - each master's Liberty states a static power > 0 with a known leakage_power_unit, and its
    `leakage_power` groups (if any) agree with its `cell_leakage_power`: unconditional ones sum
    to it, conditional ones (one per input state, `when`) average to it;
  - every master has an instance in the netlist, at least --min-insts in all;
  - each CML instance's total reported power (internal + switching + leakage) equals its
    master's Liberty static power, to OpenSTA's float precision (REL_TOL), and so does the sum.
A Liberty without static power makes report_power print 0 W for the cell: the gate fails.
Ends with `PASS sta_power: ...` (exit 0) or `FAIL sta_power: ...` (exit 1); the whole design's
report_power is in the log (--out/sta.log).
"""
import argparse
import json
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent.parent / "bench"))
import gatelib as g  # noqa: E402
import liberty  # noqa: E402
import views_lib as vl  # noqa: E402

GATE = "sta_power"
# OpenSTA keeps Liberty values as 32-bit floats (24-bit mantissa, 6e-8 relative).
REL_TOL = 1e-6


def static_power(lib_path, master):
    """(watts or None, problem or None): the master's Liberty static power, cell_leakage_power
    (or, without it, the sum of unconditional leakage_power groups). Groups must agree with it:
    unconditional ones sum to it; conditional ones (`when`, one per input state) average to it,
    as the kit's files and bench/liberty.py write them."""
    lib = liberty.read(lib_path)
    cells = lib.find("cell", master)
    if len(cells) != 1:
        return None, f"{lib_path}: {len(cells)} cells {master}"
    c = cells[0]
    u = lib.attr("leakage_power_unit") or ""
    try:
        unit = liberty.unit_value(u) if u.strip().lower().endswith("w") else None   # a power unit
    except ValueError:
        unit = None
    cell_leak = c.attr("cell_leakage_power")
    values = [float(gr.attr("value")) for gr in c.find("leakage_power")]
    conds = [gr.attr("when") for gr in c.find("leakage_power")]
    if cell_leak is None and not values:
        return None, f"{master}: no cell_leakage_power or leakage_power in {lib_path}"
    if unit is None:
        return None, f"{master}: leakage_power_unit {lib.attr('leakage_power_unit')!r} in {lib_path}"
    if any(conds) and not all(conds):
        return None, f"{master}: leakage_power groups with and without `when` in {lib_path}"
    if any(conds) and cell_leak is None:
        return None, f"{master}: conditional leakage_power but no cell_leakage_power in {lib_path}"
    total = float(cell_leak) if cell_leak is not None else sum(values)
    if values:
        from_groups = sum(values) / len(values) if any(conds) else sum(values)
        if not abs(from_groups - total) <= REL_TOL * abs(total):   # nan: a miss
            return None, (f"{master}: leakage_power groups give {from_groups:g} ({'mean' if any(conds) else 'sum'}), "
                          f"cell_leakage_power {total:g} in {lib_path}")
    if not total > 0:     # nan: a miss
        return None, f"{master}: static power {total} <= 0 in {lib_path}"
    return total * unit, None


def sta_script(a, out):
    libs = [a.kit_lib, *a.lib]
    lines = [f"read_liberty {pathlib.Path(p).resolve()}" for p in libs]
    lines += [f"read_verilog {pathlib.Path(a.netlist).resolve()}", f"link_design {a.top}"]
    if a.sdc:
        lines.append(f"read_sdc {pathlib.Path(a.sdc).resolve()}")
    lines.append("report_power")
    for m in a.masters:
        lines += [f'set insts [get_cells -filter "ref_name == {m}" *]',
                  "if { [llength $insts] } {",
                  f"  report_power -instances $insts -format json -digits 9 > {out / (m + '.json')}",
                  "}"]
    return "\n".join(lines) + "\n"


def mw(w):
    return f"{w * 1e3:.4g} mW"


def compare(masters, want, got, min_insts):
    """(problems, rows, reported sum, Liberty sum): want {master: W or None}, got {master: [report_power
    json rows]}."""
    problems, rows = [], []
    sum_got = sum_want = 0.0
    n = sum(len(got[m]) for m in masters)
    if n < min_insts:
        problems.append(f"{n} CML instances in the netlist (< {min_insts})")
    for m in masters:
        if not got[m]:
            problems.append(f"{m}: no instance in the netlist")
        for r in got[m]:
            sum_got += r["total"]
            sum_want += want[m] or 0.0
            rows.append(f"{r['name']} {m} {mw(r['total'])}")
            if want[m] is None:
                problems.append(f"{r['name']} ({m}): report_power {r['total']:.6e} W, no Liberty static power")
            elif not abs(r["total"] - want[m]) <= REL_TOL * want[m]:   # nan: a miss
                problems.append(f"{r['name']} ({m}): report_power {r['total']:.6e} W, Liberty static {want[m]:.6e} W")
    if not problems and not abs(sum_got - sum_want) <= REL_TOL * sum_want:
        problems.append(f"CML power reported {sum_got:.6e} W, Liberty static sum {sum_want:.6e} W")
    return problems, rows, sum_got, sum_want


def check(a):
    # every input read first, each failure naming its file: the netlist, the SDC, the kit Liberty,
    # and ours (missing, empty, cut short, a figure nan or inf, levels that do not rise)
    g.read_input(a.netlist, "netlist")
    if a.sdc:
        g.read_input(a.sdc, "SDC")
    g.read_input(a.kit_lib, "kit Liberty")
    for m, lib in zip(a.masters, a.lib):
        vl.read_lib(lib, cell=m)
    out = g.run_dir(a.out)
    problems = []
    want = {}
    for m, lib in zip(a.masters, a.lib):
        want[m], why = static_power(lib, m)
        if why:
            problems.append(why)
    tcl = out / "sta_power.tcl"
    tcl.write_text(sta_script(a, out))
    rc, secs = g.run(["sta", "-no_init", "-no_splash", "-exit", tcl], out / "sta.log")
    if rc != 0:
        raise g.GateFail(f"sta exit {rc} (see {out / 'sta.log'})")
    got = {m: json.loads((out / f"{m}.json").read_text()) if (out / f"{m}.json").is_file() else []
           for m in a.masters}
    for m in a.masters:
        for r in got[m]:
            print(f"  {r['name']} {m}: report_power internal {r['internal']:.9e} switching {r['switching']:.9e} "
                  f"leakage {r['leakage']:.9e} total {r['total']:.9e} W; Liberty static "
                  f"{'none' if want[m] is None else f'{want[m]:.9e} W'}")
    more, rows, sum_got, sum_want = compare(a.masters, want, got, a.min_insts)
    problems += more
    for s in problems:
        print("  " + s)
    if problems:
        raise g.GateFail(f"{len(problems)} problem(s): {' | '.join(problems[:4])}; CML power reported "
                         f"{mw(sum_got)}, Liberty static sum {mw(sum_want)}")
    return (f"report_power of {len(rows)} CML instances {mw(sum_got)} = sum of their Liberty static power "
            f"{mw(sum_want)} ({', '.join(rows)}; sta {secs:.1f} s)")


def main(argv=None):
    ap = g.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--sdc")
    ap.add_argument("--kit-lib", required=True)
    ap.add_argument("--lib", nargs="+", required=True, help="one per master, in --masters order")
    ap.add_argument("--masters", nargs="+", required=True)
    ap.add_argument("--min-insts", type=int, default=1)
    ap.add_argument("--out", default="sta_power")

    def body():
        a = ap.parse_args(argv)
        if len(a.lib) != len(a.masters):
            ap.error(f"--lib: one per master ({len(a.masters)}), got {len(a.lib)}")
        return check(a)
    g.gate_main(GATE, body)


if __name__ == "__main__":
    main()
