"""Every value the benches, views and gates use equals the spec's (spec/pitail.toml).

Runs after `make`: it reads the committed views (views/*.lib, signoff/sta.sdc) and the build
outputs `make` leaves (the extracted netlist build/pex/<cell>/<cell>.spice and its kpex run
build/pex/<cell>/run/, the bench decks and build/bench/pex/<cell>/<corner>/results.json, the
characterizations and gate decks under build/views/<cell>/). A missing build output fails (run
`make` first; `make test` does). No simulation runs here and the kit is not needed; the decks
the benches and gates would build are built in build/tests_spec/ without running ngspice.

What is compared (each comparison function is also run on a deliberately altered copy, in the
same class, and must report it):
  SDC       signoff/sta.sdc period, input transition, load, early/late derates = spec [sta],
            converted with the committed Liberty views' own time and capacitance units.
  Liberty   views/<cell>_<corner>.lib: library name, nom_voltage, nom_temperature, voltage_map,
            operating_conditions (its name, voltage, temperature, process = nom_process), the
            header's corner line (mos, res, temperature, VDD), bias current and threshold
            fractions (spec views.*), the index_1 / index_2 of the template and of every table
            = spec bench.slew_index_ps / load_index_ff, max_capacitance = the largest load.
  Corners   bench/spice.py corner_lines() = spec mos / res / temp of each corner, and they follow
            the spec (an altered spec gives altered lines). Decks: the supply sources of every
            deck (built here by run_bench, characterize and views_indep, and recorded by `make`
            under build/bench and build/views) are the corner's vdd, the bias source is spec
            bias.iref_ua, the corner lines are the corner's; results.json and char.json record
            the spec's vdd, temp, mos, res, rc, iref, table indices and threshold fractions.
  RC        the corner-RC pairs: every corner's spec `rc` is the RC the extraction used. kpex
            (signoff/pex.py) has one stack for ihp_sg13g2, the kit's nominal one, and no RC-corner
            option: an extract command is "nominal" when it runs --2.5D with --pdk ihp_sg13g2 and
            no option beyond pex.py's (no --diel, --halo, --scale, ...). Checked on the command
            pex.py builds (read from its source) and on the command `make` ran (kpex.out); the
            netlist the benches and views used is that run's netlist, its header names
            KPEX/2.5D and ihp_sg13g2, and the kpex install holds one ihp-sg13g2 stack.
  Limits    the gates read limits.* from the spec: in bench/*.py and signoff/*.py no float
            literal equal to a spec limit on a code line that names a tolerance (rel, tol, abs,
            lim, within, err, eye, ...) and no literal equal to one bound to a tolerance name
            (rel=0.01, VIEWS_REL = 0.01); each numeric limit key (and the bench's: the eye
            fraction, the rows' settling fractions) is read by name in that code; limits.mirror_tol, read by nothing, must be 0, the
            tolerance of the engine's mirror-image test (assert_eq!, engine/tests/cml_buf.rs).

Equal means equal to 1e-9 relative: the files carry 9 significant digits (the SDC) or fewer
(a value the file cannot hold exactly is a mismatch, as it should be).
"""
import copy
import io
import json
import math
import pathlib
import re
import shlex
import sys
import tokenize
import tomllib
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parent.parent
for _d in ("spec", "bench", "signoff"):
    sys.path.insert(0, str(ROOT / _d))
import pitail_spec as spec  # noqa: E402
import spice  # noqa: E402
import liberty  # noqa: E402
import characterize  # noqa: E402
import run_bench  # noqa: E402
import views_indep  # noqa: E402

SPEC = spec.load()
CORNERS = sorted(SPEC["corners"])
REPR_REL = 1e-9
SDC = ROOT / "signoff" / "sta.sdc"
PEX_PY = ROOT / "signoff" / "pex.py"
BUILD = ROOT / "build"
RUN = BUILD / "tests_spec"


def close(a, b):
    return math.isclose(float(a), float(b), rel_tol=REPR_REL, abs_tol=0.0)


def lib_files():
    """{(cell, corner): path} of the committed Liberty views views/<cell>_<corner>.lib."""
    out = {}
    for p in sorted((ROOT / "views").glob("*.lib")):
        cell, _, corner = p.stem.rpartition("_")
        out[(cell, corner)] = p
    return out


def lib_cells():
    return sorted({cell for cell, _ in lib_files()})


def need(path, what):
    p = pathlib.Path(path)
    if not p.exists():
        raise AssertionError(f"no {what} at {p}: run `make` first (the tests run after it)")
    return p


def pex_netlist(cell):
    return BUILD / "pex" / cell / f"{cell}.spice"


# ------------------------------------------------------------------------------------ units

TIME_PS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}
CAP_FF = {"ff": 1.0, "pf": 1e3, "nf": 1e6}
VOLT_V = {"mv": 1e-3, "v": 1.0}


def lib_units(lib):
    """(ps per time unit, fF per capacitance unit, V per voltage unit) of a parsed Liberty."""
    m = re.fullmatch(r"\s*([0-9.]+)\s*([a-z]+)\s*", str(lib.attr("time_unit", "")).lower())
    if not m or m.group(2) not in TIME_PS:
        raise ValueError(f"Liberty time_unit {lib.attr('time_unit')!r} not understood")
    ps = float(m.group(1)) * TIME_PS[m.group(2)]
    cap = lib.attr("capacitive_load_unit")
    if not isinstance(cap, list) or len(cap) != 2 or cap[1].lower() not in CAP_FF:
        raise ValueError(f"Liberty capacitive_load_unit {cap!r} not understood")
    ff = float(cap[0]) * CAP_FF[cap[1].lower()]
    m = re.fullmatch(r"\s*([0-9.]+)\s*([a-z]+)\s*", str(lib.attr("voltage_unit", "")).lower())
    if not m or m.group(2) not in VOLT_V:
        raise ValueError(f"Liberty voltage_unit {lib.attr('voltage_unit')!r} not understood")
    return ps, ff, float(m.group(1)) * VOLT_V[m.group(2)]


# -------------------------------------------------------------------------------------- SDC

SDC_PATTERNS = {
    "period": r"^\s*create_clock\b.*\s-period\s+(\S+)",
    "input_transition": r"^\s*set_input_transition\s+(\S+)",
    "load": r"^\s*set_load\s+(\S+)",
    "derate_early": r"^\s*set_timing_derate\s+-early\s+(\S+)",
    "derate_late": r"^\s*set_timing_derate\s+-late\s+(\S+)",
}


