"""Damaged copies of a cell LEF for the block gate's must-fail cases.

    python signoff/block/lef_variant.py --lef IN --out OUT --kind no-vdd|no-obs [--macro cml_buf_x1]

  no-vdd   the macro's `PIN VDD ... END VDD` removed (the cell's supply pin is gone from the
           abstract; the GDS still has the rail). Caught by the power check or by LVS.
  no-obs   the macro's `OBS ... END` removed (the router may then run foreign nets over the
           cell's metal). Caught by the crossing check.
The copy must differ from the input (a kind that finds nothing to remove is an error).
"""
import argparse
import pathlib
import re
import sys


def macro_span(text, macro):
    m = re.search(r"^\s*MACRO\s+%s\s*$" % re.escape(macro), text, flags=re.M)
    e = re.search(r"^\s*END\s+%s\s*$" % re.escape(macro), text, flags=re.M)
    if m is None or e is None or e.start() < m.end():
        raise SystemExit(f"lef_variant: no MACRO {macro} ... END {macro} in the LEF")
    return m.end(), e.start()


def damage(text, kind, macro="cml_buf_x1"):
    a, b = macro_span(text, macro)
    body = text[a:b]
    if kind == "no-vdd":
        new, n = re.subn(r"^\s*PIN\s+VDD\s*$.*?^\s*END\s+VDD\s*$\n?", "", body, flags=re.M | re.S)
    elif kind == "no-obs":
        new, n = re.subn(r"^\s*OBS\s*$.*?^\s*END\s*$\n?", "", body, flags=re.M | re.S)
    else:
        raise SystemExit(f"lef_variant: unknown kind {kind}")
    if n != 1:
        raise SystemExit(f"lef_variant: {kind}: found {n} blocks to remove in MACRO {macro}, expected 1")
    return text[:a] + new + text[b:]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--kind", required=True, choices=["no-vdd", "no-obs"])
    ap.add_argument("--macro", default="cml_buf_x1")
    a = ap.parse_args(argv)
    text = pathlib.Path(a.lef).read_text()
    out = damage(text, a.kind, a.macro)
    pathlib.Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(a.out).write_text(out)
    print(f"lef_variant: {a.kind}: {a.lef} -> {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
