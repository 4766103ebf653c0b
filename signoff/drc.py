"""DRC gate: the kit's run_drc.py (all rule tables, --no_density), items counted from its lyrdb.

    $PYTHON_EXE signoff/drc.py --gds G --top T --out DIR [--threads 1|2]

Runs `run_drc.py --no_density --mp=1 --density_thr=N` (one process, N threads) into DIR,
loads DIR/*.lyrdb with klayout.rdb, prints every rule with its count and the first locations
(um, the cell they are in), and fails if the count exceeds spec limits.drc_errors.
The kit's exit status is cross-checked: a run that failed without a report, or a report that
does not list the decks run (main, sg13g2_maximal), fails the gate as a tool error.

Every rule table ran, or the gate fails (verify_run): the tables are listed at run time from the
kit's own deck folder (every rule_decks/<group>/*.drc, each included by ihp-sg13g2.drc), and for
each one the main deck's log holds the line the table logs when it starts and the lyrdb holds at
least one category of its rules; the main deck logged each of its switches at the value that
checks everything (FEOL, BEOL, OFFGRID, ANGLE, PIN, FORBIDDEN, RECOMMENDED, CONNECTIVITY_RULES
enabled, PreCheck DRC not) and its closing line; sg13g2_maximal logged its closing line and every
rule it outputs is a category of the lyrdb; the run_drc.py command was given no option that drops
rules. A table the gate cannot read (no start line, no rule name) fails it too. So a run given
--no_feol, --no_beol, --no_offgrid, --no_angle, --no_recommended, --precheck_drc,
--disable_extra_rules or --table, or a deck that stopped early, fails naming what did not run.
"""
import argparse
import json
import pathlib
import re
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


# ---------------------------------------------------------------- did every rule table run?

MAIN_DECK = "ihp-sg13g2.drc"
MAXIMAL = "sg13g2_maximal"
# decks beside the tables in rule_decks/ that the gate does not run, and why (anything else there
# that the main deck does not include is a deck the gate does not know: it fails)
NOT_RUN = {"density": "--no_density: fill density is a chip-level check, a cell is not filled",
           "antenna": "the kit runs it only when asked (--antenna)"}
# the main deck's switches (`<label> enabled: <value>` in its log) at the value that checks every
# rule; a switch the deck logs that is not here fails the gate (it cannot tell what it does)
SWITCHES = {"FEOL": "true", "BEOL": "true", "OFFGRID": "true", "ANGLE": "true", "PIN": "true",
            "FORBIDDEN": "true", "RECOMMENDED": "true", "PreCheck DRC": "false", "CONNECTIVITY_RULES": "true"}
# run_drc.py options that drop rules or decks (the gate's own --no_density aside)
DROPPING = re.compile(r"^--(no_(?!density\b)\w+|disable_extra_rules|precheck_drc|table|\w+_only)\b")
_START = re.compile(r"""logger\.info\(\s*(['"])(Starting [^'"]*)\1\s*\)""")
_OUTPUT = re.compile(r"""\.output\(\s*(['"])(.*?)\1""", re.S)
_DONE_MAIN = "KLayout DRC run for tables 'main' completed"
_DONE_MAXIMAL = "KLayout DRC run for maximum ruleSet completed"


def _name_rx(name):
    """A rule name as the deck writes it (`M#{met_no}.a`) -> a regex for the names it outputs."""
    return re.compile("^" + re.sub(r"\\#\\\{.*?\\\}", ".+", re.escape(name)) + "$")


def kit_drc_dir():
    return g.kit_klayout_tech() / "drc"


