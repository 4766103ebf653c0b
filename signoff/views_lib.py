"""Shared pieces of the view gates (signoff/views_*.py): paths, tolerances, Liberty comparison.

Tolerances (spec [limits]); `ref` is the committed / claimed figure, `val` the one checked:
    views:  |val - ref| <= max(views_rel * |ref|, views_abs_ps)   timing tables (ps)
            |val - ref| <= views_rel * |ref|                        capacitances, thresholds,
                                                                    CML levels,
                                                                    leakage power (cell and
                                                                    each state)
            equal                                                   everything else (units,
                                                                    area,
                                                                    indices, operating
                                                                    conditions, senses, names)
    resim:  |val - ref| <= max(resim_rel * |ref|, resim_abs_ps)
    indep:  |val - ref| <= indep_<kind>_rel * |ref|                 (delay, slew, cap, power)
            area equal to the LEF's SIZE W x H (to the file's 6 decimals)
"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "signoff"))
import pitail_spec as spec  # noqa: E402
import liberty  # noqa: E402
import gatelib  # noqa: E402

VIEWS = ROOT / "views"
TIME_TABLES = liberty.TABLES
REL_ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance",
             "input_threshold_pct_rise", "input_threshold_pct_fall",
             "output_threshold_pct_rise", "output_threshold_pct_fall",
             "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
             "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
             # the CML levels the thresholds are percentages of (input_voltage / output_voltage)
             "vil", "vih", "vimin", "vimax", "vol", "voh", "vomin", "vomax")
POWER_ATTRS = {"cell": ("cell_leakage_power",), "leakage_power": ("value",)}   # group type: attrs


def lib_path(cell, corner):
    return VIEWS / f"{cell}_{corner}.lib"


def read_lib(path, what="Liberty view", cell=None):
    """(text, parsed library) of a Liberty file a gate is given. GateFail naming the file when it
    is missing, empty or unreadable, does not parse (cut short: the group it ends in), has no
    cell `cell` (when given), writes a figure that is nan or inf, or declares levels (input_voltage / output_voltage) that do not rise
    from VL to VH (bench/liberty.level_misses: vil >= vih, vol >= voh, vimin/vimax, vomin/vomax),
    naming them."""
    text = gatelib.read_input(path, what)
    try:
        lib = liberty.parse(text)
    except ValueError as e:
        raise gatelib.GateFail(f"{what} {path}: {e}") from None
    if cell is not None and len(lib.find("cell", cell)) != 1:
        raise gatelib.GateFail(f"{what} {path}: {len(lib.find('cell', cell))} cell({cell}) groups, one expected")
    bad = liberty.non_finite(lib)
    if bad:
        raise gatelib.GateFail(f"{what} {path}: {len(bad)} figure(s) not finite: " + "; ".join(bad[:4]))
    bad = liberty.level_misses(lib)
    if bad:
        raise gatelib.GateFail(f"{what} {path}: the declared levels do not rise from VL to VH: " + "; ".join(bad))
    return text, lib


def view_netlist(lib):
    """The netlist a Liberty view names in its header (absolute path), or None."""
    p = pathlib.Path(lib)
    n = liberty.netlist_of(p.read_text()) if p.is_file() else None
    if n is None:
        return None
    n = pathlib.Path(n)
    return str(n if n.is_absolute() else ROOT / n)


def limits():
    return spec.load()["limits"]


def within(val, ref, rel, abs_=0.0):
    """|val - ref| <= max(rel |ref|, abs_)."""
    return abs(val - ref) <= max(rel * abs(ref), abs_)


def tol(ref, rel, abs_=0.0):
    return max(rel * abs(ref), abs_)


def compare_libs(ref_text, val_text, rel=None, abs_ps=None):
    """Every figure of two Liberty texts; [] when they agree, else one line per miss.

    Timing tables within max(rel |ref|, abs_ps) (in ps), capacitances and thresholds within
    rel |ref|, all other attributes and the group structure equal."""
    lim = limits()
    rel = lim["views_rel"] if rel is None else rel
    abs_ps = lim["views_abs_ps"] if abs_ps is None else abs_ps
    misses = []
    try:
        a, b = liberty.parse(ref_text), liberty.parse(val_text)
    except (ValueError, IndexError) as e:
        return [f"unreadable Liberty: {e}"]
    _cmp_group(a, b, "library", rel, abs_ps, misses, in_table=None)
    return misses


def _cmp_group(a, b, where, rel, abs_ps, misses, in_table):
    if a.type != b.type or a.args != b.args:
        misses.append(f"{where}: group {a.type}({a.args}) vs {b.type}({b.args})")
        return
    table = a.type if a.type in TIME_TABLES else in_table
    an = [n for n, _ in a.attrs]
    bn = [n for n, _ in b.attrs]
    if an != bn:
        misses.append(f"{where}: attributes {an} vs {bn}")
        return
    for (n, va), (_, vb) in zip(a.attrs, b.attrs):
        w = f"{where}.{n}"
        if table and n == "values":
            fa, fb = liberty.floats(va), liberty.floats(vb)
            if len(fa) != len(fb):
                misses.append(f"{w}: {len(fa)} vs {len(fb)} values")
                continue
            for k, (x, y) in enumerate(zip(fa, fb)):
                xp, yp = x * liberty.PS_PER_UNIT, y * liberty.PS_PER_UNIT
                if not within(yp, xp, rel, abs_ps):
                    misses.append(f"{w}[{k}]: {yp:.4f} ps vs committed {xp:.4f} ps "
                                  f"(tolerance {tol(xp, rel, abs_ps):.4f} ps)")
        elif n in REL_ATTRS or n in POWER_ATTRS.get(a.type, ()):
            x, y = float(va), float(vb)
            if not within(y, x, rel):
                misses.append(f"{w}: {y} vs committed {x} (tolerance {rel:g} relative)")
        elif va != vb:
            misses.append(f"{w}: {vb!r} vs committed {va!r}")
    ag = [(g.type, tuple(g.args)) for g in a.groups]
    bg = [(g.type, tuple(g.args)) for g in b.groups]
    if ag != bg:
        misses.append(f"{where}: groups {ag} vs {bg}")
        return
    for ga, gb in zip(a.groups, b.groups):
        label = ga.type + (f"({ga.args[0]})" if ga.args else "")
        if ga.type == "timing":
            label = f"timing({ga.attr('related_pin')})"
        elif ga.type == "leakage_power":
            label = f"leakage_power({ga.attr('when')})"
        _cmp_group(ga, gb, f"{where}.{label}", rel, abs_ps, misses, table)


def arc_tables_ps(lib_text, cell):
    """{(related, pin): {'sense': str, table: (slews_ps, loads_ff, values_ps)}} of a Liberty text."""
    lib = liberty.parse(lib_text)
    out = {}
    for key, t in liberty.arcs(liberty.cell(lib, cell)).items():
        d = {"sense": t.attr("timing_sense")}
        for tab in TIME_TABLES:
            i1, i2, v = liberty.table(t, tab)
            d[tab] = ([x * liberty.PS_PER_UNIT for x in i1], [x * liberty.FF_PER_UNIT for x in i2],
                      [[x * liberty.PS_PER_UNIT for x in row] for row in v])
        out[key] = d
    return out


def power_uw(lib_text, cell):
    """{'cell': cell_leakage_power, <when>: value} (uW) of a Liberty text."""
    return liberty.leakage_uw(liberty.cell(liberty.parse(lib_text), cell))


def area_um2(lib_text, cell):
    return liberty.area(liberty.cell(liberty.parse(lib_text), cell))


def input_caps_ff(lib_text, cell):
    lib = liberty.parse(lib_text)
    return {p: {k: v * liberty.FF_PER_UNIT for k, v in c.items()}
            for p, c in liberty.pin_caps(liberty.cell(lib, cell)).items()}


# ------------------------------------------------------------------ Liberty text of a parsed tree

def _q(s):
    return f'"{s}"' if re.search(r'[^\w.+-]', s) or s == "" else s


def dump(g, indent=0):
    """Liberty text of a parsed Group tree (the inverse of liberty.parse, up to formatting)."""
    pad = "  " * indent
    out = [f"{pad}{g.type} ({', '.join(g.args)}) {{"]
    for n, v in g.attrs:
        if isinstance(v, list):
            out.append(f"{pad}  {n} ({', '.join(_q(x) for x in v)});")
        else:
            out.append(f"{pad}  {n} : {_q(v)};")
    for sub in g.groups:
        out.append(dump(sub, indent + 1))
    out.append(f"{pad}}}")
    return "\n".join(out) + ("\n" if indent == 0 else "")
