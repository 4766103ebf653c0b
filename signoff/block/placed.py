"""Placement check of a finished block: the CML blocks stand where a block of template v2 must.

    openroad -python -exit -no_init signoff/block/placed.py --odb 6_final.odb \
        [--masters cml_buf_x1 ..] [--min-insts 4] [--alone u_buf2 u_buf3] [--site-sites 4]

For every instance of a CML master:
  - its master is LEF CLASS BLOCK, a whole number of sites wide and two rows tall;
  - it is LOCKED or FIRM (placed by the placement script, never moved by the placers);
  - its lower-left corner is on a site boundary of the core's rows and on a row line whose rail
    is VSS: an even number of rows above the core's bottom row line (the platform's rows
    alternate R0 / MX, VSS at the bottom of R0);
  - its orientation is R0 or MY.
For every instance named by --alone: no other cell (kit cell or filler) overlaps the --keep-sites
sites left or right of it on its rows, unless that cell is itself a CML block.
Ends with `PASS place: ...` (exit 0) or `FAIL place: ...` (exit 1).
"""
import odbargs

GATE = "place"


def check(block, masters, alone, keep_sites):
    """Return ([instance lines], [problems])."""
    rows = list(block.getRows())
    if not rows:
        return [], ["the block has no rows"]
    site = rows[0].getSite()
    sw, sh = site.getWidth(), site.getHeight()
    x0 = min(r.getBBox().xMin() for r in rows)
    y0 = min(r.getBBox().yMin() for r in rows)
    bottom = [r for r in rows if r.getBBox().yMin() == y0]
    problems, lines = [], []
    if any(r.getOrient() != "R0" for r in bottom):
        problems.append(f"the core's bottom row is {bottom[0].getOrient()}, not R0 (VSS at its bottom)")
    insts = [i for i in block.getInsts() if i.getMaster().getName() in masters]
    by_name = {i.getName(): i for i in insts}
    for inst in sorted(insts, key=lambda i: i.getName()):
        m = inst.getMaster()
        b = inst.getBBox()
        name = inst.getName()
        where = f"({b.xMin() / 1000:g}, {b.yMin() / 1000:g}) {inst.getOrient()}"
        lines.append(f"{name} {m.getName()} {where} {inst.getPlacementStatus()}")
        if m.getType() != "BLOCK":
            problems.append(f"{name}: {m.getName()} is LEF CLASS {m.getType()}, not BLOCK")
        if m.getHeight() != 2 * sh or m.getWidth() % sw:
            problems.append(f"{name}: {m.getName()} is not whole sites by two rows")
        if inst.getPlacementStatus() not in ("LOCKED", "FIRM"):
            problems.append(f"{name}: {inst.getPlacementStatus()}, not LOCKED (the placers may move it)")
        if (b.xMin() - x0) % sw:
            problems.append(f"{name} {where}: {((b.xMin() - x0) % sw) / 1000:g} um off the site grid")
        if (b.yMin() - y0) % (2 * sh):
            problems.append(f"{name} {where}: lower edge on "
                            f"{'a VDD row line' if (b.yMin() - y0) % sh == 0 else 'no row line'}")
        if inst.getOrient() not in ("R0", "MY"):
            problems.append(f"{name} {where}: orientation R0 or MY only")
    for name in alone:
        inst = by_name.get(name)
        if inst is None:
            problems.append(f"{name}: no CML block of that name")
            continue
        b = inst.getBBox()
        lo, hi = b.xMin() - keep_sites * sw, b.xMax() + keep_sites * sw
        near = []
        for other in block.getInsts():
            if other.getMaster().getName() in masters or not other.isPlaced():
                continue
            o = other.getBBox()
            if o.yMin() < b.yMax() and o.yMax() > b.yMin() and o.xMin() < hi and o.xMax() > lo:
                near.append(f"{other.getName()} ({other.getMaster().getName()})")
        if near:
            problems.append(f"{name}: {len(near)} cells within {keep_sites} sites beside it: {', '.join(near[:4])}")
    return lines, problems


def main(argv=None):
    ap = odbargs.parser(__doc__)
    ap.add_argument("--alone", nargs="*", default=[], help="instances with no kit cell beside them")
    ap.add_argument("--keep-sites", type=int, default=4)

    def body():
        a = ap.parse_args(argv)
        block, _keep = odbargs.read_block(a.odb)
        lines, problems = check(block, set(a.masters), a.alone, a.keep_sites)
        for s in lines + problems:
            print("  " + s)
        if len(lines) < a.min_insts:
            raise odbargs.gatelib.GateFail(f"{len(lines)} instances of {sorted(a.masters)} (< {a.min_insts})")
        if problems:
            raise odbargs.gatelib.GateFail(f"{problems[0]}" + (f" (+{len(problems) - 1} more)" if len(problems) > 1 else ""))
        return (f"{len(lines)} CML blocks LOCKED on the site grid and on VSS row lines, R0/MY; "
                f"no kit cell within {a.keep_sites} sites beside {', '.join(a.alone) or 'none'}")
    odbargs.main(GATE, body)


if __name__ == "__main__":
    main()
