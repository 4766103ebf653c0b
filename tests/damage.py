"""Damaged copies of a cell's views, for proving that each gate catches what it is for: a test
tool (it lives under tests/ and is never part of the product's flow).

    $PYTHON_EXE tests/damage.py --kind spacing  --gds G --top T --out G2 [--count N]
    $PYTHON_EXE tests/damage.py --kind contact  --gds G --top T --out G2 [--at X,Y]
    $PYTHON_EXE tests/damage.py --kind cut      --gds G --top T --out G2 (--net NAME | --at X,Y [--layer L])
                                                [--lvsdb F]
    $PYTHON_EXE tests/damage.py --kind swap     --gds G --top T --out G2 --nets A,B
    $PYTHON_EXE tests/damage.py --kind lefpin   --lef L --out L2 [--pin P] [--gds G --top T]
    $PYTHON_EXE tests/damage.py --kind lefdrop  --lef L --out L2 --pin P [--top T]
    $PYTHON_EXE tests/damage.py --kind lefobs   --lef L --out L2 [--top T]
    $PYTHON_EXE tests/damage.py --kind lefclass --lef L --out L2 [--top T]
    $PYTHON_EXE tests/damage.py --kind libdelay --lib L --out L2
    $PYTHON_EXE tests/damage.py --kind libpower --lib L --out L2
    $PYTHON_EXE tests/damage.py --kind libtable --lib L --out L2 [--pin outp --related inp
                                --table cell_rise --factor 1.2]
    $PYTHON_EXE tests/damage.py --kind libthresh --lib L --out L2 [--shift 5]

spacing  Metal1: the facing edge of one shape moves towards its neighbour until they are
         M1_b - grid apart (M1_b from the kit tech JSON, grid from the spec): the shape keeps
         covering what it covered, so the one new DRC item is the spacing rule. --count N
         damages N separate pairs (N items).                         Caught by: drc.
contact  removes the only Cont of a node: a transistor's GatPoly region with exactly one Cont,
         else another GatPoly region (resistor head), else a diffusion region; --at picks the Cont nearest a point.  lvs.
cut      cuts one wire of a net (found by tracing from a label NAME on a kit text layer, from a
         schematic net NAME through a passing LVS run's --lvsdb, or from a point --at on --layer):
         a slot of the layer's spacing rule across a wire, kept only if net tracing shows the
         net's contacts now fall on two or more nets.                             lvs.
swap     swaps two labels (e.g. inp/inn): the netlist of a symmetric cell still matches;
         only the port-name check sees it.                                         lvs.
lefpin   moves one PIN RECT of a LEF copy off its labelled GDS shape.              lefcheck.
lefdrop  removes one PIN block (`PIN P ... END P`) from a LEF copy: the GDS still labels P.
                                                                           lefcheck.
lefobs   removes the OBS block of the macro from a LEF copy.                       lefcheck.
lefclass makes the macro of a LEF copy a row cell: CLASS CORE with SITE CoreSite, instead of the
         spec's class (BLOCK, no SITE).                                            template.
libdelay halves the first cell_rise value of a Liberty copy.      the views' Liberty gate.
libpower halves cell_leakage_power and every leakage_power value of a Liberty copy.
                                           views_regen, views_indep, tests/test_views_power.py.
libtable scales every value of one timing table (the table of one arc: --pin, --related) by
         --factor.                                       the block's timing gate.
libthresh moves every threshold of a Liberty copy (delay, slew lower and upper, rise and fall) by
         --shift percent of the swing; the tables stay.                         views_regen.
The GDS copies keep the top cell's name, so the damaged copy goes through the same gate command.
Cells are flattened in the copy where a damage needs it (spacing never does).
"""
import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "signoff"))
import gatelib as g  # noqa: E402
import views_lib  # noqa: E402  (signoff/views_lib.py: the Liberty reader and writer)
import liberty  # noqa: E402  (bench/liberty.py, on the path views_lib puts it)

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
SPACE_RULE = {"Metal1": "M1_b", "Metal2": "M2_b", "Metal3": "M3_b", "Metal4": "M4_b", "Metal5": "M5_b",
              "TopMetal1": "TM1_b", "TopMetal2": "TM2_b"}


def _um(ly, v):
    return round(v * ly.dbu, 4)


def _pt(s):
    x, y = (float(v) for v in s.split(","))
    return x, y


def _write(ly, out):
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))


def _layer_index(ly, name, purpose="drawing"):
    l, d = g.layer(name, purpose)
    return ly.layer(l, d)


def _flatten(ly, cell):
    cell.flatten(-1, True)


# ---------------------------------------------------------------- spacing

