"""Template gate: the cell is where the spec says, in its GDS and in its LEF.

    python signoff/template.py --gds G --top T --lef L

Checks, from spec/pitail.toml [template]:
  outline     prBoundary is (0, 0, W, H): H the cell height, W an (odd) number of sites
  rails       Metal1 pin shapes VSS and VDD of the rail width, edge to edge, on their y, labelled
  bias        the Metal3 bias rail on its track, edge to edge, of its width, labelled vbias
  pins        each differential pin a Metal2 stripe on its track (offset from the mirror axis),
              of the pin width, spanning the pin tracks, labelled
  nwell       none drawn
  psd         every pSD shape at least psd_edge_margin from the left and right boundary
  margin      every shape but the rails and the bias rail at least cell_margin inside
  tap         a ptap1 (Substrate, pSD, Activ of the tap size) at each tap position
  lef         SIZE is W x H; the pins are exactly these names, each PIN RECT a GDS pin shape
Prints one line per check; exits 1 naming each check that failed (`FAIL template/<check>`).
"""
import argparse
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
import pitail_spec as spec  # noqa: E402

LAYERS = {  # kit layer numbers by name, as the kit's layer map gives them
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Substrate": (40, 0),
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


def parse_lef(text):
    """SIZE and each PIN's (layer, rect) list, from a LEF macro."""
    size = None
    pins = {}
    cur = None
    layer = None
    in_obs = False
    for raw in text.splitlines():
        t = raw.strip().rstrip(";").split()
        if not t:
            continue
        if t[0] == "SIZE":
            size = (nm(float(t[1])), nm(float(t[3])))
        elif t[0] == "PIN":
            cur = t[1]
            pins[cur] = []
        elif t[0] == "OBS":
            in_obs, cur = True, None
        elif t[0] == "END" and len(t) > 1 and cur is not None and t[1] == cur:
            cur = None
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT" and cur is not None and not in_obs:
            x0, y0, x1, y1 = (nm(float(v)) for v in t[1:5])
            pins[cur].append((layer, db.Box(x0, y0, x1, y1)))
    return size, pins


def check(gds, top, lef):
    sp = spec.load()
    tp = sp["template"]
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    if cell is None:
        return {"outline": f"no cell {top} in {gds}"}
    fails = {}

    def fail(k, msg):
        fails.setdefault(k, msg)

    bad_layers = kit_layers_agree()
    if bad_layers:
        fail("layers", f"layer numbers disagree with the kit's map: {bad_layers}")

    # outline
    H = nm(tp["height"])
    site = nm(tp["site"])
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
    elif tp["site_count_odd"] and (W // site) % 2 == 0:
        fail("outline", f"width {W // site} sites is even (the axis must be a track)")
    axis = W // 2

    # rails
    rw = nm(tp["rails"]["width"])
    m1pins = flat_boxes(ly, cell, "Metal1.pin")
    m1 = region(ly, cell, "Metal1")
    m1t = texts(ly, cell, "Metal1.text")
    for net, y in (("VSS", nm(tp["rails"]["vss_y"])), ("VDD", nm(tp["rails"]["vdd_y"]))):
        want = db.Box(0, y - rw // 2, W, y - rw // 2 + rw)
        if want not in m1pins:
            fail("rails", f"no Metal1 pin shape {want} for {net}")
        if not (db.Region(want) - m1).is_empty():
            fail("rails", f"{net} rail {want} not covered by Metal1")
        if not any(s == net and want.contains(db.Point(x, yy)) for s, x, yy in m1t):
            fail("rails", f"no {net} label on its rail")

    # bias rail
    bias = tp["bias"]
    by = nm(tp["y_offset"]) + bias["track"] * nm(tp["y_pitch"])
    bw = nm(bias["width"])
    want = db.Box(0, by - bw // 2, W, by - bw // 2 + bw)
    m3pins = flat_boxes(ly, cell, "Metal3.pin")
    if want not in m3pins:
        fail("bias", f"no Metal3 bias rail {want} on track {bias['track']} (Metal3 pins: {m3pins})")
    elif not (db.Region(want) - region(ly, cell, "Metal3")).is_empty():
        fail("bias", "bias rail pin not covered by Metal3")
    elif not any(s == bias["net"] and want.contains(db.Point(x, y)) for s, x, y in texts(ly, cell, "Metal3.text")):
        fail("bias", f"no {bias['net']} label on the bias rail")

    # differential pins
    pins = tp["pins"]
    xp, xo, yp, yo = nm(tp["x_pitch"]), nm(tp["x_offset"]), nm(tp["y_pitch"]), nm(tp["y_offset"])
    if (axis - xo) % xp:
        fail("pins", "the mirror axis is not on a Metal2 track")
    pw = nm(pins["width"])
    m2pins = flat_boxes(ly, cell, "Metal2.pin")
    m2t = texts(ly, cell, "Metal2.text")
    ylo, yhi = yo + pins["track_lo"] * yp, yo + pins["track_hi"] * yp
    gds_pins = {}
    for net in ("inp", "inn", "outp", "outn"):
        x = axis + pins[net] * xp
        cands = [p for p in m2pins if p.center().x == x and p.width() == pw and p.bottom <= ylo and p.top >= yhi]
        lab = [p for p in cands if any(s == net and p.contains(db.Point(tx, ty)) for s, tx, ty in m2t)]
        if not lab:
            fail("pins", f"{net}: no labelled Metal2 pin stripe of width {pw} on x={x} spanning y {ylo}..{yhi}")
        else:
            gds_pins[net] = ("Metal2", lab[0])
    for net, y in (("VSS", nm(tp["rails"]["vss_y"])), ("VDD", nm(tp["rails"]["vdd_y"]))):
        gds_pins[net] = ("Metal1", db.Box(0, y - rw // 2, W, y - rw // 2 + rw))
    gds_pins[bias["net"]] = ("Metal3", want)

    # implants
    if tp["implants"]["nwell"] == "none" and not region(ly, cell, "NWell").is_empty():
        fail("nwell", "NWell drawn in an all-NMOS cell")
    pm = nm(tp["implants"]["psd_edge_margin"])
    for p in region(ly, cell, "pSD").each():
        bb = p.bbox()
        if bb.left < pm or bb.right > W - pm:
            fail("psd", f"pSD {bb} within {pm} nm of the left/right boundary")

    # margin
    cm = nm(tp["cell_margin"])
    edge_ok = {b for _, b in gds_pins.values() if b.width() == W}
    for key in ("Activ", "pSD", "Metal1", "Metal2", "Metal3"):
        for bb in flat_boxes(ly, cell, key):
            if bb in edge_ok:
                continue
            if bb.left < cm or bb.right > W - cm:
                fail("margin", f"{key} {bb} within {cm} nm of the left/right boundary")

    # taps
    tw, tl = nm(tp["tap"]["w"]), nm(tp["tap"]["l"])
    subs = flat_boxes(ly, cell, "Substrate")
    act = flat_boxes(ly, cell, "Activ")
    psd = region(ly, cell, "pSD")
    for dx, dy in tp["tap"]["positions"]:
        want_t = db.Box(axis + nm(dx), nm(tp["rails"]["vss_y"]) + nm(dy), axis + nm(dx) + tw, nm(tp["rails"]["vss_y"]) + nm(dy) + tl)
        if want_t not in subs or want_t not in act or not (db.Region(want_t) - psd).is_empty():
            fail("tap", f"no ptap1 at {want_t}")

    # LEF
    if lef:
        size, lpins = parse_lef(pathlib.Path(lef).read_text())
        if size != (W, H):
            fail("lef", f"LEF SIZE {size} is not the outline {(W, H)}")
        if set(lpins) != set(gds_pins):
            fail("lef", f"LEF pins {sorted(lpins)} are not {sorted(gds_pins)}")
        for name, rects in lpins.items():
            if name not in gds_pins:
                continue
            layer, box = gds_pins[name]
            if rects != [(layer, box)]:
                fail("lef", f"LEF pin {name} {rects} is not its GDS shape {layer} {box}")
    return fails


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--lef")
    a = ap.parse_args()
    fails = check(a.gds, a.top, a.lef)
    for k, v in sorted(fails.items()):
        print(f"FAIL template/{k}: {v}")
    if fails:
        return 1
    print(f"PASS template: {a.top} outline, rails, bias track, pin tracks, implants, taps" + (", LEF" if a.lef else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
