"""Abutment gate: copies of a cell side by side and in rows mirrored about the shared rails, then DRC.

    $PYTHON_EXE signoff/abut.py --gds G --top T --out G2 --top2 T2 [--width W] [--count N]
                                [--flip] [--drc-out DIR]

Outline: the bounding box of the cell's prBoundary shape (kit layer prBoundary, boundary purpose
189/4 as the kit's standard cells draw it, else the drawing purpose); without one, x from 0 to
--width and y from 0 to spec template.height.  Pitch = outline width; row pitch = outline height.
Three rows of N (>= 3) copies:
    row +1: mirrored about the top edge (MX), sharing the VDD rail,
    row  0: as drawn (R0),
    row -1: mirrored about the bottom edge (MX), sharing the VSS rail.
--flip makes every other column mirrored in x (MY), as a placer may put a cell.
G2 holds T2 (the array) and T with its sub-cells; then the drc gate runs on (G2, T2) into
--drc-out (default: <G2 without suffix>_drc/).
"""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gatelib as g  # noqa: E402
import drc  # noqa: E402

GATE = "abut"


def build(gds, top, out_gds, top2, width=None, count=3, flip=False):
    """Write the abutment array; return (outline DBox, number of instances)."""
    import klayout.db as db
    if count < 3:
        raise g.GateFail(f"--count {count}: at least 3 copies side by side")
    ly, cell = g.read_layout(gds, top)
    box = g.outline(ly, cell)
    source = "prBoundary"
    if box is None:
        if width is None:
            raise g.GateFail(f"{top} has no prBoundary shape: give --width")
        box = db.DBox(0, 0, float(width), g.spec.load()["template"]["height"])
        source = "--width and spec template.height"
    elif width is not None and abs(box.width() - float(width)) > ly.dbu / 2:
        raise g.GateFail(f"--width {width} differs from the prBoundary width {box.width()}")
    if box.width() <= 0 or box.height() <= 0:
        raise g.GateFail(f"empty outline {box}")
    if ly.cell(top2) is not None:
        raise g.GateFail(f"{top2} already exists in {gds}")
    arr = ly.create_cell(top2)
    w, h, x0, y0 = (round(v, 6) for v in (box.width(), box.height(), box.left, box.bottom))
    n = 0
    for row in (-1, 0, 1):
        for col in range(count):
            mx = row != 0                  # rows above and below are mirrored about the shared edge
            my = bool(flip and col % 2)    # every other column mirrored in x (--flip)
            # KLayout: mirror about the x axis first, then rotate. MX = M0; MY = M0 + R180; MX+MY = R180.
            mirror = mx != my
            angle = 180.0 if my else 0.0
            # place the outline [x0, x0+w] x [y0, y0+h] onto [col*w, (col+1)*w] x [row*h, (row+1)*h]
            dx = col * w + x0 + w if my else col * w - x0
            dy = row * h + y0 + h if mx else row * h - y0
            arr.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1.0, angle, mirror, dx, dy)))
            n += 1
    # the placed outlines tile [0, count*w] x [-h, 2h]
    tiles = db.Region()
    for inst in arr.each_inst():
        tiles.insert(box.transformed(inst.dcplx_trans).to_itype(ly.dbu))
    want = db.DBox(0, -h, count * w, 2 * h).to_itype(ly.dbu)
    if tiles.area() != want.area() or tiles.bbox() != want or tiles.merged().count() != 1:
        raise g.GateFail(f"internal: outlines do not tile {want} (bbox {tiles.bbox()})")
    # keep only T2 and what it uses
    keep = {arr.cell_index()} | set(arr.called_cells())
    for ci in [c.cell_index() for c in ly.top_cells()]:
        if ci not in keep and ly.is_valid_cell_index(ci):
            ly.cell(ci).prune_cell()
    out_gds = pathlib.Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out_gds))
    print(f"  {n} copies of {top} ({source} {box}), pitch {w} x {h}, array {want.to_dtype(ly.dbu)}")
    return box, n


def gate(gds, top, out_gds, top2, width=None, count=3, flip=False, drc_out=None, threads=1):
    box, n = build(gds, top, out_gds, top2, width, count, flip)
    out_gds = pathlib.Path(out_gds)
    drc_out = drc_out or out_gds.with_name(out_gds.name.split(".")[0] + "_drc")
    limit = g.spec.load()["limits"]["drc_errors"]
    cnt, per_rule, secs, lyrdb = drc.check(out_gds, top2, drc_out, threads)
    _, line = drc.summary_line(per_rule)
    if cnt > limit:
        raise g.GateFail(f"{line} > limit {limit} in {top2} ({n} copies of {top}; {lyrdb})")
    return f"{line} in {top2} ({n} copies of {top}, 3 rows), kit DRC {secs:.1f} s"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", required=True, help="GDS to write (the array)")
    ap.add_argument("--top2", required=True, help="name of the array cell")
    ap.add_argument("--width", type=float, help="cell width (um) when the cell has no prBoundary")
    ap.add_argument("--count", type=int, default=3)
    ap.add_argument("--flip", action="store_true", help="every other column mirrored in x")
    ap.add_argument("--drc-out", help="DRC run folder")
    ap.add_argument("--threads", type=int, default=1)
    a = ap.parse_args(argv)
    g.gate_main(GATE, lambda: gate(a.gds, a.top, a.out, a.top2, a.width, a.count, a.flip,
                                   a.drc_out, a.threads))


if __name__ == "__main__":
    main()
