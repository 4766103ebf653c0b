"""Collect bench results of all cells and corners into a datasheet; list the unmet figures.

    $PYTHON_EXE bench/datasheet.py --results R1.json [R2.json ...] --out reports/datasheet.tsv \\
        --unmet FILE [--views views] [--area CELL=UM2 ...]

Every cell with a cells/<cell>/datasheet.toml and every corner table in it is a row of the
datasheet, measured or not: a (cell, corner) with no results file is reported with every
figure `missing`, and missing figures are unmet (never a silent pass). Two results files for
the same (cell, corner) are an error (schematic and extracted results go to separate runs).

Datasheet columns: cell, corner, swing_v, tail_ua, power_uw, delay_ps, fo4_delay_ps,
delay_vs_unit, max_rate_gbps, eye_at_max, eye_loss, area_um2. Every figure is measured in a
row of copies of the cell (bench/run_bench.py): swing_v, tail_ua and power_uw at the copy where
the static swing has settled; delay_ps and fo4_delay_ps are the worse of the rising and falling
delays of the row's delay_stage copy at fan-out one and four (what the stated delay_ps_max and
fo4_delay_ps_max are compared with); max_rate_gbps the bisected highest rate at which a row of
spec bench.rate_stages copies carries every bit of the PRBS period (the lead-in before it is its
history, not judged) with every copy's eye over those bits at spec bench.eye_min_fraction or more and the eye's loss a copy over the row's last spec
bench.eye_tail_stages copies at spec bench.eye_loss_max or less; eye_at_max the smallest eye of
that row and eye_loss that loss (a fraction of the static swing a copy). power_uw is a copy's
static power (corner VDD x the larger
supply current of the two input states; the bias reference not counted). delay_vs_unit is
delay_ps over that of the unit cell (spec bias.unit_cell) at the same corner: a drive above one
states delay_vs_unit_max = 1 (no slower than the unit), so a slower one is an unmet row; without
the unit's results it is missing. area_um2 comes from the SIZE line of views/<cell>.lef, or from
--area CELL=UM2 when there is no LEF yet (a LEF, when there is one, wins only if --area is not
given for that cell). A results file of a `--function-only` run is refused (it holds no
datasheet figures).

Unmet file: one row per figure not met: cell, corner, figure, stated, measured (the column
names on a `#` line, so that the file holds exactly one line per unmet figure). The limits and
the checker are bench/limits.py's, the same as every bench gate's.
"""
import argparse
import json
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "spec"))
sys.path.insert(0, str(HERE.parent / "signoff"))
import pitail_spec as spec  # noqa: E402
import limits  # noqa: E402
import lef_check  # noqa: E402  (signoff/lef_check.py: the LEF reader)

COLUMNS = ["cell", "corner", "swing_v", "tail_ua", "power_uw", "delay_ps", "fo4_delay_ps",
           "delay_vs_unit", "max_rate_gbps", "eye_at_max", "eye_loss", "area_um2"]
FORMATS = {"swing_v": "{:.4f}", "tail_ua": "{:.1f}", "power_uw": "{:.1f}", "delay_ps": "{:.2f}",
           "fo4_delay_ps": "{:.2f}", "delay_vs_unit": "{:.3f}", "max_rate_gbps": "{:g}",
           "eye_at_max": "{:.3f}", "eye_loss": "{:.4f}", "area_um2": "{:.3f}"}


def lef_area(lef_path, cell):
    """Width * height of MACRO cell's SIZE in a LEF file (signoff/lef_check.py's reader); None
    when the file or the macro's SIZE is not there."""
    p = pathlib.Path(lef_path)
    if not p.is_file():
        return None
    m = lef_check.parse_lef(p).get(cell)
    if m is None or m["size"] is None:
        return None
    return m["size"][0] * m["size"][1]


def fmt(figure, value):
    if value is None:
        return "missing"
    return FORMATS.get(figure, "{}").format(value)


