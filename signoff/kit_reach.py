"""How far the kit's standard cells draw past their own boundary, per layer and side (prints JSON).

    $PYTHON_EXE signoff/kit_reach.py [--gds G] [--cells PATTERN] [--out FILE]

Reads the kit's standard-cell GDS where it lies (libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds)
and, for every cell with a prBoundary (189/4) and every drawn layer (text layers, TEXT and
prBoundary left out), measures how far the layer's shapes (all levels, flattened) lie outside the
boundary on the left, right, bottom and top side, in um. The figure per layer and side is the
largest over the cells; `by` names a cell that draws it, `span` gives for the left and right side
the y range (cell coordinates) over which any cell draws past that side, for the bottom and top
side the y range of what lies past it.

`measure()` returns the dict that is printed (plus `reach`, the table per layer and side, and
`spec_figures`, the figures in the form of spec template.kit_reach: `side` = max(left, right),
`line` = past the bottom (VSS) row line, `vdd_line` = past the top (VDD) line, for information);
tests import it and compare it with the spec (`compare()`). Without the kit: `nokit`, exit 1.
"""
import argparse
import fnmatch
import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gatelib as g  # noqa: E402

SIDES = ("left", "right", "bottom", "top")
SKIP_PURPOSES = ("text",)
SKIP_LAYERS = ("TEXT", "prBoundary")


def kit_gds():
    return g.kit() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def _names():
    """(l, d) -> 'Layer.purpose' from the kit's layer properties."""
    return {v: k for k, v in g._lyp().items()}


def measure(gds=None, cells="sg13g2_*", per_cell=False):
    """{'gds', 'cells', 'layers': {name: {'gds': [l, d], 'left'..'top': um, 'by': {side: cell},
    'span': {side: [lo, hi]}}}} over the cells matching the pattern that have a prBoundary;
    with per_cell, also 'per_cell': {cell: {layer name: {side: um}}} (layers that reach past a side)."""
    import klayout.db as db
    gds = pathlib.Path(gds) if gds else kit_gds()
    if not gds.is_file():
        raise g.GateFail(f"no GDS {gds}")
    ly = db.Layout()
    ly.read(str(gds))
    dbu = ly.dbu
    names = _names()
    pr_ld = g.layer("prBoundary", "boundary")
    pr = ly.find_layer(*pr_ld)
    if pr is None:
        raise g.GateFail(f"no prBoundary {pr_ld} in {gds}")
    layers, measured, each = {}, [], {}
    big = round(100.0 / dbu)
    for cell in sorted(ly.each_cell(), key=lambda c: c.name):
        if not fnmatch.fnmatchcase(cell.name, cells):
            continue
        box = db.Region(cell.begin_shapes_rec(pr)).bbox()
        if box.empty():
            continue
        measured.append(cell.name)
        outside = {
            "left": db.Box(box.left - big, box.bottom - big, box.left, box.top + big),
            "right": db.Box(box.right, box.bottom - big, box.right + big, box.top + big),
            "bottom": db.Box(box.left - big, box.bottom - big, box.right + big, box.bottom),
            "top": db.Box(box.left - big, box.top, box.right + big, box.top + big),
        }
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            ld = (info.layer, info.datatype)
            name = names.get(ld, f"{ld[0]}/{ld[1]}")
            lname, _, purpose = name.partition(".")
            if ld == pr_ld or lname in SKIP_LAYERS or purpose in SKIP_PURPOSES:
                continue
            reg = db.Region(cell.begin_shapes_rec(li))
            if reg.is_empty():
                continue
            rec = layers.setdefault(name, {"gds": list(ld), **{s: 0.0 for s in SIDES},
                                           "by": {}, "span": {}})
            rb = reg.bbox()
            reach = {"left": box.left - rb.left, "right": rb.right - box.right,
                     "bottom": box.bottom - rb.bottom, "top": rb.top - box.top}
            for side in SIDES:
                r = reach[side]
                if r <= 0:
                    continue
                um = round(r * dbu, 6)
                each.setdefault(cell.name, {}).setdefault(_key(name), {s: 0.0 for s in SIDES})[side] = um
                if um > rec[side]:
                    rec[side] = um
                    rec["by"][side] = cell.name
                part = (reg & db.Region(outside[side])).bbox()
                if part.empty():
                    continue
                lo, hi = part.bottom - box.bottom, part.top - box.bottom
                span = rec["span"].get(side)
                lo_um, hi_um = round(lo * dbu, 6), round(hi * dbu, 6)
                rec["span"][side] = [min(span[0], lo_um), max(span[1], hi_um)] if span else [lo_um, hi_um]
    if not measured:
        raise g.GateFail(f"no cell matching {cells} with a prBoundary in {gds}")
    out = {"gds": str(gds), "cells": len(measured), "layers": dict(sorted(layers.items()))}
    if per_cell:
        out["per_cell"] = {c: each.get(c, {}) for c in measured}
    return out