def kit_tables(drc_dir=None):
    """Every rule table of the kit's deck, read from its folder at run time: one dict per
    rule_decks/<group>/*.drc (name as run_drc.py derives it, group, file, the line it logs when
    it starts, the names of the rules it outputs, as regexes). GateFail when the folder lists no
    table, or a table cannot be checked (no start line, no rule name, not included by the main deck)."""
    d = pathlib.Path(drc_dir or kit_drc_dir())
    decks = d / "rule_decks"
    main = d / MAIN_DECK
    if not main.is_file() or not decks.is_dir():
        raise g.GateFail(f"tool error: no kit deck {main} or no {decks}: the rule tables cannot be listed")
    included = set(re.findall(r"^#\s*%include\s+(\S+)\s*$", main.read_text(errors="replace"), re.M))
    tables, bad = [], []
    for f in sorted(decks.glob("*/*.drc")):
        rel = f.relative_to(d).as_posix()
        parts = f.stem.split("_")
        name = "_".join(parts[2:]) if len(parts) >= 3 else f.stem
        text = f.read_text(errors="replace")
        starts = [m.group(2) for m in _START.finditer(text)]
        outs = [m.group(2) for m in _OUTPUT.finditer(text)]
        if rel not in included:
            bad.append(f"{rel} is not included by {MAIN_DECK}")
        elif not starts:
            bad.append(f"{rel} logs no `Starting ...` line")
        elif not outs:
            bad.append(f"{rel} outputs no rule")
        tables.append({"name": name, "group": f.parent.name, "file": rel, "start": starts[0] if starts else None,
                       "rules": sorted(set(outs)), "rx": [_name_rx(o) for o in sorted(set(outs))]})
    if bad:
        raise g.GateFail("tool error: cannot tell whether every rule table ran: " + "; ".join(bad))
    if not tables:
        raise g.GateFail(f"tool error: no rule table under {decks}/*/: the rule tables cannot be listed")
    return tables


def kit_decks(drc_dir=None):
    """The decks beside the tables (rule_decks/*.drc): {name: rule names it outputs} of those the
    gate runs (sg13g2_maximal). GateFail on one the gate does not know."""
    d = pathlib.Path(drc_dir or kit_drc_dir())
    main_text = (d / MAIN_DECK).read_text(errors="replace")
    out, unknown = {}, []
    for f in sorted((d / "rule_decks").glob("*.drc")):
        if f"rule_decks/{f.name}" in main_text or f.stem in NOT_RUN:
            continue  # included by the main deck (layer definitions), or not run by design
        if f.stem != MAXIMAL:
            unknown.append(f.name)
            continue
        out[f.stem] = sorted({m.group(2) for m in _OUTPUT.finditer(f.read_text(errors="replace"))})
    if unknown:
        raise g.GateFail(f"tool error: the kit's rule_decks/ holds deck(s) the gate does not know: {', '.join(unknown)}")
    if MAXIMAL not in out or not out[MAXIMAL]:
        raise g.GateFail(f"tool error: no rule_decks/{MAXIMAL}.drc with rules in {d}")
    return out


def _categories(lyrdb):
    import klayout.db  # noqa: F401
    import klayout.rdb as rdb
    db_ = rdb.ReportDatabase("")
    try:
        db_.load(str(lyrdb))
    except RuntimeError as e:
        raise g.GateFail(f"tool error: {lyrdb} does not load: {str(e).splitlines()[0]}") from None
    return [c.name().strip("'") for c in db_.each_category()]