def _m1_counts(reg, rules, dbu):
    """(M1.b, M1.e) violation counts of a flat Metal1 region, computed as the kit deck does."""
    import klayout.db as db
    m1b = round(rules["M1_b"] / dbu)
    m1e = round(rules["M1_e"] / dbu)
    hw = round(rules["M1_e_w"] / 2 / dbu)
    cr = round(rules["M1_e_cr"] / dbu) + 1
    nb = reg.space_check(m1b, False, db.Metrics.Euclidian).count()
    wide = reg.sized(-hw).sized(hw)
    ne = reg.separation_check(wide, m1e, False, db.Metrics.Euclidian, None, cr, None).count()
    return nb, ne


def damage_spacing(gds, top, out, count=1):
    """Bring `count` Metal1 pairs to M1_b - grid apart, each adding exactly one M1.b violation
    (and no M1.e) by the deck's own M1.b/M1.e operations run flat here; pairs away from
    sub-cells first (the deep-mode DRC may report a violation at a cell boundary twice)."""
    import klayout.db as db
    ly, cell = g.read_layout(gds, top)
    rules, sp = g.spec.rules(), g.spec.load()["kit"]
    grid = round(sp["grid"] / ly.dbu)
    m1b = round(rules["M1_b"] / ly.dbu)
    target = m1b - grid
    li = _layer_index(ly, "Metal1")
    m1 = db.Region(cell.begin_shapes_rec(li)).merged()
    inst_boxes = db.Region()
    for inst in cell.each_inst():
        inst_boxes.insert(inst.bbox())
    pairs = m1.isolated_check(m1b + round(1.0 / ly.dbu), False, db.Metrics.Projection)
    cands = []
    for ep in pairs.each():
        e1, e2 = ep.first, ep.second
        if (e1.dx() != 0 and e1.dy() != 0) or (e1.dx() == 0) != (e2.dx() == 0):
            continue
        if e1.dx() == 0:      # vertical edges facing across x
            gap = abs(e2.x1 - e1.x1)
            lo = max(min(e1.y1, e1.y2), min(e2.y1, e2.y2))
            hi = min(max(e1.y1, e1.y2), max(e2.y1, e2.y2))
            x1, x2 = e1.x1, e2.x1
            xn = x2 - target if x2 > x1 else x2 + target
            box = db.Box(min(x1, xn), lo, max(x1, xn), hi)
        else:
            gap = abs(e2.y1 - e1.y1)
            lo = max(min(e1.x1, e1.x2), min(e2.x1, e2.x2))
            hi = min(max(e1.x1, e1.x2), max(e2.x1, e2.x2))
            y1, y2 = e1.y1, e2.y1
            yn = y2 - target if y2 > y1 else y2 + target
            box = db.Box(lo, min(y1, yn), hi, max(y1, yn))
        if gap < m1b or gap - target < grid or hi - lo < round(rules["M1_a"] / ly.dbu):
            continue
        near_cell = not inst_boxes.interacting(db.Region(box.enlarged(2 * m1b))).is_empty()
        cands.append((near_cell, gap, -(hi - lo), box.left, box.bottom, box, gap))
    cands.sort(key=lambda c: c[:5])
    done, cur = [], m1
    nb0, ne0 = _m1_counts(cur, rules, ly.dbu)
    for *_, box, gap in cands:
        if len(done) == count:
            break
        if any(box.enlarged(round(2.0 / ly.dbu)).overlaps(b) for b, _ in done):
            continue
        trial = (cur + db.Region(box)).merged()
        nb, ne = _m1_counts(trial, rules, ly.dbu)
        if (nb, ne) != (nb0 + 1, ne0):
            continue
        cur, nb0 = trial, nb
        cell.shapes(li).insert(box)
        done.append((box, gap))
    if len(done) < count:
        raise g.GateFail(f"spacing: found {len(done)} of {count} Metal1 pairs that give one M1.b item each")
    _write(ly, out)
    return [f"Metal1 edge moved by {_um(ly, gap - target)} um at {box.to_dtype(ly.dbu)}: "
            f"{_um(ly, gap)} -> {_um(ly, target)} um from its neighbour (M1_b {rules['M1_b']})"
            for box, gap in done]


# ---------------------------------------------------------------- contact

