"""Pitail cml_buf_x1 next to the kit's own buffers sg13g2_buf_1/2/4: area, delay, power, energy.

    $PYTHON_EXE bench/kit_compare.py [--out reports/kit_compare.tsv] [--run build/kit_compare]
                                     [--jobs 1|2]

Writes one TSV (a few `#` lines saying what is compared, then one row per cell, corner and
source) and prints it with the run time. Needs the kit (else `nokit`, exit 1) and `make`'s
outputs (the extracted netlist build/pex/cml_buf_x1/cml_buf_x1.spice).

What is compared, per spec corner (typ: mos_tt, res_typ, 27 C, 1.2 V; slow: mos_ss, res_wcs,
125 C, 1.08 V). The kit Liberty of a corner is the file of libs.ref/sg13g2_stdcell/lib whose name
carries the corner's process (PROCESS_WORD) and whose nom_voltage is the corner's VDD, nearest in
temperature (typ: sg13g2_stdcell_typ_1p20V_25C.lib, 25 C against our 27 C; slow:
sg13g2_stdcell_slow_1p08V_125C.lib).
  load   C_L = cml_buf_x1's inp capacitance from its own Liberty (views/cml_buf_x1_<corner>.lib):
         what one copy of our cell puts on an output (fan-out one). Every output carries C_L
         (both of ours, the one of a kit buffer).
  slew   spec bench.input_transition_ps, a 20-80 % time (the kit Liberty's slew thresholds, checked
         against bench/prbs.py's ramp definition). Our Liberty indexes its slew between spec
         views.slew_fractions of the swing: for the same linear ramp that is
         input_transition * (0.9 - 0.5) / (0.8 - 0.2).
  delay  the worse of rise and fall (as the datasheet), mid-swing to mid-swing: ours at the
         differential zero crossing, the kit's at its Liberty's 50 % of VDD.
  power  ours: static VDD * I_tail (reports/datasheet.tsv), the same at every rate and load; the
         shared vbias reference (spec bias.iref_ua) is not counted. Kit, Liberty: PRBS7 at our
         max rate (the spec bits: transitions per bit a, counted over one period), per output
         edge the internal energy (rise_power / fall_power at slew and C_L; energy unit
         voltage_unit^2 * capacitive_load_unit) plus C_L VDD^2 / 2, plus cell_leakage_power:
         P = a R (E_int + C_L VDD^2 / 2) + P_leak.
  energy per bit at the row's own max data rate (P / R). A Liberty has no max rate: for the kit
         Liberty rows it is taken at our rate (its dynamic energy per bit does not depend on R).

Sources (column `source`):
  datasheet     reports/datasheet.tsv (extracted netlist, fan-out-one chain: driven and loaded
                by copies of the cell) and the LEF area.
  liberty       views/cml_buf_x1_<corner>.lib, or the kit Liberty; LEF areas (ours, the kit's).
  ngspice_pex / ngspice_sch  (typ only) the same bench for ours (extracted netlist, vbias from
                the diode reference of bench/run_bench.py) and for the kit's schematic netlist
                (libs.ref/sg13g2_stdcell/spice, subcircuit copied into the run folder): an ideal
                source with the spec input transition (ours: VDD / VDD - swing, complementary;
                kit: rail to rail), C_L on every output, the DUT on its own supply. Delay from a
                0 1 0 run at the slowest spec rate; PRBS7 (spec bits) at every spec rate: eye as
                bench/run_bench.py (bits right, opening >= spec bench.eye_min_fraction of the
                static swing; the kit's signal is v - VDD/2 against VDD/2), max rate the highest
                spec rate up to which every rate passes; supply energy over one PRBS period in
                the middle of the run (periodic steady state). The toolchain notes found the kit
                schematic at 0.87x its Liberty delay (buf_4, 96.6 ps slew, 10 fF; extracted:
                1.00-1.03x); the `note` gives this run's ratios to the kit Liberty: delay, and
                energy per bit at the slowest spec rate (where the output still swings rail to
                rail). Ours: delay against its own Liberty (same extracted netlist).

Run time: about 35 s with --jobs 2 (28 ngspice runs, one thread each; default jobs: 2, or 1 on a
one-core machine); the times per run go to <run>/run_s.txt, the per-rate eyes and energies to
<run>/results.json.
"""
import argparse
import concurrent.futures
import csv
import json
import os
import pathlib
import re
import shutil
import sys
import time

