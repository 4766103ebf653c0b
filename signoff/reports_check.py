"""Reports gate: the committed datasheet and unmet list are what the benches and the tree give now.

    python signoff/reports_check.py --datasheet reports/datasheet.tsv --fresh build/reports/datasheet.tsv
    python signoff/reports_check.py --unmet reports/unmet.tsv --fresh-unmet build/reports/unmet.tsv

(either pair, or both at once). Each committed figure must lie within spec limits.views_rel of the
regenerated one (numbers; text cells equal); the two unmet lists (the figures not met and the
deliverables not built, signoff/deliverables.py) must hold the same (item, corner, figure) rows.
`make reports` rewrites the committed files. Exit 1 naming each difference (`FAIL reports: ...`).
"""
import argparse
import csv
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "spec"))
import pitail_spec as spec  # noqa: E402


def rows(path):
    with open(path, newline="") as f:
        return [r for r in csv.reader((ln for ln in f if ln.strip() and not ln.startswith("#")), delimiter="\t")]


def number(s):
    try:
        return float(s)
    except ValueError:
        return None


def compare_datasheet(old, new, rel):
    bad = []
    ro, rn = rows(old), rows(new)
    if not ro or not rn or ro[0] != rn[0]:
        return [f"datasheet columns differ: {ro[:1]} vs {rn[:1]}"]
    head = ro[0]
    key = lambda r: (r[0], r[1])  # noqa: E731
    mo, mn = {key(r): r for r in ro[1:]}, {key(r): r for r in rn[1:]}
    if set(mo) != set(mn):
        bad.append(f"datasheet rows differ: {sorted(set(mo) ^ set(mn))}")
    for k in sorted(set(mo) & set(mn)):
        for col, a, b in zip(head, mo[k], mn[k]):
            x, y = number(a), number(b)
            if x is None or y is None:
                if a != b:
                    bad.append(f"{k} {col}: committed {a!r}, now {b!r}")
            elif abs(x - y) > rel * max(abs(x), abs(y)):
                bad.append(f"{k} {col}: committed {a}, now {b} (more than {rel:.0%} apart)")
    return bad


def compare_unmet(old, new):
    # the unmet list's column names are on a `#` line: every row is a figure not met or a
    # deliverable not built (item, corner, figure: a deliverable's corner is `-`)
    ko = {tuple(r[:3]) for r in rows(old)}
    kn = {tuple(r[:3]) for r in rows(new)}
    return [f"unmet list differs: committed only {sorted(ko - kn)}, now only {sorted(kn - ko)}"] if ko != kn else []


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--datasheet")
    ap.add_argument("--fresh")
    ap.add_argument("--unmet")
    ap.add_argument("--fresh-unmet")
    a = ap.parse_args(argv)
    pairs = [(a.datasheet, a.fresh), (a.unmet, a.fresh_unmet)]
    if any((x is None) != (y is None) for x, y in pairs) or all(x is None for x, _ in pairs):
        ap.error("give --datasheet with --fresh, --unmet with --fresh-unmet, or both pairs")
    rel = spec.load()["limits"]["views_rel"]
    bad = compare_datasheet(a.datasheet, a.fresh, rel) if a.datasheet else []
    bad += compare_unmet(a.unmet, a.fresh_unmet) if a.unmet else []
    for b in bad:
        print(f"FAIL reports: {b}")
    if bad:
        print("(run `make reports` to rewrite reports/ after a deliberate change)")
        return 1
    said = ([f"{a.datasheet} within {rel:.0%} of the benches"] if a.datasheet else []) + \
           ([f"{a.unmet} the same rows"] if a.unmet else [])
    print(f"PASS reports: {', '.join(said)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
