"""Liberty views of the Pitail cells: writer (from bench/characterize.py's char.json) and reader.

    $PYTHON_EXE bench/liberty.py --char DIR/char.json --out views/cml_buf_x1_typ.lib

Units as in the kit's standard-cell Liberty files (1 ns, 1 pF, 1 V, 1 pW), so a view can be read
next to them: table figures are written in ns / pF with 6 / 7 decimals (1 fs, 0.1 aF).
area: the committed LEF's SIZE W x H (views/<cell>.lef, um^2), read by lef_area(), never retyped.
Power: a CML cell's power is all static (VDD x supply current, characterize.py's supply/ run):
`leakage_power () { value; when }` per input state (inp&!inn, !inp&inn), in pW, and
`cell_leakage_power` = their mean, as the kit's files do (sg13g2_buf_1: 110.317 = mean of
113.99 and 106.645). OpenSTA weights each `when` value by the state's probability and gives
cell_leakage_power the probability no `when` covers; at its default input duty 0.5 that is
0.25 + 0.25 for the two states, 0.5 for the mean: the mean again.
Operating conditions (voltage, temperature) are spec corners.<corner>; the table indices are spec
bench.slew_index_ps x bench.load_index_ff; every threshold is the characterization's, written
as a percentage of the CML swing between the levels the file declares (input_voltage /
output_voltage groups; see the header comment each file carries).

Reader: `parse(text)` -> Group tree (type, args, attrs [(name, value)], groups); `cell()`,
`arcs()`, `table()`, `pin_caps()`, `area()`, `leakage_uw()` pick the figures the gates compare; `interp()` is the
bilinear table look-up OpenSTA does inside a table (and its linear extrapolation outside).
"""
import argparse
import json
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "spec"))
sys.path.insert(0, str(HERE.parent / "signoff"))
import pitail_spec as spec  # noqa: E402
import lef_check  # noqa: E402  (signoff/lef_check.py: the LEF reader)

TEMPLATE = "pitail_delay_{n1}x{n2}"
LEVELS = "pitail_cml"     # the input_voltage / output_voltage groups' name
LEVEL_DIGITS = 5          # V
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TIME_DIGITS = 6
CAP_DIGITS = 7
PS_PER_UNIT = 1000.0     # time_unit 1ns
FF_PER_UNIT = 1000.0     # capacitive_load_unit 1pf
PW_PER_UW = 1e6          # leakage_power_unit 1pW; power figures (char.json) in uW
AREA_DIGITS = 6          # um^2: the LEF's 1 nm grid squared


def lef_size(cell, lef=None):
    """(W, H) um of MACRO cell's SIZE in a LEF (default the committed views/<cell>.lef)."""
    lef = pathlib.Path(lef) if lef else spec.ROOT / "views" / f"{cell}.lef"
    m = lef_check.parse_lef(lef).get(cell)
    if m is None or m["size"] is None:
        raise ValueError(f"{lef}: no MACRO {cell} with a SIZE")
    return m["size"]


def lef_area(cell, lef=None):
    """W x H (um^2) of the LEF's SIZE, rounded to the file's AREA_DIGITS."""
    w, h = lef_size(cell, lef)
    return round(w * h, AREA_DIGITS)


def lib_name(cell, corner):
    return f"pitail_{cell}_{corner}"


def _t(ps):
    return f"{ps / PS_PER_UNIT:.{TIME_DIGITS}f}"


def _c(ff):
    return f"{ff / FF_PER_UNIT:.{CAP_DIGITS}f}"


def _p(uw):
    return f"{uw * PW_PER_UW:.0f}"


def _num(x):
    return f"{x:g}"