for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")     # numpy on one thread: the machine is shared

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "spec"))
import pitail_spec as spec  # noqa: E402
import datasheet  # noqa: E402
import liberty  # noqa: E402
import limits  # noqa: E402
import measure  # noqa: E402
import prbs  # noqa: E402
import run_bench  # noqa: E402
import spice  # noqa: E402

import numpy as np  # noqa: E402

CELL = "cml_buf_x1"
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4")   # the brief's comparison set
SIM_CORNERS = ("typ",)       # ngspice rows only here: the report stays short
# kit Liberty file names carry the process as a word: typ / slow / fast
PROCESS_WORD = {"mos_tt": "typ", "mos_ss": "slow", "mos_ff": "fast"}
STDCELL = pathlib.Path("libs.ref") / "sg13g2_stdcell"
NETLIST = spec.ROOT / "build" / "pex" / CELL / f"{CELL}.spice"
DATASHEET = spec.ROOT / "reports" / "datasheet.tsv"
OUT = spec.ROOT / "reports" / "kit_compare.tsv"
RUN = spec.ROOT / "build" / "kit_compare"

COLUMNS = ["cell", "corner", "source", "area_um2", "swing_v", "load_ff", "slew_ps", "delay_ps",
           "max_rate_gbps", "rate_gbps", "power_uw", "fj_per_bit", "note"]
FORMATS = {"area_um2": "{:.3f}", "swing_v": "{:.4f}", "load_ff": "{:.2f}", "slew_ps": "{:.2f}",
           "delay_ps": "{:.2f}", "max_rate_gbps": "{:g}", "rate_gbps": "{:g}",
           "power_uw": "{:.1f}", "fj_per_bit": "{:.2f}"}
COMMENTS = [
    "# Pitail cml_buf_x1 vs the kit's sg13g2_buf_1/2/4. Written by bench/kit_compare.py (see its "
    "doc); regenerate, never edit.",
    "# cml_buf_x1: one differential lane, each wire swings by swing_v just below VDD (CML), both "
    "outputs loaded. Kit: one single-ended rail-to-rail lane (a complementary pair: twice the "
    "area and power).",
    "# load_ff: per output, = cml_buf_x1's inp capacitance (its Liberty). slew_ps: input 20-80 % "
    "time. delay_ps: worse of rise and fall, mid-swing to mid-swing.",
    "# power_uw at rate_gbps (cml_buf_x1's max rate), PRBS7; cml_buf_x1 static VDD*I_tail, vbias "
    "reference not counted. fj_per_bit at the row's max_rate_gbps (kit Liberty: at rate_gbps).",
    "# ngspice rows: the same bench for both (ideal source with the slew above, C load, PRBS7 "
    "eye as the benches); datasheet rows: a chain of cml_buf_x1 copies (slower edges).",
]


# ------------------------------------------------------------------------------ inputs

def kit_path(*parts):
    return spec.kit_root().joinpath(STDCELL, *parts)


# Liberty unit strings and their SI factors (the units Liberty files use)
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


def lib_units(lib):
    return {"time": unit_value(lib.attr("time_unit")), "cap": unit_value(lib.attr("capacitive_load_unit")),
            "volt": unit_value(lib.attr("voltage_unit")),
            "leak": unit_value(lib.attr("leakage_power_unit"))}


