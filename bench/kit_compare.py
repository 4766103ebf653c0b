"""Pitail's CML buffers (cml_buf_x1/x2/x4) next to the kit's sg13g2_buf_1/2/4/8/16: area, delay, power, energy.

    $PYTHON_EXE bench/kit_compare.py [--out reports/kit_compare.tsv] [--run build/kit_compare]
                                     [--jobs 1|2] [--views views] [--datasheet reports/datasheet.tsv]
                                     [--pex build/pex] [--if-compared CELL]

Writes one TSV (a few `#` lines saying what is compared, then one row per group, cell, corner
and source) and prints it with the run time. Needs the kit (else `nokit`, exit 1) and `make`'s
outputs (the extracted netlists <pex>/<cell>/<cell>.spice).

Our cells: every recipe cell (spec.recipes()) whose name starts with cml_buf_, in the order of
the `drive` of its cells/<cell>/datasheet.toml. Their figures: <views>/<cell>_<corner>.lib,
<views>/<cell>.lef and the <datasheet> rows (the options point elsewhere, e.g. at stand-ins).

The comparison rule: one group per (CML drive, corner), named by our cell (column `group`).
  load   C_L = that drive's own inp capacitance from its Liberty: what one copy of the cell puts
         on an output (fan-out one). Every output in the group carries C_L (both of ours, the one
         of a kit buffer).
  kit buffers in the group: every sg13g2_buf_n that fits C_L (fits()): its input capacitance
         (kit Liberty, pin A) at most C_L, so it loads its own driver no more than our cell does,
         and C_L at most its output max_capacitance, so the kit characterizes it there. So a
         kit buffer bigger than our cell's input (buf_16, 17 fF, against cml_buf_x1's 10.7 fF)
         is left out of that group; a small one (buf_1) stays, slow on a large load as it is.
         Column cin_ff gives each row's own input capacitance.

What is compared, per spec corner (typ: mos_tt, res_typ, 27 C, 1.2 V; slow: mos_ss, res_wcs,
125 C, 1.08 V). The kit Liberty of a corner is the file of libs.ref/sg13g2_stdcell/lib whose name
carries the corner's process (PROCESS_WORD) and whose nom_voltage is the corner's VDD, nearest in
temperature (typ: sg13g2_stdcell_typ_1p20V_25C.lib, 25 C against our 27 C; slow:
sg13g2_stdcell_slow_1p08V_125C.lib).
  slew   spec bench.input_transition_ps, a 20-80 % time (the kit Liberty's slew thresholds, checked
         against bench/prbs.py's ramp definition). Our Liberty indexes its slew between spec
         views.slew_fractions of the swing (20-80 % too, of a CML edge): the look-up takes
         input_transition * (hi - lo) / (0.8 - 0.2), the same figure.
  delay  the worse of rise and fall (as the datasheet), mid-swing to mid-swing: ours at the
         differential zero crossing, the kit's at its Liberty's 50 % of VDD. A Liberty look-up
         past a table's index (linear extrapolation) says so in the note.
  power  ours: static VDD * supply current, the same at every rate and load: the datasheet's
         power_uw (VDD * tail_ua from a datasheet without it); in the liberty row the Liberty's
         cell_leakage_power (mean of the two input states) when the file has one. The shared
         vbias reference (spec bias.iref_ua) is not counted. Kit, Liberty: PRBS7 at the group's
         max rate (the spec bits: transitions per bit a, counted over one period), per output
         edge the internal energy (rise_power / fall_power at slew and C_L; energy unit
         voltage_unit^2 * capacitive_load_unit) plus C_L VDD^2 / 2, plus cell_leakage_power:
         P = a R (E_int + C_L VDD^2 / 2) + P_leak.
  energy per bit at the row's own max data rate (P / R). A Liberty has no max rate: for the
         Liberty rows it is taken at the group's rate (the kit's dynamic energy per bit does not
         depend on R).

Sources (column `source`):
  datasheet     the datasheet row (extracted netlist, fan-out-one chain: driven and loaded by
                copies of the cell) and the LEF area.
  liberty       <views>/<cell>_<corner>.lib, or the kit Liberty; LEF areas (ours, the kit's).
  ngspice_pex / ngspice_sch  (typ only) the same bench for ours (extracted netlist, vbias from
                spice.bias_reference(), as bench/run_bench.py) and for the kit's schematic netlist
                (libs.ref/sg13g2_stdcell/spice, subcircuit copied into the run folder): an ideal
                source with the spec input transition (ours: VDD / VDD - swing, complementary;
                kit: rail to rail), C_L on every output, the DUT on its own supply. Delay from a
                0 1 0 run at spec bench.rate_lo_gbps; PRBS7 (spec bits) at the rates of the
                benches' bisection (bench/chain.py: rate_lo, then rate_steps halvings of
                [rate_lo, rate_hi]): eye of the one output (bits right, opening >= spec
                bench.eye_min_fraction of the static swing; the kit's signal is v - VDD/2
                against VDD/2), max rate the highest that passed; supply energy over the PRBS
                period after the lead bits (periodic steady state). The toolchain notes found
                the kit schematic at 0.87x its Liberty delay (buf_4, 96.6 ps slew, 10 fF; extracted:
                1.00-1.03x); the `note` gives this run's ratios to the kit Liberty: delay, and
                energy per bit at rate_lo (where the output still swings rail to rail). Ours:
                delay against its own Liberty (same extracted netlist).

Run time: per device of the typ groups (each CML drive and its kit buffers) one delay run and the
PRBS runs of the bisection (1 + rate_steps, or 1 when rate_lo fails), plus the group's rate when
it was not among them; at most 2 runs at a time, one thread each (default jobs: 2, or 1 on a one-core
machine); most of it is cml_buf_x4's extracted netlist (some 50 s per PRBS run on a busy machine);
the times per run go to <run>/run_s.txt, the per-rate eyes and energies to <run>/results.json.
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
import chain  # noqa: E402
import datasheet  # noqa: E402
import liberty  # noqa: E402
import limits  # noqa: E402
import measure  # noqa: E402
import prbs  # noqa: E402
import run_bench  # noqa: E402
import spice  # noqa: E402

import numpy as np  # noqa: E402

PREFIX = "cml_buf_"          # our buffers: the recipe cells named so
KIT_BUFFERS = ("sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_buf_8", "sg13g2_buf_16")
SIM_CORNERS = ("typ",)       # ngspice rows only here: the report stays short
# kit Liberty file names carry the process as a word: typ / slow / fast
PROCESS_WORD = {"mos_tt": "typ", "mos_ss": "slow", "mos_ff": "fast"}
STDCELL = pathlib.Path("libs.ref") / "sg13g2_stdcell"
VIEWS = spec.ROOT / "views"
PEX = spec.ROOT / "build" / "pex"
DATASHEET = spec.ROOT / "reports" / "datasheet.tsv"
OUT = spec.ROOT / "reports" / "kit_compare.tsv"
RUN = spec.ROOT / "build" / "kit_compare"

COLUMNS = ["group", "cell", "corner", "source", "area_um2", "cin_ff", "swing_v", "load_ff",
           "slew_ps", "delay_ps", "max_rate_gbps", "rate_gbps", "power_uw", "fj_per_bit", "note"]
FORMATS = {"area_um2": "{:.3f}", "cin_ff": "{:.2f}", "swing_v": "{:.4f}", "load_ff": "{:.2f}",
           "slew_ps": "{:.2f}", "delay_ps": "{:.2f}", "max_rate_gbps": "{:g}", "rate_gbps": "{:g}",
           "power_uw": "{:.1f}", "fj_per_bit": "{:.2f}"}
COMMENTS = [
    "# Pitail cml_buf_x<d> vs the kit's sg13g2_buf_1/2/4/8/16. Written by bench/kit_compare.py "
    "(see its doc); regenerate, never edit.",
    "# cml_buf_x<d>: one differential lane, each wire swings by swing_v just below VDD (CML), both "
    "outputs loaded. Kit: one single-ended rail-to-rail lane (a complementary pair: twice the "
    "area and power).",
    "# group: one per CML drive and corner. load_ff: per output, = the group cell's inp "
    "capacitance (its Liberty: fan-out one). Kit buffers in a group: those that fit, "
    "cin_ff <= load_ff <= their max_capacitance (cin_ff: the row cell's own input capacitance).",
    "# slew_ps: input 20-80 % time. delay_ps: worse of rise and fall, mid-swing to mid-swing.",
    "# power_uw at rate_gbps (the group cell's max rate), PRBS7; ours static VDD*I_supply, vbias "
    "reference not counted. fj_per_bit at the row's max_rate_gbps (Liberty rows: at rate_gbps).",
    "# ngspice rows: the same bench for all (ideal source with the slew above, C load, PRBS7 "
    "eye as the benches); datasheet rows: a chain of copies of the cell (slower edges).",
]


# ------------------------------------------------------------------------------ inputs

def our_cells():
    """Our buffers: recipe cells named cml_buf_*, by the drive of their datasheet.toml."""
    names = [n for n in spec.recipes() if n.startswith(PREFIX)]
    if not names:
        raise RuntimeError(f"no recipe cell named {PREFIX}*")
    return sorted(names, key=lambda n: (spec.cell_datasheet(n)["drive"], n))


def fits(cin_ff, load_ff, max_cap_ff):
    """The comparison rule: a kit buffer stands in for our cell at load C_L when it loads its own
    driver no more than ours does (C_in <= C_L) and its Liberty covers C_L (<= max_capacitance)."""
    return cin_ff <= load_ff <= max_cap_ff


def kit_path(*parts):
    return spec.kit_root().joinpath(STDCELL, *parts)


# Liberty unit strings and their SI factors (the units Liberty files use)
def lib_units(lib):
    uv = liberty.unit_value
    return {"time": uv(lib.attr("time_unit")), "cap": uv(lib.attr("capacitive_load_unit")),
            "volt": uv(lib.attr("voltage_unit")), "leak": uv(lib.attr("leakage_power_unit"))}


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


def datasheet_row(path, cell, corner):
    """The figures this report takes from a datasheet row, as numbers; power_uw (VDD x supply
    current) from a datasheet without that column: VDD x tail_ua."""
    with open(path, newline="") as f:
        rows = [r for r in csv.DictReader((ln for ln in f if not ln.startswith("#")), delimiter="\t")]
    for r in rows:
        if r["cell"] == cell and r["corner"] == corner:
            if "power_uw" not in r:
                r["power_uw"] = float(spec.corner(corner)["vdd"]) * float(r["tail_ua"])
            try:
                return {k: float(r[k]) for k in ("swing_v", "power_uw", "delay_ps", "max_rate_gbps")}
            except ValueError as e:
                raise SystemExit(f"{path}: {cell} {corner}: {e}") from None
    raise KeyError(f"{path}: no row for {cell} {corner}")


def prbs_activity(bits, period):
    """Transitions per bit of one period of a periodic bit sequence (counted circularly)."""
    one = bits[:period]
    return sum(1 for k in range(period) if one[k] != one[k - 1]) / period


def inside(i1, i2, x, y):
    """(x, y) within a table's indices (no extrapolation)."""
    return min(i1) <= x <= max(i1) and min(i2) <= y <= max(i2)