def header_comment(ch):
    th, d = ch["thresholds"], ch["definitions"]
    swing = th["vh"] - th["vl"]
    lo, hi = d["slew_fractions"]
    return f"""/*
 * Pitail {ch['cell']}, corner {ch['corner']}: {ch['mos']}, {ch['res']}, {_num(ch['temp'])} C, VDD {_num(ch['vdd'])} V.
 * Written by bench/liberty.py from bench/characterize.py (ngspice {ch['ngspice']}).
 * Netlist: {ch['netlist']}
 * Regenerate, never edit by hand (signoff/views_regen.py compares).
 *
 * CML levels: the signals swing between VL = {th['vl']:.5f} V and VH = {th['vh']:.5f} V (next to VDD;
 * swing s = {swing:.5f} V), declared below as input_voltage / output_voltage ({LEVELS}: vil/vol = VL,
 * vih/voh = VH); they never cross VDD/2. Every threshold below is a percentage of that swing,
 * 0 % at VL and 100 % at VH, not of VDD:
 *   delay:       input and output at {d['delay_fraction']:g} of the swing ({th['delay_pct']:.2f} %) = {th['delay_v']:.5f} V
 *                (mid-swing: for complementary signals the differential zero crossing).
 *   transition:  {lo:g} -> {hi:g} of the swing ({th['slew_lower_pct']:.2f} % -> {th['slew_upper_pct']:.2f} %) = {th['slew_lower_v']:.5f} V -> {th['slew_upper_v']:.5f} V,
 *                as the kit's cells state theirs of VDD. A delay calculator works on the waveform
 *                scaled to its swing (OpenSTA's dmp_ceff_elmore: a ramp through a resistance
 *                fitted to these tables, 0 to 1 between the levels), so these numbers are what
 *                it needs; time a routed block with it and the flow's SPEF.
 *   Stimulus:    as a chain uses the cell: inp and inn take the cell's own edge (a copy of it
 *                driven by a copy and loading a copy) stretched to the index_1 slew ({lo:g} -> {hi:g}),
 *                reaching mid-swing together; the load is a copy of the cell whose pin capacitance
 *                (below) is the index_2 load, its outputs loaded alike. Arcs of one output share
 *                its transition tables (one output edge per input edge).
 *   capacitance: inp, inn: charge into a copy's pin over a whole edge in the cell's own chain
 *                / swing (other input complementary); rise/fall: pin rising/falling. vbias:
 *                small signal ({ch['capacitance_ff']['vbias']['method']}); a bias pin, it does not switch.
 *   power:       all static: VDD x the cell's own supply current (its VDD source apart from the
 *                bias reference's), inputs at VH / VL; one leakage_power per input state (when),
 *                cell_leakage_power = their mean. area: SIZE W x H of the committed LEF.
 * Bias in characterization: vbias from a diode-connected {ch['bias_reference']['model']} w={ch['bias_reference'].get('w')} l={ch['bias_reference'].get('l')} ng={ch['bias_reference'].get('ng')}
 * (the tail of {ch['bias_reference']['cell']}, spec bias.unit_cell) fed with {_num(ch['iref_ua'])} uA (spec bias.iref_ua).
 * Outputs carry no `function`: a differential output is not a Boolean function of one input
 * (inp = inn is not a valid state); the arcs and timing_sense give the behaviour.
 */
"""


