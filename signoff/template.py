"""Template gate: the cell is where the spec says, in its GDS and in its LEF.

    python signoff/template.py --gds G --top T --lef L

Checks, from spec/pitail.toml [template] (v2: two kit rows, VSS on both edges, VDD between):
  outline     prBoundary is (0, 0, W, H): H = rows x row, W an even number of sites
  rails       Metal1 pin shapes of the rail width, edge to edge, labelled: VSS on each vss_y line,
              VDD on each vdd_y line (the kit's row alternation)
  ties        on each VSS line an Activ strip and a pSD strip across the width, centred on the
              line (Activ Cnt_a/2 + Cnt_c, pSD Activ + pSD_c1), a contact at each site centre
  bias        the Metal3 bias rail on its track, edge to edge, of its width, labelled vbias, its
              centre on a Metal3 track of the kit's tech LEF
  pins        each differential pin a Metal2 stripe on its track (offset from the mirror axis;
              all four moved outward by one common whole-track count where the devices are
              wider than the spec's tracks, so partners stay mirror images), of the pin width, spanning the pin tracks, labelled, its centre on a Metal2 track of
              the kit's tech LEF (PITCH and OFFSET read from the tech LEF, not from the spec)
  nwell       none drawn
  side        every shape but rails, ties and the bias rail a rule's distance inside the left and
              right boundary from what a kit neighbour draws past its edge (template.kit_reach.side
              plus NW_d / pSD_d for Activ, pSD_b for pSD, EXTB_c for EXTBlock, M1_b for Metal1;
              at least cell_margin for Metal1-3)
  line        every front-end shape but the ties a rule's distance from each VSS edge line, past
              what a kit row drawn there reaches (template.kit_reach.line plus Act_b, Cnt_b, pSD_b)
  lef         SIZE W x H; CLASS and SITE as the spec says; the pins exactly these names, each PIN's
              rects exactly its GDS pin shapes; OBS on every spec obs layer, no OBS on a pin, and
              each pin stripe with a Metal3 window (no OBS) over it on each access track
Prints one line per check that failed (`  template/<check>: ...`), then one closing line: `PASS
template: ...` (exit 0), or `FAIL template: <n> check(s) failed: template/<check>: ...` naming
each (exit 1). A GDS or LEF missing, empty or cut short (a LEF without its END LIBRARY, a MACRO
without its END) fails naming the file; without the kit: `nokit`, exit 1.
"""
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
import pitail_spec as spec  # noqa: E402
sys.path.insert(0, str(ROOT / "signoff"))
import gatelib  # noqa: E402
import lef_check  # noqa: E402

