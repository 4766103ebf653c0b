"""LEF-vs-GDS gate.

    $PYTHON_EXE signoff/lef_check.py --lef L --gds G --top T [--out DIR]

(a) OpenROAD reads the kit's tech LEF (libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef) and the kit's
    SITE definitions (CoreSite, from the SITE blocks of sg13g2_stdcell.lef), then L.
    Any LEFPARS / ODB error or warning while reading L fails (OpenROAD discards a whole file
    on a parse error, e.g. `MACRO name ;`), and so does a MACRO of L missing after the read.
(b) Macro T: each PIN's PORT RECT / POLYGON must lie on one GDS shape of the same layer (the
    layer's drawing purpose, through the kit's sg13g2.map) that carries a label with the pin's
    name (the map's NAME layer, where the kit LVS reads labels). A pin moved off its shape fails.
(c) SIZE equals the GDS prBoundary outline when the cell has one; ORIGIN and the FOREIGN offset
    must be 0 0 (other offsets are not supported here and fail rather than be guessed).
(d) The other way: every labelled GDS pin of T -- a text of T itself (not of a sub-cell) on a
    label layer of the kit's map (NAME Metal1/PIN 8/25, Metal2 10/25, Metal3 30/25, Metal4 50/25,
    Metal5 67/25, TopMetal1 126/25, TopMetal2 134/25) that lies on a drawn shape of its metal, so
    that it names a net of T -- must be a PIN of the macro, with a PORT shape on that layer lying
    on the labelled shape. A LEF that drops a pin (e.g. vbias) fails. A label on no shape names
    no net: it is listed as a note.
(e) OBS: the macro has an OBS with at least one shape on every metal layer the GDS cell draws
    (Metal1, Metal2 and Metal3 for the Pitail cells; Metal1 for a kit standard cell).
"""
import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gatelib as g  # noqa: E402

GATE = "lefcheck"


# ---------------------------------------------------------------- a small LEF reader

def _strip(text):
    """LEF text without comments and PROPERTYDEFINITIONS (whose `MACRO name TYPE ;` is no macro)."""
    text = re.sub(r"#[^\n]*", "", text)
    return re.sub(r"\bPROPERTYDEFINITIONS\b.*?\bEND\s+PROPERTYDEFINITIONS\b", "", text, flags=re.S)


def _tokens(text):
    text = _strip(text)
    return re.findall(r'"[^"]*"|;|[^\s;]+', text)


def _values(toks, j):
    """The numbers of a RECT / POLYGON from toks[j] up to its `;` (MASK n skipped); (values, index after)."""
    vals = []
    while toks[j] != ";":
        if toks[j] == "MASK":
            j += 2
            continue
        vals.append(_number(toks[j], "RECT / POLYGON"))
        j += 1
    return vals, j + 1


def parse_lef(path):
    """{macro: {'size':(w,h), 'origin':(x,y), 'foreign':(name,(x,y)), 'class': C, 'site': S,
    'pins':{name:[(layer, kind, coords)]}, 'obs': {layer: [(kind, coords)]}}}.
    ValueError naming the file when it ends inside a MACRO or holds a figure that is no number."""
    try:
        return parse_lef_text(pathlib.Path(path).read_text(errors="replace"))
    except ValueError as e:
        raise ValueError(f"LEF {path}: {e}") from None


def read_lef(path):
    """parse_lef() of a whole LEF file given to a gate: GateFail naming the file when it is
    missing, empty or unreadable, ends inside a MACRO, has a figure that is no number, or lacks
    its closing `END LIBRARY` (the file is cut short)."""
    text = g.read_input(path, "LEF")
    try:
        macros = parse_lef_text(text)
    except ValueError as e:
        raise g.GateFail(f"LEF {path}: {e}") from None
    toks = _tokens(text)
    if toks[-2:] != ["END", "LIBRARY"]:
        raise g.GateFail(f"LEF {path}: does not end with END LIBRARY (the file is cut short)")
    return macros


def parse_lef_text(text):
    """parse_lef() on LEF text."""
    toks = _tokens(text)
    try:
        return _parse_tokens(toks)
    except IndexError:
        raise ValueError("the text ends inside a statement (cut short)") from None


def _number(tok, what):
    try:
        return float(tok)
    except ValueError:
        raise ValueError(f"{what}: {tok!r} is not a number") from None