def write(ch, lef=None):
    """Liberty text of one characterization (a char.json dict); area from `lef` (lef_area)."""
    cell, corner = ch["cell"], ch["corner"]
    slews, loads = ch["slew_index_ps"], ch["load_index_ff"]
    tmpl = TEMPLATE.format(n1=len(slews), n2=len(loads))
    idx1 = ", ".join(_t(x) for x in slews)
    idx2 = ", ".join(_c(x) for x in loads)
    th = ch["thresholds"]
    L = [header_comment(ch).rstrip("\n"), f"library ({lib_name(cell, corner)}) {{"]
    a = L.append
    a('  delay_model : table_lookup;')
    a('  time_unit : "1ns";')
    a('  voltage_unit : "1V";')
    a('  current_unit : "1uA";')
    a('  pulling_resistance_unit : "1kohm";')
    a('  leakage_power_unit : "1pW";')
    a('  capacitive_load_unit (1, pf);')
    a('  nom_process : 1;')
    a(f'  nom_voltage : {_num(ch["vdd"])};')
    a(f'  nom_temperature : {_num(ch["temp"])};')
    a(f'  voltage_map (VDD, {_num(ch["vdd"])});')
    a(f'  voltage_map (VSS, {_num(ch["vss"])});')
    a(f'  operating_conditions ({corner}) {{')
    a('    process : 1;')
    a(f'    voltage : {_num(ch["vdd"])};')
    a(f'    temperature : {_num(ch["temp"])};')
    a('  }')
    a(f'  default_operating_conditions : {corner};')
    vl_, vh_ = f'{th["vl"]:.{LEVEL_DIGITS}f}', f'{th["vh"]:.{LEVEL_DIGITS}f}'
    a(f'  input_voltage ({LEVELS}) {{')
    a(f'    vil : {vl_};')
    a(f'    vih : {vh_};')
    a(f'    vimin : {vl_};')
    a(f'    vimax : {vh_};')
    a('  }')
    a(f'  output_voltage ({LEVELS}) {{')
    a(f'    vol : {vl_};')
    a(f'    voh : {vh_};')
    a(f'    vomin : {vl_};')
    a(f'    vomax : {vh_};')
    a('  }')
    for edge in ("rise", "fall"):
        a(f'  input_threshold_pct_{edge} : {th["delay_pct"]:.2f};')
        a(f'  output_threshold_pct_{edge} : {th["delay_pct"]:.2f};')
        a(f'  slew_lower_threshold_pct_{edge} : {th["slew_lower_pct"]:.2f};')
        a(f'  slew_upper_threshold_pct_{edge} : {th["slew_upper_pct"]:.2f};')
    a('  slew_derate_from_library : 1;')
    a(f'  lu_table_template ({tmpl}) {{')
    a('    variable_1 : input_net_transition;')
    a('    variable_2 : total_output_net_capacitance;')
    a(f'    index_1 ("{idx1}");')
    a(f'    index_2 ("{idx2}");')
    a('  }')
    pw = ch["static_power"]
    a(f'  cell ({cell}) {{')
    a(f'    area : {lef_area(cell, lef):.{AREA_DIGITS}f};')
    a(f'    cell_leakage_power : {_p(sum(pw[s]["p_uw"] for s in pw["when"]) / len(pw["when"]))};')
    a('    pg_pin (VDD) {')
    a('      voltage_name : VDD;')
    a('      pg_type : primary_power;')
    a('    }')
    a('    pg_pin (VSS) {')
    a('      voltage_name : VSS;')
    a('      pg_type : primary_ground;')
    a('    }')
    for s in pw["when"]:
        a('    leakage_power () {')
        a(f'      value : {_p(pw[s]["p_uw"])};')
        a(f'      when : "{pw["when"][s]}";')
        a('    }')
    caps = ch["capacitance_ff"]
    for pin in ("inp", "inn"):
        a(f'    pin ({pin}) {{')
        a('      direction : input;')
        a(f'      input_voltage : {LEVELS};')
        a('      related_power_pin : VDD;')
        a('      related_ground_pin : VSS;')
        a(f'      capacitance : {_c(caps[pin]["mean"])};')
        a(f'      rise_capacitance : {_c(caps[pin]["rise"])};')
        a(f'      fall_capacitance : {_c(caps[pin]["fall"])};')
        a('    }')
    a('    pin (vbias) {')
    a('      direction : input;')
    a('      related_power_pin : VDD;')
    a('      related_ground_pin : VSS;')
    a(f'      capacitance : {_c(caps["vbias"]["mean"])};')
    a('    }')
    for pin in ("outp", "outn"):
        a(f'    pin ({pin}) {{')
        a('      direction : output;')
        a(f'      output_voltage : {LEVELS};')
        a('      related_power_pin : VDD;')
        a('      related_ground_pin : VSS;')
        a(f'      max_capacitance : {_c(max(loads))};')
        for arc in ch["arcs"]:
            if arc["pin"] != pin:
                continue
            a('      timing () {')
            a(f'        related_pin : "{arc["related_pin"]}";')
            a(f'        timing_sense : {arc["timing_sense"]};')
            a('        timing_type : combinational;')
            for tab in TABLES:
                a(f'        {tab} ({tmpl}) {{')
                a(f'          index_1 ("{idx1}");')
                a(f'          index_2 ("{idx2}");')
                rows = ['"' + ", ".join(_t(v) for v in row) + '"' for row in arc[tab]]
                a('          values ( \\')
                a('            ' + ", \\\n            ".join(rows) + ' \\')
                a('          );')
                a('        }')
            a('      }')
        a('    }')
    a('  }')
    a('}')
    return "\n".join(L) + "\n"