LAYERS = {  # kit layer numbers by name, as the kit's layer map gives them
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Substrate": (40, 0), "Cont": (6, 0),
    "GatPoly": (5, 0), "EXTBlock": (111, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "prBoundary": (189, 4),
}


def nm(x):
    return int(round(x * 1000))


def kit_layers_agree():
    """The numbers above against the kit's layer map (never trust a retyped number)."""
    try:
        kit = spec.kit_root()
    except spec.NoKit:
        return []
    lyp = (kit / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp").read_text()
    bad = []
    for name, (l, d) in LAYERS.items():
        full = name if "." in name else name + (".boundary" if name == "prBoundary" else ".drawing")
        m = re.search(r"<name>" + re.escape(full) + r"</name>\s*<source>(\d+)/(\d+)", lyp)
        if not m or (int(m.group(1)), int(m.group(2))) != (l, d):
            bad.append(full)
    return bad


def flat_boxes(layout, cell, key):
    li = layout.find_layer(*LAYERS[key])
    if li is None:
        return []
    out = []
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if not s.is_text():
            out.append(s.bbox().transformed(it.trans()))
        it.next()
    return out


def texts(layout, cell, key):
    li = layout.find_layer(*LAYERS[key])
    if li is None:
        return []
    out = []
    for s in cell.shapes(li).each():  # top-level labels only: the cell's own pins
        if s.is_text():
            p = s.text.trans.disp
            out.append((s.text.string, p.x, p.y))
    return out


def region(layout, cell, key):
    li = layout.find_layer(*LAYERS[key])
    return db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()


def tech_lef_tracks():
    """{layer: (direction, pitch_nm, offset_nm)} from the kit's tech LEF (Metal1..Metal5)."""
    path = spec.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    out, cur, d = {}, None, {}
    for raw in path.read_text().splitlines():
        t = raw.strip().rstrip(";").split()
        if not t:
            continue
        if t[0] == "LAYER" and len(t) == 2:
            cur, d = t[1], {}
        elif cur and t[0] in ("DIRECTION", "PITCH", "OFFSET"):
            d[t[0]] = t[1]
        elif t[0] == "END" and len(t) == 2 and t[1] == cur:
            if "PITCH" in d:
                out[cur] = (d.get("DIRECTION", ""), nm(float(d["PITCH"])), nm(float(d.get("OFFSET", "0"))))
            cur = None
    return out


def side_margins(tp, rules):
    """Per layer: how far inside the left/right boundary a shape must stay (nm)."""
    reach = {k: nm(v) for k, v in tp["kit_reach"]["side"].items()}
    r = {k: nm(v) for k, v in rules.items() if isinstance(v, (int, float))}
    cm = nm(tp["cell_margin"])
    m = {
        "Activ": max(reach.get("NWell", 0) + r["NW_d"], reach.get("pSD", 0) + r["pSD_d"]),
        "pSD": reach.get("pSD", 0) + r["pSD_b"],
        "EXTBlock": reach.get("pSD", 0) + r["EXTB_c"],
        "Metal1": reach.get("Metal1", 0) + r["M1_b"],
        "GatPoly": r["Gat_b"] // 2,
        "Cont": 0, "Metal2": 0, "Metal3": 0,
    }
    return {k: max(v, cm) for k, v in m.items()}


def line_margins(tp, rules):
    """Per front-end layer: how far from a VSS edge line a shape (other than the ties) must stay."""
    reach = {k: nm(v) for k, v in tp["kit_reach"]["line"].items()}
    r = {k: nm(v) for k, v in rules.items() if isinstance(v, (int, float))}
    return {
        "Activ": reach["Activ"] + r["Act_b"],
        "Cont": reach["Cont"] + r["Cnt_b"],
        "pSD": reach["pSD"] + r["pSD_b"],
        "EXTBlock": reach["pSD"] + r["EXTB_c"],
    }


def lef_macro(path, top):
    """The macro `top` of a LEF (signoff/lef_check's reader), its rects as nm boxes: SIZE, CLASS,
    SITE, each PIN's [(layer, box)] and the OBS [(layer, box)]."""
    m = lef_check.read_lef(path).get(top)
    if m is None:
        return {"size": None, "class": None, "site": None, "pins": {}, "obs": []}
    box = lambda v: db.Box(*(nm(x) for x in v[:4]))  # noqa: E731
    return {
        "size": tuple(nm(v) for v in m["size"]) if m["size"] else None,
        "class": m["class"], "site": m["site"],
        "pins": {p: [(l, box(v)) for l, k, v in shapes if k == "RECT"] for p, shapes in m["pins"].items()},
        "obs": [(l, box(v)) for l, shapes in m["obs"].items() for k, v in shapes if k == "RECT"],
    }


def check(gds, top, lef):
    sp = spec.load()
    tp = sp["template"]
    rules = spec.rules()
    ly = gatelib.read_gds(gds)    # GateFail: missing, empty, cut short
    if lef:
        lef_check.read_lef(lef)   # GateFail: missing, empty, cut short, a figure no number
    cell = ly.cell(top)
    if cell is None:
        return {"outline": f"no cell {top} in {gds}"}
    fails = {}

    def fail(k, msg):
        fails.setdefault(k, msg)

    bad_layers = kit_layers_agree()
    if bad_layers:
        fail("layers", f"layer numbers disagree with the kit's map: {bad_layers}")
    tracks = tech_lef_tracks()

    # outline
    H = nm(tp["height"])
    site = nm(tp["site"])
    if H != tp["rows"] * nm(tp["row"]):
        fail("outline", f"spec height {H} is not rows x row")
    bnd = flat_boxes(ly, cell, "prBoundary")
    if len(bnd) != 1:
        fail("outline", f"{len(bnd)} prBoundary shapes (want 1)")
        return fails
    b = bnd[0]
    W = b.width()
    if (b.left, b.bottom, b.top) != (0, 0, H):
        fail("outline", f"prBoundary {b} is not (0,0;W,{H})")
    if W % site:
        fail("outline", f"width {W} nm is not a multiple of the site {site}")
    elif tp["site_count_even"] and (W // site) % 2:
        fail("outline", f"width {W // site} sites is odd (the axis must be a tech LEF Metal2 track)")
    axis = W // 2

    # rails
    rw = nm(tp["rails"]["width"])
    m1pins = flat_boxes(ly, cell, "Metal1.pin")
    m1 = region(ly, cell, "Metal1")
    m1t = texts(ly, cell, "Metal1.text")
    gds_pins = {}
    rails = [("VSS", nm(y)) for y in tp["rails"]["vss_y"]] + [("VDD", nm(y)) for y in tp["rails"]["vdd_y"]]
    if sorted(y for _, y in rails) != [k * nm(tp["row"]) for k in range(tp["rows"] + 1)]:
        fail("rails", f"spec rails {rails} are not one per row line")
    for k, (net, y) in enumerate(sorted(rails, key=lambda r: r[1])):
        want_net = "VSS" if k % 2 == 0 else "VDD"  # the kit's rows: VSS, VDD, VSS, ...
        if net != want_net:
            fail("rails", f"the spec puts {net} on the row line y={y}: the kit's rows have {want_net} there")
    for net, y in rails:
        want = db.Box(0, y - rw // 2, W, y - rw // 2 + rw)
        if want not in m1pins:
            fail("rails", f"no Metal1 pin shape {want} for {net}")
        if not (db.Region(want) - m1).is_empty():
            fail("rails", f"{net} rail {want} not covered by Metal1")
        if not any(s == net and want.contains(db.Point(x, yy)) for s, x, yy in m1t):
            fail("rails", f"no {net} label on its rail at y={y}")
        for s, x, yy in m1t:
            if want.contains(db.Point(x, yy)) and s != net:
                fail("rails", f"label {s} on the {net} rail at y={y}")
        gds_pins.setdefault(net, []).append(("Metal1", want))

    # ties on each VSS line
    r_nm = {k: nm(v) for k, v in rules.items() if isinstance(v, (int, float))}
    ah = r_nm["Cnt_a"] // 2 + r_nm["Cnt_c"]
    ph = ah + r_nm["pSD_c1"]
    act = region(ly, cell, "Activ")
    psd = region(ly, cell, "pSD")
    cont = flat_boxes(ly, cell, "Cont")
    tie_boxes = set()
    for net, y in rails:
        if net != "VSS":
            continue
        a = db.Box(0, y - ah, W, y + ah)
        pbox = db.Box(0, y - ph, W, y + ph)
        if not (db.Region(a) - act).is_empty():
            fail("ties", f"no Activ strip {a} on the VSS line y={y}")
        if not (db.Region(pbox) - psd).is_empty():
            fail("ties", f"no pSD strip {pbox} on the VSS line y={y}")
        ca = r_nm["Cnt_a"]
        for i in range(W // site):
            c = db.Box(site // 2 + i * site - ca // 2, y - ca // 2, site // 2 + i * site - ca // 2 + ca, y - ca // 2 + ca)
            if c not in cont:
                fail("ties", f"no contact {c} at site {i} on the VSS line y={y}")
        tie_boxes.add(("Activ", y))
        tie_boxes.add(("pSD", y))

    # bias rail
    bias = tp["bias"]
    by = nm(tp["y_offset"]) + bias["track"] * nm(tp["y_pitch"])
    bw = nm(bias["width"])
    want = db.Box(0, by - bw // 2, W, by - bw // 2 + bw)
    m3pins = flat_boxes(ly, cell, "Metal3.pin")
    m3bias = [p for p in m3pins if p.left == 0 and p.right == W and p.height() == bw]
    if want not in m3pins:
        fail("bias", f"no Metal3 bias rail {want} on track {bias['track']} (Metal3 pins: {m3pins})")
    elif not (db.Region(want) - region(ly, cell, "Metal3")).is_empty():
        fail("bias", "bias rail pin not covered by Metal3")
    elif not any(s == bias["net"] and want.contains(db.Point(x, y)) for s, x, y in texts(ly, cell, "Metal3.text")):
        fail("bias", f"no {bias['net']} label on the bias rail")
    d3, p3, o3 = tracks.get("Metal3", ("", 0, 0))
    for p in m3bias:
        if d3 != "HORIZONTAL" or (p.center().y - o3) % p3:
            fail("bias", f"bias rail centre y={p.center().y} is not on a tech LEF Metal3 track (pitch {p3}, offset {o3})")
    gds_pins[bias["net"]] = [("Metal3", want)]

    # differential pins
    pins = tp["pins"]
    xp, xo, yp, yo = nm(tp["x_pitch"]), nm(tp["x_offset"]), nm(tp["y_pitch"]), nm(tp["y_offset"])
    if (axis - xo) % xp:
        fail("pins", "the mirror axis is not on a Metal2 track")
    pw = nm(pins["width"])
    m2pins = flat_boxes(ly, cell, "Metal2.pin")
    m2t = texts(ly, cell, "Metal2.text")
    d2, p2, o2 = tracks.get("Metal2", ("", 0, 0))
    ylo, yhi = yo + pins["track_lo"] * yp, yo + pins["track_hi"] * yp
    for p in m2pins:
        if d2 != "VERTICAL" or (p.center().x - o2) % p2:
            fail("pins", f"Metal2 pin {p} is not centred on a tech LEF Metal2 track (pitch {p2}, offset {o2})")
    # the stripes keep the spec's offsets, all moved outward by one whole-track count (0 in a
    # cell whose devices leave the spec's tracks free): the count is read off the inp stripe
    nets = ("inp", "inn", "outp", "outn")
    labelled = {net: [p for p in m2pins if any(s == net and p.contains(db.Point(tx, ty)) for s, tx, ty in m2t)]
                for net in nets}
    shift = 0
    if labelled["inp"] and (axis - labelled["inp"][0].center().x) % xp == 0:
        shift = max(0, (axis - labelled["inp"][0].center().x) // xp - abs(pins["inp"]))
    for net in nets:
        off = pins[net]
        x = axis + (abs(off) + shift) * (1 if off > 0 else -1) * xp
        lab = [p for p in labelled[net] if p.center().x == x and p.width() == pw and p.bottom <= ylo and p.top >= yhi]
        if not lab:
            fail("pins", f"{net}: no labelled Metal2 pin stripe of width {pw} on x={x} (spec offset {off} "
                 f"moved outward by {shift} tracks) spanning y {ylo}..{yhi}")
        else:
            gds_pins[net] = [("Metal2", lab[0])]

    # implants
    if tp["implants"]["nwell"] == "none" and not region(ly, cell, "NWell").is_empty():
        fail("nwell", "NWell drawn in an all-NMOS cell")

    # side: a rule's distance from what a kit neighbour draws past its edge
    edge_ok = {b for v in gds_pins.values() for _, b in v if b.width() == W}
    sm = side_margins(tp, rules)
    for key, m in sm.items():
        for bb in flat_boxes(ly, cell, key):
            if bb in edge_ok or (key in ("Activ", "pSD", "Cont") and any(bb.center().y == y and bb.height() <= 2 * ph for _, y in rails)):
                continue  # rails, bias rail, the ties on the row lines
            if bb.left < m or bb.right > W - m:
                fail("side", f"{key} {bb} within {m} nm of the left/right boundary")

    # line: front-end shapes away from the VSS edge lines, past what a kit row draws there
    lm = line_margins(tp, rules)
    for key, m in lm.items():
        for bb in flat_boxes(ly, cell, key):
            if any(bb.center().y == y and bb.height() <= 2 * ph for _, y in rails):
                continue  # the ties themselves
            for net, y in rails:
                if net != "VSS" or y not in (0, H):
                    continue
                if y == 0 and bb.bottom < m or y == H and bb.top > H - m:
                    fail("line", f"{key} {bb} within {m} nm of the VSS edge line y={y}")

    # LEF
    if lef:
        L = lef_macro(lef, top)
        if L["size"] != (W, H):
            fail("lef", f"LEF SIZE {L['size']} is not the outline {(W, H)}")
        if L["class"] != tp["lef_class"]:
            fail("lef", f"LEF CLASS {L['class']} is not {tp['lef_class']}")
        want_site = tp["site_name"] if tp["lef_class"] == "CORE" else None
        if L["site"] != want_site:
            fail("lef", f"LEF SITE {L['site']} is not {want_site}")
        if set(L["pins"]) != set(gds_pins):
            fail("lef", f"LEF pins {sorted(L['pins'])} are not {sorted(gds_pins)}")
        for name, rects in L["pins"].items():
            if name in gds_pins and sorted(rects) != sorted(gds_pins[name]):
                fail("lef", f"LEF pin {name} {rects} is not its GDS shapes {gds_pins[name]}")
        obs_layers = {l for l, _ in L["obs"]}
        for l in tp["obs"]["layers"]:
            if l not in obs_layers:
                fail("lef", f"no OBS on {l}")
        for name, rects in L["pins"].items():
            for l, r in rects:
                if any(ol == l and ob.overlaps(r) for ol, ob in L["obs"]):
                    fail("lef", f"OBS on {l} covers pin {name}")
        obs3 = db.Region([ob for ol, ob in L["obs"] if ol == "Metal3"])
        for net in ("inp", "inn", "outp", "outn"):
            if net not in L["pins"]:
                continue
            x = L["pins"][net][0][1].center().x
            for j in tp["obs"]["access_tracks"]:
                y = yo + j * yp
                if not (obs3 & db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty():
                    fail("lef", f"pin {net}: Metal3 OBS over its access point ({x}, {y}): no window")
    return fails


def main(argv=None):
    ap = gatelib.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--lef")

    def body():
        a = ap.parse_args(argv)
        fails = check(a.gds, a.top, a.lef)
        for k, v in sorted(fails.items()):
            print(f"  template/{k}: {v}")
        if fails:
            raise gatelib.GateFail(f"{len(fails)} check(s) failed: " +
                                   "; ".join(f"template/{k}: {v}" for k, v in sorted(fails.items())))
        return (f"{a.top} outline, rails, ties, bias track, pin tracks, implants, side and line keep-outs"
                + (", LEF" if a.lef else ""))
    gatelib.gate_main("template", body)


if __name__ == "__main__":
    main()