def _parse_tokens(toks):
    macros, i = {}, 0
    while i < len(toks):
        if toks[i] == "MACRO" and i + 1 < len(toks):
            name = toks[i + 1]
            m = macros[name] = {"size": None, "origin": (0.0, 0.0), "foreign": None, "class": None, "site": None,
                                "pins": {}, "obs": {}}
            i += 2
            pin, layer, in_port, in_obs = None, None, False, False
            while i < len(toks) and not (toks[i] == "END" and i + 1 < len(toks) and toks[i + 1] == name
                                          and pin is None and not in_obs):
                t = toks[i]
                if t in ("CLASS", "SITE") and pin is None and not in_obs:
                    m[t.lower()] = toks[i + 1]
                    i += 2
                elif t == "SIZE" and pin is None:
                    if toks[i + 2] != "BY":
                        raise ValueError(f"MACRO {name}: SIZE {toks[i + 1]} {toks[i + 2]}: BY expected")
                    m["size"] = (_number(toks[i + 1], f"MACRO {name} SIZE"), _number(toks[i + 3], f"MACRO {name} SIZE"))
                    i += 4
                elif t == "ORIGIN" and pin is None:
                    m["origin"] = (_number(toks[i + 1], f"MACRO {name} ORIGIN"), _number(toks[i + 2], f"MACRO {name} ORIGIN"))
                    i += 3
                elif t == "FOREIGN" and pin is None:
                    pt = (0.0, 0.0)
                    if i + 3 < len(toks) and toks[i + 2] != ";":
                        pt = (_number(toks[i + 2], f"MACRO {name} FOREIGN"), _number(toks[i + 3], f"MACRO {name} FOREIGN"))
                    m["foreign"] = (toks[i + 1], pt)
                    i += 2
                elif t == "PIN" and pin is None and not in_obs:
                    pin = toks[i + 1]
                    m["pins"].setdefault(pin, [])
                    i += 2
                elif t == "OBS" and pin is None:
                    in_obs, layer = True, None
                    i += 1
                elif t == "PORT":
                    in_port, layer = True, None
                    i += 1
                elif t == "END" and in_port:
                    in_port = False
                    i += 1
                elif t == "END" and in_obs:
                    in_obs = False
                    i += 1
                elif t == "END" and pin is not None and i + 1 < len(toks) and toks[i + 1] == pin:
                    pin = None
                    i += 2
                elif t == "LAYER" and (in_port or in_obs):
                    layer = toks[i + 1]
                    if in_obs:
                        m["obs"].setdefault(layer, [])
                    i += 2
                elif t in ("RECT", "POLYGON") and in_obs and layer is not None:
                    vals, i = _values(toks, i + 1)
                    m["obs"][layer].append((t, vals))
                elif t in ("RECT", "POLYGON") and in_port and pin is not None:
                    vals, i = _values(toks, i + 1)
                    m["pins"][pin].append((layer, t, vals))
                else:
                    i += 1
            if i >= len(toks):
                raise ValueError(f"MACRO {name} has no END {name} (the text is cut short)")
            i += 2
        else:
            i += 1
    return macros


# ---------------------------------------------------------------- (a) OpenROAD

