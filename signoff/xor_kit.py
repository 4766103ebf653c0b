"""Not-a-kit-cell gate: XOR of Activ, GatPoly and Metal1 against every kit standard cell.

    $PYTHON_EXE signoff/xor_kit.py --gds G --top T [--kit-gds K]

Our cell's three layers (flattened; kit layer map) are compared with each cell of
$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds twice: aligned at the origin,
and with the lower-left corners of the bounding boxes aligned (of the three layers together, and
of each layer alone; as drawn, and
mirrored in x, in y, or turned 180 degrees, as a placer may put it). The gate fails if
any kit cell is equal on all three layers in either alignment, or if our layout holds a cell
named like a kit cell. It reports the nearest kit cell (smallest XOR area over the union area).
"""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gatelib as g  # noqa: E402

GATE = "xor"
LAYERS = ("Activ", "GatPoly", "Metal1")


def layer_regions(ly, cell):
    return [g.region(ly, cell, g.layer(n)).merged() for n in LAYERS]


def _ll(regs):
    import klayout.db as db
    b = db.Box()
    for r in regs:
        b += r.bbox()
    return b.p1 if not b.empty() else db.Point(0, 0)


# bounding boxes whose lower-left corners are aligned: all three layers, then each alone
ANCHORS = [("all", lambda regs: regs)] + [(n, (lambda i: lambda regs: [regs[i]])(i)) for i, n in enumerate(LAYERS)]


def compare(ours, theirs):
    """Per-layer XOR areas (dbu^2) and the union area, for one alignment."""
    xs = [(a ^ b).area() for a, b in zip(ours, theirs)]
    us = [(a + b).merged().area() for a, b in zip(ours, theirs)]
    return xs, sum(us)


def gate(gds, top, kit_gds=None):
    import klayout.db as db
    ly, cell = g.read_layout(gds, top)
    kit_gds = pathlib.Path(kit_gds or g.kit() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds")
    kly = g.read_gds(kit_gds, "kit GDS")
    if abs(kly.dbu - ly.dbu) > 1e-12:
        raise g.GateFail(f"dbu {ly.dbu} differs from the kit's {kly.dbu}")
    ours = layer_regions(ly, cell)
    if all(r.is_empty() for r in ours):
        raise g.GateFail(f"{top} has no {'/'.join(LAYERS)} shapes to compare")
    our_ll = _ll(ours)
    kit_names = {c.name for c in kly.each_cell()}
    problems = []
    used = {ly.cell(ci).name for ci in cell.called_cells()} | {top}
    for n in sorted(used & kit_names):
        problems.append(f"our layout holds a cell named {n}, a kit cell name")
    best = None
    n_cells = 0
    equal = set()
    for kc in kly.top_cells():
        theirs = layer_regions(kly, kc)
        if all(r.is_empty() for r in theirs):
            continue
        n_cells += 1
        tries = [("origin", theirs)]
        for oname, t in (("", db.Trans.R0), (", MX", db.Trans.M0), (", MY", db.Trans.M90),
                         (", R180", db.Trans.R180)):
            turned = [r.transformed(db.Trans(t)) for r in theirs]
            for aname, pick in ANCHORS:
                shift = _ll(pick(ours)) - _ll(pick(turned))
                tries.append((f"lower-left of {aname}{oname}", [r.moved(shift.x, shift.y) for r in turned]))
        for how, regs in tries:
            xs, union = compare(ours, regs)
            score = sum(xs) / union if union else 1.0
            if all(x == 0 for x in xs) and kc.name not in equal:
                equal.add(kc.name)
                problems.append(f"{kc.name} equals {top} on {'/'.join(LAYERS)} ({how} aligned)")
            if best is None or score < best[0]:
                best = (score, kc.name, how, xs)
    if n_cells == 0:
        raise g.GateFail(f"no kit cells with {'/'.join(LAYERS)} shapes in {kit_gds}")
    score, name, how, xs = best
    um2 = ly.dbu * ly.dbu
    nearest = (f"nearest kit cell {name} ({how} aligned): XOR {score:.3f} of the union; "
               + ", ".join(f"{n} {x * um2:.3f} um2" for n, x in zip(LAYERS, xs)))
    print("  " + nearest)
    if problems:
        raise g.GateFail("; ".join(problems))
    return f"{top} differs from all {n_cells} kit cells; {nearest}"


def main(argv=None):
    ap = g.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--kit-gds", help="standard-cell GDS (default: the kit's sg13g2_stdcell.gds)")

    def body():
        a = ap.parse_args(argv)
        return gate(a.gds, a.top, a.kit_gds)
    g.gate_main(GATE, body)


if __name__ == "__main__":
    main()
