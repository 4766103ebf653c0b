"""DRC gate: the kit's run_drc.py (all rule tables, --no_density), items counted from its lyrdb.

    $PYTHON_EXE signoff/drc.py --gds G --top T --out DIR [--threads 1|2]

Runs `run_drc.py --no_density --mp=1 --density_thr=N` (one process, N threads) into DIR,
loads DIR/*.lyrdb with klayout.rdb, prints every rule with its count and the first locations
(um, the cell they are in), and fails if the count exceeds spec limits.drc_errors.
The kit's exit status is cross-checked: a run that failed without a report, or a report that
does not list the decks run (main, sg13g2_maximal), fails the gate as a tool error.
"""
import argparse
import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gatelib as g  # noqa: E402

GATE = "drc"
SHOW = 5  # locations printed per rule


def _where(value):
    """A representative (x, y) in um of one rdb value, or None."""
    for test, get in (("is_box", "box"), ("is_polygon", "polygon"), ("is_edge_pair", "edge_pair"),
                      ("is_edge", "edge"), ("is_path", "path")):
        if hasattr(value, test) and getattr(value, test)():
            b = getattr(value, get)().bbox()
            return (round(b.center().x, 4), round(b.center().y, 4))
    return None


def _to_top(db_, cell, xy):
    """(x, y) of an item of a sub-cell variant in top coordinates, through its first reference chain."""
    import klayout.db as kdb
    p = kdb.DPoint(*xy)
    seen = 0
    while cell is not None and seen < 50:
        refs = list(cell.each_reference())
        if not refs:
            break
        p = refs[0].trans * p
        cell = db_.cell_by_id(refs[0].parent_cell_id)
        seen += 1
    return (round(p.x, 4), round(p.y, 4))


def read_lyrdb(path):
    """{rule: [ {cell, where:[(x,y)..], top:[(x,y)..]} ]} of every item in a lyrdb
    (sub-cell items: `where` in the cell's own coordinates, `top` in the top cell's)."""
    import klayout.db  # noqa: F401  (klayout.rdb needs the db module loaded first)
    import klayout.rdb as rdb
    db_ = rdb.ReportDatabase("")
    db_.load(str(path))
    out = {}
    for item in db_.each_item():
        cat = db_.category_by_id(item.category_id())
        rule = cat.path().strip("'") if cat is not None else f"category#{item.category_id()}"
        cell = db_.cell_by_id(item.cell_id())
        wh = [w for w in (_where(v) for v in item.each_value()) if w is not None]
        top = [_to_top(db_, cell, w) for w in wh]
        out.setdefault(rule, []).append({"cell": cell.name() if cell else "?", "where": wh, "top": top,
                                         "multiplicity": item.multiplicity() if hasattr(item, "multiplicity") else 1})
    return out


def _loc(it, top):
    if not it["where"]:
        return it["cell"]
    x, y = it["top"][0]
    if it["cell"] == top:
        return f"({x}, {y})"
    lx, ly = it["where"][0]
    return f"({x}, {y}) [in {it['cell']} at ({lx}, {ly})]"


def summary_line(per_rule):
    n = sum(len(v) for v in per_rule.values())
    rules = ", ".join(f"{r}:{len(v)}" for r, v in sorted(per_rule.items(), key=lambda kv: (-len(kv[1]), kv[0])))
    return n, f"{n} errors ({rules})" if n else "0 errors"


def check(gds, top, out, threads=1):
    """Run the kit DRC on (gds, top) into the fresh run folder out. Return (count, per_rule, secs)."""
    gds = pathlib.Path(gds).resolve()
    g.read_layout(gds, top)  # fails early on a missing file or cell
    threads = int(threads)
    if not 1 <= threads <= 2:
        raise g.GateFail(f"--threads {threads}: at most 2 cores may be used")
    out = g.run_dir(out)
    runner = g.kit_klayout_tech() / "drc" / "run_drc.py"
    cmd = [g.python_exe(), runner, f"--path={gds}", f"--topcell={top}", f"--run_dir={out}",
           "--no_density", "--mp=1", f"--density_thr={threads}"]
    rc, secs = g.run(cmd, out / "run_drc.out")
    dbs = sorted(out.glob("*.lyrdb"))
    full = [p for p in dbs if p.name.endswith("_full.lyrdb")]
    if full:
        dbs = full
    if len(dbs) != 1:
        raise g.GateFail(f"tool error: kit DRC exit {rc}, {len(dbs)} lyrdb in {out} (see {out / 'run_drc.out'})")
    text = (out / "run_drc.out").read_text(errors="replace")
    for deck in ("main", "sg13g2_maximal"):
        if not (out / f"{gds.stem}_{top}_{deck}.log").exists():
            raise g.GateFail(f"tool error: deck {deck} did not run (see {out / 'run_drc.out'})")
    if "generated an exception" in text or "Traceback" in text:
        raise g.GateFail(f"tool error: a deck crashed (see {out / 'run_drc.out'})")
    per_rule = read_lyrdb(dbs[0])
    n, line = summary_line(per_rule)
    if (rc == 0) != (n == 0):
        raise g.GateFail(f"tool error: kit DRC exit {rc} but {n} items in {dbs[0].name}")
    (out / "drc_summary.json").write_text(json.dumps(
        {"gds": str(gds), "top": top, "lyrdb": str(dbs[0]), "count": n, "seconds": round(secs, 2),
         "rules": per_rule}, indent=1))
    for rule, items in sorted(per_rule.items()):
        locs = "; ".join(_loc(it, top) for it in items[:SHOW])
        more = f" ... +{len(items) - SHOW}" if len(items) > SHOW else ""
        print(f"  {rule}: {len(items)}  at {locs}{more}")
    return n, per_rule, secs, dbs[0]


def gate(gds, top, out, threads=1):
    limit = g.spec.load()["limits"]["drc_errors"]
    n, per_rule, secs, lyrdb = check(gds, top, out, threads)
    _, line = summary_line(per_rule)
    if n > limit:
        raise g.GateFail(f"{line} > limit {limit} in {top} ({lyrdb})")
    return f"{line} <= limit {limit} in {top}, kit DRC {secs:.1f} s"


def main(argv=None):
    ap = g.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", required=True, help="run folder (made fresh)")
    ap.add_argument("--threads", type=int, default=1, help="KLayout threads, 1 or 2")

    def body():
        a = ap.parse_args(argv)
        return gate(a.gds, a.top, a.out, a.threads)
    g.gate_main(GATE, body)


if __name__ == "__main__":
    main()