def sdc_misses(sdc_text, s, ps_per_unit, ff_per_unit):
    """[] when the SDC's period, input transition, load and derates are spec [sta]'s."""
    sta = s["sta"]
    want = {"period": sta["period_ps"] / ps_per_unit,
            "input_transition": sta["input_transition_ps"] / ps_per_unit,
            "load": sta["load_ff"] / ff_per_unit,
            "derate_early": float(sta["derate_early"]),
            "derate_late": float(sta["derate_late"])}
    body = "\n".join(ln for ln in sdc_text.splitlines() if not ln.lstrip().startswith("#"))
    misses = []
    for k, v in want.items():
        got = re.findall(SDC_PATTERNS[k], body, re.M)
        if len(got) != 1:
            misses.append(f"{k}: {len(got)} commands in the SDC, one expected")
        elif not close(float(got[0]), v):
            misses.append(f"{k}: {got[0]} in the SDC, spec gives {v:.9g}")
    return misses


def sdc_units():
    """The SDC's units: those of the committed Liberty views (OpenSTA takes them from the
    Liberty read first); every view must have the same."""
    units = {lib_units(liberty.read(p))[:2] for p in lib_files().values()}
    if len(units) != 1:
        raise AssertionError(f"the committed Liberty views have different units: {units}")
    return units.pop()


class SdcMatchesSpec(unittest.TestCase):
    def test_sdc_equals_spec_sta(self):
        ps, ff = sdc_units()
        self.assertEqual(sdc_misses(SDC.read_text(), SPEC, ps, ff), [])

    def test_altered_sdc_is_detected(self):
        ps, ff = sdc_units()
        text = SDC.read_text()
        cases = {
            "period": (r"(-period\s+)\S+", r"\g<1>0.2"),
            "input_transition": (r"(set_input_transition\s+)\S+", r"\g<1>0.03"),
            "load": (r"(set_load\s+)\S+", r"\g<1>5"),            # fF written where pF is due
            "derate_early": (r"(-early\s+)\S+", r"\g<1>0.95"),
            "derate_late": (r"(-late\s+)\S+", r"\g<1>1.05"),
        }
        for k, (pat, rep) in cases.items():
            bad = re.sub(pat, rep, text, count=1, flags=re.M)
            self.assertNotEqual(bad, text, k)
            self.assertTrue(any(m.startswith(k) for m in sdc_misses(bad, SPEC, ps, ff)), k)
        dropped = "\n".join(ln for ln in text.splitlines() if not ln.startswith("set_load"))
        self.assertTrue(any(m.startswith("load") for m in sdc_misses(dropped, SPEC, ps, ff)))
        # units: the spec in ps/fF read as if the SDC were in ps/fF
        self.assertTrue(sdc_misses(text, SPEC, 1.0, 1.0))
        s = copy.deepcopy(SPEC)
        s["sta"]["period_ps"] = 200.0
        self.assertTrue(any(m.startswith("period") for m in sdc_misses(text, s, ps, ff)))


# ---------------------------------------------------------------------------------- Liberty

HEADER_CORNER = re.compile(r"^ \* Pitail (\S+), corner (\S+): (\S+), (\S+), (\S+) C, VDD (\S+) V\.$", re.M)
HEADER_IREF = re.compile(r"^ \*.* fed with (\S+) uA \(spec bias\.iref_ua\)\.$", re.M)
HEADER_DELAY = re.compile(r"^ \*\s+delay:\s+input and output at (\S+) of the swing", re.M)
HEADER_SLEW = re.compile(r"^ \*\s+transition:\s+(\S+) -> (\S+) of the swing", re.M)


def _index_misses(where, group, ps, ff, s, misses, cell):
    b = s["bench"]
    for attr, unit, key in (("index_1", ps, "slew_index_ps"), ("index_2", ff, "load_index_ff")):
        raw = group.attr(attr)
        if raw is None:
            misses.append(f"{where}: no {attr}")
            continue
        got = [x * unit for x in liberty.floats(raw)]
        want = [float(x) for x in b[key]] if key == "slew_index_ps" else spec.load_index_ff(cell, s)
        if len(got) != len(want) or not all(close(g, w) for g, w in zip(got, want)):
            misses.append(f"{where}: {attr} {got} vs spec bench.{key} {want}")