# ------------------------------------------------------------------------------------ reader

class Group:
    def __init__(self, gtype, args):
        self.type = gtype
        self.args = args
        self.attrs = []      # [(name, value)]; value: str (simple) or list of str (complex)
        self.groups = []

    def attr(self, name, default=None):
        for n, v in self.attrs:
            if n == name:
                return v
        return default

    def find(self, gtype, arg=None):
        return [g for g in self.groups if g.type == gtype and (arg is None or (g.args and g.args[0] == arg))]

    def one(self, gtype, arg=None):
        f = self.find(gtype, arg)
        if len(f) != 1:
            raise ValueError(f"{self.type}({','.join(self.args)}): {len(f)} groups {gtype}({arg}), one expected")
        return f[0]


_TOK = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def _tokens(text):
    for m in _TOK.finditer(text):
        t = m.group(0)
        if t.isspace() or t.startswith("/*") or t.startswith("//") or t == "\\\n":
            continue
        yield t


def parse(text):
    """The top group (library) of a Liberty text. ValueError (never an IndexError) on a text that
    is empty, not Liberty, or ends inside a group or statement (a file cut short): the message
    names the group it ends in."""
    toks = list(_tokens(text))
    pos = 0
    open_groups = []

    def unq(t):
        return t[1:-1] if t.startswith('"') else t

    def statement(parent):
        nonlocal pos
        name = toks[pos]
        pos += 1
        if toks[pos] == ":":
            pos += 1
            val = []
            while toks[pos] != ";":
                val.append(unq(toks[pos]))
                pos += 1
            pos += 1
            parent.attrs.append((name, " ".join(val)))
            return
        if toks[pos] != "(":
            raise ValueError(f"liberty: '(' or ':' expected after {name}, got {toks[pos]}")
        pos += 1
        args = []
        while toks[pos] != ")":
            if toks[pos] != ",":
                args.append(unq(toks[pos]))
            pos += 1
        pos += 1
        if toks[pos] == "{":
            pos += 1
            g = Group(name, args)
            open_groups.append(f"{name}({','.join(args)})")
            while toks[pos] != "}":
                statement(g)
            pos += 1
            open_groups.pop()
            parent.groups.append(g)
        else:
            if toks[pos] == ";":
                pos += 1
            parent.attrs.append((name, args))

    root = Group("<root>", [])
    try:
        while pos < len(toks):
            statement(root)
    except IndexError:
        inside = " > ".join(open_groups) or "a statement"
        raise ValueError(f"liberty: the text ends inside {inside} (cut short)") from None
    libs = root.find("library")
    if len(libs) != 1:
        raise ValueError(f"liberty: one library group expected, found {len(libs)}"
                         + (" (the text is empty)" if not toks else ""))
    return libs[0]


def read(path):
    """parse() of a file; ValueError naming the file when it cannot be read or parsed."""
    try:
        return parse(pathlib.Path(path).read_text())
    except (OSError, UnicodeDecodeError) as e:
        raise ValueError(f"Liberty {path}: cannot read it ({e})") from None
    except ValueError as e:
        raise ValueError(f"Liberty {path}: {e}") from None


def non_finite(lib):
    """Where a parsed library writes a figure that is nan or inf: ['group > ... attr value'], []
    when every number in it is finite (text such as `when` or a unit is not a number)."""
    import math
    out = []

    def walk(g, where):
        for n, v in g.attrs:
            for s in (v if isinstance(v, list) else [v]):
                for x in str(s).replace('"', "").split(","):
                    try:
                        f = float(x)
                    except ValueError:
                        continue
                    if not math.isfinite(f):
                        out.append(f"{where} {n} {x.strip()}")
        for sub in g.groups:
            walk(sub, f"{where} > {sub.type}({','.join(sub.args)})")
    walk(lib, f"library({','.join(lib.args)})")
    return out