def kit_liberty(corner_name):
    """(path, parsed library) of the kit Liberty for a spec corner (see the module doc)."""
    c = spec.corner(corner_name)
    word = PROCESS_WORD[c["mos"]]
    cands = []
    for p in sorted(kit_path("lib").glob("*.lib")):
        if word not in p.stem.split("_"):
            continue
        head = p.read_text()[:6000]
        v = float(re.search(r"nom_voltage\s*:\s*([0-9.]+)", head).group(1))
        t = float(re.search(r"nom_temperature\s*:\s*([-0-9.]+)", head).group(1))
        if abs(v - float(c["vdd"])) < 1e-9:
            cands.append((abs(t - float(c["temp"])), p))
    if not cands:
        raise RuntimeError(f"no kit Liberty for corner {corner_name} ({word}, {c['vdd']} V)")
    path = min(cands)[1]
    return path, liberty.read(path)


def corner_comment(corner_name, kit_lib_path, kit_lib):
    c = spec.corner(corner_name)
    return (f"# {corner_name}: {c['mos']} {c['res']} {c['temp']:g} C {c['vdd']:g} V; kit Liberty "
            f"{kit_lib_path.name} ({float(kit_lib.attr('nom_temperature')):g} C, "
            f"{float(kit_lib.attr('nom_voltage')):g} V).")


def datasheet_row(corner):
    with open(DATASHEET, newline="") as f:
        rows = [r for r in csv.DictReader((ln for ln in f if not ln.startswith("#")), delimiter="\t")]
    for r in rows:
        if r["cell"] == CELL and r["corner"] == corner:
            return {k: (float(v) if k not in ("cell", "corner") else v) for k, v in r.items()}
    raise KeyError(f"{DATASHEET}: no row for {CELL} {corner}")


def prbs_activity(bits, period):
    """Transitions per bit of one period of a periodic bit sequence (counted circularly)."""
    one = bits[:period]
    return sum(1 for k in range(period) if one[k] != one[k - 1]) / period


def worse_delay_ps(lib, cellname, slew_ns, load_pf, arcs=None):
    """Worse (largest) cell_rise / cell_fall over the cell's arcs at (slew, load), in ps."""
    u = lib_units(lib)
    c = liberty.cell(lib, cellname)
    out = []
    for key, t in liberty.arcs(c).items():
        if arcs is not None and key not in arcs:
            continue
        for name in ("cell_rise", "cell_fall"):
            i1, i2, v = liberty.table(t, name)
            out.append(liberty.interp(i1, i2, v, slew_ns, load_pf) * u["time"] * 1e12)
    if not out:
        raise RuntimeError(f"{cellname}: no timing arcs")
    return max(out)


# ------------------------------------------------------------------------------ ngspice benches

def kit_subckt(cellname):
    """The kit's schematic subcircuit of one cell (text) and its ports."""
    text = kit_path("spice", "sg13g2_stdcell.spice").read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cellname)}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not m:
        raise RuntimeError(f"no .subckt {cellname} in the kit's stdcell spice")
    sub = m.group(0) + "\n"
    return sub, spice.subckt_ports(sub, cellname)