def liberty_misses(text, cell, corner, s):
    """[] when a Liberty view's corner figures and table indices are the spec's."""
    misses = []
    c = s["corners"][corner]
    try:
        lib = liberty.parse(text)
        ps, ff, volt = lib_units(lib)
    except (ValueError, IndexError) as e:
        return [f"unreadable Liberty: {e}"]
    vdd, temp, vss = float(c["vdd"]), float(c["temp"]), float(s["supply"]["vss"])

    def eq(what, got, want):
        if got is None:
            misses.append(f"{what}: missing, spec gives {want}")
        elif isinstance(want, str):
            if got != want:
                misses.append(f"{what}: {got!r}, spec gives {want!r}")
        else:
            try:
                ok = close(float(got), want)
            except ValueError:
                ok = False
            if not ok:
                misses.append(f"{what}: {got}, spec gives {want:g}")

    eq("library name", lib.args[0] if lib.args else None, f"pitail_{cell}_{corner}")
    eq("nom_voltage", None if lib.attr("nom_voltage") is None else float(lib.attr("nom_voltage")) * volt, vdd)
    eq("nom_temperature", lib.attr("nom_temperature"), temp)
    vmap = {a[0]: float(a[1]) * volt for n, a in lib.attrs if n == "voltage_map"}
    eq("voltage_map VDD", vmap.get("VDD"), vdd)
    eq("voltage_map VSS", vmap.get("VSS"), vss)
    ocs = lib.find("operating_conditions")
    if len(ocs) != 1:
        misses.append(f"operating_conditions: {len(ocs)} groups, one expected")
    else:
        oc = ocs[0]
        eq("operating_conditions name", oc.args[0] if oc.args else None, corner)
        eq("operating_conditions voltage", None if oc.attr("voltage") is None
           else float(oc.attr("voltage")) * volt, vdd)
        eq("operating_conditions temperature", oc.attr("temperature"), temp)
        # the spec has no process factor: the tables are measured at the corner itself, so the
        # corner's process is the library's nominal one (no derating between them)
        eq("operating_conditions process (= nom_process)", oc.attr("process"),
           float(lib.attr("nom_process", "nan")))
    eq("default_operating_conditions", lib.attr("default_operating_conditions"), corner)

    h = HEADER_CORNER.findall(text)
    if len(h) != 1:
        misses.append(f"header corner line: {len(h)} found, one expected")
    else:
        hcell, hcorner, mos, res, htemp, hvdd = h[0]
        eq("header cell", hcell, cell)
        eq("header corner", hcorner, corner)
        eq("header mos corner", mos, c["mos"])
        eq("header res corner", res, c["res"])
        eq("header temperature", htemp, temp)
        eq("header VDD", hvdd, vdd)
    for what, rx, want in (("header bias current (uA)", HEADER_IREF, [float(s["bias"]["iref_ua"])]),
                           ("header delay fraction", HEADER_DELAY, [float(s["views"]["delay_fraction"])]),
                           ("header slew fractions", HEADER_SLEW,
                            [float(x) for x in s["views"]["slew_fractions"]])):
        got = rx.findall(text)
        if len(got) != 1:
            misses.append(f"{what}: {len(got)} found, one expected")
            continue
        got = [got[0]] if isinstance(got[0], str) else list(got[0])
        if len(got) != len(want) or not all(close(g, w) for g, w in zip(got, want)):
            misses.append(f"{what}: {got}, spec gives {want}")

    templates = lib.find("lu_table_template")
    if not templates:
        misses.append("no lu_table_template")
    for t in templates:
        _index_misses(f"lu_table_template({t.args[0]})", t, ps, ff, s, misses, cell)
    n_tables = 0
    for cg in lib.find("cell"):
        for p in cg.find("pin"):
            if p.attr("direction") == "output":
                mc = p.attr("max_capacitance")
                eq(f"pin {p.args[0]} max_capacitance", None if mc is None else float(mc) * ff,
                   max(spec.load_index_ff(cell, s)))
            for tg in p.find("timing"):
                for tab in liberty.TABLES:
                    for g in tg.find(tab):
                        n_tables += 1
                        _index_misses(f"{p.args[0]}<-{tg.attr('related_pin')} {tab}", g, ps, ff, s, misses, cell)
    if n_tables == 0:
        misses.append("no timing table")
    return misses


class LibertyMatchesSpec(unittest.TestCase):
    def test_every_corner_has_a_view(self):
        have = lib_files()
        self.assertTrue(have, "no committed Liberty view under views/")
        for cell in lib_cells():
            self.assertEqual(sorted(k for c, k in have if c == cell), CORNERS,
                             f"{cell}: the Liberty views' corners are not the spec's")

    def test_views_equal_spec(self):
        for (cell, corner), p in lib_files().items():
            with self.subTest(view=p.name):
                self.assertEqual(liberty_misses(p.read_text(), cell, corner, SPEC), [])

    def test_altered_views_are_detected(self):
        (cell, corner), p = next(iter(lib_files().items()))
        text = p.read_text()
        c = SPEC["corners"][corner]
        vdd, temp = f"{float(c['vdd']):g}", f"{float(c['temp']):g}"
        cases = {
            "nom_voltage": (rf"nom_voltage : {re.escape(vdd)};", "nom_voltage : 1.3;"),
            "nom_temperature": (rf"nom_temperature : {re.escape(temp)};", "nom_temperature : 99;"),
            "voltage_map VDD": (rf"voltage_map \(VDD, {re.escape(vdd)}\)", "voltage_map (VDD, 1.3)"),
            "operating_conditions voltage": (rf"(\n    )voltage : {re.escape(vdd)};", r"\g<1>voltage : 1.3;"),
            "operating_conditions temperature": (rf"(\n    )temperature : {re.escape(temp)};",
                                                 r"\g<1>temperature : 99;"),
            "operating_conditions process": (r"(\n    )process : 1;", r"\g<1>process : 1.1;"),
            "header mos corner": (rf"{re.escape(c['mos'])}, {re.escape(c['res'])}, ",
                                  f"mos_ff, {c['res']}, "),
            "header res corner": (rf"{re.escape(c['mos'])}, {re.escape(c['res'])}, ",
                                  f"{c['mos']}, res_bcs, "),
            "header temperature": (rf", {re.escape(temp)} C, VDD", ", 99 C, VDD"),
            "header VDD": (rf"C, VDD {re.escape(vdd)} V\.", "C, VDD 1.3 V."),
            "lu_table_template": (r'(lu_table_template \(\S+\) \{\n.*\n.*\n    index_1 \(")[0-9.]+',
                                  r"\g<1>0.011000"),
            "outp<-": (r'(\n          index_2 \(")[0-9.]+', r"\g<1>0.0025000"),   # one table's index
            "header delay fraction": (r"input and output at \S+ of the swing",
                                      "input and output at 0.4 of the swing"),
            "header bias current": (r"fed with \S+ uA", "fed with 250 uA"),
        }
        for k, (pat, rep) in cases.items():
            bad = re.sub(pat, rep, text, count=1)
            self.assertNotEqual(bad, text, f"{k}: the damage did not apply")
            misses = liberty_misses(bad, cell, corner, SPEC)
            self.assertTrue(any(m.startswith(k) for m in misses), f"{k} not detected: {misses}")
        # the other corner's view read as this corner's
        other = next(k for k in CORNERS if k != corner)
        self.assertTrue(liberty_misses(lib_files()[(cell, other)].read_text(), cell, corner, SPEC))
        # spec copies: a different temp, vdd, mos corner, slew index
        for path, value in ((("corners", corner, "temp"), 28.0), (("corners", corner, "vdd"), 1.25),
                            (("corners", corner, "mos"), "mos_ff"),
                            (("bench", "slew_index_ps"), [10.0, 30.0, 61.0]),
                            (("bench", "load_index_ff"), [2.0, 10.0, 31.0]),
                            (("views", "slew_fractions"), [0.1, 0.9])):
            s = copy.deepcopy(SPEC)
            d = s
            for key in path[:-1]:
                d = d[key]
            d[path[-1]] = value
            self.assertTrue(liberty_misses(text, cell, corner, s), f"spec copy with {path} = {value}")


# ----------------------------------------------------------------------- corners and decks

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15}


def spice_num(tok):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", tok.lower())
    if not m:
        raise ValueError(f"not a SPICE number: {tok}")
    return float(m.group(1)) * SPICE_SCALE.get(m.group(2) or "", 1.0)