# the levels a CML view declares, low to high: each (low, high) pair must rise (vimin <= vil <
# vih <= vimax), every figure a finite number
LEVEL_ORDER = {"input_voltage": ("vimin", "vil", "vih", "vimax"),
               "output_voltage": ("vomin", "vol", "voh", "vomax")}


def level_misses(lib):
    """[] when every input_voltage / output_voltage group of a parsed library declares levels that
    rise from VL to VH (vil < vih, vol < voh; vimin <= vil, vih <= vimax and vimin < vimax, the
    same for vo*, where given), each a finite number; else one line per level that does not,
    naming it."""
    import math
    misses = []
    for kind, (mn, lo, hi, mx) in LEVEL_ORDER.items():
        for grp in lib.find(kind):
            where = f"{kind}({','.join(grp.args)})"
            v = {}
            for k in (mn, lo, hi, mx):
                s = grp.attr(k)
                if s is None:
                    if k in (lo, hi):
                        misses.append(f"{where}: no {k}")
                    continue
                try:
                    v[k] = float(s)
                except (TypeError, ValueError):
                    misses.append(f"{where}: {k} {s!r} is not a number")
                    continue
                if not math.isfinite(v[k]):
                    misses.append(f"{where}: {k} {s} is not finite")
                    del v[k]
            for a, b, strict in ((lo, hi, True), (mn, mx, True), (mn, lo, False), (hi, mx, False)):
                if a in v and b in v and not (v[a] < v[b] if strict else v[a] <= v[b]):
                    misses.append(f"{where}: {a} {v[a]:g} {'>=' if strict else '>'} {b} {v[b]:g}")
    return misses


def netlist_of(text):
    """The netlist a view was characterized on (its header's `Netlist:` line), or None."""
    m = re.search(r"^ \* Netlist: (\S+)$", text, re.M)
    return m.group(1) if m else None


def floats(s):
    """Numbers of a table string / list of strings ("0.1, 0.2", ...)."""
    if isinstance(s, (list, tuple)):
        s = ",".join(s)
    return [float(x) for x in s.replace('"', "").split(",") if x.strip()]


def cell(lib, name):
    return lib.one("cell", name)


def arcs(c):
    """{(related_pin, pin): timing group} of a cell; ValueError on a duplicate arc."""
    out = {}
    for p in c.find("pin"):
        for t in p.find("timing"):
            key = (t.attr("related_pin"), p.args[0])
            if key in out:
                raise ValueError(f"liberty: arc {key} twice")
            out[key] = t
    return out