class Dut:
    """One device under test in the shared bench: its deck lines, probes and measures."""

    def __init__(self, kind, name, corner, run_dir, load_ff, swing_in=None):
        self.kind, self.name, self.corner = kind, name, corner
        self.s = spec.load()
        self.vdd = float(spec.corner(corner)["vdd"])
        self.load_ff = load_ff
        self.dir = pathlib.Path(run_dir)
        self.swing_in = swing_in
        self.tr = float(self.s["bench"]["input_transition_ps"])
        if kind == "cml":
            self.bench = run_bench.Bench(NETLIST, CELL, corner, self.dir, "spice")
        else:
            self.dir.mkdir(parents=True, exist_ok=True)
            self.sub, self.ports = kit_subckt(name)

    def deck(self, title, d, bits, rate, tstop_ps):
        ts = self.s["bench"]["tstep_ps"]
        tmax = max(ts, self.s["bench"]["max_step_ui"] * 1000.0 / rate)
        if self.kind == "cml":
            b = self.bench
            lines = b.header(title, d)
            lines.append(prbs.diff_sources("src", "sp", "sn", bits, rate, self.vdd, self.swing_in,
                                           self.tr))
            lines.append(f"Vdut vdd_dut 0 {self.vdd}")
            lines.append(b.copy("dut", "sp", "sn", "op", "on", "vdd_dut"))
            lines += [f"Cloadp op 0 {self.load_ff:.6f}f", f"Cloadn on 0 {self.load_ff:.6f}f"]
            vecs = "v(sp) v(sn) v(op) v(on) i(vdut)"
        else:
            (pathlib.Path(d) / "kit_cell.spice").write_text(
                f"* {self.name}: run-time copy of the kit's schematic subcircuit\n" + self.sub)
            ui = 1000.0 / rate
            lines = [f"* {title}: kit {self.name} (schematic) at corner {self.corner}",
                     *spice.corner_lines(self.corner), ".include kit_cell.spice",
                     f"Vdut vdd_dut 0 {self.vdd}",
                     prbs.pwl_source("src", "a", prbs.pwl_points(bits, ui, self.vdd, 0.0, self.tr)),
                     spice.instance("dut", self.name, self.ports,
                                    {"A": "a", "X": "x", "VDD": "vdd_dut", "VSS": "0"}),
                     f"Cload x 0 {self.load_ff:.6f}f"]
            vecs = "v(a) v(x) i(vdut)"
        lines += [f".tran {ts}p {tstop_ps:.6f}p 0 {tmax:g}p", f".save {vecs}", ".control", "run",
                  "set wr_singlescale", "set wr_vecnames", f"wrdata tran.txt {vecs}", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run(self, tag, bits, rate, tstop_ps):
        d = self.dir / tag
        if d.exists():
            shutil.rmtree(d)
        d.mkdir(parents=True)
        deck = self.deck(f"{tag} ({rate:g} Gb/s)", d, bits, rate, tstop_ps)
        t = time.monotonic()
        spice.run(deck, d, name=tag)
        secs = time.monotonic() - t
        r = spice.read_wrdata(d / "tran.txt")
        raw = {k: np.array(v) for k, v in r.items()}
        tr = raw["time"] * 1e12
        keep = np.concatenate(([True], np.diff(tr) > 0))
        raw = {k: v[keep] for k, v in raw.items()}
        raw["t"] = tr[keep]
        return raw, secs

    def signals(self, raw):
        """(input, output) as differential-like pairs: (in_p, in_n, out_p, out_n)."""
        if self.kind == "cml":
            return raw["v(sp)"], raw["v(sn)"], raw["v(op)"], raw["v(on)"]
        mid = np.full_like(raw["v(a)"], self.vdd / 2)
        return raw["v(a)"], mid, raw["v(x)"], mid

    def grid(self, raw):
        ts = self.s["bench"]["tstep_ps"]
        t = raw["t"]
        g = np.arange(0.0, t[-1] + ts / 2, ts)
        return g, [np.interp(g, t, v) for v in self.signals(raw)]


def delay_of(dut, raw):
    g, (ip, inn, op, on) = dut.grid(raw)
    d = measure.diff_delays(g, ip, inn, op, on)
    if len(d["rise"]) != 1 or len(d["fall"]) != 1:
        raise RuntimeError(f"{dut.name}: delay run found {d} (one rise and one fall expected)")
    # static output swing (operating point at t = 0): |outp - outn| for ours, the rails' span
    # (VDD, v - VDD/2 = -VDD/2 at a 0) for a kit buffer
    vd0 = abs(op[0] - on[0])
    return d["rise"][0], d["fall"][0], vd0 if dut.kind == "cml" else 2 * vd0


def prbs_of(dut, raw, bits, rate, latency):
    s = dut.s["bench"]
    ui = 1000.0 / rate
    g, (ip, inn, op, on) = dut.grid(raw)
    vd = op - on
    swing = abs(vd[0])          # static swing at t = 0 (operating point, first bit)
    e = measure.eye(g, vd, bits, ui, 0.0, latency, swing, s["tstep_ps"])["best"]
    # supply energy over one PRBS period in the middle of the run
    period = int(s["prbs_bits"])
    t0 = 0.5 * (len(bits) - period) * ui
    t1 = t0 + period * ui
    t = raw["t"]
    p = -raw["i(vdut)"] * dut.vdd
    tt = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    pp = np.interp(tt, t, p)
    energy_fj = float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(tt))) * 1e-12 * 1e15
    return {"eye": e["eye"], "bits_ok": e["bits_ok"],
            "pass": e["bits_ok"] and limits.spec_limit("eye").ok(e["eye"]),
            "power_uw": energy_fj / (period * ui) * 1e3,        # fJ/ps = mW -> uW
            "fj_per_bit": energy_fj / period}


