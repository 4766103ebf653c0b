"""The specification's deliverables not built yet: rows of the unmet list.

    $PYTHON_EXE signoff/deliverables.py --figures build/reports/unmet_figures.tsv \\
        --datasheet build/reports/datasheet.tsv --build build --out build/reports/unmet.tsv

Spec [deliverables] lists every cell, table and planted fault the specification names, each with
what shows it built (the rules are in the spec's comments; `cell_problems`, `table_problems`,
`fault_problems` here). `unmet_rows(root, build, datasheet)` gives one row per deliverable not
built, with what is missing, and a `library` row while the count of built cells lies outside spec
deliverables.cell_count. The tree, the build folder and the datasheet TSV are arguments, so a test
can point them at a folder of its own.

The CLI writes the unmet list: the column names on a `#` line, then the figure rows of --figures
(bench/datasheet.py's unmet figures: cell, corner, figure, stated, measured), then the
deliverable rows (item, `-`, built or cells, stated, measured). Rows of --figures that are
themselves deliverable rows are dropped first, so --out may be --figures (merging twice gives the
same list). It is a list, not a gate: exit 0 whatever it holds; signoff/reports_check.py compares
it with the committed reports/unmet.tsv.
"""
import ast
import json
import pathlib
import re
import sys
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "spec"))
sys.path.insert(0, str(HERE))
import pitail_spec as spec  # noqa: E402
import gatelib  # noqa: E402

HEADER = ["item", "corner", "figure", "stated", "measured"]
NONE = "-"                 # the corner column of a deliverable row
LIBRARY = "library"        # the item of the cell-count row
CELL_FILES = ("recipe.toml", "{name}.cdl", "{name}.v", "datasheet.toml")


# ------------------------------------------------------------------------ the spec's list

def deliverables(s=None):
    """Spec [deliverables] (the spec's loader unless s is given), checked for form: every entry
    has its keys, names are unique, cell_count is [least, most]."""
    s = s or spec.load()
    d = s["deliverables"]
    need = {"cells": ("name", "what"), "tables": ("name", "report", "check", "what"),
            "faults": ("name", "gate", "test", "what")}
    seen = set()
    for kind, keys in need.items():
        for e in d[kind]:
            miss = [k for k in keys if k not in e]
            if miss:
                raise ValueError(f"spec deliverables.{kind}: {e.get('name', e)} has no {', '.join(miss)}")
            if e["name"] in seen or e["name"] == LIBRARY:
                raise ValueError(f"spec deliverables: the name {e['name']} is used twice")
            seen.add(e["name"])
    lo, hi = d["cell_count"]
    if not (isinstance(lo, int) and isinstance(hi, int) and 0 <= lo <= hi):
        raise ValueError(f"spec deliverables.cell_count {d['cell_count']}: not [least, most]")
    return d


def corners(s=None):
    return list((s or spec.load())["corners"])


def _shown(path, root):
    """A path as the rows print it: relative to the tree when inside it."""
    p = pathlib.Path(path)
    try:
        return p.resolve().relative_to(pathlib.Path(root).resolve()).as_posix()
    except ValueError:
        return str(p)


def _words(items):
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


# ------------------------------------------------------------------------ what the tree holds

BLOCK_SUMMARY = "block/main/summary.json"   # under the build folder: the block gate's last run


def block_cells(build):
    """The masters of the block gate's last run (build/block/main/summary.json) when every gate
    of it passed; None when there is no such run or it failed."""
    p = pathlib.Path(build) / BLOCK_SUMMARY
    try:
        s = json.loads(p.read_text())
    except (OSError, ValueError):
        return None
    return set(s.get("masters", [])) if s.get("failed", "?") is None and s.get("gates") else None


def datasheet_rows(path):
    """{(cell, corner)} of a datasheet TSV (its first line not a `#` comment names the columns);
    None when the file is not there."""
    p = pathlib.Path(path)
    if not p.is_file():
        return None
    lines = [ln.rstrip("\n").split("\t") for ln in p.read_text().splitlines()
             if ln.strip() and not ln.startswith("#")]
    if not lines:
        return set()
    head = lines[0]
    ic = head.index("cell") if "cell" in head else 0
    ik = head.index("corner") if "corner" in head else 1
    return {(r[ic], r[ik]) for r in lines[1:] if len(r) > max(ic, ik)}


def stated_corners(datasheet_toml):
    """The corner tables a cell's datasheet.toml states (None when it does not parse)."""
    try:
        with open(datasheet_toml, "rb") as f:
            d = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError):
        return None
    return {k for k, v in d.items() if isinstance(v, dict)}