def table(timing, name):
    """(index_1, index_2, values[i][j]) of one table of a timing group, in the file's units."""
    g = timing.one(name)
    i1, i2 = floats(g.attr("index_1")), floats(g.attr("index_2"))
    vals = floats(g.attr("values"))
    if len(vals) != len(i1) * len(i2):
        raise ValueError(f"liberty: {name} has {len(vals)} values for {len(i1)}x{len(i2)} indices")
    return i1, i2, [vals[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]


def levels(lib, cell_name):
    """(VL, VH) in V that the thresholds of a CML view are percentages of: the output_voltage
    group (vol, voh) its cell's output pins name, and the input_voltage group (vil, vih) its
    inputs name, which must agree. ValueError when the view declares none or they differ."""
    bad = level_misses(lib)
    if bad:
        raise ValueError(f"{cell_name}: the declared levels do not rise from VL to VH: " + "; ".join(bad))
    c = cell(lib, cell_name)
    got = {}
    for p in c.find("pin"):
        kind = {"output": "output_voltage", "input": "input_voltage"}.get(p.attr("direction"))
        name = p.attr(kind) if kind else None
        if name is None:
            continue
        g = lib.one(kind, name)
        lo, hi = ("vol", "voh") if kind == "output_voltage" else ("vil", "vih")
        got[p.args[0]] = (float(g.attr(lo)), float(g.attr(hi)))
    outs = [got.get(p.args[0]) for p in c.find("pin") if p.attr("direction") == "output"]
    if not outs or None in outs:
        raise ValueError(f"{cell_name}: an output pin names no output_voltage group: the CML levels "
                         "its thresholds are percentages of are not declared")
    if len(set(got.values())) != 1:
        raise ValueError(f"{cell_name}: its pins declare different levels {got}")
    vl, vh = outs[0]
    if not vl < vh:
        raise ValueError(f"{cell_name}: levels VL {vl} >= VH {vh}")
    return vl, vh


def pin_caps(c):
    out = {}
    for p in c.find("pin"):
        if p.attr("direction") == "input":
            out[p.args[0]] = {k: float(p.attr(k)) for k in ("capacitance", "rise_capacitance",
                                                            "fall_capacitance") if p.attr(k) is not None}
    return out


def area(c):
    return float(c.attr("area"))


UNITS = {"ns": 1e-9, "ps": 1e-12, "pf": 1e-12, "ff": 1e-15, "v": 1.0, "mv": 1e-3,
         "w": 1.0, "mw": 1e-3, "uw": 1e-6, "nw": 1e-9, "pw": 1e-12}


def unit_value(s):
    """'1ns' / '1pW' / '1V' / ['1', 'pf'] -> SI factor."""
    if isinstance(s, (list, tuple)):
        s = "".join(s)
    m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*", str(s))
    if not m or m.group(2).lower() not in UNITS:
        raise ValueError(f"Liberty unit not understood: {s!r}")
    return float(m.group(1)) * UNITS[m.group(2).lower()]


def leakage_uw(c):
    """{'cell': cell_leakage_power, <when>: value} of a cell, in uW (file unit 1pW, as written
    here; views_sta fails a file in another unit through OpenSTA's report_power)."""
    if c.attr("cell_leakage_power") is None:
        raise ValueError(f"liberty: cell {c.args[0]} has no cell_leakage_power")
    out = {"cell": float(c.attr("cell_leakage_power")) / PW_PER_UW}
    for g in c.find("leakage_power"):
        w = g.attr("when")
        if w in out:
            raise ValueError(f"liberty: leakage_power when {w} twice")
        out[w] = float(g.attr("value")) / PW_PER_UW
    return out


def _seg(index, x):
    """Segment k (index[k] <= x <= index[k+1], clamped to the ends for extrapolation)."""
    k = 0
    while k < len(index) - 2 and x > index[k + 1]:
        k += 1
    return k


def interp(i1, i2, vals, x, y):
    """Bilinear interpolation (linear extrapolation outside), as OpenSTA's table model does."""
    a = _seg(i1, x)
    b = _seg(i2, y)
    x0, x1, y0, y1 = i1[a], i1[a + 1], i2[b], i2[b + 1]
    fx, fy = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    v00, v01, v10, v11 = vals[a][b], vals[a][b + 1], vals[a + 1][b], vals[a + 1][b + 1]
    return ((1 - fx) * (1 - fy) * v00 + (1 - fx) * fy * v01 + fx * (1 - fy) * v10 + fx * fy * v11)


def main(argv=None):
    ap = argparse.ArgumentParser(description="write a Liberty view from a characterization")
    ap.add_argument("--char", required=True, help="char.json of bench/characterize.py")
    ap.add_argument("--out", required=True)
    ap.add_argument("--lef", help="LEF whose SIZE gives the area (default views/<cell>.lef)")
    a = ap.parse_args(argv)
    ch = json.loads(pathlib.Path(a.char).read_text())
    text = write(ch, a.lef)
    parse(text)   # a file this module cannot read back is not written
    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    c = cell(parse(text), ch["cell"])
    lk = leakage_uw(c)
    print(f"liberty: {out} ({ch['cell']} {ch['corner']}, {len(ch['arcs'])} arcs, area {area(c):g} um2, "
          f"leakage " + ", ".join(f"{k} {v:.2f} uW" for k, v in lk.items()) + ")")
    return 0


if __name__ == "__main__":
    sys.exit(main())