def damage_contact(gds, top, out, at=None):
    import klayout.db as db
    ly, cell = g.read_layout(gds, top)
    cont = g.region(ly, cell, g.layer("Cont"))
    activ = g.region(ly, cell, g.layer("Activ"))
    poly = g.region(ly, cell, g.layer("GatPoly")).merged()
    diff = (activ - poly).merged()
    cands = []
    for kind, reg in (("gate", poly.interacting(activ)), ("poly", poly.not_interacting(activ)),
                      ("diffusion", diff)):
        for p in reg.each():
            inside = cont.interacting(db.Region(p))
            if inside.count() == 1:
                c = next(iter(inside.each()))
                cands.append((kind, c.bbox(), p.bbox()))
    if not cands:
        raise g.GateFail("contact: no node with exactly one Cont")
    if at is not None:
        pt = db.DPoint(*at).to_itype(ly.dbu)
        cands.sort(key=lambda c: c[1].center().distance(pt))
    kind, cbox, nbox = cands[0]
    _flatten(ly, cell)
    li = _layer_index(ly, "Cont")
    gone = 0
    for s in list(cell.shapes(li).each()):
        if not s.is_text() and s.bbox() == cbox:
            cell.shapes(li).erase(s)
            gone += 1
    if gone != 1:
        raise g.GateFail(f"contact: internal: {gone} Cont shapes at {cbox}")
    _write(ly, out)
    return [f"removed the only Cont {cbox.to_dtype(ly.dbu)} of a {kind} node {nbox.to_dtype(ly.dbu)}"]


# ---------------------------------------------------------------- net tracing

class Tracer:
    """Net tracing over a flat copy: diffusion (Activ - GatPoly), poly (GatPoly - resistor marks),
    Cont, metals and vias, wells and the substrate (through pSD taps) as the kit LVS connects them."""

    def __init__(self, ly, cell, override=None):
        import klayout.db as db
        self.dbu = ly.dbu
        reg = {}

        def r(name):
            if override and name in override:
                return override[name]
            return g.region(ly, cell, g.layer(name))
        activ, gat = r("Activ"), r("GatPoly")
        resmk = r("PolyRes") + r("RES")
        nwell, psd = r("NWell"), r("pSD")
        reg["diff"] = activ - gat
        reg["poly"] = gat - resmk
        reg["Cont"] = r("Cont")
        for n in METALS + VIAS:
            reg[n] = r(n)
        reg["ptap"] = (activ & psd) - nwell - gat
        reg["ntap"] = (activ & nwell) - psd - gat
        reg["nwell"] = nwell
        reg["sub"] = db.Region(cell.bbox().enlarged(1000))
        # a flat scratch layout with one layer per derived region
        self.ly = db.Layout()
        self.ly.dbu = ly.dbu
        top = self.ly.create_cell("TRACE")
        idx = {}
        for n, (k, v) in enumerate(reg.items()):
            idx[k] = self.ly.layer(1000 + n, 0)
            top.shapes(idx[k]).insert(v)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.ly, top, []))
        self.layers = {k: self.l2n.make_layer(i, k) for k, i in idx.items()}
        L = self.layers
        for k in L:
            self.l2n.connect(L[k])
        for a, b in (("diff", "Cont"), ("poly", "Cont"), ("Cont", "Metal1"), ("ptap", "diff"),
                     ("ntap", "diff"), ("ptap", "sub"), ("ntap", "nwell")):
            self.l2n.connect(L[a], L[b])
        for m_lo, v, m_hi in zip(METALS, VIAS, METALS[1:]):
            self.l2n.connect(L[m_lo], L[v])
            self.l2n.connect(L[v], L[m_hi])
        self.l2n.extract_netlist()

    def probe(self, layer, x, y):
        import klayout.db as db
        return self.l2n.probe_net(self.layers[layer], db.DPoint(x, y))

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True)


def _label_point(ly, cell, name):
    """(metal layer, x, y) of a label `name` on a kit text layer (NN/25 of a metal)."""
    for m in METALS:
        try:
            ld = g.layer(m, "text")
        except g.GateFail:
            continue
        for s, p in g.texts(ly, cell, ld):
            if s == name:
                return m, round(p.x, 4), round(p.y, 4)
    return None