def corner_lines_misses(lines, c):
    """[] when a deck's model-corner and temperature lines are exactly spec corner c's."""
    found = {"mos": [], "res": [], "temp": []}
    for ln in lines:
        t = ln.split()
        if len(t) == 3 and t[0].lower() == ".lib" and t[1] == "cornerMOSlv.lib":
            found["mos"].append(t[2])
        elif len(t) == 3 and t[0].lower() == ".lib" and t[1] == "cornerRES.lib":
            found["res"].append(t[2])
        elif len(t) == 2 and t[0].lower() == ".temp":
            found["temp"].append(t[1])
        elif t and t[0].lower() in (".lib", ".temp"):
            found.setdefault("other", []).append(ln)
    misses = [f"line not understood: {x}" for x in found.pop("other", [])]
    for k in ("mos", "res", "temp"):
        if len(found[k]) != 1:
            misses.append(f"{k}: {len(found[k])} lines, one expected")
        elif k == "temp":
            if not close(spice_num(found[k][0]), float(c["temp"])):
                misses.append(f"temp: .temp {found[k][0]}, spec gives {c['temp']}")
        elif found[k][0] != c[k]:
            misses.append(f"{k}: {found[k][0]}, spec gives {c[k]}")
    return misses


def source_levels(line):
    """Levels of an independent source line (DC value, or the values of a PWL)."""
    if "pwl(" in line.lower():
        body = line[line.lower().index("pwl(") + 4:line.rindex(")")]
        vals = body.replace(",", " ").split()
        return [spice_num(v) for v in vals[1::2]]
    t = line.split()
    k = 4 if len(t) > 4 and t[3].lower() == "dc" else 3
    return [spice_num(t[k])]


def deck_misses(deck_text, corner, s, data_sources=False):
    """[] when a deck uses spec corner `corner`: its model/temperature lines, every supply source
    (V... vdd* 0) at the corner's vdd, every current source from vdd at spec bias.iref_ua, and
    the run_bench data sources V src* high at vdd (data_sources True: the DC rows' rails) or at
    the level given (data_sources a number: the transients' settled high level)."""
    c = s["corners"][corner]
    vdd = float(c["vdd"])
    lines = spice.logical_lines(deck_text)
    misses = corner_lines_misses(lines, c)
    n_sup, src_hi = 0, []
    for ln in lines:
        t = ln.split()
        if len(t) < 4 or t[0].startswith("*"):
            continue
        kind = t[0][0].upper()
        if kind == "V" and re.fullmatch(r"vdd(_\w+)?", t[1], re.I) and t[2] == "0":
            n_sup += 1
            lv = source_levels(ln)
            if len(lv) != 1 or not close(lv[0], vdd):
                misses.append(f"supply {t[0]}: {lv} V, spec corner {corner} vdd {vdd}")
        elif kind == "I" and t[1].lower() == "vdd":
            want = float(s["bias"]["iref_ua"]) * 1e-6
            if not close(source_levels(ln)[0], want):
                misses.append(f"bias source {t[0]}: {t[3]}, spec bias.iref_ua {s['bias']['iref_ua']} uA")
        elif kind == "V" and data_sources and t[0].lower().startswith("vsrc"):
            src_hi += source_levels(ln)
    if n_sup == 0:
        misses.append("no supply source (V... vdd 0 ...)")
    if data_sources:
        if not src_hi:
            misses.append("no data source (Vsrc...)")
        elif data_sources is True and not close(max(src_hi), vdd):
            misses.append(f"data sources' high level {max(src_hi)}, spec corner {corner} vdd {vdd}")
        elif data_sources is not True and not close(max(src_hi), f"{data_sources:.9g}"):   # as written
            misses.append(f"data sources' high level {max(src_hi)}, the settled level {data_sources}")
    return misses


def built_decks(cell, corner):
    """{name: (deck text, data_sources)} as run_bench, characterize and views_indep build them for
    `corner` on the extracted netlist (no ngspice run; run folders under build/tests_spec/)."""
    net = need(pex_netlist(cell), "extracted netlist")
    out = RUN / f"{cell}_{corner}"
    decks = {}
    b = run_bench.Bench(net, cell, corner, out / "bench")
    d = out / "bench" / "deck"
    d.mkdir(parents=True, exist_ok=True)
    decks["run_bench header"] = ("\n".join(b.header("spec test", d)), False)
    b.v_hi, b.v_lo = b.vdd, b.vdd - 0.4        # tran_deck needs the source's levels; not checked
    rate = SPEC["bench"]["rate_lo_gbps"]
    decks["run_bench transient"] = ("\n".join(b.tran_deck("spec test", d, [0, 1, 0], rate, 300.0,
                                                          SPEC["bench"]["chain_stages"])), True)
    ch = characterize.Cell(net, cell, corner)
    lev = {"vh": ch.vdd - 0.005, "vl": ch.vdd - 0.4}
    th = characterize.thresholds(ch.vdd, lev["vh"], lev["vl"])
    decks["characterize header"] = ("\n".join(ch.header("spec test")), False)
    slew, load = SPEC["bench"]["slew_index_ps"][0], SPEC["bench"]["load_index_ff"][0]
    linear = [(u - 0.5) / 0.6 for u in characterize.SHAPE_U]     # a stand-in edge: a linear ramp
    shape = {"u": list(characterize.SHAPE_U), "rise": linear, "fall": linear}
    decks["characterize point"] = ("\n".join(characterize.point_deck(ch, lev, th, slew, load, shape, 10.0)[0]), False)
    ind = views_indep.Indep(net, cell, corner, out / "indep")
    decks["views_indep head"] = ("\n".join(ind.head("spec test")), False)
    return decks


def recorded_decks(cell, corner):
    """{path: (deck text, data_sources)} of the decks `make` ran for `corner`: the benches
    (build/bench/pex/<cell>/<corner>/) and the views' characterizations and gates
    (build/views/<cell>/{char,regen,indep,resim}_<cell>_<corner>/)."""
    out = {}
    bench = BUILD / "bench" / "pex" / cell / corner
    res = bench / "results.json"
    high = json.loads(res.read_text())["levels_hi_lo_v"][0] if res.is_file() else None
    for p in sorted(bench.glob("*/*.sp")):
        name = p.parent.name
        out[p] = (p.read_text(), True if name == "dc" else
                  high if name.startswith(("delay", "prbs_")) else False)
    vroot = BUILD / "views" / cell
    if vroot.is_dir():
        for d in sorted(vroot.iterdir()):
            if re.fullmatch(rf"(char|regen|indep|resim)_{re.escape(cell)}_{re.escape(corner)}", d.name):
                for p in sorted(d.rglob("*.sp")):
                    out[p] = (p.read_text(), False)
    return out


