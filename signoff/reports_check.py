"""Reports gate: the committed datasheet and unmet list are what the benches and the tree give now.

    python signoff/reports_check.py --datasheet reports/datasheet.tsv --fresh build/reports/datasheet.tsv
    python signoff/reports_check.py --unmet reports/unmet.tsv --fresh-unmet build/reports/unmet.tsv

(either pair, or both at once). Each committed figure must lie within spec limits.views_rel of the
regenerated one; the two unmet lists (the figures not met and the deliverables not built,
signoff/deliverables.py) must hold the same (item, corner, figure) rows.
Each file is read before anything is compared, and the gate fails naming the file, the row and
the column of:
  - a file missing, empty or not text; no column line; a row with another number of cells than
    the column line has (a file cut short); the same row twice;
  - datasheet: no figure row at all; a figure (every column after cell and corner) that is not a
    finite number (nan, inf, empty, `missing` or any other text); the two datasheets' column
    lines or their (cell, corner) rows differ;
  - unmet list: a figure row (corner not `-`) whose measured value is not a finite number or
    whose stated limit (`>= a`, `<= b`, `[a, b]`) is not finite numbers.
`make reports` rewrites the committed files. Ends with one line, `PASS reports: ...` (exit 0) or
`FAIL reports: ...` naming each difference (exit 1; each also on a line of its own above it).
"""
import csv
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "spec"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import pitail_spec as spec  # noqa: E402
import gatelib as g  # noqa: E402

GATE = "reports"
UNMET_HEAD = ["item", "corner", "figure", "stated", "measured"]
NONE = "-"          # a deliverable row's corner (signoff/deliverables.py)
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STATED = [re.compile(rf"^(>=|<=) ({_NUM})$"), re.compile(rf"^\[({_NUM}), ({_NUM})\]$")]


def rows(path):
    """The rows of a TSV (lines that are blank or start with `#` skipped), as lists of cells."""
    text = g.read_input(path, "report")
    return [r for r in csv.reader((ln for ln in text.splitlines() if ln.strip() and not ln.startswith("#")),
                                  delimiter="\t")]


def number(s):
    """A finite number, or None (nan, inf, empty, text)."""
    try:
        x = float(s)
    except (TypeError, ValueError):
        return None
    return x if math.isfinite(x) else None


def read_datasheet(path):
    """(column names, {(cell, corner): row}, problems) of a datasheet: a column line starting
    `cell corner`, at least one figure row, every row as long as the column line, each (cell,
    corner) once, every figure a finite number."""
    rs = rows(path)
    if not rs:
        return [], {}, [f"{path}: no column line (nothing but comments)"]
    head, body = rs[0], rs[1:]
    bad = []
    if head[:2] != ["cell", "corner"] or len(head) < 3:
        bad.append(f"{path}: column line {head} does not start with cell, corner and name a figure")
    if not body:
        bad.append(f"{path}: no figure rows (a column line and no cell)")
    table = {}
    for k, r in enumerate(body, 1):
        where = f"{path} row {k} ({' '.join(r[:2]) or 'empty'})"
        if len(r) != len(head):
            bad.append(f"{where}: {len(r)} cells, the column line has {len(head)} (cut short?)")
            continue
        key = (r[0], r[1])
        if key in table:
            bad.append(f"{where}: {key[0]} {key[1]} twice")
            continue
        table[key] = r
        for col, v in zip(head[2:], r[2:]):
            if number(v) is None:
                bad.append(f"{path}: {key[0]} {key[1]} {col} {v!r} is not a finite number")
    return head, table, bad


