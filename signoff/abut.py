"""Abutment gate: copies of a cell side by side and in rows mirrored about the shared rails, then DRC.

    $PYTHON_EXE signoff/abut.py --gds G --top T --out G2 --top2 T2 [--width W] [--count N]
                                [--flip] [--drc-out DIR]
    $PYTHON_EXE signoff/abut.py --gds G1 G2 ... --top T1 T2 ... --out G2 --top2 T2 [--flip] [--drc-out DIR]

Outline: the bounding box of the cell's prBoundary shape (kit layer prBoundary, boundary purpose
189/4 as the kit's standard cells draw it, else the drawing purpose); without one, x from 0 to
--width and y from 0 to spec template.height.  Pitch = outline width; row pitch = outline height.
Three rows of N (>= 3) copies:
    row +1: mirrored about the top edge (MX), sharing the VDD rail,
    row  0: as drawn (R0),
    row -1: mirrored about the bottom edge (MX), sharing the VSS rail.
--flip makes every other column mirrored in x (MY), as a placer may put a cell.
G2 holds T2 (the array) and T with its sub-cells; then the drc gate (its items, and its check that
every rule table of the kit's deck ran) runs on (G2, T2) into
--drc-out (default: <G2 without suffix>_drc/).

With several cells (the drives of one template side by side, each with its prBoundary): each
row holds every ordered pair of them next to each other (for cells a, b, c: a b c a c b a), the
rows above and below mirrored about the shared rails and their sequence rotated by one, so
different cells also meet across the rails; --flip mirrors every other column in x.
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


def pair_sequence(n):
    """Indices 0..n-1 in an order where every ordered pair (i, j), i != j, stands side by side."""
    out = {i: [j for j in range(n) if j != i] for i in range(n)}
    stack, seq = [0], []
    while stack:   # Hierholzer: an Euler circuit of the complete directed graph (in = out degree)
        if out[stack[-1]]:
            stack.append(out[stack[-1]].pop(0))
        else:
            seq.append(stack.pop())
    seq.reverse()
    used = set(zip(seq, seq[1:]))
    if len(used) != n * (n - 1):
        raise g.GateFail(f"internal: pair sequence {seq} misses pairs")
    return seq


def build_mix(gdss, tops, out_gds, top2, flip=False):
    """Write rows of different cells abutted; return the number of instances."""
    import klayout.db as db
    if len(gdss) != len(tops) or len(tops) < 2:
        raise g.GateFail("--gds and --top: as many files as cells, at least two")
    ly = db.Layout()
    ly.dbu = 0.001
    arr = ly.create_cell(top2)
    masters = []
    for gds, top in zip(gdss, tops):
        src, cell = g.read_layout(gds, top)
        box = g.outline(src, cell)
        if box is None:
            raise g.GateFail(f"{top} has no prBoundary shape")
        if masters and abs(box.height() - masters[0][1].height()) > ly.dbu / 2:
            raise g.GateFail(f"{top} is {box.height()} um tall, {masters[0][2]} {masters[0][1].height()} um")
        if ly.cell(top) is not None:
            raise g.GateFail(f"{top} given twice")
        tgt = ly.create_cell(top)
        tgt.copy_tree(cell)         # the sub-cells under new names: cells from different files never merge
        masters.append((tgt, box, top))
    seq = pair_sequence(len(masters))
    h = masters[0][1].height()
    n, widths = 0, set()
    for row in (-1, 0, 1):
        order = seq[(row % len(masters)):] + seq[:(row % len(masters))] if row else seq
        x = 0.0
        for col, k in enumerate(order):
            tgt, box, _ = masters[k]
            w, x0, y0 = box.width(), box.left, box.bottom
            mx, my = row != 0, bool(flip and col % 2)
            dx = x + x0 + w if my else x - x0
            dy = row * h + y0 + h if mx else row * h - y0
            arr.insert(db.DCellInstArray(tgt.cell_index(), db.DCplxTrans(1.0, 180.0 if my else 0.0, mx != my, dx, dy)))
            x = round(x + w, 6)
            n += 1
        widths.add(x)
    out_gds = pathlib.Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out_gds))
    names = [masters[k][2] for k in seq]
    print(f"  {n} copies in 3 rows (row 0: {' '.join(names)}; rows above and below rotated), "
          f"widths {sorted(widths)}")
    return n


def gate(gds, top, out_gds, top2, width=None, count=3, flip=False, drc_out=None, threads=1):
    if len(gds) > 1 or len(top) > 1:
        n = build_mix(gds, top, out_gds, top2, flip)
        what = f"{n} copies of {', '.join(top)} abutted"
    else:
        gds, top = gds[0], top[0]
        box, n = build(gds, top, out_gds, top2, width, count, flip)
        what = f"{n} copies of {top}"
    out_gds = pathlib.Path(out_gds)
    drc_out = drc_out or out_gds.with_name(out_gds.name.split(".")[0] + "_drc")
    limit = g.spec.load()["limits"]["drc_errors"]
    cnt, per_rule, secs, lyrdb = drc.check(out_gds, top2, drc_out, threads)
    _, line = drc.summary_line(per_rule)
    if cnt > limit:
        raise g.GateFail(f"{line} > limit {limit} in {top2} ({what}; {lyrdb})")
    return f"{line} in {top2} ({what}, 3 rows), kit DRC {secs:.1f} s"


def main(argv=None):
    ap = g.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True, nargs="+")
    ap.add_argument("--top", required=True, nargs="+")
    ap.add_argument("--out", required=True, help="GDS to write (the array)")
    ap.add_argument("--top2", required=True, help="name of the array cell")
    ap.add_argument("--width", type=float, help="cell width (um) when the cell has no prBoundary")
    ap.add_argument("--count", type=int, default=3)
    ap.add_argument("--flip", action="store_true", help="every other column mirrored in x")
    ap.add_argument("--drc-out", help="DRC run folder")
    ap.add_argument("--threads", type=int, default=1)

    def body():
        a = ap.parse_args(argv)
        return gate(a.gds, a.top, a.out, a.top2, a.width, a.count, a.flip, a.drc_out, a.threads)
    g.gate_main(GATE, body)


if __name__ == "__main__":
    main()