class CornersMatchSpec(unittest.TestCase):
    def test_corner_lines_equal_spec(self):
        for corner in CORNERS:
            with self.subTest(corner=corner):
                self.assertEqual(corner_lines_misses(spice.corner_lines(corner), SPEC["corners"][corner]), [])

    def test_corner_lines_follow_the_spec(self):
        """corner_lines() reads the spec, not constants: an altered spec gives altered lines."""
        for corner in CORNERS:
            s = copy.deepcopy(SPEC)
            s["corners"][corner].update(mos="mos_ff", res="res_bcs", temp=-40.0)
            with mock.patch.object(spice.spec, "load", lambda s=s: s):
                lines = spice.corner_lines(corner)
            self.assertEqual(corner_lines_misses(lines, s["corners"][corner]), [], corner)
            self.assertTrue(corner_lines_misses(lines, SPEC["corners"][corner]), corner)

    def test_altered_corner_lines_are_detected(self):
        for corner in CORNERS:
            c = SPEC["corners"][corner]
            lines = spice.corner_lines(corner)
            s = copy.deepcopy(SPEC)
            s["corners"][corner]["temp"] = float(c["temp"]) + 1.0
            misses = corner_lines_misses(lines, s["corners"][corner])
            self.assertTrue(any(m.startswith("temp") for m in misses))
            for k, v in (("mos", "mos_ff"), ("res", "res_bcs")):
                bad = [ln.replace(c[k], v) for ln in lines]
                self.assertTrue(any(m.startswith(k) for m in corner_lines_misses(bad, c)), k)
            self.assertTrue(corner_lines_misses([ln for ln in lines if not ln.startswith(".temp")], c))
            self.assertTrue(corner_lines_misses(lines + [lines[0]], c))   # a second MOS corner

    def test_built_decks_use_the_corner(self):
        for cell in lib_cells():
            for corner in CORNERS:
                for name, (text, data) in built_decks(cell, corner).items():
                    with self.subTest(cell=cell, corner=corner, deck=name):
                        self.assertEqual(deck_misses(text, corner, SPEC, data), [])

    def test_recorded_decks_use_the_corner(self):
        for cell in lib_cells():
            for corner in CORNERS:
                decks = recorded_decks(cell, corner)
                benches = [p for p in decks if (BUILD / "bench") in p.parents]
                chars = [p for p in decks if (BUILD / "views") in p.parents]
                self.assertTrue(benches, f"no bench deck of {cell} {corner}: run `make` first")
                self.assertTrue(chars, f"no characterization deck of {cell} {corner}: run `make` first")
                for p, (text, data) in decks.items():
                    with self.subTest(deck=str(p.relative_to(ROOT))):
                        self.assertEqual(deck_misses(text, corner, SPEC, data), [])

    def test_altered_decks_are_detected(self):
        cell = lib_cells()[0]
        for corner in CORNERS:
            other = next(k for k in CORNERS if k != corner)
            decks = built_decks(cell, corner)
            text, data = decks["run_bench transient"]
            vdd = float(SPEC["corners"][corner]["vdd"])
            # this corner's deck checked as the other corner's
            self.assertTrue(deck_misses(text, other, SPEC, data))
            # the supply at another voltage
            bad = re.sub(r"^(Vdd vdd 0 )\S+", r"\g<1>1.3", text, count=1, flags=re.M)
            self.assertNotEqual(bad, text)
            self.assertTrue(any("supply Vdd" in m for m in deck_misses(bad, corner, SPEC, data)))
            # the data source high level off the settled level it was given
            self.assertTrue(any("settled level" in m for m in deck_misses(text, corner, SPEC, vdd - 0.01)))
            self.assertEqual(deck_misses(text, corner, SPEC, vdd), [])
            # the data source high level off the supply
            bad = text.replace(f" {vdd:g} ", " 1.3 ")
            self.assertTrue(any("data sources" in m for m in deck_misses(bad, corner, SPEC, data)))
            # the bias current
            bad = re.sub(r"^(Iref vdd \S+ )\S+", r"\g<1>250u", text, count=1, flags=re.M)
            self.assertTrue(any("bias source" in m for m in deck_misses(bad, corner, SPEC, data)))
            # no supply at all
            bad = "\n".join(ln for ln in text.splitlines() if not re.match(r"V\S* vdd", ln, re.I))
            self.assertTrue(any("no supply" in m for m in deck_misses(bad, corner, SPEC, data)))
            # a spec copy with another vdd
            s = copy.deepcopy(SPEC)
            s["corners"][corner]["vdd"] = vdd + 0.1
            self.assertTrue(deck_misses(decks["views_indep head"][0], corner, s))


def record_misses(rec, corner, s, kind):
    """[] when a results.json (kind 'results') or char.json (kind 'char') record is spec corner
    `corner`'s."""
    c = s["corners"][corner]
    misses = []
    want = {"corner": corner, "vdd": float(c["vdd"]), "temp": float(c["temp"]),
            "iref_ua": float(s["bias"]["iref_ua"])}
    if kind == "char":
        want.update(mos=c["mos"], res=c["res"], rc=c["rc"], vss=float(s["supply"]["vss"]),
                    slew_index_ps=[float(x) for x in s["bench"]["slew_index_ps"]],
                    load_index_ff=spec.load_index_ff(rec["cell"], s))
    for k, v in want.items():
        got = rec.get(k)
        if isinstance(v, str):
            ok = got == v
        elif isinstance(v, list):
            ok = isinstance(got, list) and len(got) == len(v) and all(close(a, b) for a, b in zip(got, v))
        else:
            ok = got is not None and close(got, v)
        if not ok:
            misses.append(f"{k}: {got!r} recorded, spec gives {v!r}")
    if kind == "char":
        d = rec.get("definitions", {})
        df = d.get("delay_fraction")
        if df is None or not close(df, s["views"]["delay_fraction"]):
            misses.append(f"delay_fraction: {d.get('delay_fraction')}, spec views.delay_fraction "
                          f"{s['views']['delay_fraction']}")
        sf = d.get("slew_fractions") or []
        if len(sf) != 2 or not all(close(a, b) for a, b in zip(sf, s["views"]["slew_fractions"])):
            misses.append(f"slew_fractions: {sf}, spec views.slew_fractions {s['views']['slew_fractions']}")
    return misses