def worse_delay_ps(lib, cellname, slew, load):
    """(worse cell_rise / cell_fall over the cell's arcs at (slew, load) in ps, whether every
    look-up lay within its table's indices); slew and load in the file's units."""
    u = lib_units(lib)
    c = liberty.cell(lib, cellname)
    out, within = [], True
    for t in liberty.arcs(c).values():
        for name in ("cell_rise", "cell_fall"):
            i1, i2, v = liberty.table(t, name)
            out.append(liberty.interp(i1, i2, v, slew, load) * u["time"] * 1e12)
            within = within and inside(i1, i2, slew, load)
    if not out:
        raise RuntimeError(f"{cellname}: no timing arcs")
    return max(out), within


def kit_buffer(lib, cellname, slew, load):
    """A kit buffer's Liberty figures at (slew, load) (file units): input capacitance and output
    max_capacitance (fF), internal energy per output edge (J, mean of rise and fall), leakage (W),
    and whether every table look-up lay within its indices."""
    u = lib_units(lib)
    c = liberty.cell(lib, cellname)
    out_pin = [p for p in c.find("pin") if p.attr("direction") == "output"]
    caps = liberty.pin_caps(c)
    if len(out_pin) != 1 or len(caps) != 1:
        raise RuntimeError(f"{cellname}: one input and one output pin expected")
    ip = out_pin[0].find("internal_power")
    if len(ip) != 1 or ip[0].attr("when") is not None:
        raise RuntimeError(f"{cellname}: one internal_power group without `when` expected")
    e_int, within = [], True
    for name in ("rise_power", "fall_power"):
        i1, i2, v = liberty.table(ip[0], name)
        e_int.append(liberty.interp(i1, i2, v, slew, load) * u["volt"] ** 2 * u["cap"])
        within = within and inside(i1, i2, slew, load)
    e_mean = sum(e_int) / len(e_int)          # mean of the rise and fall internal energies
    return {"cin_ff": next(iter(caps.values()))["capacitance"] * u["cap"] * 1e15,
            "max_ff": float(out_pin[0].attr("max_capacitance")) * u["cap"] * 1e15,
            "e_int": e_mean, "leak_w": float(c.attr("cell_leakage_power")) * u["leak"], "within": within}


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
    """One device under test in the shared bench: its deck lines, probes and measures. Its key
    names it in the results: <group>/<cell> (a kit buffer runs once per group, at its load)."""

    def __init__(self, kind, name, corner, run_dir, load_ff, group, netlist=None, swing_in=None):
        self.kind, self.name, self.corner, self.group = kind, name, corner, group
        self.key = f"{group}/{name}"
        self.s = spec.load()
        self.vdd = float(spec.corner(corner)["vdd"])
        self.load_ff = load_ff
        self.dir = pathlib.Path(run_dir)
        self.swing_in = swing_in
        self.tr = float(self.s["bench"]["input_transition_ps"])
        if kind == "cml":
            self.bench = run_bench.Bench(netlist, name, corner, self.dir, "spice")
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
        lines += [spice.KLU, f".tran {ts}p {tstop_ps:.6f}p 0 {tmax:g}p", f".save {vecs}", ".control", "run",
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
    # judged over the period after the lead-in, as the benches' rows are
    e = measure.eye(g, vd, bits, ui, 0.0, latency, swing, s["tstep_ps"],
                    first=prbs.lead_bits())["best"]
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


def simulate(duts, jobs, want=None):
    """Delay runs, then PRBS runs for every DUT (device_prbs: the bisection's rates, and
    want[group], the group's rate); returns {name: result}."""
    want = want or {}
    s = spec.load()["bench"]
    lo, hi, steps = float(s["rate_lo_gbps"]), float(s["rate_hi_gbps"]), int(s["rate_steps"])
    bits = prbs.spec_bits()
    if len(bits) <= int(s["prbs_bits"]):
        raise ValueError("spec bench: no lead bits before the PRBS period: no whole period in "
                         "steady state")
    slow = lo
    run_s = {}
    res = {d.key: {"rates": {}} for d in duts}

    def one_delay(d):
        raw, secs = d.run("delay", [0, 1, 0], slow, 3 * 1000.0 / slow)
        return d, delay_of(d, raw), secs

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        for d, (rise, fall, swing), secs in ex.map(one_delay, duts):
            res[d.key].update(rise=rise, fall=fall, latency=0.5 * (rise + fall), swing_v=swing)
            run_s[f"{d.key}/delay"] = round(secs, 2)

    def one_prbs(d, rate):
        ui = 1000.0 / rate
        lat = res[d.key]["latency"]
        raw, secs = d.run(f"prbs_{rate:g}", bits, rate, len(bits) * ui + lat + ui)
        return prbs_of(d, raw, bits, rate, lat), secs

    def device_prbs(d):
        """The bisection of the benches (chain.bisect_rate: rate_lo, then rate_steps halvings),
        then the group's rate if it was not among them (its power is a column)."""
        out = {}

        def run(rates):
            for rate in rates:
                out[rate] = one_prbs(d, rate)
            return {r: out[r][0]["pass"] for r in rates}

        mx, _ = chain.bisect_rate(run, lo, hi, steps)
        g_rate = want.get(d.group)
        if g_rate is not None and g_rate > 0 and g_rate not in out:
            out[g_rate] = one_prbs(d, g_rate)
        return d, out, mx

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        for d, out, mx in ex.map(device_prbs, duts):
            for rate, (r, secs) in out.items():
                res[d.key]["rates"][rate] = r
                run_s[f"{d.key}/prbs_{rate:g}"] = round(secs, 2)
            res[d.key]["max_rate_gbps"] = mx
    return res, run_s


def build_rows(jobs, run_root=RUN, views=VIEWS, datasheet_tsv=DATASHEET, pex=PEX):
    s = spec.load()
    tr = float(s["bench"]["input_transition_ps"])
    lo, hi = (float(x) for x in s["views"]["slew_fractions"])
    our_slew_ps = tr * (hi - lo) / (prbs.RAMP_HI - prbs.RAMP_LO)
    bits = prbs.spec_bits()
    period = int(s["bench"]["prbs_bits"])
    act = prbs_activity(bits, period)
    n_edges = round(act * period)
    cells = our_cells()
    kit_lef = kit_path("lef", "sg13g2_stdcell.lef")
    past = "; C_L past the table's load index (extrapolated)"
    rows, run_s, sims, comments = [], {}, {}, list(COMMENTS)
    for corner in s["corners"]:
        vdd = float(spec.corner(corner)["vdd"])
        kpath, klib = kit_liberty(corner)
        ku = lib_units(klib)
        comments.append(corner_comment(corner, kpath, klib))
        for th in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                   "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
            want = 100 * (prbs.RAMP_LO if "lower" in th else prbs.RAMP_HI)
            if abs(float(klib.attr(th)) - want) > 1e-9:
                raise RuntimeError(f"{kpath.name}: {th} = {klib.attr(th)}, not {want}: slews differ")
        x_ns = tr * 1e-12 / ku["time"]
        groups, duts = {}, []
        for cell in cells:
            ds = datasheet_row(datasheet_tsv, cell, corner)
            ours = liberty.read(pathlib.Path(views) / f"{cell}_{corner}.lib")
            ou = lib_units(ours)
            oc = liberty.cell(ours, cell)
            c_l_ff = liberty.pin_caps(oc)["inp"]["capacitance"] * ou["cap"] * 1e15
            area = datasheet.lef_area(pathlib.Path(views) / f"{cell}.lef", cell)
            rate = ds["max_rate_gbps"]
            p_cml = ds["power_uw"]
            g = groups[cell] = {"rate": rate, "load": c_l_ff, "rows": []}
            common = dict(group=cell, corner=corner, load_ff=c_l_ff)
            g["rows"].append(dict(common, cell=cell, source="datasheet", area_um2=area, cin_ff=c_l_ff,
                                  swing_v=ds["swing_v"], slew_ps="-", delay_ps=ds["delay_ps"],
                                  max_rate_gbps=rate, rate_gbps=rate, power_uw=p_cml,
                                  fj_per_bit=p_cml / rate if rate > 0 else "-",
                                  note="extracted; fan-out-one chain (driven and loaded by copies); "
                                       "power static VDD*I_supply at any rate"))
            d_ours, within = worse_delay_ps(ours, cell, our_slew_ps * 1e-12 / ou["time"],
                                            c_l_ff * 1e-15 / ou["cap"])
            leak = oc.attr("cell_leakage_power")
            p_lib = float(leak) * ou["leak"] * 1e6 if leak is not None else None
            g["rows"].append(dict(common, cell=cell, source="liberty", area_um2=area, cin_ff=c_l_ff,
                                  swing_v=ds["swing_v"], slew_ps=tr, delay_ps=d_ours,
                                  max_rate_gbps="-", rate_gbps=rate if p_lib is not None else "-",
                                  power_uw="-" if p_lib is None else p_lib,
                                  fj_per_bit=p_lib / rate if p_lib is not None and rate > 0 else "-",
                                  note=f"views Liberty at its {lo:g}-{hi:g} slew {our_slew_ps:.2f} ps "
                                       f"(a CML edge of that transition) and C_L; power "
                                       + ("its cell_leakage_power (static)" if p_lib is not None else
                                          "- (no cell_leakage_power)") + ("" if within else past)))
            y_pf = c_l_ff * 1e-15 / ku["cap"]
            g["kit"] = []
            for kc in KIT_BUFFERS:
                k = kit_buffer(klib, kc, x_ns, y_pf)
                if not fits(k["cin_ff"], c_l_ff, k["max_ff"]):
                    continue
                g["kit"].append(kc)
                p = act * rate * 1e9 * (k["e_int"] + 0.5 * c_l_ff * 1e-15 * vdd ** 2) + k["leak_w"]
                dly, within_d = worse_delay_ps(klib, kc, x_ns, y_pf)
                g["rows"].append(dict(common, cell=kc, source="liberty",
                                      area_um2=datasheet.lef_area(kit_lef, kc), cin_ff=k["cin_ff"],
                                      swing_v=vdd, slew_ps=tr, delay_ps=dly, max_rate_gbps="-",
                                      rate_gbps=rate, power_uw=p * 1e6,
                                      fj_per_bit=p * 1e6 / rate if rate > 0 else "-",
                                      note=f"{kpath.name}; internal + C_L*VDD^2/2 per edge, "
                                           f"{n_edges}/{period} edges per bit"
                                           + ("" if within_d and k["within"] else past)))
            comments.append(f"# {corner} {cell}: C_L {c_l_ff:.2f} fF; kit buffers that fit: "
                            + " ".join(g["kit"]))
            if corner in SIM_CORNERS:
                run_dir = pathlib.Path(run_root) / corner / cell
                netlist = pathlib.Path(pex) / cell / f"{cell}.spice"
                duts.append(Dut("cml", cell, corner, run_dir / cell, c_l_ff, group=cell,
                                netlist=netlist, swing_in=ds["swing_v"]))
                duts += [Dut("kit", kc, corner, run_dir / kc, c_l_ff, group=cell) for kc in g["kit"]]
        if duts:
            res, rs = simulate(duts, jobs, {c: groups[c]["rate"] for c in cells})
            run_s.update({f"{corner}/{k}": v for k, v in rs.items()})
            sims[corner] = {k: dict(r, rates={f"{x:g}": v for x, v in r["rates"].items()})
                            for k, r in res.items()}
        for d in duts:
            g = groups[d.group]
            r = res[d.key]
            mx = r["max_rate_gbps"]
            at = r["rates"].get(g["rate"])
            if at is None:
                raise RuntimeError(f"{d.group}: its rate {g['rate']} was not run")
            dly = max(r["rise"], r["fall"])
            lr = [x for x in g["rows"] if x["cell"] == d.name and x["source"] == "liberty"][0]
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
            g["rows"].append(dict(group=d.group, cell=d.name, corner=corner,
                                  source="ngspice_pex" if d.kind == "cml" else "ngspice_sch",
                                  area_um2=lr["area_um2"], cin_ff=lr["cin_ff"], swing_v=r["swing_v"],
                                  load_ff=g["load"], slew_ps=tr, delay_ps=dly, max_rate_gbps=mx,
                                  rate_gbps=g["rate"], power_uw=at["power_uw"],
                                  fj_per_bit=r["rates"][mx]["fj_per_bit"] if mx > 0 else "-",
                                  note=note + (f"; eye {r['rates'][mx]['eye']:.3f} at max" if mx > 0 else "")
                                  + ("" if at["pass"] else f"; fails at {g['rate']:g} Gb/s")))
        for cell in cells:
            rows += groups[cell]["rows"]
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
    ap.add_argument("--views", default=str(VIEWS), help="our Liberty and LEF files")
    ap.add_argument("--datasheet", default=str(DATASHEET), help="our datasheet rows")
    ap.add_argument("--pex", default=str(PEX), help="our extracted netlists <pex>/<cell>/<cell>.spice")
    ap.add_argument("--if-compared", metavar="CELL",
                    help="write the table only when CELL is one of the cells it compares (make new)")
    a = ap.parse_args(argv)
    if a.if_compared and a.if_compared not in our_cells():
        print(f"kit_compare: {a.if_compared} is not one of the buffers it compares ({PREFIX}*): "
              f"{a.out} stands as it is")
        return 0
    spec.require_kit()
    run_root = pathlib.Path(a.run).resolve()
    if (spec.ROOT / "build").resolve() not in run_root.parents:
        raise SystemExit(f"--run {a.run} is not under build/")
    for cell in our_cells():
        need = [pathlib.Path(a.pex) / cell / f"{cell}.spice", pathlib.Path(a.views) / f"{cell}.lef"]
        need += [pathlib.Path(a.views) / f"{cell}_{k}.lib" for k in spec.load()["corners"]]
        if missing := [str(p) for p in need if not p.is_file()]:
            raise SystemExit(f"missing {' '.join(missing)}: run `make` (and `make views`) first")
    t = time.monotonic()
    rows, run_s, sims, comments = build_rows(a.jobs, run_root, a.views, a.datasheet, a.pex)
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