def compare_datasheet(old, new, rel):
    ho, mo, bad = read_datasheet(old)
    hn, mn, bad_n = read_datasheet(new)
    bad += bad_n
    if ho != hn:
        bad.append(f"datasheet columns differ: {ho} vs {hn}")
        return bad
    if set(mo) != set(mn):
        bad.append(f"datasheet rows differ: committed only {sorted(set(mo) - set(mn))}, "
                   f"now only {sorted(set(mn) - set(mo))}")
    for k in sorted(set(mo) & set(mn)):
        for col, a, b in zip(ho[2:], mo[k][2:], mn[k][2:]):
            x, y = number(a), number(b)
            if x is None or y is None:
                continue            # named above
            if abs(x - y) > rel * max(abs(x), abs(y)):
                bad.append(f"{k} {col}: committed {a}, now {b} (more than {rel:.0%} apart)")
    return bad


def read_unmet(path):
    """({(item, corner, figure)}, problems) of an unmet list: its `#` column line first, every row
    five cells, each key once; a figure row's measured value and stated limit finite numbers."""
    text = g.read_input(path, "unmet list")
    lines = [ln for ln in text.splitlines() if ln.strip()]
    bad = []
    if not lines or lines[0].lstrip("# ").split("\t") != UNMET_HEAD or not lines[0].startswith("#"):
        bad.append(f"{path}: the first line is not the column line '# {' '.join(UNMET_HEAD)}'")
    keys = set()
    for k, r in enumerate(rows(path), 1):
        where = f"{path} row {k} ({' '.join(r[:3]) or 'empty'})"
        if len(r) != len(UNMET_HEAD):
            bad.append(f"{where}: {len(r)} cells, {len(UNMET_HEAD)} expected (cut short?)")
            continue
        key = tuple(r[:3])
        if key in keys:
            bad.append(f"{where}: twice")
        keys.add(key)
        if r[1] != NONE:          # a figure not met: the limit and the measured value are numbers
            if number(r[4]) is None:
                bad.append(f"{path}: {' '.join(key)} measured {r[4]!r} is not a finite number")
            m = next((m for m in (p.match(r[3]) for p in STATED) if m), None)
            if m is None or any(number(x) is None for x in m.groups() if x not in ("<=", ">=")):
                bad.append(f"{path}: {' '.join(key)} stated {r[3]!r} is not a finite limit (>= a, <= b, [a, b])")
    return keys, bad


def compare_unmet(old, new):
    # the unmet list's column names are on a `#` line: every row is a figure not met or a
    # deliverable not built (item, corner, figure: a deliverable's corner is `-`)
    ko, bad = read_unmet(old)
    kn, bad_n = read_unmet(new)
    bad += bad_n
    if ko != kn:
        bad.append(f"unmet list differs: committed only {sorted(ko - kn)}, now only {sorted(kn - ko)}")
    return bad


def main(argv=None):
    ap = g.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--datasheet")
    ap.add_argument("--fresh")
    ap.add_argument("--unmet")
    ap.add_argument("--fresh-unmet")

    def body():
        a = ap.parse_args(argv)
        pairs = [(a.datasheet, a.fresh), (a.unmet, a.fresh_unmet)]
        if any((x is None) != (y is None) for x, y in pairs) or all(x is None for x, _ in pairs):
            ap.error("give --datasheet with --fresh, --unmet with --fresh-unmet, or both pairs")
        rel = spec.load()["limits"]["views_rel"]
        bad = compare_datasheet(a.datasheet, a.fresh, rel) if a.datasheet else []
        bad += compare_unmet(a.unmet, a.fresh_unmet) if a.unmet else []
        bad = list(dict.fromkeys(bad))      # a file given twice: each of its problems once
        for b in bad:
            print(f"  {b}")
        if bad:
            print("  (run `make reports` to rewrite reports/ after a deliberate change)")
            raise g.GateFail("; ".join(bad[:6]) + (f"; +{len(bad) - 6} more above" if len(bad) > 6 else ""))
        said = ([f"{a.datasheet} within {rel:.0%} of the benches"] if a.datasheet else []) + \
               ([f"{a.unmet} the same rows"] if a.unmet else [])
        return ", ".join(said)
    g.gate_main(GATE, body, needs_kit=False)


if __name__ == "__main__":
    main()
