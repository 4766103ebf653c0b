"""The README's template table and bench conditions, written from spec/pitail.toml, its table of
cells, from the folders under cells/ and their LEF views, and its datasheet table and what the
shared vbias sets in each drive, from reports/datasheet.tsv (never typed by hand).

    python signoff/readme_template.py            # print the table
    python signoff/readme_template.py --write    # replace it in README.md between the markers
    python signoff/readme_template.py --check    # exit 1 if README.md's table is not the spec's
    [--readme README.md] [--datasheet reports/datasheet.tsv]

--check is the readme gate: `PASS readme: ...` (exit 0) or `FAIL readme: ...` (exit 1), also when
the README or the datasheet is missing, empty, cut short or lacks a block's markers (named).
"""
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "signoff"))
import pitail_spec as spec  # noqa: E402
import liberty  # noqa: E402  (bench/liberty.py: lef_size)
import gatelib  # noqa: E402

BEGIN = "<!-- template: generated from spec/pitail.toml by signoff/readme_template.py -->"
END = "<!-- end template -->"
BENCH_BEGIN = "<!-- bench: generated from spec/pitail.toml by signoff/readme_template.py -->"
BENCH_END = "<!-- end bench -->"
DS_BEGIN = "<!-- datasheet: generated from reports/datasheet.tsv by signoff/readme_template.py -->"
DS_END = "<!-- end datasheet -->"
CELLS_BEGIN = "<!-- cells: generated from cells/*/recipe.toml and views/*.lef by signoff/readme_template.py -->"
CELLS_END = "<!-- end cells -->"
BIAS_BEGIN = "<!-- bias: generated from reports/datasheet.tsv and spec/pitail.toml by signoff/readme_template.py -->"
BIAS_END = "<!-- end bias -->"


def cells():
    """One row per recipe cell (every cells/<name>/recipe.toml): its description, its instances'
    sizes, its size from the committed LEF (or that the LEF is not written yet), its files."""
    site = spec.load()["template"]["site"]
    out = ["| cell | what | instances (primitive: sizes) | size | files |", "|---|---|---|---|---|"]
    for name, path in spec.recipes().items():
        with open(path, "rb") as f:
            r = tomllib.load(f)
        insts = "; ".join(f"`{i}` {v['prim']}: " + " ".join(f"{k}={x}" for k, x in v.get("params", {}).items())
                          for i, v in r.get("inst", {}).items())
        lef = ROOT / "views" / f"{name}.lef"
        wh = liberty.lef_size(name, lef) if lef.is_file() else None
        size = (f"{wh[0]:g} x {wh[1]:g} um ({round(wh[0] / site)} sites)" if wh else
                f"no `views/{name}.lef` yet (`make new CELL={name}`)")
        out.append(f"| `{name}` | {r.get('description', '')} | {insts} | {size} | `cells/{name}/`, `views/{name}*` |")
    return "\n".join(out)


def datasheet_rows(path=None):
    """(column names, rows as lists of strings) of the datasheet (default reports/datasheet.tsv);
    GateFail when it is missing, empty or cut short."""
    path = path or ROOT / "reports" / "datasheet.tsv"
    lines = [ln.split("\t") for ln in gatelib.read_input(path, "datasheet").splitlines()
             if ln.strip() and not ln.startswith("#")]
    if len(lines) < 2 or any(len(r) != len(lines[0]) for r in lines[1:]):
        raise gatelib.GateFail(f"datasheet {path}: no column line and figure rows of its length (cut short?)")
    return lines[0], lines[1:]


def bias(path=None):
    """What the one shared vbias sets in each drive, in the datasheet's tail currents: the unit
    cell's tail at each corner against the reference current, and each other drive's tail over
    the unit's."""
    s = spec.load()
    unit, iref = s["bias"]["unit_cell"], float(s["bias"]["iref_ua"])
    head, body = datasheet_rows(path)
    col = {n: i for i, n in enumerate(head)}
    tail = {(r[col["cell"]], r[col["corner"]]): float(r[col["tail_ua"]]) for r in body}
    corners = list(s["corners"])
    drives = {}
    for name, _ in spec.recipes().items():
        ds = spec.cell_dir(name) / "datasheet.toml"
        if name != unit and ds.is_file():
            with open(ds, "rb") as f:
                drives[name] = tomllib.load(f).get("drive")
    missing = [(c, k) for c in [unit, *drives] for k in corners if (c, k) not in tail]
    if missing:
        raise gatelib.GateFail(f"datasheet {path or 'reports/datasheet.tsv'}: no tail_ua of {missing}")
    unit_txt = ", ".join(f"{tail[(unit, k)]:.1f} uA at {k} ({tail[(unit, k)] / iref:.2f} of it)" for k in corners)
    others = "; ".join(
        f"{name} (drive {d}) " + ", ".join(f"{tail[(name, k)] / tail[(unit, k)]:.2f} x at {k}" for k in corners)
        for name, d in sorted(drives.items()))
    return (f"One `vbias` on the abutted rail sets each tail to drive x {unit}'s tail current, not to "
            f"drive x the {iref:g} uA that makes vbias: {unit} carries {unit_txt}; " + (
                f"the other drives carry, over {unit}'s: {others}." if others else "there is no other drive yet."))