def simulate(duts, jobs):
    """Delay runs, then PRBS runs at every spec rate, for every DUT; returns {name: result}."""
    s = spec.load()["bench"]
    rates = [float(r) for r in s["rates_gbps"]]
    bits = prbs.spec_bits()
    if int(s["prbs_periods"]) < 2:
        raise ValueError("spec bench.prbs_periods < 2: no whole PRBS period in steady state")
    slow = min(rates)
    run_s = {}
    res = {d.name: {"rates": {}} for d in duts}

    def one_delay(d):
        raw, secs = d.run("delay", [0, 1, 0], slow, 3 * 1000.0 / slow)
        return d, delay_of(d, raw), secs

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        for d, (rise, fall, swing), secs in ex.map(one_delay, duts):
            res[d.name].update(rise=rise, fall=fall, latency=0.5 * (rise + fall), swing_v=swing)
            run_s[f"{d.name}/delay"] = round(secs, 2)

    def one_prbs(job):
        d, rate = job
        ui = 1000.0 / rate
        lat = res[d.name]["latency"]
        raw, secs = d.run(f"prbs_{rate:g}", bits, rate, len(bits) * ui + lat + ui)
        return d, rate, prbs_of(d, raw, bits, rate, lat), secs

    jobs_list = [(d, r) for d in duts for r in rates]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        for d, rate, r, secs in ex.map(one_prbs, jobs_list):
            res[d.name]["rates"][rate] = r
            run_s[f"{d.name}/prbs_{rate:g}"] = round(secs, 2)
    for d in duts:
        r = res[d.name]
        mx = 0.0
        for rate in rates:                 # spec order; stop at the first failing rate
            if not r["rates"][rate]["pass"]:
                break
            mx = rate
        r["max_rate_gbps"] = mx
    return res, run_s


# ------------------------------------------------------------------------------ the report

