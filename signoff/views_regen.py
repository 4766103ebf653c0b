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

One characterization per cell, corner and netlist: with --reuse, DIR/C_<corner>.lib is taken as
it is when it names the same netlist in its header and is newer than that netlist and than every
source the characterization reads (CHAR_SOURCES, the spec); else it is regenerated. With
--write PATH (instead of --lib) the regenerated view is copied to PATH and nothing is compared:
`make views` writes the committed views so, and the gate then compares them with the same run.
"""
import pathlib
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import views_lib as vl  # noqa: E402
import gatelib  # noqa: E402
import characterize  # noqa: E402  (bench/characterize.py)

GATE = "views_regen"


ROOT = pathlib.Path(__file__).resolve().parent.parent
# what a characterization reads besides its netlist: a regenerated view older than any of them is
# not reused
CHAR_SOURCES = [ROOT / "bench" / f for f in ("characterize.py", "spice.py", "liberty.py")] + \
               [ROOT / "signoff" / "lef_check.py", ROOT / "spec" / "pitail_spec.py", ROOT / "spec" / "pitail.toml"]


def reusable(out, netlist, cell, corner):
    """OUT's regenerated view when it was made from this netlist after every change of the netlist
    and of CHAR_SOURCES; else None."""
    lib = pathlib.Path(out) / f"{cell}_{corner}.lib"
    named = vl.view_netlist(lib) if lib.is_file() else None
    if named is None or pathlib.Path(named).resolve() != pathlib.Path(netlist).resolve():
        return None
    t = lib.stat().st_mtime
    newer = [p for p in [pathlib.Path(netlist), *CHAR_SOURCES] if not p.is_file() or p.stat().st_mtime > t]
    return None if newer else lib


def regenerate(netlist, cell, corner, out, jobs=1):
    out = gatelib.run_dir(out)
    ch = characterize.characterize(netlist, cell, corner, out / "char", jobs)
    lib = out / f"{cell}_{corner}.lib"
    lib.write_text(vl.liberty.write(ch))
    return lib, ch


def compare(committed, regenerated):
    return vl.compare_libs(pathlib.Path(committed).read_text(), pathlib.Path(regenerated).read_text())


def main(argv=None):
    ap = gatelib.ArgumentParser(description=__doc__.split("\n\n")[0])
    what = ap.add_mutually_exclusive_group(required=True)
    what.add_argument("--lib", help="the committed view")
    what.add_argument("--write", help="write the regenerated view here instead of comparing")
    ap.add_argument("--regenerated", help="compare with this file instead of regenerating")
    ap.add_argument("--netlist", help="default: the view header's Netlist: line")
    ap.add_argument("--cell")
    ap.add_argument("--corner")
    ap.add_argument("--out")
    ap.add_argument("--jobs", type=int, default=1, choices=(1, 2))
    ap.add_argument("--reuse", action="store_true", help="take OUT's view when it is up to date")
    argv = sys.argv[1:] if argv is None else argv

    def body():
        a = ap.parse_args(argv)
        if a.write and a.regenerated:
            ap.error("--write regenerates; --regenerated compares two files")
        if a.lib:
            # the committed view read first: missing, empty, cut short, a figure nan or inf, or
            # levels that do not rise from VL to VH fail here, naming it
            vl.read_lib(a.lib, "committed view", cell=a.cell)
        a.netlist = a.netlist or (None if a.regenerated or a.write else vl.view_netlist(a.lib))
        if a.regenerated:
            other, what = a.regenerated, a.regenerated
        else:
            if not (a.netlist and a.cell and a.corner and a.out):
                ap.error("--netlist (or a view that names one), --cell, --corner and --out are needed to regenerate")
            gatelib.read_input(a.netlist, "netlist")
            other = reusable(a.out, a.netlist, a.cell, a.corner) if a.reuse else None
            if other is not None:
                what = f"{other} (regenerated from {a.netlist} earlier in this build, reused)"
            else:
                vl.spec.kit_root()     # NoKit: `nokit` and a failure
                other, ch = regenerate(a.netlist, a.cell, a.corner, a.out, a.jobs)
                what = f"{other} (regenerated from {a.netlist}, {ch['run_s']['total']} s)"
        vl.read_lib(other, "regenerated view", cell=a.cell)
        if a.write:
            pathlib.Path(a.write).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(other, a.write)
            return f"views: wrote {a.write} = {what}"
        misses = compare(a.lib, other)
        if misses:
            raise gatelib.GateFail(f"{a.lib} vs {what}: {len(misses)} figures off: " + "; ".join(misses[:8])
                                   + (" ..." if len(misses) > 8 else ""))
        return f"{a.lib} = {what} within the view tolerance"
    # --write is a writer (its success not a verdict; a failure still a FAIL line)
    gatelib.gate_main(GATE, body, needs_kit=False, verdict="--write" not in argv)


if __name__ == "__main__":
    main()