def datasheet(path=None):
    head, body = datasheet_rows(path)
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(r) + " |" for r in body]
    return "\n".join(out)


def bench():
    """How the datasheet's figures are measured, in the spec's numbers ([bench], [bias])."""
    b = spec.load()["bench"]
    s = spec.load()
    lo, n = b["rate_lo_gbps"], b["row_rate_steps"]
    rmin, hi = b["row_rate_min_gbps"], b["row_rate_hi_gbps"]
    grid = (hi - rmin) / 2 ** n
    ordinal = {2: "second", 3: "third", 4: "fourth", 5: "fifth"}.get(b["delay_stage"], f"#{b['delay_stage']}")
    return "\n".join([
        f"- swing, tail current and power: DC, at the copy of a row of {b['dc_stages']} (fed rail to "
        f"rail) from which the static swing changes by less than {100 * b['dc_settle_rel']:g} % a copy; "
        "power: VDD x that copy's supply current, static;",
        f"- delay (the worse edge) and fo4 (the same copy into four copies of itself): the {ordinal} "
        f"copy of a row of {b['chain_stages']}, from its input's differential crossing to its output's; "
        "the source swings between the settled levels with "
        f"{b['input_transition_ps']:g} ps 20-80 % linear edges, one bit "
        f"each at {lo:g} Gb/s (`delay_source_edge` in each `results.json`: the same with the source's "
        "edge doubled); delay_vs_unit: the delay over the unit cell's at the same corner;",
        f"- max rate: PRBS7 from the spec's seed ({b['prbs_periods'] * b['prbs_bits']} bits after "
        f"their own last {b['prbs_lead_bits']}) through a row of {b['rate_stages']} copies (two more "
        f"load the last). Every copy's eye and bits are judged over the {b['prbs_periods'] * b['prbs_bits']} "
        f"bits; the {b['prbs_lead_bits']} before them are their history and are not judged (the "
        "function check decodes the first copy's bits at the lowest rate, those too). A copy's eye "
        "is its smallest opening over those bits at its best sampling phase, as a fraction of the "
        "static swing, with every one of them decoded right. Along a row the eye "
        "closes copy by copy (each copy adds its pattern-dependent jitter to what it receives): at "
        "low rates the loss dies out within the first copies, at higher ones it goes on, faster and "
        "faster further down the row. A rate "
        f"passes when every copy's eye is {b['eye_min_fraction']:g} or more (eye_at_max: the "
        f"smallest) and over the row's last {b['eye_tail_stages']} copies the eye loses "
        f"{b['eye_loss_max']:g} of the swing a copy or less (eye_loss): the loss has all but stopped. "
        f"The rate is stated for a row of {b['rate_stages']}: a longer row closes further, slowly "
        f"(`tests/test_row_length.py` runs the unit cell at typ at its rate through a row of "
        f"{2 * b['rate_stages']}: every bit right, every eye {b['eye_min_fraction']:g} or more). The rate is bisected: "
        f"{rmin:g} Gb/s first, then {n} halvings of [{rmin:g}, {hi:g}] Gb/s, {grid:g} Gb/s apart "
        f"(and {lo:g} Gb/s, the function check);",
        f"- vbias from a diode-connected copy of {s['bias']['unit_cell']}'s tail device fed "
        f"{s['bias']['iref_ua']:g} uA, not counted in the power.",
    ])