def _lvsdb_point(lvsdb, top, name):
    """('Cont', x, y): a contact of the layout net cross-referenced to schematic net `name` in the
    lvsdb of a kit LVS run (the kit deck keeps Cont under its GDS number 6/0)."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    cont_ld = "%d/%d" % g.layer("Cont")
    cont = None
    for li in lvs.layer_indexes():
        if str(lvs.layer_info(li)) == cont_ld:
            cont = lvs.layer_by_index(li)
    if cont is None:
        return None
    dbu = lvs.internal_layout().dbu
    xref = lvs.xref()
    for cp in xref.each_circuit_pair():
        if cp.first() is None or cp.first().name.lower() != top.lower():
            continue
        for np_ in xref.each_net_pair(cp):
            ref, lay = np_.second(), np_.first()
            if ref is not None and lay is not None and (ref.name or "").lower() == name.lower():
                reg = lvs.shapes_of_net(lay, cont, True)
                if reg.is_empty():
                    return None
                c = min(reg.each(), key=lambda p: (p.bbox().center().x, p.bbox().center().y)).bbox().center()
                return "Cont", c.x * dbu, c.y * dbu
    return None


def damage_cut(gds, top, out, net=None, at=None, layer="Metal1", lvsdb=None):
    import klayout.db as db
    ly, cell = g.read_layout(gds, top)
    _flatten(ly, cell)
    where = None
    if net:
        where = _label_point(ly, cell, net)
        if where is None and lvsdb:
            where = _lvsdb_point(lvsdb, top, net)
        if where is None:
            raise g.GateFail(f"cut: no label {net} in {top}" + ("" if lvsdb else " (give --lvsdb or --at)"))
    elif at is not None:
        where = (layer, at[0], at[1])
    else:
        raise g.GateFail("cut: give --net or --at")
    tr = Tracer(ly, cell)
    n0 = tr.probe(where[0], where[1], where[2])
    if n0 is None:
        raise g.GateFail(f"cut: no {where[0]} shape at ({where[1]}, {where[2]})")
    conts = tr.shapes(n0, "Cont")
    if conts.count() < 2:
        raise g.GateFail(f"cut: the net at {where} has {conts.count()} contacts; nothing to cut apart")
    rules = g.spec.rules()
    grid = round(g.spec.load()["kit"]["grid"] / ly.dbu)
    tried = 0
    for m in METALS:
        wires = tr.shapes(n0, m)
        if wires.is_empty():
            continue
        slot = round(rules.get(SPACE_RULE[m], 0.21) / ly.dbu) + 2 * grid
        rects = sorted(wires.decompose_trapezoids_to_region().each(),
                       key=lambda p: -max(p.bbox().width(), p.bbox().height()))
        for p in rects:
            b = p.bbox()
            along_x = b.width() >= b.height()
            length = b.width() if along_x else b.height()
            if length < slot + 2 * grid:
                continue
            for frac in (0.5, 0.25, 0.75):
                c = (b.left + round(b.width() * frac / grid) * grid) if along_x else \
                    (b.bottom + round(b.height() * frac / grid) * grid)
                c = c - c % grid
                if along_x:
                    cut = db.Box(c - slot // 2, b.bottom - grid, c - slot // 2 + slot, b.top + grid)
                else:
                    cut = db.Box(b.left - grid, c - slot // 2, b.right + grid, c - slot // 2 + slot)
                tried += 1
                allm = g.region(ly, cell, g.layer(m))
                new = allm - (db.Region(cut) & wires)
                tr2 = Tracer(ly, cell, override={m: new})
                nets = set()
                for cbox in conts.each():
                    q = cbox.bbox().center()
                    n = tr2.probe("Cont", q.x * ly.dbu, q.y * ly.dbu)
                    nets.add(n.cluster_id if n is not None else None)
                if len(nets - {None}) >= 2:
                    li = _layer_index(ly, m)
                    keep = [s.text for s in cell.shapes(li).each() if s.is_text()]
                    cell.shapes(li).clear()
                    cell.shapes(li).insert(new)
                    for t in keep:
                        cell.shapes(li).insert(t)
                    _write(ly, out)
                    return [f"cut {m} of net at {where[0]} ({where[1]}, {where[2]}) with slot "
                            f"{cut.to_dtype(ly.dbu)}: its {conts.count()} contacts now on {len(nets - {None})} nets"]
    raise g.GateFail(f"cut: none of {tried} cuts split the net at {where}")


# ---------------------------------------------------------------- swap labels

def damage_swap(gds, top, out, nets):
    a, b = nets
    ly, cell = g.read_layout(gds, top)
    _flatten(ly, cell)
    swapped = 0
    for m in METALS:
        li = ly.find_layer(*g.layer(m, "text"))
        if li is None:
            continue
        for s in list(cell.shapes(li).each()):
            if s.is_text() and s.text.string in (a, b):
                t = s.text.dup()
                t.string = b if t.string == a else a
                s.text = t
                swapped += 1
    if swapped < 2:
        raise g.GateFail(f"swap: found {swapped} labels of {a}/{b}")
    _write(ly, out)
    return [f"swapped labels {a} <-> {b} ({swapped} texts)"]


# ---------------------------------------------------------------- LEF pin

def damage_lefpin(lef, out, pin=None, gds=None, top=None):
    import lef_check
    text = pathlib.Path(lef).read_text()
    macros = lef_check.parse_lef(lef)
    name = top if top in macros else next(iter(macros))
    macro = macros[name]
    mstart = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$", text, re.M).start()

    def block(p):
        """(start, end) of `PIN p ... END p` in the text."""
        b = re.search(rf"\bPIN\s+{re.escape(p)}\s*\n.*?\bEND\s+{re.escape(p)}\b", text[mstart:], re.S)
        return (mstart + b.start(), mstart + b.end()) if b else None
    pins = [p for p in macro["pins"] if macro["pins"][p] and macro["pins"][p][0][1] == "RECT" and block(p)]
    if pin is None:
        sig = [p for p in pins if re.search(r"\bUSE\s+SIGNAL\b", text[slice(*block(p))])]
        other = [p for p in pins if not re.search(r"\bUSE\s+(POWER|GROUND)\b", text[slice(*block(p))])]
        if not pins:
            raise g.GateFail(f"lefpin: no pin with a RECT in {name}")
        pin = (sig or other or pins)[0]
    if pin not in pins:
        raise g.GateFail(f"lefpin: no RECT of pin {pin}")
    base, bend = block(pin)
    m = re.search(r"(\bRECT\s+)([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)(\s*;)", text[base:bend])
    if m is None:
        raise g.GateFail(f"lefpin: no RECT of pin {pin}")
    x1, y1, x2, y2 = (float(v) for v in m.groups()[1:5])
    w, h = x2 - x1, y2 - y1
    sw, sh = macro["size"] or (w, h)
    shifts = [(w + 0.5, 0), (-(w + 0.5), 0), (0, h + 0.5), (0, -(h + 0.5)), (sw + w, 0)]
    chosen = shifts[-1]
    if gds and top:
        ly, cell = g.read_layout(gds, top)
        for dx, dy in shifts:
            nx1, nx2, ny1, ny2 = x1 + dx, x2 + dx, y1 + dy, y2 + dy
            if nx1 < 0 or ny1 < 0 or nx2 > sw or ny2 > sh:
                continue
            trial = {"pins": {pin: [(macro["pins"][pin][0][0], "RECT", [nx1, ny1, nx2, ny2])]}}
            probs, _ = lef_check.pin_check(trial, ly, cell)
            if probs:
                chosen = (dx, dy)
                break
    dx, dy = chosen
    new = [round(x1 + dx, 4), round(y1 + dy, 4), round(x2 + dx, 4), round(y2 + dy, 4)]
    s, e = base + m.start(2), base + m.end(5)
    text2 = text[:s] + " ".join(f"{v:g}" for v in new) + text[e:]
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(out).write_text(text2)
    return [f"moved pin {pin} RECT {x1:g} {y1:g} {x2:g} {y2:g} -> {' '.join(f'{v:g}' for v in new)}"]


# ---------------------------------------------------------------- LEF pin or OBS dropped

def _macro_span(text, macros, top):
    name = top if top in macros else next(iter(macros))
    m = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$", text, re.M)
    e = re.search(rf"^\s*END\s+{re.escape(name)}\s*$", text[m.end():], re.M) if m else None
    if m is None or e is None:
        raise g.GateFail(f"no MACRO {name} ... END {name} in the LEF")
    return name, m.start(), m.end() + e.end()


def damage_lefdrop(lef, out, pin, top=None):
    import lef_check
    text = pathlib.Path(lef).read_text()
    macros = lef_check.parse_lef(lef)
    name, ms, me = _macro_span(text, macros, top)
    if pin not in macros[name]["pins"]:
        raise g.GateFail(f"lefdrop: no PIN {pin} in MACRO {name} (pins: {sorted(macros[name]['pins'])})")
    b = re.search(rf"^[ \t]*PIN\s+{re.escape(pin)}\s*\n.*?^[ \t]*END\s+{re.escape(pin)}[ \t]*\n", text[ms:me],
                  re.M | re.S)
    if b is None:
        raise g.GateFail(f"lefdrop: PIN {pin} block not found")
    text2 = text[:ms + b.start()] + text[ms + b.end():]
    if pin in lef_check.parse_lef_text(text2)[name]["pins"]:
        raise g.GateFail(f"lefdrop: PIN {pin} still there after the cut")
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(out).write_text(text2)
    return [f"dropped PIN {pin} ({b.group(0).count(chr(10))} lines) from MACRO {name}"]


def damage_lefclass(lef, out, top=None):
    import lef_check
    text = pathlib.Path(lef).read_text()
    macros = lef_check.parse_lef(lef)
    name, ms, me = _macro_span(text, macros, top)
    body = text[ms:me]
    c = re.search(r"^([ \t]*)CLASS\s+(\w+)[^;\n]*;[ \t]*\n", body, re.M)
    if c is None or c.group(2) == "CORE":
        raise g.GateFail(f"lefclass: MACRO {name} has no CLASS other than CORE to change")
    ind = c.group(1)
    row = f"{ind}CLASS CORE ;\n"
    body2 = body[:c.start()] + row + body[c.end():]
    if not re.search(r"^\s*SITE\s", body2, re.M):  # a row cell names its site, after SYMMETRY
        s = re.search(r"^[ \t]*SYMMETRY[^\n]*\n", body2, re.M) or re.search(r"^[ \t]*SIZE[^\n]*\n", body2, re.M)
        body2 = body2[:s.end()] + f"{ind}SITE CoreSite ;\n" + body2[s.end():]
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(out).write_text(text[:ms] + body2 + text[me:])
    return [f"MACRO {name}: CLASS {c.group(2)} -> CLASS CORE, SITE CoreSite"]


def damage_lefobs(lef, out, top=None):
    import lef_check
    text = pathlib.Path(lef).read_text()
    macros = lef_check.parse_lef(lef)
    name, ms, me = _macro_span(text, macros, top)
    b = re.search(r"^[ \t]*OBS\s*\n.*?^[ \t]*END[ \t]*\n", text[ms:me], re.M | re.S)
    if b is None or not macros[name]["obs"]:
        raise g.GateFail(f"lefobs: MACRO {name} has no OBS")
    text2 = text[:ms + b.start()] + text[ms + b.end():]
    if lef_check.parse_lef_text(text2)[name]["obs"]:
        raise g.GateFail("lefobs: an OBS is still there after the cut")
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(out).write_text(text2)
    return [f"removed the OBS of MACRO {name} (layers {', '.join(macros[name]['obs'])})"]


# ---------------------------------------------------------------- Liberty delay

def halve_cell_rise(text):
    """Liberty text with the first number of the first cell_rise table halved: (text, old, new)."""
    m = re.search(r"\bcell_rise\s*\([^)]*\)\s*\{", text)
    if m is None:
        raise g.GateFail("libdelay: no cell_rise group")
    v = re.compile(r"\bvalues\s*\(\s*\\?\s*\"\s*([-+0-9.eE]+)").search(text, m.end())
    if v is None:
        raise g.GateFail("libdelay: no values in the first cell_rise group")
    old = v.group(1)
    new = f"{float(old) / 2:.10g}"
    return text[:v.start(1)] + new + text[v.end(1):], float(old), float(new)


def damage_libdelay(lib, out):
    text, old, new = halve_cell_rise(pathlib.Path(lib).read_text())
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(out).write_text(text)
    return [f"first cell_rise value {old:g} -> {new:g}"]


# ---------------------------------------------------------------- Liberty power

_NUM = r"([-+0-9.eE]+)"


def scale_table(text, pin, related, table, factor):
    """Liberty text with every value of `table` in pin's timing group of related_pin `related`
    multiplied by factor: (text, number of values)."""
    pm = re.search(rf"\bpin\s*\(\s*{re.escape(pin)}\s*\)\s*\{{", text)
    if pm is None:
        raise g.GateFail(f"libtable: no pin {pin}")
    tm = re.compile(rf"\btiming\s*\(\s*\)\s*\{{\s*related_pin\s*:\s*\"{re.escape(related)}\"").search(text, pm.end())
    if tm is None:
        raise g.GateFail(f"libtable: no timing of {pin} related to {related}")
    gm = re.compile(rf"\b{table}\s*\([^)]*\)\s*\{{").search(text, tm.end())
    vm = re.compile(r"\bvalues\s*\((.*?)\);", re.S).search(text, gm.end()) if gm else None
    if vm is None:
        raise g.GateFail(f"libtable: no {table} values in {pin} <- {related}")
    n = [0]

    def scale(m):
        n[0] += 1
        return f"{float(m.group(0)) * factor:.6f}"
    body = re.sub(r"[-+]?\d+\.\d+(?:[eE][-+]?\d+)?", scale, vm.group(1))
    return text[:vm.start(1)] + body + text[vm.end(1):], n[0]


def damage_libtable(lib, out, pin, related, table, factor):
    text, n = scale_table(pathlib.Path(lib).read_text(), pin, related, table, factor)
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(out).write_text(text)
    return [f"{pin} <- {related} {table}: {n} values x {factor:g}"]


def shift_thresholds(text, shift):
    """Liberty text with every *_threshold_pct_* attribute moved by `shift` (percent of the
    swing): (text, [(name, old, new)])."""
    changed = []

    def move(m):
        old = float(m.group(2))
        changed.append((m.group(1).split(":")[0].strip(), old, old + shift))
        return f"{m.group(1)}{old + shift:.2f}"
    text = re.sub(rf"(\b\w+_threshold_pct_(?:rise|fall)\s*:\s*){_NUM}", move, text)
    if len(changed) != 8:
        raise g.GateFail(f"libthresh: {len(changed)} threshold attributes (8 expected)")
    return text, changed


def damage_libthresh(lib, out, shift):
    text, changed = shift_thresholds(pathlib.Path(lib).read_text(), shift)
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(out).write_text(text)
    return [f"{n} {a:g} -> {b:g}" for n, a, b in changed]




def halve_power(text):
    """Liberty text with cell_leakage_power and each leakage_power group's value halved:
    (text, [(old, new)])."""
    changed = []

    def half(m):
        old = float(m.group(2))
        new = old / 2
        changed.append((old, new))
        return f"{m.group(1)}{new:.10g}"
    text = re.sub(rf"(\bcell_leakage_power\s*:\s*){_NUM}", half, text)
    n_cell = len(changed)
    text = re.sub(rf"(\bleakage_power\s*\(\s*\)\s*\{{[^}}]*?\bvalue\s*:\s*){_NUM}", half, text)
    if n_cell != 1 or len(changed) < 2:
        raise g.GateFail(f"libpower: {n_cell} cell_leakage_power, {len(changed) - n_cell} leakage_power values "
                         "(one cell_leakage_power and leakage_power groups expected)")
    return text, changed


def damage_libpower(lib, out):
    text, changed = halve_power(pathlib.Path(lib).read_text())
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(out).write_text(text)
    return [f"leakage {old:g} -> {new:g}" for old, new in changed]


# ---------------------------------------------------------------- Liberty, parsed and written again

def _timing(lib, cell, arc):
    c = liberty.cell(lib, cell)
    return liberty.arcs(c)[tuple(arc)]


def _set_attr(g, name, value):
    g.attrs = [(n, value if n == name else v) for n, v in g.attrs]


def _table_values(tab_group):
    i1, i2 = liberty.floats(tab_group.attr("index_1")), liberty.floats(tab_group.attr("index_2"))
    v = liberty.floats(tab_group.attr("values"))
    return [v[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]


def _put_values(tab_group, rows):
    _set_attr(tab_group, "values", [", ".join(f"{x:.9f}" for x in row) for row in rows])


def liberty_text(text, cell, kind, arc=("inp", "outp"), table="cell_rise", factor=2.0, entry=None,
                 other="cell_fall", pin="inp"):
    """A damaged copy of a Liberty text (read with bench/liberty.py, changed, written with views_lib.dump):
    scale       arc's table times factor (one entry (i, j) or all)
    add_ps      arc's table plus factor ps (one entry or all)
    swap_edges  arc's `table` and `other` exchanged (rise <-> fall)
    swap_sense  arc's timing_sense positive <-> negative
    swap_loads  arc's table: smallest- and largest-load columns exchanged
    scale_cap   pin's capacitance, rise_ and fall_capacitance times factor
    scale_power cell_leakage_power and every leakage_power value times factor
    swap_power  the two leakage_power values exchanged (their whens stay)
    scale_area  area times factor
    """
    lib = liberty.parse(text)
    if kind in ("scale_power", "swap_power", "scale_area"):
        c = liberty.cell(lib, cell)
        leaks = c.find("leakage_power")
        if kind == "scale_area":
            _set_attr(c, "area", f"{float(c.attr('area')) * factor:.6f}")
        elif kind == "scale_power":
            _set_attr(c, "cell_leakage_power", f"{float(c.attr('cell_leakage_power')) * factor:.0f}")
            for g in leaks:
                _set_attr(g, "value", f"{float(g.attr('value')) * factor:.0f}")
        else:
            if len(leaks) != 2:
                raise ValueError(f"liberty_text: {len(leaks)} leakage_power groups, 2 expected")
            v0, v1 = leaks[0].attr("value"), leaks[1].attr("value")
            _set_attr(leaks[0], "value", v1)
            _set_attr(leaks[1], "value", v0)
        return views_lib.dump(lib)
    if kind == "scale_cap":
        p = liberty.cell(lib, cell).one("pin", pin)
        for n in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if p.attr(n) is not None:
                _set_attr(p, n, f"{float(p.attr(n)) * factor:.9f}")
        return views_lib.dump(lib)
    t = _timing(lib, cell, arc)
    if kind == "swap_sense":
        s = t.attr("timing_sense")
        _set_attr(t, "timing_sense", {"positive_unate": "negative_unate",
                                      "negative_unate": "positive_unate"}[s])
        return views_lib.dump(lib)
    g = t.one(table)
    rows = _table_values(g)
    if kind in ("scale", "add_ps"):
        for i, row in enumerate(rows):
            for j, x in enumerate(row):
                if entry is None or tuple(entry) == (i, j):
                    row[j] = x * factor if kind == "scale" else x + factor / liberty.PS_PER_UNIT
        _put_values(g, rows)
    elif kind == "swap_edges":
        h = t.one(other)
        rows_o = _table_values(h)
        _put_values(g, rows_o)
        _put_values(h, rows)
    elif kind == "swap_loads":
        for row in rows:
            row[0], row[-1] = row[-1], row[0]
        _put_values(g, rows)
    else:
        raise ValueError(f"liberty_text: unknown kind {kind}")
    return views_lib.dump(lib)


# ---------------------------------------------------------------- CLI

def damage(a):
    k = a.kind
    if k in ("spacing", "contact", "cut", "swap") and not (a.gds and a.top):
        raise g.GateFail(f"{k}: --gds and --top are needed")
    if k == "spacing":
        return damage_spacing(a.gds, a.top, a.out, a.count)
    if k == "contact":
        return damage_contact(a.gds, a.top, a.out, _pt(a.at) if a.at else None)
    if k == "cut":
        return damage_cut(a.gds, a.top, a.out, a.net, _pt(a.at) if a.at else None, a.layer, a.lvsdb)
    if k == "swap":
        if not a.nets or a.nets.count(",") != 1:
            raise g.GateFail("swap: --nets A,B")
        return damage_swap(a.gds, a.top, a.out, a.nets.split(","))
    if k == "lefpin":
        if not a.lef:
            raise g.GateFail("lefpin: --lef is needed")
        return damage_lefpin(a.lef, a.out, a.pin, a.gds, a.top)
    if k in ("lefdrop", "lefobs", "lefclass") and not a.lef:
        raise g.GateFail(f"{k}: --lef is needed")
    if k == "lefdrop":
        if not a.pin:
            raise g.GateFail("lefdrop: --pin is needed")
        return damage_lefdrop(a.lef, a.out, a.pin, a.top)
    if k == "lefobs":
        return damage_lefobs(a.lef, a.out, a.top)
    if k == "lefclass":
        return damage_lefclass(a.lef, a.out, a.top)
    if k == "libdelay":
        if not a.lib:
            raise g.GateFail("libdelay: --lib is needed")
        return damage_libdelay(a.lib, a.out)
    if k == "libpower":
        if not a.lib:
            raise g.GateFail("libpower: --lib is needed")
        return damage_libpower(a.lib, a.out)
    if k in ("libtable", "libthresh") and not a.lib:
        raise g.GateFail(f"{k}: --lib is needed")
    if k == "libtable":
        return damage_libtable(a.lib, a.out, a.pin or "outp", a.related, a.table, a.factor)
    if k == "libthresh":
        return damage_libthresh(a.lib, a.out, a.shift)
    raise g.GateFail(f"unknown kind {k}")


def main(argv=None):
    ap = g.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--kind", required=True, choices=["spacing", "contact", "cut", "swap", "lefpin", "lefdrop",
                                                           "lefobs", "lefclass", "libdelay", "libpower",
                                                           "libtable", "libthresh"])
    ap.add_argument("--gds")
    ap.add_argument("--top")
    ap.add_argument("--out", required=True, help="the damaged copy to write")
    ap.add_argument("--count", type=int, default=1, help="spacing: number of separate damages")
    ap.add_argument("--at", help="X,Y in um (contact: nearest Cont; cut: a point on the net)")
    ap.add_argument("--layer", default="Metal1", help="cut: layer of the --at point")
    ap.add_argument("--net", help="cut: net name (label, or schematic name with --lvsdb)")
    ap.add_argument("--lvsdb", help="cut: lvsdb of a passing kit LVS run, to find a schematic net")
    ap.add_argument("--nets", help="swap: A,B")
    ap.add_argument("--lef", help="lefpin: LEF to copy")
    ap.add_argument("--pin", help="lefpin: pin to move (default: the first signal pin); lefdrop: pin to drop")
    ap.add_argument("--lib", help="libdelay, libpower, libtable, libthresh: Liberty file to copy")
    ap.add_argument("--related", default="inp", help="libtable: the arc's related pin")
    ap.add_argument("--table", default="cell_rise", help="libtable: the table")
    ap.add_argument("--factor", type=float, default=1.2, help="libtable: the scale")
    ap.add_argument("--shift", type=float, default=5.0, help="libthresh: percent of the swing")

    def run():
        a = ap.parse_args(argv)
        lines = damage(a)
        for ln in lines:
            print("  " + ln)
        return f"{a.kind} -> {a.out}"
    g.gate_main("damage", run)


if __name__ == "__main__":
    main()
