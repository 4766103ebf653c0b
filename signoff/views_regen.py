"""Committed Liberty view vs a regenerated one: every figure within the spec's view tolerance.

    $PYTHON_EXE signoff/views_regen.py --lib views/C_<corner>.lib [--netlist N] --cell C
                                       --corner typ|slow --out DIR [--jobs 1|2]
    $PYTHON_EXE signoff/views_regen.py --lib COMMITTED --regenerated OTHER.lib

Regenerates the view into DIR (bench/characterize.py -> DIR/char/char.json, bench/liberty.py ->
DIR/C_<corner>.lib) and compares (signoff/views_lib.compare_libs): each timing figure within
max(limits.views_rel * |committed|, limits.views_abs_ps), capacitances and thresholds within
limits.views_rel * |committed|, every other attribute and the structure equal.
With --regenerated, two existing files are compared (no simulation, no kit needed).
--netlist defaults to the netlist the committed view names in its header (`Netlist:` line).
"""
import argparse
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import views_lib as vl  # noqa: E402
import gatelib  # noqa: E402
import characterize  # noqa: E402  (bench/characterize.py)

GATE = "views_regen"


def regenerate(netlist, cell, corner, out, jobs=1):
    out = gatelib.run_dir(out)
    ch = characterize.characterize(netlist, cell, corner, out / "char", jobs)
    lib = out / f"{cell}_{corner}.lib"
    lib.write_text(vl.liberty.write(ch))
    return lib, ch


def compare(committed, regenerated):
    return vl.compare_libs(pathlib.Path(committed).read_text(), pathlib.Path(regenerated).read_text())


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--lib", required=True, help="the committed view")
    ap.add_argument("--regenerated", help="compare with this file instead of regenerating")
    ap.add_argument("--netlist", help="default: the view header's Netlist: line")
    ap.add_argument("--cell")
    ap.add_argument("--corner")
    ap.add_argument("--out")
    ap.add_argument("--jobs", type=int, default=1, choices=(1, 2))
    a = ap.parse_args(argv)
    a.netlist = a.netlist or (None if a.regenerated else vl.view_netlist(a.lib))
    t0 = time.monotonic()
    if not pathlib.Path(a.lib).is_file():
        gatelib.say_fail(GATE, f"no committed view {a.lib}")
        return 1
    if a.regenerated:
        other, what = a.regenerated, a.regenerated
    else:
        vl.spec.require_kit()
        if not (a.netlist and a.cell and a.corner and a.out):
            ap.error("--netlist, --cell, --corner and --out are needed to regenerate")
        try:
            other, ch = regenerate(a.netlist, a.cell, a.corner, a.out, a.jobs)
        except gatelib.GateFail as e:
            gatelib.say_fail(GATE, str(e))
            return 1
        what = f"{other} (regenerated from {a.netlist}, {ch['run_s']['total']} s)"
    misses = compare(a.lib, other)
    dt = time.monotonic() - t0
    if misses:
        gatelib.say_fail(GATE, f"{a.lib} vs {what}: {len(misses)} figures off: " + "; ".join(misses[:8])
                         + (" ..." if len(misses) > 8 else "") + f" [{dt:.1f} s]")
        return 1
    gatelib.say_pass(GATE, f"{a.lib} = {what} within the view tolerance [{dt:.1f} s]")
    return 0


if __name__ == "__main__":
    sys.exit(main())