def results_json(cell, corner):
    return need(BUILD / "bench" / "pex" / cell / corner / "results.json", "bench results")


def char_jsons(cell, corner):
    """The characterizations `make` ran for the views of `cell` at `corner`."""
    vroot = BUILD / "views" / cell
    out = []
    for p in sorted(vroot.rglob("char.json")) if vroot.is_dir() else []:
        if json.loads(p.read_text()).get("corner") == corner:
            out.append(p)
    return out


class RecordsMatchSpec(unittest.TestCase):
    def test_bench_results_record_the_corner(self):
        for cell in lib_cells():
            for corner in CORNERS:
                rec = json.loads(results_json(cell, corner).read_text())
                with self.subTest(cell=cell, corner=corner):
                    self.assertEqual(record_misses(rec, corner, SPEC, "results"), [])

    def test_characterizations_record_the_corner(self):
        for cell in lib_cells():
            for corner in CORNERS:
                found = char_jsons(cell, corner)
                self.assertTrue(found, f"no char.json of {cell} {corner} under build/views: run `make` first")
                for p in found:
                    with self.subTest(char=str(p.relative_to(ROOT))):
                        self.assertEqual(record_misses(json.loads(p.read_text()), corner, SPEC, "char"), [])

    def test_altered_records_are_detected(self):
        cell = lib_cells()[0]
        for corner in CORNERS:
            rec = json.loads(results_json(cell, corner).read_text())
            s = copy.deepcopy(SPEC)
            s["corners"][corner]["temp"] = float(s["corners"][corner]["temp"]) + 5.0
            self.assertTrue(any(m.startswith("temp") for m in record_misses(rec, corner, s, "results")))
            bad = dict(rec, vdd=float(rec["vdd"]) + 0.1)
            self.assertTrue(any(m.startswith("vdd") for m in record_misses(bad, corner, SPEC, "results")))
            ch = json.loads(char_jsons(cell, corner)[0].read_text())
            for k, v in (("rc", "cworst"), ("mos", "mos_ff"), ("load_index_ff", [2.0, 10.0])):
                misses = record_misses(dict(ch, **{k: v}), corner, SPEC, "char")
                self.assertTrue(any(m.startswith(k) for m in misses), k)
            bad = copy.deepcopy(ch)
            bad["definitions"]["slew_fractions"] = [0.1, 0.9]
            misses = record_misses(bad, corner, SPEC, "char")
            self.assertTrue(any(m.startswith("slew_fractions") for m in misses))


# ------------------------------------------------------------------------- corner-RC pairs

# pex.py's kpex options; with these alone kpex extracts on its one ihp_sg13g2 stack (nominal)
KPEX_NOMINAL_OPTIONS = frozenset({"--pdk", "--gds", "--cell", "--2.5D", "--mode", "--threads",
                                  "--out-dir", "--schematic"})
KPEX_PDKS = frozenset({"ihp_sg13g2", "ihp-sg13g2"})
NOMINAL = "nominal"


def extraction_rc(tokens):
    """The RC corner a kpex command extracts: 'nominal' when it is `kpex extract --2.5D` with
    --pdk ihp_sg13g2 and no option that changes the stack (or any option pex.py does not use);
    otherwise a sentence saying why it is not."""
    tokens = list(tokens)
    if "extract" not in tokens[:2]:
        return f"not a kpex extract command: {tokens[:2]}"
    opts = [t.split("=", 1)[0] for t in tokens if t.startswith("--")]
    other = sorted(set(opts) - KPEX_NOMINAL_OPTIONS)
    if other:
        return f"options beyond the nominal extraction: {other}"
    if opts.count("--pdk") != 1:
        return f"{opts.count('--pdk')} --pdk options"
    pdk = tokens[tokens.index("--pdk") + 1] if "--pdk" in tokens else None
    if pdk not in KPEX_PDKS:
        return f"--pdk {pdk}: not ihp_sg13g2"
    if "--2.5D" not in opts:
        return "not the 2.5D engine"
    return NOMINAL


def pex_source_command(src):
    """The kpex command signoff/pex.py builds (its `cmd = [...]` and `cmd += [...]` in gate()),
    string constants as they are, other expressions as '<expr>'."""
    import ast
    tree = ast.parse(src)
    fn = next((n for n in ast.walk(tree) if isinstance(n, ast.FunctionDef) and n.name == "gate"), None)
    if fn is None:
        raise AssertionError("signoff/pex.py has no gate()")
    toks = []
    for n in ast.walk(fn):
        value = None
        if isinstance(n, ast.Assign) and any(isinstance(t, ast.Name) and t.id == "cmd" for t in n.targets):
            value = n.value
        elif isinstance(n, ast.AugAssign) and isinstance(n.target, ast.Name) and n.target.id == "cmd":
            value = n.value
        if isinstance(value, ast.List):
            toks += [e.value if isinstance(e, ast.Constant) and isinstance(e.value, str) else "<expr>"
                     for e in value.elts]
        elif value is not None:
            raise AssertionError(f"signoff/pex.py line {n.lineno}: cmd is not built from a list")
    if not toks:
        raise AssertionError("signoff/pex.py gate() builds no kpex command `cmd`")
    return toks


def recorded_command(cell):
    """The kpex command `make` ran for cell (first line of build/pex/<cell>/run/kpex.out)."""
    out = need(BUILD / "pex" / cell / "run" / "kpex.out", "kpex run log")
    first = out.read_text().splitlines()[0]
    if not first.startswith("$ "):
        raise AssertionError(f"{out}: first line is not the command: {first!r}")
    return shlex.split(first[2:])


def rc_pair_misses(s, commands):
    """[] when every spec corner's rc is the RC every given extraction command extracts."""
    misses = []
    for name, toks in commands.items():
        rc = extraction_rc(toks)
        for corner in sorted(s["corners"]):
            if s["corners"][corner].get("rc") != rc:
                misses.append(f"corner {corner}: spec rc {s['corners'][corner].get('rc')!r}, "
                              f"{name} extracts {rc!r}")
    return misses