def table():
    s = spec.load()
    t = s["template"]
    yp, yo = t["y_pitch"], t["y_offset"]
    by = yo + t["bias"]["track"] * yp
    p = t["pins"]
    r = t["rails"]
    reach = t["kit_reach"]
    rows = [
        ("template", f"v{t['version']}: LEF CLASS {t['lef_class']}" + (
            f", SITE {t['site_name']}" if t["lef_class"] == "CORE" else
            f" (no SITE): placed as a macro on the kit's {t['site_name']} grid, its lower edge on a VSS row line")),
        ("cell height", f"{t['height']} um ({t['rows']} kit rows of {t['row']} um)"),
        ("cell width", f"k x {t['site']} um (kit {t['site_name']}), k {'even: the mirror axis x = W/2 and every pin stripe lie on the tech LEF Metal2 tracks' if t['site_count_even'] else 'any'}"),
        ("Metal2 tracks (vertical)", f"x = {t['x_offset']} + i x {t['x_pitch']} um (the tech LEF's)"),
        ("Metal1 / Metal3 tracks (horizontal)", f"y = {yo} + j x {yp} um (the tech LEF's)"),
        ("rails", f"{r['layer']}, {r['width']} um wide, edge to edge, on the kit's row lines: VSS centred on y = {', '.join(f'{y:g}' for y in r['vss_y'])}, VDD on y = {', '.join(f'{y:g}' for y in r['vdd_y'])}"),
        ("substrate ties", "on each VSS line, as the kit's cells draw them: Activ and pSD strips centred on the line across the width, a contact on the line at each site centre; NMOS bulks and rppd substrate on VSS"),
        ("tail-bias rail", f"{t['bias']['layer']} track {t['bias']['track']} (y = {by:g} um; mirrored cell: y = {t['height'] - by:g} um), {t['bias']['width']} um, net `{t['bias']['net']}`, edge to edge; never a supply"),
        ("differential pins", f"{p['layer']} stripes {p['width']} um wide from y track {p['track_lo']} ({yo + p['track_lo'] * yp:g} um) to {p['track_hi']} ({yo + p['track_hi'] * yp:g} um); tracks from the axis: inp {p['inp']:+d}, inn {p['inn']:+d}, outn {p['outn']:+d}, outp {p['outp']:+d}"),
        ("LEF OBS", f"{', '.join(t['obs']['layers'])} over the whole cell but the pins (Metal2 stripes with a spacing gap) and a Metal3 window over each stripe on y tracks {', '.join(str(j) for j in t['obs']['access_tracks'])} (a Via2 landing and its spacing), reached from Metal4"),
        ("NWell", f"{t['implants']['nwell']} (all-NMOS cells)"),
        ("kit neighbours", "what the kit's cells draw past their edge (measured): left/right " + ", ".join(f"{k} {v:g}" for k, v in reach["side"].items()) + " um; on a row line " + ", ".join(f"{k} {v:g}" for k, v in reach["line"].items()) + " um"),
        ("keep-outs", f"left/right: each layer a rule's distance from those (Activ NW_d / pSD_d, pSD pSD_b, EXTBlock EXTB_c, Metal1 M1_b), at least {t['cell_margin']} um for Metal1-3; rails, ties and the bias rail run edge to edge"),
        ("supply", f"{s['supply']['vdd']} V"),
    ]
    for name, c in s["corners"].items():
        rows.append((f"corner {name}", f"{c['mos']} / {c['res']}, {c['temp']:g} C, VDD {c['vdd']} V, RC {c['rc']}"))
    out = ["| item | value |", "|---|---|"] + [f"| {a} | {b} |" for a, b in rows]
    return "\n".join(out)


def main(argv=None):
    ap = gatelib.ArgumentParser(description=__doc__.split("\n\n")[0])
    mode = ap.add_mutually_exclusive_group()
    mode.add_argument("--write", action="store_true")
    mode.add_argument("--check", action="store_true")
    ap.add_argument("--readme", default=str(ROOT / "README.md"))
    ap.add_argument("--datasheet", default=str(ROOT / "reports" / "datasheet.tsv"))
    argv = sys.argv[1:] if argv is None else argv

    def body():
        a = ap.parse_args(argv)
        readme = pathlib.Path(a.readme)
        blocks = [(BEGIN, END, f"{BEGIN}\n{table()}\n{END}"),
                  (BENCH_BEGIN, BENCH_END, f"{BENCH_BEGIN}\n{bench()}\n{BENCH_END}"),
                  (CELLS_BEGIN, CELLS_END, f"{CELLS_BEGIN}\n{cells()}\n{CELLS_END}"),
                  (DS_BEGIN, DS_END, f"{DS_BEGIN}\n{datasheet(a.datasheet)}\n{DS_END}"),
                  (BIAS_BEGIN, BIAS_END, f"{BIAS_BEGIN}\n{bias(a.datasheet)}\n{BIAS_END}")]
        if not (a.write or a.check):
            return "\n".join(block for _, _, block in blocks)
        text = gatelib.read_input(readme, "README")
        bad = []
        for b, e, block in blocks:
            i, j = text.find(b), text.find(e)
            if i < 0 or j < i:
                raise gatelib.GateFail(f"README {readme}: no block {b} ... {e} (cut short?)")
            j += len(e)
            if text[i:j] != block:
                bad.append(b)
            text = text[:i] + block + text[j:]
        if a.check:
            if bad:
                raise gatelib.GateFail(f"{readme}'s generated blocks are not the spec's, the cells' and the "
                                       "datasheet's (run signoff/readme_template.py --write)")
            return ("template table and bench conditions equal the spec, the table of cells the "
                    f"folders under cells/, datasheet table equals {a.datasheet}")
        readme.write_text(text)
        return f"readme_template: wrote {readme}"
    # --check is the readme gate; otherwise it prints or writes (a failure still a FAIL line)
    gatelib.gate_main("readme", body, needs_kit=False, verdict="--check" in argv)


if __name__ == "__main__":
    main()