def stated(lim):
    if lim.lo is not None and lim.hi is not None:
        return f"[{lim.lo:g}, {lim.hi:g}]"
    if lim.hi is not None:
        return f"<= {lim.hi:g}"
    return f">= {lim.lo:g}"


def cells_with_datasheet():
    return sorted(p.parent.name for p in (spec.ROOT / "cells").glob("*/datasheet.toml"))


def collect(result_files, views_dir, areas):
    by_key = {}
    for f in result_files:
        r = json.loads(pathlib.Path(f).read_text())
        if r.get("mode", "full") != "full":
            raise ValueError(f"{f}: a {r['mode']} run holds no datasheet figures")
        key = (r["cell"], r["corner"])
        if key in by_key:
            raise ValueError(f"two results for {key}: {by_key[key]['_file']} and {f}")
        r["_file"] = str(f)
        by_key[key] = r
    rows, unmet = [], []
    unit = spec.load()["bias"]["unit_cell"]
    cells = sorted(set(cells_with_datasheet()) | {c for c, _ in by_key})
    for cell in cells:
        corners = limits.datasheet_corners(cell)
        for c, k in by_key:
            if c == cell and k not in corners:
                raise ValueError(f"results for {cell} at corner {k}, which its datasheet does not state")
        area = areas.get(cell)
        if area is None:
            area = lef_area(pathlib.Path(views_dir) / f"{cell}.lef", cell)
        for corner in corners:
            r = dict(by_key.get((cell, corner), {}))
            r["area_um2"] = area
            r["delay_vs_unit"] = limits.delay_vs_unit(r, by_key.get((unit, corner)))
            row = {"cell": cell, "corner": corner}
            for col in COLUMNS[2:]:
                row[col] = limits.figure_value(r, col)
            rows.append(row)
            for lim, value, ok in limits.check_results(r, limits.datasheet_limits(cell, corner)):
                if not ok:
                    unmet.append({"cell": cell, "corner": corner, "figure": lim.figure,
                                  "stated": stated(lim), "measured": fmt(lim.figure, value)})
    return rows, unmet


def conditions():
    """`#` lines: how the figures are measured (spec [bench], in the README's words)."""
    import readme_template  # noqa: E402  (signoff/readme_template.py: the same text as the README)
    return ["# Measured after extraction in a row of copies of the cell, fed by an ideal differential "
            "source (bench/run_bench.py, spec [bench]):"] + [
        "# " + ln for ln in readme_template.bench().splitlines()]


def write_tsv(path, header, rows, comment_header=False, comments=()):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = list(comments) + [("# " if comment_header else "") + "\t".join(header)]
    lines += ["\t".join(r[h] if isinstance(r[h], str) else fmt(h, r[h]) for h in header) for r in rows]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--results", nargs="*", default=[], help="results.json files of run_bench.py")
    ap.add_argument("--out", required=True, help="datasheet TSV (e.g. reports/datasheet.tsv)")
    ap.add_argument("--unmet", required=True, help="unmet figures TSV")
    ap.add_argument("--views", default=str(spec.ROOT / "views"), help="folder of <cell>.lef")
    ap.add_argument("--area", action="append", default=[], metavar="CELL=UM2",
                    help="cell area when views/<cell>.lef has none yet")
    a = ap.parse_args(argv)
    areas = {}
    for item in a.area:
        cell, _, val = item.partition("=")
        areas[cell] = float(val)
    rows, unmet = collect(a.results, a.views, areas)
    write_tsv(a.out, COLUMNS, rows, comments=conditions())
    # the unmet list's header is a comment: every other line is one figure not met
    write_tsv(a.unmet, ["cell", "corner", "figure", "stated", "measured"], unmet, comment_header=True)
    for u in unmet:
        print(f"unmet: {u['cell']} {u['corner']} {u['figure']}: stated {u['stated']}, measured {u['measured']}")
    print(f"{len(rows)} datasheet rows -> {a.out}; {len(unmet)} unmet -> {a.unmet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