def build_rows(jobs, run_root=RUN):
    s = spec.load()
    tr = float(s["bench"]["input_transition_ps"])
    lo, hi = (float(x) for x in s["views"]["slew_fractions"])
    our_slew_ps = tr * (hi - lo) / (prbs.RAMP_HI - prbs.RAMP_LO)
    bits = prbs.spec_bits()
    period = int(s["bench"]["prbs_bits"])
    act = prbs_activity(bits, period)
    n_edges = round(act * period)
    our_area = datasheet.lef_area(spec.ROOT / "views" / f"{CELL}.lef", CELL)
    kit_lef = kit_path("lef", "sg13g2_stdcell.lef")
    rows, run_s, sims, comments = [], {}, {}, list(COMMENTS)
    for corner in s["corners"]:
        vdd = float(spec.corner(corner)["vdd"])
        ds = datasheet_row(corner)
        ours = liberty.read(spec.ROOT / "views" / f"{CELL}_{corner}.lib")
        ou = lib_units(ours)
        c_l_ff = liberty.pin_caps(liberty.cell(ours, CELL))["inp"]["capacitance"] * ou["cap"] * 1e15
        rate = ds["max_rate_gbps"]
        p_cml = vdd * ds["tail_ua"]
        rows.append(dict(cell=CELL, corner=corner, source="datasheet", area_um2=our_area,
                         swing_v=ds["swing_v"], load_ff=c_l_ff, slew_ps="-", delay_ps=ds["delay_ps"],
                         max_rate_gbps=rate, rate_gbps=rate, power_uw=p_cml,
                         fj_per_bit=p_cml / rate if rate > 0 else "-",
                         note="extracted; fan-out-one chain (driven and loaded by copies); "
                              "power static VDD*I_tail at any rate"))
        d_ours = worse_delay_ps(ours, CELL, our_slew_ps * 1e-12 / ou["time"],
                                c_l_ff * 1e-15 / ou["cap"])
        rows.append(dict(cell=CELL, corner=corner, source="liberty", area_um2=our_area,
                         swing_v=ds["swing_v"], load_ff=c_l_ff, slew_ps=tr, delay_ps=d_ours,
                         max_rate_gbps="-", rate_gbps="-", power_uw="-", fj_per_bit="-",
                         note=f"views Liberty at its {lo:g}-{hi:g} slew {our_slew_ps:.2f} ps "
                              f"(same linear ramp) and C_L"))
        kpath, klib = kit_liberty(corner)
        ku = lib_units(klib)
        comments.append(corner_comment(corner, kpath, klib))
        for th in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                   "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
            want = 100 * (prbs.RAMP_LO if "lower" in th else prbs.RAMP_HI)
            if abs(float(klib.attr(th)) - want) > 1e-9:
                raise RuntimeError(f"{kpath.name}: {th} = {klib.attr(th)}, not {want}: slews differ")
        x_ns, y_pf = tr * 1e-12 / ku["time"], c_l_ff * 1e-15 / ku["cap"]
        e_unit = ku["volt"] ** 2 * ku["cap"]
        for kc in KIT_CELLS:
            c = liberty.cell(klib, kc)
            out_pin = [p for p in c.find("pin") if p.attr("direction") == "output"]
            if len(out_pin) != 1:
                raise RuntimeError(f"{kc}: one output pin expected")
            ip = out_pin[0].find("internal_power")
            if len(ip) != 1 or ip[0].attr("when") is not None:
                raise RuntimeError(f"{kc}: one internal_power group without `when` expected")
            e_int = []
            for name in ("rise_power", "fall_power"):
                i1, i2, v = liberty.table(ip[0], name)
                e_int.append(liberty.interp(i1, i2, v, x_ns, y_pf) * e_unit)
            e_edge = 0.5 * (e_int[0] + e_int[1]) + 0.5 * c_l_ff * 1e-15 * vdd ** 2
            p_leak = float(c.attr("cell_leakage_power")) * ku["leak"]
            p = act * rate * 1e9 * e_edge + p_leak
            rows.append(dict(cell=kc, corner=corner, source="liberty",
                             area_um2=datasheet.lef_area(kit_lef, kc), swing_v=vdd, load_ff=c_l_ff,
                             slew_ps=tr, delay_ps=worse_delay_ps(klib, kc, x_ns, y_pf),
                             max_rate_gbps="-", rate_gbps=rate, power_uw=p * 1e6,
                             fj_per_bit=p * 1e6 / rate,
                             note=f"{kpath.name}; internal + C_L*VDD^2/2 per edge, "
                                  f"{n_edges}/{period} edges per bit"))
        if corner in SIM_CORNERS:
            run_dir = pathlib.Path(run_root) / corner
            duts = [Dut("cml", CELL, corner, run_dir / CELL, c_l_ff, ds["swing_v"])]
            duts += [Dut("kit", kc, corner, run_dir / kc, c_l_ff) for kc in KIT_CELLS]
            res, rs = simulate(duts, jobs)
            run_s.update({f"{corner}/{k}": v for k, v in rs.items()})
            sims[corner] = {n: dict(r, rates={f"{k:g}": v for k, v in r["rates"].items()})
                            for n, r in res.items()}
            lib_rows = {r["cell"]: r for r in rows if r["corner"] == corner and r["source"] == "liberty"}
            for d in duts:
                r = res[d.name]
                mx = r["max_rate_gbps"]
                at = r["rates"].get(rate)
                if at is None:
                    raise RuntimeError(f"our max rate {rate} is not a spec rate")
                dly = max(r["rise"], r["fall"])
                lr = lib_rows[d.name]
                if d.kind == "cml":
                    note = (f"extracted; ideal source, C_L on both outputs; delay "
                            f"{dly / lr['delay_ps']:.3f}x own Liberty")
                else:
                    # energy per bit against the Liberty model at the slowest rate, where the
                    # output swings rail to rail (at our rate a slow buffer may not)
                    slow = min(r["rates"])
                    note = (f"schematic; ideal source, C_L; vs Liberty: delay "
                            f"{dly / lr['delay_ps']:.3f}x, energy/bit at {slow:g} Gb/s "
                            f"{r['rates'][slow]['fj_per_bit'] / lr['fj_per_bit']:.3f}x")
                rows.append(dict(cell=d.name, corner=corner,
                                 source="ngspice_pex" if d.kind == "cml" else "ngspice_sch",
                                 area_um2=lr["area_um2"],
                                 swing_v=r["swing_v"],
                                 load_ff=c_l_ff, slew_ps=tr, delay_ps=dly, max_rate_gbps=mx,
                                 rate_gbps=rate, power_uw=at["power_uw"],
                                 fj_per_bit=r["rates"][mx]["fj_per_bit"] if mx > 0 else "-",
                                 note=note + (f"; eye {r['rates'][mx]['eye']:.3f} at max" if mx > 0 else "")
                                 + ("" if at["pass"] else f"; fails at {rate:g} Gb/s")))
    return rows, run_s, sims, comments