def openroad_read(lef, out):
    tech = g.kit() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    names = re.findall(r"^\s*MACRO\s+([^\s;]+)", _strip(pathlib.Path(lef).read_text(errors="replace")), re.M)
    # the kit's sites (CoreSite, ...) are defined in its stdcell LEF, not in the tech LEF: read
    # them from there (only the SITE blocks, so a kit macro under test is not read twice)
    stdlef = g.kit() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    std = stdlef.read_text(errors="replace")
    blocks = [m.group(0) for m in re.finditer(r"^SITE\s+(\S+)\s*\n.*?^END\s+\1\s*$", std, re.M | re.S)]
    if not blocks:
        raise g.GateFail(f"no SITE in {stdlef}")
    head = re.search(r"^VERSION[^\n]*\n", std, re.M)
    site_lef = out / "kit_sites.lef"
    site_lef.write_text((head.group(0) if head else "VERSION 5.8 ;\n") + "\n".join(blocks) + "\nEND LIBRARY\n")
    tcl = out / "read_lef.tcl"
    lines = [f"read_lef {{{tech}}}", f"read_lef {{{site_lef}}}", 'puts "=== pitail: tech read"',
             f"read_lef {{{pathlib.Path(lef).resolve()}}}", "set db [ord::get_db]"]
    for n in names:
        lines.append(f'if {{[$db findMaster {{{n}}}] ne "NULL" && [$db findMaster {{{n}}}] ne ""}} '
                     f'{{ puts "=== pitail: found {n}" }} else {{ puts "=== pitail: missing {n}" }}')
    tcl.write_text("\n".join(lines) + "\n")
    log = out / "openroad.log"
    rc, secs = g.run(["openroad", "-no_init", "-no_splash", "-exit", tcl], log)
    text = log.read_text(errors="replace")
    problems = []
    if "=== pitail: tech read" not in text:
        problems.append("the kit tech LEF did not read")
    after = text.split("=== pitail: tech read", 1)[-1]
    for ln in after.splitlines():
        if re.search(r"\[(ERROR|WARNING)\s|LEFPARS|^Error", ln):
            problems.append(ln.strip())
    if not names:
        problems.append(f"no MACRO in {lef}")
    for n in names:
        if f"=== pitail: found {n}" not in text:
            problems.append(f"macro {n} missing after read")
    if rc != 0 and not problems:
        problems.append(f"openroad exit {rc}")
    return problems, names, secs


# ---------------------------------------------------------------- (b) pins on labelled shapes

def pin_check(macro, ly, cell):
    import klayout.db as db
    lmap = g.lef_layer_map()
    dbu = ly.dbu
    problems, n_shapes = [], 0
    cache = {}
    for pin, shapes in macro["pins"].items():
        if not shapes:
            problems.append(f"pin {pin}: no PORT shape")
        for layer, kind, vals in shapes:
            if layer not in lmap or "shape" not in lmap[layer] or "label" not in lmap[layer]:
                problems.append(f"pin {pin}: LEF layer {layer} has no drawing/label layer in the kit map")
                continue
            if layer not in cache:
                polys = g.region(ly, cell, lmap[layer]["shape"]).merged()
                cache[layer] = (polys, g.texts(ly, cell, lmap[layer]["label"]))
            polys, labels = cache[layer]
            pts = [p for s, p in labels if s == pin]
            probe = db.Region()
            for p in pts:
                probe.insert(db.Box(round(p.x / dbu) - 1, round(p.y / dbu) - 1, round(p.x / dbu) + 1, round(p.y / dbu) + 1))
            carrying = polys.interacting(probe) if pts else db.Region()
            if (kind == "RECT" and len(vals) != 4) or (kind == "POLYGON" and (len(vals) < 6 or len(vals) % 2)):
                problems.append(f"pin {pin}: malformed {kind} {vals}")
                continue
            if kind == "RECT":
                x1, y1, x2, y2 = vals
                shape = db.Region(db.DBox(x1, y1, x2, y2).to_itype(dbu))
                desc = f"RECT {x1} {y1} {x2} {y2}"
            else:
                shape = db.Region(db.DPolygon([db.DPoint(vals[k], vals[k + 1])
                                               for k in range(0, len(vals), 2)]).to_itype(dbu))
                desc = f"POLYGON {' '.join(str(v) for v in vals)}"
            n_shapes += 1
            if not pts:
                problems.append(f"pin {pin}: no label '{pin}' on {layer} ({lmap[layer]['label']}) in the GDS")
            elif not (shape - carrying).is_empty():
                under = "not on any shape" if (shape & polys).is_empty() else "not within one shape"
                problems.append(f"pin {pin} {layer} {desc}: {under} of {layer} carrying label '{pin}'")
    return problems, n_shapes


def _lef_shape(kind, vals, dbu):
    import klayout.db as db
    if kind == "RECT":
        return db.Region(db.DBox(*vals).to_itype(dbu))
    return db.Region(db.DPolygon([db.DPoint(vals[k], vals[k + 1]) for k in range(0, len(vals), 2)]).to_itype(dbu))