def _key(name):
    """'NWell.drawing' -> 'NWell'; other purposes keep their suffix ('Metal1.pin')."""
    return name[:-len(".drawing")] if name.endswith(".drawing") else name


def reach_table(result):
    """{layer (no purpose suffix for drawing): {side: um}} of the layers that reach past any side."""
    out = {}
    for name, rec in result["layers"].items():
        if any(rec[s] > 0 for s in SIDES):
            out[_key(name)] = {s: rec[s] for s in SIDES}
    return out


def spec_figures(result):
    """The figures in the spec's form (spec template.kit_reach), drawing purposes only:
    'side': {layer: max(left, right)} past the left/right edge; 'line': {layer: bottom} past the
    cell's bottom row line, the VSS line (the only row line our cells' edges share with kit cells:
    both edges of a two-row cell are VSS); and, for information, 'vdd_line': {layer: top}."""
    out = {"side": {}, "line": {}, "vdd_line": {}}
    for name, rec in result["layers"].items():
        if not name.endswith(".drawing"):
            continue
        key = _key(name)
        for fig, v in (("side", max(rec["left"], rec["right"])), ("line", rec["bottom"]), ("vdd_line", rec["top"])):
            if v > 0:
                out[fig][key] = v
    return out


HALF_DBU_UM = 0.001 / 2   # half the kit's database unit, um


def compare(stated, result, tol=None):
    """Problems (list of str) between the spec's figures {'side': {layer: um}, 'line': {layer: um}}
    and a measure() result: every layer the kit's cells draw past a side (the VSS line) must be
    stated with the measured figure (within half a database unit), and no stated layer may be
    missing from the measurement."""
    tol = HALF_DBU_UM if tol is None else tol
    got = spec_figures(result)
    recs = {_key(n): r for n, r in result["layers"].items() if n.endswith(".drawing")}
    problems = []
    for fig, side_names in (("side", ("left", "right")), ("line", ("bottom",))):
        want = {k: float(v) for k, v in (stated.get(fig) or {}).items()}
        for layer, v in sorted(got[fig].items()):
            by = ", ".join(sorted({recs[layer]["by"][s] for s in side_names if s in recs[layer]["by"]}))
            if layer not in want:
                problems.append(f"{fig} {layer}: measured {v} (by {by}), not stated")
            elif abs(want[layer] - v) > tol:
                problems.append(f"{fig} {layer}: stated {want[layer]}, measured {v} (by {by})")
        for layer, v in sorted(want.items()):
            if layer not in got[fig] and v != 0.0:
                problems.append(f"{fig} {layer}: stated {v}, measured no reach")
    return problems


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", help="standard-cell GDS (default: the kit's)")
    ap.add_argument("--cells", default="sg13g2_*", help="cell name pattern")
    ap.add_argument("--out", help="also write the JSON here")
    a = ap.parse_args(argv)
    try:
        g.spec.kit_root()
    except g.spec.NoKit as e:
        print(str(e), file=sys.stderr)
        print("nokit")
        sys.exit(1)
    try:
        res = measure(a.gds, a.cells)
    except g.GateFail as e:
        print(f"kit_reach: {e}", file=sys.stderr)
        sys.exit(1)
    res["reach"] = reach_table(res)
    res["spec_figures"] = spec_figures(res)
    text = json.dumps(res, indent=1)
    if a.out:
        pathlib.Path(a.out).parent.mkdir(parents=True, exist_ok=True)
        pathlib.Path(a.out).write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    main()
