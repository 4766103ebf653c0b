"""Crossing check of a routed block: no foreign net over a CML cell on Metal1..Metal3.

    openroad -python -exit -no_init signoff/block/crossing.py --odb 6_final.odb \
        [--masters cml_buf_x1] [--layers Metal1 Via1 Metal2 Via2 Metal3] [--out report.txt]

For every instance of a CML master, every routed shape (regular wires: segments, vias, patches;
special wires: stripes, followpins, vias) on one of the layers that overlaps the instance's
boundary box (area overlap, not just a shared edge) is a crossing when:
  - its net is connected to none of the instance's pins (a foreign net), or
  - its net is a supply net of the instance but the shape is not on Metal1 (our supply pins are
    Metal1 rails: a supply via or Metal2/Metal3 shape over the cell would be a PDN via stack
    landing on our signal metal).
A via counts with each of its layers (metal below, cut, metal above) as its own box.
Ends with `PASS crossing: ...` (exit 0) or `FAIL crossing: ...` (exit 1); the found shapes are
listed (and written to --out).
"""
import odb
import odbargs

GATE = "crossing"


def overlaps(a, b):
    """Boxes (x0, y0, x1, y1): True on area overlap."""
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def via_boxes(via, x, y):
    """[(layer name, box)] of a dbTechVia/dbVia placed with its origin at (x, y)."""
    out = []
    for bx in via.getBoxes():
        lay = bx.getTechLayer()
        if lay is None:
            continue
        out.append((lay.getName(), (x + bx.xMin(), y + bx.yMin(), x + bx.xMax(), y + bx.yMax())))
    return out


def wire_shapes(net):
    """[(layer, box, what)] of a net's routed wire (dbWire) in DBU."""
    out = []
    wire = net.getWire()
    if wire is None:
        return out
    itr = odb.dbWirePathItr()
    itr.begin(wire)
    path = odb.dbWirePath()
    ps = odb.dbWirePathShape()
    while itr.getNextPath(path):
        while itr.getNextShape(ps):
            s = ps.shape
            if s.isVia():
                v = s.getTechVia() or s.getVia()
                p = ps.point
                for lay, box in via_boxes(v, p.getX(), p.getY()):
                    out.append((lay, box, f"via {v.getName()} at ({p.getX()}, {p.getY()})"))
            else:
                b = s.getBox()
                out.append((s.getTechLayer().getName(), (b.xMin(), b.yMin(), b.xMax(), b.yMax()), "wire"))
    return out


def swire_shapes(net):
    """[(layer, box, what)] of a net's special wires (PDN) in DBU."""
    out = []
    for sw in net.getSWires():
        for sb in sw.getWires():
            if sb.isVia():
                v = sb.getTechVia() or sb.getBlockVia()
                x, y = sb.getViaXY()
                for lay, box in via_boxes(v, x, y):
                    out.append((lay, box, f"special via {v.getName()} at ({x}, {y})"))
            else:
                out.append((sb.getTechLayer().getName(), (sb.xMin(), sb.yMin(), sb.xMax(), sb.yMax()),
                            f"special {sb.getWireShapeType()}"))
    return out


def check(block, masters, layers):
    """Return (instances checked, [finding lines])."""
    dbu = block.getDbUnitsPerMicron()
    um = lambda b: "(%g %g %g %g)" % tuple(v / dbu for v in b)  # noqa: E731
    insts = [i for i in block.getInsts() if i.getMaster().getName() in masters]
    shapes = {}
    for net in block.getNets():
        shapes[net.getName()] = (net, wire_shapes(net) + swire_shapes(net))
    findings = []
    own_seen = 0
    for inst in insts:
        bb = inst.getBBox()
        box = (bb.xMin(), bb.yMin(), bb.xMax(), bb.yMax())
        own = {}
        for it in inst.getITerms():
            if it.getNet() is not None:
                own[it.getNet().getName()] = it.getNet().getSigType() in ("POWER", "GROUND")
        for name, (net, lst) in shapes.items():
            for lay, b, what in lst:
                if lay not in layers or not overlaps(b, box):
                    continue
                if name not in own:
                    findings.append(f"{inst.getName()} {um(box)}: foreign net {name} {lay} {um(b)} {what}")
                elif not own[name] or lay == "Metal1":
                    own_seen += 1
                else:
                    findings.append(f"{inst.getName()} {um(box)}: supply net {name} {lay} {um(b)} {what} "
                                    f"(our supply pins are Metal1 rails)")
    return insts, findings, own_seen


def main(argv=None):
    ap = odbargs.parser(__doc__)
    ap.add_argument("--layers", nargs="+", default=["Metal1", "Via1", "Metal2", "Via2", "Metal3"])
    ap.add_argument("--out", help="write the findings here")

    def body():
        a = ap.parse_args(argv)
        block, _keep = odbargs.read_block(a.odb)
        insts, findings, own_seen = check(block, set(a.masters), set(a.layers))
        if a.out:
            with open(a.out, "w") as f:
                f.write("".join(s + "\n" for s in findings))
        for s in findings[:50]:
            print("  " + s)
        if len(findings) > 50:
            print(f"  ... +{len(findings) - 50} more")
        n_routed = sum(1 for n in block.getNets() if n.getWire() is not None)
        if len(insts) < a.min_insts:
            raise odbargs.gatelib.GateFail(f"{len(insts)} instances of {sorted(a.masters)} in {a.odb} (< {a.min_insts})")
        if n_routed == 0:
            raise odbargs.gatelib.GateFail(f"no routed net in {a.odb}")
        if findings:
            hit = sorted({s.split(" ", 1)[0] for s in findings})
            raise odbargs.gatelib.GateFail(f"{len(findings)} shapes on {'/'.join(a.layers)} over {len(hit)} CML cell(s) "
                                           f"({', '.join(hit)}) belong to no pin of the cell")
        return (f"{len(insts)} CML cells, {n_routed} routed nets: no foreign shape on "
                f"{'/'.join(a.layers)} over any cell ({own_seen} shapes of the cells' own nets there)")
    odbargs.main(GATE, body)


if __name__ == "__main__":
    main()