def data_rows(path):
    """Data rows of a report: the lines not starting with `#` after the first such (the column
    line). None when the file is not there."""
    p = pathlib.Path(path)
    if not p.is_file():
        return None
    lines = [ln for ln in p.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    return lines[1:]


def _parse(path):
    try:
        return ast.parse(pathlib.Path(path).read_text(), filename=str(path))
    except (OSError, SyntaxError, ValueError):
        return None


def _base_name(node):
    if isinstance(node, ast.Name):
        return node.id
    if isinstance(node, ast.Attribute):
        return node.attr
    return None


def run_classes(tree):
    """Names of the classes whose tests a module runs: its unittest.TestCase subclasses and
    every class of the module one of them takes (a mixin)."""
    classes = {n.name: [_base_name(b) for b in n.bases] for n in ast.walk(tree) if isinstance(n, ast.ClassDef)}
    cases = set()
    changed = True
    while changed:
        changed = False
        for name, bases in classes.items():
            if name not in cases and any(b == "TestCase" or b in cases for b in bases):
                cases.add(name)
                changed = True

    def ancestors(name, seen):
        for b in classes.get(name, []):
            if b in classes and b not in seen:
                seen.add(b)
                ancestors(b, seen)
        return seen

    out = set(cases)
    for c in cases:
        out |= ancestors(c, set())
    return out


def find_function(tree, dotted):
    """The function `name` or method `Class.name` defined in a parsed module, or None."""
    cls, _, name = dotted.rpartition(".")
    scopes = [tree] if not cls else [n for n in ast.walk(tree) if isinstance(n, ast.ClassDef) and n.name == cls]
    for scope in scopes:
        for n in ast.walk(scope):
            if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef)) and n.name == name:
                return n
    return None


def names_gate(func, gate):
    """True when one of the function's string constants (f-string parts too) holds the gate's
    name as a word: the gate it runs (`gate("lvs", ...)`, "drc.py") or its verdict ("FAIL lvs:")."""
    word = re.compile(rf"(?<![\w/]){re.escape(gate)}(?![\w/])")
    return any(isinstance(n, ast.Constant) and isinstance(n.value, str) and word.search(n.value)
               for n in ast.walk(func))


# ------------------------------------------------------------------------ one deliverable

_READ = object()   # cell_problems: read the block's run / the datasheet here


def cell_problems(cell, root, build, datasheet, s=None, blocked=_READ, sheet=_READ):
    """What is missing for one cell ([] when built). blocked and sheet, when given, are
    block_cells(build) and datasheet_rows(datasheet) read once for many cells."""
    root, build = pathlib.Path(root), pathlib.Path(build)
    ks = corners(s)
    name = cell["name"]
    out = []
    folder = root / "cells" / name
    if not folder.is_dir():
        out.append(f"no cells/{name}/")
    else:
        files = [f.format(name=name) for f in CELL_FILES]
        miss = [f"cells/{name}/{f}" for f in files if not (folder / f).is_file()]
        if miss:
            out.append("no " + ", ".join(miss))
        elif (st := stated_corners(folder / "datasheet.toml")) is None:
            out.append(f"cells/{name}/datasheet.toml does not parse")
        elif unstated := [k for k in ks if k not in st]:
            out.append(f"cells/{name}/datasheet.toml states no {_words(unstated)}")
    views = [f"views/{name}.lef"] + [f"views/{name}_{k}.lib" for k in ks]
    miss = [v for v in views if not (root / v).is_file()]
    if miss:
        out.append("no " + ", ".join(miss))
    sheet = datasheet_rows(datasheet) if sheet is _READ else sheet
    if sheet is None:
        out.append(f"no datasheet {_shown(datasheet, root)}")
    else:
        miss = [k for k in ks if (name, k) not in sheet]
        if miss:
            out.append(f"no {_words(miss)} row{'s' if len(miss) > 1 else ''} in the datasheet")
    blocked = block_cells(build) if blocked is _READ else blocked
    if blocked is None:
        out.append(f"no passed block gate ({_shown(pathlib.Path(build) / BLOCK_SUMMARY, root)})")
    elif name not in blocked:
        out.append("not in the block gate's design")
    stamps = [build / "signoff" / name / "gates.ok", build / "views" / name / "checks.ok"]
    miss = [_shown(p, root) for p in stamps if not p.is_file()]
    if miss:
        out.append("no " + ", ".join(miss))
    return out


def check_problems(check, root):
    """[] when a check exists: a file, or file::function with that function defined in it."""
    path, _, func = check.partition("::")
    p = pathlib.Path(root) / path
    if not p.is_file():
        return [f"no {path}"]
    if func:
        tree = _parse(p)
        if tree is None:
            return [f"{path} does not parse"]
        if find_function(tree, func) is None:
            return [f"no {func} in {path}"]
    return []


def table_problems(table, root):
    """What is missing for one table ([] when built)."""
    out = []
    rows = data_rows(pathlib.Path(root) / table["report"])
    if rows is None:
        out.append(f"no {table['report']}")
    elif not rows:
        out.append(f"{table['report']} holds no data row")
    return out + check_problems(table["check"], root)


def gates_of(fault):
    g = fault["gate"]
    return [g] if isinstance(g, str) else list(g)


