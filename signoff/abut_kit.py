"""Abutment with the kit: our cell placed in rows of the kit's own standard cells, then kit DRC and LVS.

    $PYTHON_EXE signoff/abut_kit.py --gds G --top T --cdl C --out DIR [--top2 T2] [--shift DX]

The kit's standard cells come from the kit's GDS where it lies
($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds), read at run time; the
assembly DIR/<T2>.gds (build output, never committed) holds them with our cell T.

Assembly (x in kit sites of 0.48 um, y in kit rows of 3.78 um; every kit cell and our cell's
outline on that grid):
    row  2  y  7.56 .. 11.34  R0 (VSS at the bottom edge, VDD on top)   kit cells across the width
    row  1  y  3.78 ..  7.56  MX (VDD at the bottom edge, VSS on top)   kit | A | kit | B | kit
    row  0  y  0.00 ..  3.78  R0 (VSS at the bottom edge, VDD on top)   kit | A | kit | B | kit
    row -1  y -3.78 ..  0.00  MX (VSS on top)                           kit cells across the width
A is our cell as drawn (R0), B our cell mirrored in x (MY); both span rows 0 and 1, so their
rails must be VSS on y = 0 and 7.56 and VDD on y = 3.78, as the kit rows around them. Beside each
of our cells' four side edges, in both rows: sg13g2_fill_1, a sg13g2_decap_*, and logic cells
(sg13g2_slgcp_1, the kit cell that reaches furthest past its sides with NWell and pSD, abuts each
original edge of our cell in both rows; inv_1 and nand2_1 next to them). The rows above and below
mix fills, decaps and logic cells (some mirrored in x) across our cells' width and beyond.
A column of sg13g2_fill_4 at the left end carries two Metal2 straps (Via1 onto the rails) that
join the VDD rails (y = -3.78, 3.78, 11.34) into one net and the VSS rails (0, 7.56) into another,
labelled VDD and VSS on Metal1 (8/25) at the top level.

Nets: every signal pin of every placed cell gets a top-level label at the cell's own label
position (kit cells: `<instance>_<pin>`, e.g. k0_3_A; ours: cA_inp, cB_vbias, ...), so every top
net is named and is a port of the top subckt the gate writes to DIR/<T2>.cdl: the kit CDL's
subckts of the kit cells used (read at run time), our hand CDL C, and `.SUBCKT T2` with one X per
placed cell. The extracted layout therefore has to match net by net and name by name.

Checks, all run, then the verdict:
  - kit DRC on (DIR/<T2>.gds, T2): signoff/drc.py (run_drc.py --no_density --mp=1), items <= limit,
    and every rule table of the kit's deck ran (drc.check fails the gate naming one that did not);
  - kit LVS (signoff/lvs.py, deep mode, port names cross-referenced) against DIR/<T2>.cdl;
  - supplies by name: a top net carrying both the VDD and the VSS label (short), and every placed
    cell's own VDD / VSS pin on the top net of that name (else: short, or open).
--shift DX moves our two cells by DX um in x off the site grid (kit cells stay): a test case just
past the limit (one 5 nm grid step, half a site), which must fail.
Fails on any DRC item over limits.drc_errors, an LVS mismatch, a supply short, an outline that is
not 2 rows tall or not a whole number of sites wide; without the kit: `nokit`.
"""
import argparse
import os
import pathlib
import re
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gatelib as g  # noqa: E402
import drc  # noqa: E402
import kit_reach  # noqa: E402
import lvs  # noqa: E402

GATE = "abutkit"
SUPPLIES = ("VDD", "VSS")
K = "sg13g2_"
STRAP_CELL = K + "fill_4"