def kpex_stacks():
    """The ihp-sg13g2 technology stacks of the kpex install pex.py uses."""
    return sorted(BUILD.glob("venv-kpex/lib/python3*/site-packages/klayout_pex_protobuf/"
                             "ihp*sg13g2*tech*.json"))


class CornerRcPairs(unittest.TestCase):
    def commands(self):
        cmds = {"signoff/pex.py": pex_source_command(PEX_PY.read_text())}
        for cell in lib_cells():
            cmds[f"build/pex/{cell}/run/kpex.out"] = recorded_command(cell)
        return cmds

    def test_spec_rc_is_what_the_extraction_used(self):
        self.assertEqual(rc_pair_misses(SPEC, self.commands()), [])

    def test_kpex_has_one_sg13g2_stack(self):
        st = kpex_stacks()
        self.assertEqual(len(st), 1, f"kpex ihp-sg13g2 stacks: {st} (one expected: the kit's nominal)")

    def test_benches_and_views_use_that_extraction(self):
        for cell in lib_cells():
            net = need(pex_netlist(cell), "extracted netlist")
            runs = sorted((BUILD / "pex" / cell / "run").glob(f"*/{cell}_k25d_pex_netlist.spice"))
            self.assertEqual(len(runs), 1, f"kpex netlists of {cell}: {runs}")
            self.assertEqual(net.read_bytes(), runs[0].read_bytes(),
                             f"{net} is not the netlist of the recorded kpex run")
            head = net.read_text()[:2000]
            self.assertRegex(head, r"Extraction Engine: KPEX/2\.5D")
            self.assertRegex(head, r"Technology: ihp[_-]sg13g2\b")
            for corner in CORNERS:
                rec = json.loads(results_json(cell, corner).read_text())
                self.assertEqual(pathlib.Path(rec["netlist"]).resolve(), net.resolve(),
                                 f"{cell} {corner} bench ran on {rec['netlist']}")
                named = liberty.netlist_of(lib_files()[(cell, corner)].read_text())
                self.assertIsNotNone(named, f"{cell}_{corner}.lib names no netlist")
                self.assertEqual((ROOT / named).resolve(), net.resolve(),
                                 f"{cell}_{corner}.lib was characterized on {named}")

    def test_altered_pairs_are_detected(self):
        cmds = self.commands()
        for corner in CORNERS:
            s = copy.deepcopy(SPEC)
            s["corners"][corner]["rc"] = "cworst"
            self.assertTrue(any(m.startswith(f"corner {corner}") for m in rc_pair_misses(s, cmds)))
        base = cmds["signoff/pex.py"]
        i = base.index("--pdk")
        for bad in (base + ["--halo", "5"], base + ["--diel", "none"], base + ["--scale", "2"],
                    base[:i + 1] + ["nokit"] + base[i + 2:],
                    [t for t in base if t != "--2.5D"],
                    ["<expr>", "--version"]):
            self.assertNotEqual(extraction_rc(bad), NOMINAL, bad)
            self.assertTrue(rc_pair_misses(SPEC, {"altered": bad}), bad)
        src = PEX_PY.read_text()
        bad_src = src.replace('"--threads", "1",', '"--threads", "1", "--halo", "8",')
        self.assertNotEqual(bad_src, src, "the pex.py damage did not apply")
        self.assertNotEqual(extraction_rc(pex_source_command(bad_src)), NOMINAL)


# ----------------------------------------------------------------------------------- limits

BENCH_LIMITS = ("eye_min_fraction", "eye_loss_max", "dc_settle_rel")
TOL_WORDS = frozenset({"rel", "tol", "tolerance", "abs", "lim", "limit", "limits", "within",
                       "err", "error", "margin", "eye", "thr", "threshold"})


def limit_values(s):
    """{value: [spec keys]} of the spec's numeric non-zero limits (and the bench's: the eye
    fraction, the settling fractions of the rows)."""
    out = {}
    items = [(f"limits.{k}", v) for k, v in s["limits"].items()]
    items += [(f"bench.{k}", s["bench"][k]) for k in BENCH_LIMITS]
    for key, v in items:
        if isinstance(v, (int, float)) and not isinstance(v, bool) and v != 0:
            out.setdefault(float(v), []).append(key)
    return out


def _number(tok):
    t = tok.replace("_", "").lower()
    if t.startswith(("0x", "0o", "0b")) or t.endswith("j"):
        return None
    return float(t)


def _tolerance_name(name):
    return bool(set(name.lower().split("_")) & TOL_WORDS)


def tolerance_literals(src, values):
    """[(line, literal, reason)]: numeric literals equal to a spec limit used as a tolerance.

    A float literal (with '.' or an exponent) equal to a limit on a logical code line that names
    a tolerance (a name with a part in TOL_WORDS: rel, views_rel, abs, rel_err, within, ...);
    or any literal equal to a limit bound directly to such a name (`rel=0.01`, `TOL = 2`).
    Comments and strings are not code; integers elsewhere (indices, halves of a dbu) are not
    flagged."""
    out = []
    line = []
    for tok in tokenize.generate_tokens(io.StringIO(src).readline):
        if tok.type not in (tokenize.NEWLINE, tokenize.ENDMARKER):
            if tok.type not in (tokenize.COMMENT, tokenize.NL):
                line.append(tok)
            continue
        names = [t.string for t in line if t.type == tokenize.NAME and _tolerance_name(t.string)]
        for k, t in enumerate(line):
            if t.type != tokenize.NUMBER:
                continue
            v = _number(t.string)
            if v is None or v not in values:
                continue
            is_float = any(ch in t.string.lower() for ch in ".e")
            bound = (k >= 2 and line[k - 1].string in ("=", ":") and line[k - 2].type == tokenize.NAME
                     and _tolerance_name(line[k - 2].string))
            if bound:
                out.append((t.start[0], t.string, f"bound to {line[k - 2].string}"))
            elif is_float and names:
                out.append((t.start[0], t.string, f"on a line naming {sorted(set(names))}"))
        line = []
    return out


ENGINE_MIRROR_TEST = ROOT / "engine" / "tests" / "cml_buf.rs"