def verify_run(out, gds, top, lyrdb, drc_dir=None):
    """Did the kit run in folder out check every rule table and deck? Returns (tables, decks)
    checked; GateFail naming each table or deck that did not run (or what could not be read)."""
    out = pathlib.Path(out)
    stem = pathlib.Path(gds).stem
    tables = kit_tables(drc_dir)
    decks = kit_decks(drc_dir)
    # the command run_drc.py was given
    cmd_log = out / "run_drc.out"
    first = cmd_log.read_text(errors="replace").split("\n", 1)[0] if cmd_log.is_file() else ""
    if not first.startswith("$ "):
        raise g.GateFail(f"tool error: {cmd_log} does not start with the command run: cannot tell what was checked")
    dropped = [a for a in first[2:].split() if DROPPING.match(a)]
    # the main deck's log: switches, each table's start, its end
    main_log = out / f"{stem}_{top}_main.log"
    if not main_log.is_file():
        raise g.GateFail(f"tool error: no main deck log {main_log}: cannot tell which rule tables ran")
    text = main_log.read_text(errors="replace")
    problems = []
    labels = re.findall(r'logger\.info\("(.+?) enabled: #\{', (pathlib.Path(drc_dir or kit_drc_dir()) / MAIN_DECK)
                        .read_text(errors="replace"))
    for label in labels:
        want = SWITCHES.get(label)
        got = re.findall(rf": {re.escape(label)} enabled: (\w+)", text)
        if want is None:
            problems.append(f"the main deck logs a switch the gate does not know ({label})")
        elif not got:
            problems.append(f"no `{label} enabled:` line in {main_log.name}")
        elif got[-1] != want:
            problems.append(f"{label} enabled: {got[-1]} (the gate needs {want})")
    lines = set(re.findall(r"^.*?: Memory Usage \(\d+K\) : (.*)$", text, re.M))
    cats = _categories(lyrdb)
    deck_rules = {r for rules in decks.values() for r in rules}
    not_started, not_reported, not_run = [], [], []
    for t in tables:
        own = [c for c in cats if c not in deck_rules and any(rx.match(c) for rx in t["rx"])]
        where = t["file"].split("/", 1)[1]
        if t["start"] not in lines:
            not_started.append(f"{t['name']} ({where})")
        elif not own:
            not_reported.append(f"{t['name']} ({where}: none of {', '.join(t['rules'][:4])}"
                                f"{' ...' if len(t['rules']) > 4 else ''})")
    if not_started:
        not_run.append(f"{', '.join(not_started)}: no start line in {main_log.name}")
    if not_reported:
        not_run.append(f"{', '.join(not_reported)}: no rule of the table in {pathlib.Path(lyrdb).name}")
    if not any(ln.startswith(_DONE_MAIN) for ln in lines):
        problems.append(f"{main_log.name} has no closing line `{_DONE_MAIN} ...` (the deck stopped early)")
    for deck, rules in decks.items():
        dlog = out / f"{stem}_{top}_{deck}.log"
        dtext = dlog.read_text(errors="replace") if dlog.is_file() else ""
        if not dlog.is_file():
            not_run.append(f"deck {deck} (no {dlog.name})")
            continue
        if _DONE_MAXIMAL not in dtext:
            problems.append(f"{dlog.name} has no closing line `{_DONE_MAXIMAL} ...` (the deck stopped early)")
        missing = [r for r in rules if r not in set(cats)]
        if missing:
            not_run.append(f"deck {deck}: {len(missing)} of its {len(rules)} rules not in {pathlib.Path(lyrdb).name} "
                           f"({', '.join(missing[:6])}{' ...' if len(missing) > 6 else ''})")
    if not_run or problems or dropped:
        msg = []
        if not_run:
            n_t = len(not_started) + len(not_reported)
            msg.append(f"{n_t} rule table(s) of the kit's deck did not run: " + "; ".join(not_run))
        msg += problems
        if dropped:
            msg.append(f"run_drc.py was given {' '.join(dropped)}")
        raise g.GateFail("tool error: " + "; ".join(msg) + f" (see {out})")
    return [t["name"] for t in tables], sorted(decks)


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
    for rule, items in sorted(per_rule.items()):
        locs = "; ".join(_loc(it, top) for it in items[:SHOW])
        more = f" ... +{len(items) - SHOW}" if len(items) > SHOW else ""
        print(f"  {rule}: {len(items)}  at {locs}{more}")
    # every rule table and deck of the kit ran (else the count says nothing): GateFail naming them
    tables, decks = verify_run(out, gds, top, dbs[0])
    if (rc == 0) != (n == 0):
        raise g.GateFail(f"tool error: kit DRC exit {rc} but {n} items in {dbs[0].name}")
    (out / "drc_summary.json").write_text(json.dumps(
        {"gds": str(gds), "top": top, "lyrdb": str(dbs[0]), "count": n, "seconds": round(secs, 2),
         "tables": tables, "decks": decks, "rules": per_rule}, indent=1))
    return n, per_rule, secs, dbs[0]


def gate(gds, top, out, threads=1):
    limit = g.spec.load()["limits"]["drc_errors"]
    n, per_rule, secs, lyrdb = check(gds, top, out, threads)
    _, line = summary_line(per_rule)
    if n > limit:
        raise g.GateFail(f"{line} > limit {limit} in {top} ({lyrdb})")
    return (f"{line} <= limit {limit} in {top}, all {len(kit_tables())} rule tables and {MAXIMAL} ran, "
            f"kit DRC {secs:.1f} s")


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