def fault_problems(fault, root):
    """What is missing for one planted fault ([] when built)."""
    path, _, dotted = fault["test"].partition("::")
    p = pathlib.Path(root) / path
    if not dotted:
        return [f"{fault['test']} names no test method (file::Class.method)"]
    if not p.is_file():
        return [f"no {path}"]
    tree = _parse(p)
    if tree is None:
        return [f"{path} does not parse"]
    func = find_function(tree, dotted)
    if func is None:
        return [f"no {dotted} in {path}"]
    cls = dotted.rpartition(".")[0]
    out = []
    if cls and cls not in run_classes(tree):
        out.append(f"{cls} is no TestCase {path} runs")
    if not func.name.startswith("test"):
        out.append(f"{func.name} is not a test method")
    silent = [g for g in gates_of(fault) if not names_gate(func, g)]
    if silent:
        out.append(f"{func.name} does not name {_words(silent)}")
    return out


# ------------------------------------------------------------------------ the rows

def cell_stated(s=None):
    return f"cell: folder, views, datasheet rows {_words(corners(s))}, gates in make"


def cell_survey(root, build, datasheet, s=None):
    """({spec cell: what is missing}, count of built cells): the spec's cells and every other
    cells/<name>/ holding a recipe count towards the library."""
    root = pathlib.Path(root)
    d = deliverables(s)
    blocked, sheet = block_cells(build), datasheet_rows(datasheet)
    spec_names = [c["name"] for c in d["cells"]]
    others = sorted({p.parent.name for p in (root / "cells").glob("*/recipe.toml")} - set(spec_names))
    missing, built = {}, 0
    for name in spec_names + others:
        miss = cell_problems({"name": name}, root, build, datasheet, s, blocked, sheet)
        built += not miss
        if name in spec_names:
            missing[name] = miss
    return missing, built


def unmet_rows(root, build, datasheet, s=None):
    """One row (a dict of HEADER) per deliverable not built, then the cell-count row."""
    d = deliverables(s)
    rows = []
    missing, built = cell_survey(root, build, datasheet, s)
    for c in d["cells"]:
        if missing[c["name"]]:
            rows.append(_row(c["name"], cell_stated(s), missing[c["name"]]))
    for t in d["tables"]:
        miss = table_problems(t, root)
        if miss:
            rows.append(_row(t["name"], f"table: {t['report']} with a data row, check {t['check']}", miss))
    for f in d["faults"]:
        miss = fault_problems(f, root)
        if miss:
            rows.append(_row(f["name"], f"fault: caught by {_words(gates_of(f))} in {f['test']}", miss))
    row = count_row(built, d["cell_count"])
    return rows + ([row] if row else [])


def count_row(built, bounds):
    """The library row while the count of built cells lies outside [least, most]; else None."""
    lo, hi = bounds
    if lo <= built <= hi:
        return None
    return {"item": LIBRARY, "corner": NONE, "figure": "cells", "stated": f"[{lo}, {hi}]", "measured": str(built)}


def _row(item, stated, missing):
    return {"item": item, "corner": NONE, "figure": "built", "stated": stated, "measured": "; ".join(missing)}


# ------------------------------------------------------------------------ the unmet file

def read_rows(path):
    """Rows (lists of columns) of an unmet TSV: every line not blank and not a `#` comment."""
    p = pathlib.Path(path)
    if not p.is_file():
        return []
    return [ln.split("\t") for ln in p.read_text().splitlines() if ln.strip() and not ln.startswith("#")]


def is_deliverable_row(r, s=None):
    d = deliverables(s)
    names = {e["name"] for k in ("cells", "tables", "faults") for e in d[k]} | {LIBRARY}
    return len(r) >= 2 and r[0] in names and r[1] == NONE


def merge(figures_path, rows, s=None):
    """The unmet list's text: the column line, the figure rows of figures_path, then rows."""
    figs = [r for r in read_rows(figures_path) if not is_deliverable_row(r, s)]
    lines = ["# " + "\t".join(HEADER)]
    lines += ["\t".join(r) for r in figs]
    lines += ["\t".join(r[h] for h in HEADER) for r in rows]
    return "\n".join(lines) + "\n", len(figs)


def main(argv=None):
    ap = gatelib.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--figures", required=True, help="bench/datasheet.py's unmet figures (may be --out)")
    ap.add_argument("--datasheet", required=True, help="the datasheet TSV the cells' rows are looked up in")
    ap.add_argument("--build", default=str(spec.ROOT / "build"), help="make's build folder (its stamps)")
    ap.add_argument("--root", default=str(spec.ROOT), help="the tree (default: this repository)")
    ap.add_argument("--out", required=True, help="the unmet list to write")

    def body():
        a = ap.parse_args(argv)
        # the figures not met come from bench/datasheet.py, which always writes its column line:
        # a figures file missing or empty is a step that did not run, never an empty list
        gatelib.read_input(a.figures, "unmet figures")
        rows = unmet_rows(a.root, a.build, a.datasheet)
        text, nfig = merge(a.figures, rows)
        out = pathlib.Path(a.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        for r in rows:
            print(f"unmet: {r['item']}: {r['figure']} ({r['stated']}): {r['measured']}")
        return f"{nfig} figure(s) not met, {len(rows)} deliverable row(s) -> {a.out}"
    # a list, not a gate: its success is no verdict; a failure is still a FAIL line
    return gatelib.run_gate("deliverables", body, needs_kit=False, verdict=False)


if __name__ == "__main__":
    sys.exit(main())