def mirror_tol_misses(s, rs_src):
    """[] when spec limits.mirror_tol is the tolerance of the engine's mirror-image test: 0, as
    the test compares the mirrored true shapes with the complement's by assert_eq!."""
    m = re.search(r"fn true_and_complement_are_mirror_images\(\)\s*\{(.*?)\n\}", rs_src, re.S)
    if not m:
        return ["engine/tests/cml_buf.rs has no true_and_complement_are_mirror_images test"]
    body = m.group(1)
    if not re.search(r"assert_eq!\(ma, plain\(&c, b\)", body):
        return ["the engine's mirror test does not compare the mirror images exactly (assert_eq!)"]
    if float(s["limits"]["mirror_tol"]) != 0.0:
        return [f"spec limits.mirror_tol {s['limits']['mirror_tol']}: the engine's mirror test is exact (0)"]
    return []


def code_files():
    return sorted(list((ROOT / "signoff").glob("*.py")) + list((ROOT / "signoff" / "block").glob("*.py"))
                  + list((ROOT / "bench").glob("*.py")))


def string_constants(src):
    return {t.string[1:-1] for t in tokenize.generate_tokens(io.StringIO(src).readline)
            if t.type == tokenize.STRING and len(t.string) >= 2 and t.string[0] in "'\""
            and t.string[-1] == t.string[0]}


def code_keys():
    keys = set()
    for p in code_files():
        keys |= string_constants(p.read_text())
    return keys


def unread_limits(s, keys):
    """Numeric spec limits (and the bench's, BENCH_LIMITS) whose key no bench/ or signoff/ code
    names as a string constant; limits.mirror_tol is the engine test's (mirror_tol_misses)."""
    out = [f"limits.{k}" for k, v in s["limits"].items()
           if isinstance(v, (int, float)) and not isinstance(v, bool) and k != "mirror_tol" and k not in keys]
    out += [f"bench.{k}" for k in BENCH_LIMITS if k not in keys]
    return out


class LimitsReadFromSpec(unittest.TestCase):
    def test_no_limit_literal_used_as_tolerance(self):
        values = limit_values(SPEC)
        self.assertTrue(values)
        files = code_files()
        self.assertTrue(files)
        for p in files:
            with self.subTest(file=str(p.relative_to(ROOT))):
                hits = tolerance_literals(p.read_text(), values)
                self.assertEqual([f"{p.name}:{ln}: {lit} ({why}; spec {values[_number(lit)]})"
                                  for ln, lit, why in hits], [])

    def test_numeric_limits_are_read_by_name(self):
        """Every numeric spec limit is read by its key in bench/ or signoff/ code (a string
        constant, not a mention in a docstring)."""
        self.assertEqual(unread_limits(SPEC, code_keys()), [])

    def test_mirror_tol_is_the_engine_tests(self):
        """limits.mirror_tol is not read by name: the engine's test compares the true and the
        complement geometry with assert_eq! (exact), i.e. a tolerance of 0; the spec must say 0."""
        self.assertEqual(mirror_tol_misses(SPEC, ENGINE_MIRROR_TEST.read_text()), [])
        s = copy.deepcopy(SPEC)
        s["limits"]["mirror_tol"] = 0.005
        self.assertTrue(mirror_tol_misses(s, ENGINE_MIRROR_TEST.read_text()))
        loose = ENGINE_MIRROR_TEST.read_text().replace("assert_eq!(ma, plain(&c, b)",
                                                       "assert!(close(&ma, &plain(&c, b))")
        self.assertTrue(mirror_tol_misses(SPEC, loose))

    def test_altered_sources_are_detected(self):
        values = limit_values(SPEC)
        bad = [
            "ok = rel_err(a, b) <= 0.15\n",
            "if abs(val - ref) > max(0.01 * abs(ref), 0.5):\n    pass\n",
            "def within(val, ref, rel=0.05, abs_ps=2):\n    return True\n",
            "VIEWS_REL = 0.01\n",
            "ok = eye >= 0.5\n",
            "lim = check(x,\n            0.25)\n",
        ]
        for src in bad:
            self.assertTrue(tolerance_literals(src, values), src)
        fine = [
            "mid = 0.5 * (a + b)\n",
            "VB_STEP_V = 0.01\n",
            "x = abs(a) > ly.dbu / 2\n",
            "rel = lim['views_rel']  # 0.01 in the spec\n",
            "s = 'rel 0.05'\n",
            "root_rel = str(p)[2:]\n",
        ]
        for src in fine:
            self.assertEqual(tolerance_literals(src, values), [], src)
        # a limit file with a changed value: a literal equal to the new value is then found
        s = copy.deepcopy(SPEC)
        s["limits"]["views_rel"] = 0.07
        self.assertTrue(tolerance_literals("tol = 0.07 * abs(ref)\n", limit_values(s)))
        self.assertFalse(tolerance_literals("tol = 0.07 * abs(ref)\n", values))
        # a limit no code reads
        s = copy.deepcopy(SPEC)
        s["limits"]["views_rel_ps"] = 0.3
        self.assertEqual(unread_limits(s, code_keys()), ["limits.views_rel_ps"])
        self.assertEqual(unread_limits(SPEC, code_keys() - {"resim_rel"}), ["limits.resim_rel"])
        self.assertEqual(unread_limits(SPEC, code_keys() - {"eye_loss_max"}), ["bench.eye_loss_max"])


class ValuesWrittenOut(unittest.TestCase):
    """What the PCell library writes for the engine (pitail_spec.toml_string, toml_key) reads back
    as the very value, whatever it holds; a message echoes a value cut (pitail_spec.echo)."""

    def test_toml_strings_round_trip(self):
        values = ["4u", "4u\n", ' 4u', 'a"b', "a\\b", "\t\r\f\b", "".join(chr(c) for c in range(0x20)) + "\x7f", "é µ"]
        odd_key = spec.toml_key("a b\n")
        for v in values:
            text = f"{spec.toml_key('k')} = {spec.toml_string(v)}\n{odd_key} = {spec.toml_string(v)}\n"
            t = tomllib.loads(text)
            self.assertEqual(t, {"k": v, "a b\n": v}, repr(v))
            self.assertEqual(text.count("\n"), 2, f"{v!r}: a raw line break in the TOML")

    def test_echo_cuts_long_values(self):
        self.assertEqual(spec.echo("4u\n"), '"4u\\n"')
        e = spec.echo("x" * 10000)
        self.assertTrue(e.startswith('"' + "x" * spec.ECHO_CHARS + '"...') and e.endswith("(10000 characters)"), e)
        self.assertLess(len(spec.echo(list(range(10000)))), 80)


if __name__ == "__main__":
    unittest.main()