def fmt(col, v):
    if isinstance(v, str):
        return v
    return FORMATS.get(col, "{}").format(v)


def write(path, rows, comments):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = list(comments) + ["\t".join(COLUMNS)]
    lines += ["\t".join(fmt(c, r[c]) for c in COLUMNS) for r in rows]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--run", default=str(RUN), help="ngspice run folders (under build/)")
    ap.add_argument("--jobs", type=int, default=min(2, os.cpu_count() or 1), choices=(1, 2),
                    help="ngspice runs at once (each on one thread)")
    a = ap.parse_args(argv)
    spec.require_kit()
    run_root = pathlib.Path(a.run).resolve()
    if (spec.ROOT / "build").resolve() not in run_root.parents:
        raise SystemExit(f"--run {a.run} is not under build/")
    if not NETLIST.is_file():
        raise SystemExit(f"{NETLIST} missing: run `make` first")
    t = time.monotonic()
    rows, run_s, sims, comments = build_rows(a.jobs, run_root)
    write(a.out, rows, comments)
    total = time.monotonic() - t
    print(pathlib.Path(a.out).read_text(), end="")
    print(f"kit_compare: {len(rows)} rows -> {a.out}; {len(run_s)} ngspice runs "
          f"({sum(run_s.values()):.1f} s of ngspice, jobs {a.jobs}); total {total:.1f} s")
    run_root.mkdir(parents=True, exist_ok=True)
    (run_root / "results.json").write_text(json.dumps(sims, indent=1) + "\n")
    (run_root / "run_s.txt").write_text("".join(f"{k}\t{v}\n" for k, v in sorted(run_s.items()))
                                   + f"total\t{total:.1f}\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spec.NoKit as e:
        print(e, file=sys.stderr)
        print("nokit")
        sys.exit(1)