# Rows 0 and 1 beside our cells, listed left to right: (kit cell, mirrored in x).
# Original left edge (L) of our cell: A's left side, B's right side; original right edge (R): A's
# right side, B's left side. Each original edge has slgcp_1 in both rows, fill_1 and a decap.
BESIDE = {
    # left of A (A's edge L)               the last entry abuts A
    ("left", 0): [("inv_1", False), ("decap_4", False), ("nand2_1", False), ("fill_1", False)],
    ("left", 1): [("fill_1", False), ("decap_8", False), ("inv_1", False), ("slgcp_1", False)],
    # right of A (A's edge R)              the first entry abuts A
    ("midA", 0): [("slgcp_1", False), ("fill_1", False), ("decap_4", False), ("inv_1", True)],
    ("midA", 1): [("decap_8", False), ("fill_1", False), ("nand2_1", False)],
    # left of B (B is mirrored: its edge R) the last entry abuts B
    ("midB", 0): [("nand2_1", True), ("decap_4", False), ("fill_1", False)],
    ("midB", 1): [("inv_1", False), ("fill_1", False), ("decap_4", False), ("slgcp_1", False)],
    # right of B (B's edge L)              the first entry abuts B
    ("right", 0): [("slgcp_1", False), ("inv_1", False), ("fill_1", False)],
    ("right", 1): [("decap_4", False), ("fill_1", False), ("nand2_1", True), ("inv_1", False)],
}
# Rows -1 and 2 (cycled from an offset; the last flag mirrors the cell in x)
MIX = [("inv_1", False), ("fill_1", False), ("decap_4", False), ("nand2_1", False), ("fill_2", False),
       ("decap_8", False), ("tielo", False), ("inv_1", True), ("fill_1", False), ("slgcp_1", False),
       ("nand2_1", True), ("decap_4", False), ("tiehi", False), ("fill_1", False)]
FILLS = ["fill_8", "fill_4", "fill_2", "fill_1"]


def kit_gds():
    return g.kit() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def kit_cdl():
    return g.kit() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"


def _fill_to(width_sites, widths):
    """Fill cells (greedy) that make up width_sites sites."""
    out, left = [], width_sites
    for f in FILLS:
        n = widths[K + f]
        while left >= n:
            out.append((f, False))
            left -= n
    assert left == 0
    return out


def _sites(seq, widths):
    return sum(widths[K + c] for c, _ in seq)


def plan(widths, cell_sites):
    """Placements: [(name, kind, x_sites, row, mirror_x)], kind 'kit' or 'ours'; and the width in sites.
    Rows 0 and 1 hold the blocks beside our cells; rows -1 and 2 the mix across the whole width."""
    def block(key_a, key_b=None, pad_at="start"):
        rows = {}
        for r in (0, 1):
            a = list(BESIDE[(key_a, r)])
            b = list(BESIDE[(key_b, r)]) if key_b else []
            rows[r] = (a, b)
        w = max(_sites(a, widths) + _sites(b, widths) for a, b in rows.values())
        out = {}
        for r, (a, b) in rows.items():
            pad = _fill_to(w - _sites(a, widths) - _sites(b, widths), widths)
            if key_b:                       # a abuts the cell on its left, b the cell on its right
                out[r] = a + pad + b
            elif pad_at == "start":
                out[r] = pad + a
            else:
                out[r] = a + pad
        return w, out

    strap = widths[STRAP_CELL]
    wl, left = block("left", pad_at="start")
    wm, mid = block("midA", "midB")
    wr, right = block("right", pad_at="end")
    xa = strap + wl
    xb = xa + cell_sites + wm
    total = xb + cell_sites + wr
    places = []
    for r in (0, 1):
        # (sequence, where it starts, where it must end): strap column | left | A | mid | B | right
        for seq, x0, x1 in (([(STRAP_CELL[len(K):], False)], 0, strap), (left[r], strap, xa),
                            (mid[r], xa + cell_sites, xb), (right[r], xb + cell_sites, total)):
            x = x0
            for c, m in seq:
                places.append((K + c, "kit", x, r, m))
                x += widths[K + c]
            assert x == x1, (r, x0, x, x1)
    for r, offset in ((-1, 0), (2, 5)):
        x = 0
        places.append((STRAP_CELL, "kit", x, r, False))
        x += strap
        i = offset
        while True:
            c, m = MIX[i % len(MIX)]
            if x + widths[K + c] > total:
                break
            places.append((K + c, "kit", x, r, m))
            x += widths[K + c]
            i += 1
        for c, m in _fill_to(total - x, widths):
            places.append((K + c, "kit", x, r, m))
            x += widths[K + c]
    places.append(("A", "ours", xa, 0, False))
    places.append(("B", "ours", xb, 0, True))
    return places, total, (xa, xb)