def label_check(macro, ly, cell):
    """(d): (problems, notes, number of labelled pins) -- every labelled GDS pin of the cell is a LEF
    pin with a PORT shape on the labelled shape."""
    import klayout.db as db
    lmap = g.lef_layer_map()
    dbu = ly.dbu
    problems, notes, n = [], [], 0
    lower = {p.lower(): p for p in macro["pins"]}
    for layer, ent in lmap.items():
        if "label" not in ent or "shape" not in ent:
            continue
        li = ly.find_layer(*ent["label"])
        if li is None:
            continue
        polys = None
        for s in cell.shapes(li).each():
            if not s.is_text():
                continue
            name, x, y = s.text.string, s.text.x, s.text.y
            if polys is None:
                polys = g.region(ly, cell, ent["shape"]).merged()
            carrying = polys.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
            where = f"{layer} ({ent['label'][0]}/{ent['label'][1]}) at ({x * dbu:g}, {y * dbu:g})"
            if carrying.is_empty():
                notes.append(f"label '{name}' on {where} lies on no {layer} shape: names no net")
                continue
            n += 1
            if name not in macro["pins"]:
                hint = f" (LEF has '{lower[name.lower()]}')" if name.lower() in lower else ""
                problems.append(f"labelled GDS pin '{name}' on {where} is not a LEF pin{hint}")
                continue
            on = [(k, v) for lyr, k, v in macro["pins"][name] if lyr == layer]
            if not any((_lef_shape(k, v, dbu) - carrying).is_empty() for k, v in on):
                problems.append(f"labelled GDS pin '{name}' on {where}: no PORT shape of LEF pin {name} on "
                                f"{layer} lies on the labelled shape ({len(on)} {layer} shape(s) elsewhere)")
    return problems, notes, n


def obs_check(macro, ly, cell):
    """(e): problems -- an OBS shape on every metal layer the GDS cell draws."""
    lmap = g.lef_layer_map()
    problems, layers = [], []
    for layer, ent in lmap.items():
        if not re.fullmatch(r"Metal\d|TopMetal\d", layer) or "shape" not in ent:
            continue
        if g.region(ly, cell, ent["shape"]).is_empty():
            continue
        layers.append(layer)
        if not macro["obs"].get(layer):
            problems.append(f"OBS missing on {layer} (the GDS draws {layer})" if macro["obs"] else
                            f"OBS missing: no OBS at all (the GDS draws {layer})")
    return problems, layers


def gate(lef, gds, top, out=None):
    lef = pathlib.Path(lef).resolve()
    macros = read_lef(lef)
    ly, cell = g.read_layout(gds, top)
    out = g.run_dir(out or g.ROOT / "build" / "lef_check" / top)
    problems, names, secs = openroad_read(lef, out)
    if top not in macros:
        problems.append(f"no MACRO {top} in {lef.name} (macros: {sorted(macros)})")
        n_shapes = 0
    else:
        m = macros[top]
        if m["origin"] != (0.0, 0.0):
            problems.append(f"ORIGIN {m['origin']}: only 0 0 is supported")
        if m["foreign"] is None or m["foreign"][0] != top or m["foreign"][1] != (0.0, 0.0):
            problems.append(f"FOREIGN {m['foreign']}: want {top} 0 0")
        box = g.outline(ly, cell)
        if m["size"] is None:
            problems.append("no SIZE")
        elif box is not None and (abs(m["size"][0] - box.width()) > ly.dbu / 2 or
                                  abs(m["size"][1] - box.height()) > ly.dbu / 2 or
                                  abs(box.left) > ly.dbu / 2 or abs(box.bottom) > ly.dbu / 2):
            problems.append(f"SIZE {m['size'][0]} BY {m['size'][1]} vs GDS prBoundary {box}")
        pp, n_shapes = pin_check(m, ly, cell)
        problems += pp
        lp, notes, n_labels = label_check(m, ly, cell)
        problems += lp
        for s in notes:
            print("  note: " + s)
        op, obs_layers = obs_check(m, ly, cell)
        problems += op
    for p in problems:
        print("  " + p)
    if problems:
        raise g.GateFail(f"{len(problems)} problem(s) in {lef.name}: {problems[0]}")
    return (f"{lef.name}: OpenROAD read {len(names)} macro(s) cleanly ({secs:.1f} s); "
            f"{len(macros[top]['pins'])} pins, {n_shapes} port shapes on labelled GDS shapes; "
            f"{n_labels} labelled GDS pins all LEF pins on their shapes; OBS on {', '.join(obs_layers) or '-'}")


def main(argv=None):
    ap = g.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", help="run folder (default build/lef_check/<top>)")

    def body():
        a = ap.parse_args(argv)
        return gate(a.lef, a.gds, a.top, a.out)
    g.gate_main(GATE, body)


if __name__ == "__main__":
    main()