def _label_layers():
    """Kit text (label) layers of the metals, from the kit's layer map: {(l, d): LEF layer}."""
    return {v["label"]: k for k, v in g.lef_layer_map().items() if "label" in v}


def _cell_labels(ly, cell, layers):
    """[(string, (l, d), DPoint)] of the texts of the cell itself (not its children) on the label layers."""
    import klayout.db as db
    out = []
    for ld in layers:
        li = ly.find_layer(*ld)
        if li is None:
            continue
        for s in cell.shapes(li).each():
            if s.is_text():
                out.append((s.text.string, ld, db.DPoint(s.text.x * ly.dbu, s.text.y * ly.dbu)))
    return out


def build(gds, top, out_gds, top2, shift=0.0):
    """Write the assembly; return a dict with the placements, nets and instance ports."""
    import klayout.db as db
    sp = g.spec.load()
    site, row = sp["template"]["site"], sp["template"]["row"]
    src, ours = g.read_layout(gds, top)
    box = g.outline(src, ours)
    if box is None:
        raise g.GateFail(f"{top} has no prBoundary")
    dbu = src.dbu
    n_sites = box.width() / site
    if abs(n_sites - round(n_sites)) > dbu / site / 2 or round(n_sites) < 1:
        raise g.GateFail(f"{top} outline {box.width()} um wide: not a whole number of {site} um sites")
    if abs(box.height() - 2 * row) > dbu / 2:
        raise g.GateFail(f"{top} outline {box.height()} um tall: not 2 kit rows of {row} um")
    cell_sites = round(n_sites)

    kit = g.read_gds(kit_gds(), "kit GDS")
    if abs(kit.dbu - dbu) > 1e-12:
        raise g.GateFail(f"database unit {dbu} differs from the kit's {kit.dbu}")
    pr = kit.find_layer(*g.layer("prBoundary", "boundary"))
    widths, kboxes = {}, {}
    for c in kit.each_cell():
        b = db.Region(c.begin_shapes_rec(pr)).bbox()
        if b.empty():
            continue
        if b.left != 0 or b.bottom != 0 or abs(b.height() * dbu - row) > dbu / 2:
            raise g.GateFail(f"kit cell {c.name} outline {b.to_dtype(dbu)} is not at the origin / one row tall")
        w = b.width() * dbu / site
        if abs(w - round(w)) > 1e-6:
            raise g.GateFail(f"kit cell {c.name} is {b.width() * dbu} um wide: not whole sites")
        widths[c.name] = round(w)
        kboxes[c.name] = b
    wanted = ({K + c for v in BESIDE.values() for c, _ in v} | {K + c for c, _ in MIX} |
              {K + f for f in FILLS} | {STRAP_CELL})
    missing = sorted(wanted - set(widths))
    if missing:
        raise g.GateFail(f"kit cells missing from {kit_gds()}: {missing}")

    places, total, (xa, xb) = plan(widths, cell_sites)

    ly = db.Layout()
    ly.dbu = dbu
    top_cell = ly.create_cell(top2)
    used = sorted({p[0] for p in places if p[1] == "kit"})
    if top in widths:
        raise g.GateFail(f"{top} is a kit cell name")
    oc = ly.create_cell(top)
    oc.copy_tree(ours)
    if oc.name != top:
        raise g.GateFail(f"our cell was renamed to {oc.name} in the assembly")
    renamed = [c.name for c in ly.each_cell() if "$" in c.name and c.name.split("$")[0] in widths]
    if renamed:
        raise g.GateFail(f"cells of {top} named like kit cells but different: {renamed}")
    kit_ci = {}
    for name in used:
        c = ly.cell(name)
        if c is None:          # (a cell of ours may itself hold kit cells, copied from the kit's GDS)
            c = ly.create_cell(name)
            c.copy_tree(kit.cell(name))
        kit_ci[name] = c

    S, R = round(site / dbu), round(row / dbu)
    sh = round(shift / dbu)
    if abs(sh * dbu - shift) > 1e-9:
        raise g.GateFail(f"--shift {shift} is not a multiple of the database unit")
    lab_layers = _label_layers()
    kit_labels = {name: _cell_labels(kit, kit.cell(name), lab_layers) for name in used}
    our_labels = _cell_labels(src, ours, lab_layers)
    insts, nets = [], set(SUPPLIES)
    texts = []                                   # (string, (l, d), DPoint)

    def label_pins(iname, labels, t):
        """A placed cell's pins -> top nets: supplies by name, every other pin `<iname>_<pin>`,
        labelled at the cell's own label position."""
        pins = {}
        for s, ld, p in labels:
            if s.upper() in SUPPLIES:
                pins[s.upper()] = s.upper()
                continue
            net = f"{iname}_{s}"
            pins[s] = net
            texts.append((net, ld, t.to_dtype(dbu) * p))
            nets.add(net)
        return pins
    tiles = db.Region()
    counts = {}
    for name, kind, xs, r, mirror in places:
        if kind == "kit":
            w = widths[name] * S
            x0, y0 = xs * S, r * R
            mx = r % 2 != 0          # rows -1 and 1: mirrored about x (VDD at the bottom edge)
            # outline [0, w] x [0, R] onto [x0, x0 + w] x [y0, y0 + R]
            if mx and mirror:
                t = db.Trans(db.Trans.R180, db.Vector(x0 + w, y0 + R))
            elif mx:
                t = db.Trans(db.Trans.M0, db.Vector(x0, y0 + R))
            elif mirror:
                t = db.Trans(db.Trans.M90, db.Vector(x0 + w, y0))
            else:
                t = db.Trans(db.Trans.R0, db.Vector(x0, y0))
            counts[r] = counts.get(r, 0) + 1
            iname = f"k{'b' if r < 0 else ('t' if r > 1 else r)}_{counts[r]}"
            top_cell.insert(db.CellInstArray(kit_ci[name].cell_index(), t))
            tiles.insert(kboxes[name].transformed(t))
            pins = label_pins(iname, kit_labels[name], t)
            insts.append({"inst": iname, "cell": name, "pins": pins, "trans": str(t)})
        else:
            bx, by = round(box.left / dbu), round(box.bottom / dbu)
            bw = round(box.width() / dbu)
            x0 = xs * S + sh
            if mirror:      # MY: x -> -x; the outline's right edge lands on x0
                t = db.Trans(db.Trans.M90, db.Vector(x0 + bx + bw, -by))
            else:
                t = db.Trans(db.Trans.R0, db.Vector(x0 - bx, -by))
            top_cell.insert(db.CellInstArray(oc.cell_index(), t))
            tiles.insert(box.to_itype(dbu).transformed(t))
            iname = f"c{name}"
            pins = label_pins(iname, our_labels, t)
            insts.append({"inst": iname, "cell": top, "pins": pins, "trans": str(t)})

    # supply straps over the fill_4 column at the left end (Metal2 + Via1 onto every rail)
    m2, v1 = (ly.layer(*g.layer(n)) for n in ("Metal2", "Via1"))
    m1t = ly.layer(*g.layer("Metal1", "text"))
    rules = g.spec.rules()
    via = round(rules["V1_a"] / dbu)
    enc = round(max(rules["Mn_c1"], rules["V1_c1"]) / dbu)   # Metal2 / Metal1 end-cap enclosure of Via1
    strap_w = max(via + 2 * enc, round(rules["Mn_a"] / dbu))
    strap_end = via // 2 + enc
    rails = {"VDD": [y for y in (-1, 1, 3)], "VSS": [0, 2]}
    for net, xc in (("VDD", S), ("VSS", 3 * S)):
        ys = [k * R for k in rails[net]]
        top_cell.shapes(m2).insert(db.Box(xc - strap_w // 2, min(ys) - strap_end,
                                          xc + strap_w // 2, max(ys) + strap_end))
        for y in ys:
            top_cell.shapes(v1).insert(db.Box(xc - via // 2, y - via // 2, xc + via // 2, y + via // 2))
        top_cell.shapes(m1t).insert(db.Text(net, db.Trans(db.Vector(xc, ys[len(ys) // 2]))))
    for s, ld, p in texts:
        top_cell.shapes(ly.layer(*ld)).insert(db.DText(s, db.DTrans(p.x, p.y)))

    want = db.Box(0, -R, total * S, 3 * R)
    tiled = tiles.area() == want.area() and tiles.bbox() == want and tiles.merged().count() == 1 \
        and tiles.merged().area() == want.area()
    if sh == 0 and not tiled:
        raise g.GateFail(f"internal: outlines do not tile {want.to_dtype(dbu)} (bbox {tiles.bbox().to_dtype(dbu)})")

    out_gds = pathlib.Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(out_gds), opt)
    return {"places": places, "insts": insts, "nets": sorted(nets), "total_sites": total,
            "xa": xa * site + shift, "xb": xb * site + shift, "cell_sites": cell_sites, "tiled": tiled,
            "xa_sites": xa, "xb_sites": xb, "widths": {k: widths[k] for k in used},
            "kit_cells": used, "width": total * site,
            "all_kit_cells": sorted(c.name for c in ly.each_cell() if c.name in widths)}


# ---------------------------------------------------------------- CDL

def _subckt_blocks(text):
    """{name: text} of every `.SUBCKT name ... .ENDS` block of a CDL text."""
    out = {}
    for m in re.finditer(r"^\.SUBCKT\s+(\S+).*?^\.ENDS\b[^\n]*\n?", text, re.M | re.S | re.I):
        out[m.group(1)] = m.group(0).rstrip("\n") + "\n"
    return out


def write_cdl(path, info, our_cdl, top, top2):
    kit_blocks = _subckt_blocks(kit_cdl().read_text(errors="replace"))
    missing = [c for c in info["all_kit_cells"] if c not in kit_blocks]
    if missing:
        raise g.GateFail(f"no .SUBCKT for {missing} in {kit_cdl()}")
    our_text = pathlib.Path(our_cdl).read_text(errors="replace")
    our_ports = g.parse_cdl_ports(our_cdl, top)
    ports = {}
    for c in info["kit_cells"]:
        ports[c] = g.parse_cdl_ports(kit_cdl(), c)
    ports[top] = our_ports
    lines = [f"* {top2}: {top} between kit standard cells (written by signoff/abut_kit.py; "
             "kit subckts from the kit's CDL, read at run time)", ""]
    for c in info["all_kit_cells"]:
        lines.append(kit_blocks[c])
    lines.append(f"* ---- {our_cdl}")
    ours = _subckt_blocks(our_text)
    if top not in ours:
        raise g.GateFail(f"no .SUBCKT {top} in {our_cdl}")
    head = our_text[:re.search(r"^\.SUBCKT\b", our_text, re.M | re.I).start()]
    lines.append(head.rstrip("\n"))
    for name, block in ours.items():
        if name in info["all_kit_cells"]:
            lines.append(f"* (.SUBCKT {name} of {pathlib.Path(our_cdl).name} left out: the kit's is above)")
            continue
        lines.append(block)
    lines.append(f".SUBCKT {top2} " + " ".join(info["nets"]))
    problems = []
    for it in info["insts"]:
        pins = {k.lower(): v for k, v in it["pins"].items()}
        conn = []
        for p in ports[it["cell"]]:
            net = pins.get(p.lower())
            if net is None:
                if p.upper() in SUPPLIES:
                    net = p.upper()
                else:
                    problems.append(f"{it['inst']} ({it['cell']}): port {p} has no label in the layout")
                    net = f"{it['inst']}_{p}"
            conn.append(net)
        lines.append(f"X{it['inst']} " + " ".join(conn) + f" {it['cell']}")
    lines.append(f".ENDS {top2}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return problems


# ---------------------------------------------------------------- supply short

def supply_shorts(lvsdb, top2):
    """Supply nets wrong in the extracted layout: a top net carrying both the VDD and the VSS label
    (short), or a placed cell whose own VDD (VSS) pin sits on a top net not named VDD (VSS): a short
    when that net carries the other supply's label, else an open. Returns text lines (empty: fine)."""
    import klayout.db as db
    l2n = db.LayoutVsSchematic()
    l2n.read(str(lvsdb))
    top = l2n.netlist().circuit_by_name(top2)
    if top is None:
        return [f"no circuit {top2} in the extracted netlist"]
    out = []
    for n in top.each_net():
        names = {s.strip().upper() for s in re.split(r"[,;]", n.name or "")}
        if set(SUPPLIES) <= names:
            out.append(f"short: top net '{n.name}' carries both VDD and VSS")
    wrong = {}
    for sc in top.each_subcircuit():
        c = sc.circuit_ref()
        for pin in c.each_pin():
            inner = c.net_for_pin(pin.id())
            pname = (pin.name() or (inner.name if inner is not None else "") or "").upper()
            if pname not in SUPPLIES:
                continue
            outer = sc.net_for_pin(pin.id())
            oname = (outer.name if outer is not None else None) or (outer.expanded_name() if outer else "-")
            if oname.upper() != pname:
                wrong.setdefault((c.name, pname, oname), []).append(sc.expanded_name())
    for (cname, pname, oname), scs in sorted(wrong.items()):
        other = set(SUPPLIES) - {pname}
        names = {s.strip().upper() for s in re.split(r"[,;]", oname)}
        kind = "short" if names & other else "open"
        out.append(f"{kind}: {pname} of {cname} on top net '{oname}' ({len(scs)} placement(s))")
    return out


def kit_neighbours_check(info):
    """The kit cell that reaches furthest past its side (per layer, reaches of more than one grid
    step) abuts each original side edge of our cell (L, R) in both rows, facing it.
    Return (problems, {(edge, row): [abutting kit cells]})."""
    res = kit_reach.measure(per_cell=True)
    grid = g.spec.load()["kit"]["grid"]
    worst = {}
    for layer, sides in kit_reach.reach_table(res).items():
        w = max(sides["left"], sides["right"])
        if w > grid + 1e-9:
            worst[layer] = w
    cw = info["cell_sites"]
    seen = {}
    for ours_x, ours_mirror in ((info["xa_sites"], False), (info["xb_sites"], True)):
        for r in (0, 1):
            for side in ("left", "right"):
                edge = {"left": "L", "right": "R"}[side]
                if ours_mirror:
                    edge = {"L": "R", "R": "L"}[edge]
                nb = [p for p in info["places"] if p[1] == "kit" and p[3] == r and
                      ((side == "left" and p[2] + info["widths"][p[0]] == ours_x) or
                       (side == "right" and p[2] == ours_x + cw))]
                for name, _, _, _, mirror in nb:
                    facing = "right" if side == "left" else "left"
                    if mirror:
                        facing = {"left": "right", "right": "left"}[facing]
                    reach = {layer: sides[facing] for layer, sides in res["per_cell"][name].items()}
                    seen.setdefault((edge, r), []).append((name, reach))
    problems = []
    for edge in ("L", "R"):
        for r in (0, 1):
            got = seen.get((edge, r), [])
            if not got:
                problems.append(f"no kit cell abuts edge {edge} in row {r}")
                continue
            for layer, w in sorted(worst.items()):
                best = max(reach.get(layer, 0.0) for _, reach in got)
                if best + 1e-9 < w:
                    problems.append(f"edge {edge} row {r}: neighbours {[n for n, _ in got]} reach {best} past "
                                    f"their side with {layer}; the kit's worst is {w}")
    return problems, {k: [n for n, _ in v] for k, v in seen.items()}


def gate(gds, top, cdl, out, top2=None, shift=0.0, threads=1):
    gds = pathlib.Path(gds).resolve()
    cdl = pathlib.Path(cdl).resolve()
    g.parse_cdl_ports(cdl, top)  # GateFail: no CDL, no .SUBCKT T, or cut short
    g.read_layout(gds, top)      # GateFail: no GDS, unreadable, or no cell T
    top2 = top2 or f"{top}_abutkit"
    out = g.run_dir(out)
    tmp = pathlib.Path(tempfile.mkdtemp(prefix="tmp_", dir=out))
    os.environ["TMPDIR"] = str(tmp)          # the kit's loaders write fixed names in TMPDIR
    asm = out / f"{top2}.gds"
    info = build(gds, top, asm, top2, shift)
    print(f"  assembly {asm}: {info['width']:.2f} x {4 * g.spec.load()['template']['row']:.2f} um, {len(info['insts'])} cells "
          f"({len(info['kit_cells'])} kit masters), {top} at x={info['xa']:.3f} (R0) and x={info['xb']:.3f} (MY)"
          + (f", shifted {shift} um off the site grid" if shift else ", all on the 0.48 um site grid"))
    acdl = out / f"{top2}.cdl"
    cdl_problems = write_cdl(acdl, info, cdl, top, top2)
    for p in cdl_problems:
        print("  " + p)
    nb_problems, beside = kit_neighbours_check(info)
    for (edge, r), names in sorted(beside.items()):
        print(f"  edge {edge} of {top}, row {r}: abutted by {', '.join(sorted(set(names)))}")
    for p in nb_problems:
        print("  " + p)

    limit = g.spec.load()["limits"]["drc_errors"]
    fails = []
    n, per_rule, secs_drc, lyrdb = drc.check(asm, top2, out / "drc", threads)
    _, dline = drc.summary_line(per_rule)
    if n > limit:
        fails.append(f"DRC {dline} > limit {limit}")
    try:
        lmsg = lvs.gate(asm, acdl, top2, out / "lvs", ports=info["nets"])  # the assembly's own interface
        lmsg = lmsg.split(" (", 1)[0] + (", kit LVS" + lmsg.rsplit(", kit LVS", 1)[1] if ", kit LVS" in lmsg else "")
    except g.GateFail as e:
        lmsg = str(e)
        fails.append(f"LVS {lmsg}")
    lvsdb = out / "lvs" / f"{asm.name.split('.')[0]}.lvsdb"
    shorts = supply_shorts(lvsdb, top2) if lvsdb.exists() else []
    for s in shorts:
        print("  supply: " + s)
    if shorts:
        first = [s for s in shorts if f" of {top} " in s] or shorts
        more = f" (+{len(shorts) - 1} more above)" if len(shorts) > 1 else ""
        fails.insert(0, f"supply {first[0]}{more}")
    if nb_problems:
        fails.append(f"assembly misses the kit's worst neighbour: {nb_problems[0]}")
    if cdl_problems:
        fails.append(f"{len(cdl_problems)} pin(s) of {top} without a label: {cdl_problems[0]}")
    if shift and fails:
        fails.append(f"(our cell shifted {shift} um off the site grid)")
    if fails:
        raise g.GateFail("; ".join(fails) + f" ({asm})")
    return (f"{top} (R0 and MY) between kit cells in 4 rows: DRC {dline} (kit DRC {secs_drc:.1f} s); "
            f"LVS {lmsg}" + (f" (our cell shifted {shift} um off the site grid)" if shift else ""))


def main(argv=None):
    ap = g.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--cdl", required=True, help="our cell's hand-written CDL")
    ap.add_argument("--out", required=True, help="run folder (made fresh): assembly GDS + CDL, drc/, lvs/")
    ap.add_argument("--top2", help="name of the assembly cell (default <top>_abutkit)")
    ap.add_argument("--shift", type=float, default=0.0, help="move our cells by this many um in x (off the grid)")
    ap.add_argument("--threads", type=int, default=1)

    def body():
        a = ap.parse_args(argv)
        return gate(a.gds, a.top, a.cdl, a.out, a.top2, a.shift, a.threads)
    g.gate_main(GATE, body)


if __name__ == "__main__":
    main()
