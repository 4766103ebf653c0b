"""ngspice benches of one CML cell at one corner.

    $PYTHON_EXE bench/run_bench.py --netlist N --cell C --corner typ|slow --out DIR [--jobs 1|2]
                                   [--polarity non-inverting|inverting] [--function-only]

N is the hand CDL (cells/C/C.cdl, *.cdl: translated with spice.cdl_to_spice) or an extracted
SPICE netlist (klayout-pex: translated with spice.extracted_to_spice); the cell is instantiated
by port name. Every copy of the cell in a bench (driver, DUT, loads) is the same netlist N.

Bias: vbias from spice.bias_reference(): a diode-connected copy of the unit tail device (the MT
line of spec bias.unit_cell's CDL) fed by spec bias.iref_ua from VDD; supply, models and
temperature from spec corners.<corner>. The DUT has its own supply source, so its supply current
is the tail current.

Polarity: the cell's stated polarity (cells/C/datasheet.toml `polarity`, or --polarity):
"non-inverting" (outp follows inp on one stage) or "inverting"; anything else is an error. The
DUT's delays are measured at it (output edge in the input's direction, or the opposite one).

Benches (each in its own folder under DIR):
  dc/      ideal rails (VDD / VSS) -> driver -> DUT -> load, both input states: static swing
           |v(outp) - v(outn)| of the DUT (the smaller of the two states), tail current (the
           larger DUT supply current of the two states), every wire's static levels. Static
           power: power_uw = corner VDD x that larger DUT supply current (and per state). The
           bias reference's own current (spec bias.iref_ua) is not counted here.
  rppd/    one load rppd alone (w, l of the CDL's load on outp) carrying the tail current from
           VDD: R_D for the independent swing check swing ~ I_tail * R_D.
  delay/   ideal differential source (spec input transition, levels VDD / VDD - swing) ->
           driver -> DUT -> load (fan-out one; the load's outputs open); one rising and one
           falling input edge, each held one bit time of the slowest spec rate. DUT input
           differential zero crossing to DUT output differential zero crossing; second method:
           single-ended mid-level crossings (measure.se_delays). Also the latencies source ->
           DUT output (two stages) and source -> driver output (one stage, stage_latency_ps:
           the first output crossing after each input crossing, in either direction, so that
           the function check, not the delay bench, judges the direction).
  delay_fo4/  the same with the DUT driving four copies of itself (each copy's outputs open):
           delay_fo4_ps, both methods.
  prbs_<rate>/  the same chain as delay/ driven by spec_bits() at each spec rate, in spec order.
           Two stages, polarity squared: the DUT output differential is sampled at bit centres
           after the latency (source -> DUT output), at phases from -UI/2 to +UI/2 in steps of
           spec bench.tstep_ps; the eye is the best phase's min_k |v_diff| / swing with all bits
           equal to the source's. One stage: the driver's output (x_ip/x_in) is decoded at bit
           centres + stage_latency_ps, raw (1 when outp > outn), into DIR/bits_<rate>.txt (one
           bit a line) and compared with the source bits at the stated polarity. A rate passes
           when the one-stage bits are right, the DUT bits are right and the eye >= spec
           bench.eye_min_fraction. The rates run in spec order, --jobs at a time, and none after
           a group with a failing rate. max_rate_gbps is the highest rate up to which every spec
           rate passes (highest_passing_gbps, reported too, is the highest run that passed).

Function check (bench/function): at the lowest spec rate the one-stage bits must equal the
source bits at the stated polarity; if not, `FAIL bench/function: ...` and exit 2. It is judged
before anything else: a cell of the other polarity also fails the DUT delay measurement.

Independent checks (must be able to fail; the run exits 2 if one does):
  indep_swing_rel  |swing - I_tail R_D| / (I_tail R_D) <= spec limits.indep_swing_rel
  indep_delay_rel  rise and fall, primary vs single-ended method (fan-out one and four); mean
                   vs the PRBS cross-correlation lag (lowest rate) <= spec limits.indep_delay_rel

--function-only: dc/, delay/ and the lowest rate's PRBS with the function check (no rppd/,
delay_fo4/, other rates, independent checks or datasheet figures); results.json says
"mode": "function-only" and datasheet.py refuses it.

DIR/results.json: swing_v, tail_ua, power_uw, delay_ps {rise, fall, mean}, delay_fo4_ps {rise,
fall, mean}, rates {<rate>: {eye, bits_ok, stage_bits_ok, ...}}, max_rate_gbps, eye_at_max,
function, independent checks, run time per ngspice run (run_s).
Exit: 0 when the function check and every independent check pass, 2 when one fails, 1 on an
error; `nokit` without the kit. Datasheet figures are checked (datasheet.py, limits.py) but do
not set the exit code.
"""
import argparse
import concurrent.futures
import json
import os
import pathlib
import shutil
import sys
import time

for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")     # numpy on one thread: the machine is shared

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "spec"))
import pitail_spec as spec  # noqa: E402
import limits  # noqa: E402
import measure  # noqa: E402
import prbs  # noqa: E402
import spice  # noqa: E402

import numpy as np  # noqa: E402

CELL_FILE = "cell.spice"


def rate_tag(rate):
    return f"{rate:g}"


def clean_run_dir(out):
    """Remove what an earlier run of this bench left in out (only the bench's own files)."""
    for p in out.iterdir():
        if p.is_dir() and (p.name in ("dc", "rppd", "delay", "delay_fo4") or p.name.startswith("prbs_")):
            shutil.rmtree(p)
        elif p.is_file() and (p.name in ("results.json", CELL_FILE) or
                              (p.name.startswith("bits_") and p.suffix == ".txt")):
            p.unlink()


def one_each(m):
    """{rise, fall, mean} of a delay measurement holding one rise and one fall; else None."""
    if len(m["rise"]) != 1 or len(m["fall"]) != 1:
        return None
    r, f = m["rise"][0], m["fall"][0]
    return {"rise": r, "fall": f, "mean": 0.5 * (r + f)}


class Bench:
    def __init__(self, netlist, cell, corner, out, fmt=None, polarity=None):
        self.s = spec.load()
        self.cell = cell
        self.corner_name = corner
        self.corner = spec.corner(corner)
        self.vdd = float(self.corner["vdd"])
        # the stated polarity: +1 non-inverting, -1 inverting (an unknown word is an error)
        self.polarity = polarity if polarity is not None else limits.stated_polarity(cell)
        self.pol = limits.polarity_sign(self.polarity)
        self.out = pathlib.Path(out).resolve()
        build = (spec.ROOT / "build").resolve()
        if build not in self.out.parents:
            raise ValueError(f"--out {out} is not under {build}: bench output stays in build/")
        self.out.mkdir(parents=True, exist_ok=True)
        clean_run_dir(self.out)
        self.netlist = pathlib.Path(netlist).resolve()
        self.sp_text, self.ports = spice.cell_netlist(self.netlist, cell, fmt)
        self.fmt = fmt or ("cdl" if str(netlist).lower().endswith(".cdl") else "spice")
        (self.out / CELL_FILE).write_text(self.sp_text)
        self.cdl = (spec.cell_dir(cell) / f"{cell}.cdl").read_text()
        self.ref, self.ref_params = spice.bias_reference()
        self.run_s = {}
        self.problems = []      # measurements that found no edge; an error unless the function fails

    # ---- deck pieces -------------------------------------------------------------------
    def header(self, title, run_dir):
        shutil.copy(self.out / CELL_FILE, pathlib.Path(run_dir) / CELL_FILE)
        return [
            f"* {title}: {self.cell} ({self.netlist.name}) at corner {self.corner_name}",
            *spice.corner_lines(self.corner_name),
            f".include {CELL_FILE}",
            f"Vdd vdd 0 {self.vdd}",
            f"Iref vdd vbias {self.s['bias']['iref_ua']}u",
            f"Xref vbias vbias 0 0 {self.ref['model']} {self.ref_params}",
        ]

    def copy(self, name, inp, inn, outp, outn, vdd="vdd"):
        return spice.instance(name, self.cell, self.ports, dict(
            inp=inp, inn=inn, outp=outp, outn=outn, vbias="vbias", VDD=vdd, VSS="0", sub="0"))

    def chain(self, tag, src_p, src_n, vdd_dut, fanout=1):
        """driver -> DUT -> fanout loads (outputs open); DUT inputs <tag>_ip/_in, outputs
        <tag>_op/_on."""
        lines = [
            self.copy(f"drv_{tag}", src_p, src_n, f"{tag}_ip", f"{tag}_in"),
            self.copy(f"dut_{tag}", f"{tag}_ip", f"{tag}_in", f"{tag}_op", f"{tag}_on", vdd_dut),
        ]
        for k in range(fanout):
            sfx = "" if fanout == 1 else str(k + 1)
            lines.append(self.copy(f"load{sfx}_{tag}", f"{tag}_op", f"{tag}_on",
                                   f"{tag}_lp{sfx}", f"{tag}_ln{sfx}"))
        return lines

    def _run(self, key, deck, run_dir):
        t = time.monotonic()
        spice.run("\n".join(deck) + "\n.end\n", run_dir, name=key.split("/")[0])
        self.run_s[key] = round(time.monotonic() - t, 2)

    # ---- DC ----------------------------------------------------------------------------
    def dc(self):
        d = self.out / "dc"
        d.mkdir(exist_ok=True)
        deck = self.header("DC: static levels, swing and tail current", d)
        for st, (hp, hn) in (("s1", (self.vdd, 0.0)), ("s0", (0.0, self.vdd))):
            deck += [f"Vsrc{st}p {st}_sp 0 {hp}", f"Vsrc{st}n {st}_sn 0 {hn}",
                     f"Vdut{st} vdd_{st} 0 {self.vdd}"]
            deck += self.chain(st, f"{st}_sp", f"{st}_sn", f"vdd_{st}")
        vecs = [f"v({st}_{w})" for st in ("s1", "s0") for w in ("ip", "in", "op", "on")]
        vecs += ["i(vduts1)", "i(vduts0)", "v(vbias)"]
        deck += [".control", "op", "set wr_singlescale", "set wr_vecnames",
                 "wrdata dc.txt " + " ".join(vecs), ".endc"]
        self._run("dc", deck, d)
        r = spice.read_wrdata(d / "dc.txt")
        g = {k: r[k][0] for k in r}
        lv = {st: {w: g[f"v({st}_{w})"] for w in ("ip", "in", "op", "on")} for st in ("s1", "s0")}
        sw1 = lv["s1"]["op"] - lv["s1"]["on"]
        sw0 = lv["s0"]["op"] - lv["s0"]["on"]
        tails = [-g["i(vduts1)"] * 1e6, -g["i(vduts0)"] * 1e6]
        self.levels = lv
        self.swing = min(abs(sw1), abs(sw0))
        self.tail_ua = max(tails)
        # static power of the DUT alone (its own supply source); the bias reference is not counted
        return {"swing_v": self.swing, "tail_ua": self.tail_ua, "power_uw": self.vdd * self.tail_ua,
                "dc": {"diff_state1_v": sw1, "diff_state0_v": sw0, "tail_state1_ua": tails[0],
                       "tail_state0_ua": tails[1], "power_state1_uw": self.vdd * tails[0],
                       "power_state0_uw": self.vdd * tails[1], "vbias_v": g["v(vbias)"],
                       "levels_v": lv}}

    # ---- one rppd alone -----------------------------------------------------------------
    def rppd(self):
        loads = [dv for dv in spice.cdl_devices(self.cdl, self.cell) if dv["kind"] == "res"
                 and {n.lower() for n in dv["nodes"][:2]} == {"outp", "vdd"}]
        if not loads:
            raise RuntimeError("no load resistor between outp and VDD in the CDL")
        p0 = loads[0]["params"]
        if any(dv["params"] != p0 or dv["model"] != loads[0]["model"] for dv in loads):
            raise RuntimeError("load resistors on outp differ: R_D is not one device")
        d = self.out / "rppd"
        d.mkdir(exist_ok=True)
        params = " ".join(f"{k}={v}" for k, v in p0.items())
        deck = [f"* one load {loads[0]['model']} alone at corner {self.corner_name}",
                *spice.corner_lines(self.corner_name),
                f"Vdd vdd 0 {self.vdd}",
                f"XR vdd n 0 {loads[0]['model']} {params}",
                f"It n 0 {self.tail_ua}u",
                ".control", "op", "set wr_singlescale", "set wr_vecnames",
                "wrdata rppd.txt v(n)", ".endc"]
        self._run("rppd", deck, d)
        vn = spice.read_wrdata(d / "rppd.txt")["v(n)"][0]
        r_one = (self.vdd - vn) / (self.tail_ua * 1e-6)
        self.r_d = r_one / len(loads)
        return {"r_d_ohm": self.r_d, "r_d_parallel": len(loads)}

    # ---- transients ---------------------------------------------------------------------
    def tran_deck(self, title, run_dir, bits, rate, tstop_ps, fanout=1):
        deck = self.header(title, run_dir) + [spice.KLU]
        deck.append(prbs.diff_sources("src", "x_sp", "x_sn", bits, rate, self.vdd, self.swing,
                                      self.s["bench"]["input_transition_ps"]))
        deck.append(f"Vdutx vdd_x 0 {self.vdd}")
        deck += self.chain("x", "x_sp", "x_sn", "vdd_x", fanout)
        ts = self.s["bench"]["tstep_ps"]
        # the solver's step is bounded by a fraction of the unit interval and otherwise set by its
        # truncation-error control; read_tran puts the waveforms on the tstep grid
        tmax = max(ts, self.s["bench"]["max_step_ui"] * 1000.0 / rate)
        vecs = "v(x_sp) v(x_sn) v(x_ip) v(x_in) v(x_op) v(x_on)"
        deck += [f".tran {ts}p {tstop_ps:.6f}p 0 {tmax:g}p", f".save {vecs}", ".control", "run",
                 "set wr_singlescale", "set wr_vecnames", f"wrdata tran.txt {vecs}", ".endc"]
        return deck

    def read_tran(self, run_dir):
        """Waveforms on a uniform grid of spec bench.tstep_ps (linear interpolation of the
        solver's points), time in ps."""
        r = spice.read_wrdata(pathlib.Path(run_dir) / "tran.txt")
        w = {k: np.array(v) for k, v in r.items()}
        t = w.pop("time") * 1e12
        keep = np.concatenate(([True], np.diff(t) > 0))  # drop repeated time points
        ts = self.s["bench"]["tstep_ps"]
        grid = np.arange(0.0, t[keep][-1] + ts / 2, ts)
        out = {k: np.interp(grid, t[keep], v[keep]) for k, v in w.items()}
        out["t"] = grid
        return out

    def edges(self, name, fanout):
        """One rising and one falling source edge through driver -> DUT -> fanout loads, each
        held one bit time of the slowest spec rate. Returns the waveforms and the DUT's delays
        at the stated polarity by both methods (None, and a problem noted, when not one rise
        and one fall)."""
        rate = min(self.s["bench"]["rates_gbps"])
        bits = [0, 1, 0]
        d = self.out / name
        d.mkdir(exist_ok=True)
        deck = self.tran_deck(f"fan-out-{fanout} delay", d, bits, rate, len(bits) * 1000.0 / rate,
                              fanout)
        self._run(name, deck, d)
        w = self.read_tran(d)
        lv = self.levels
        mid = {k: 0.5 * (lv["s1"][k] + lv["s0"][k]) for k in ("ip", "in", "op", "on")}  # own mid-levels
        ip, in_, op, on = w["v(x_ip)"], w["v(x_in)"], w["v(x_op)"], w["v(x_on)"]
        prim = self.found(f"{name}: primary", measure.diff_delays(w["t"], ip, in_, op, on, self.pol))
        sec = self.found(f"{name}: single-ended", measure.se_delays(
            w["t"], ip, in_, op, on, (mid["ip"], mid["in"]), (mid["op"], mid["on"]), self.pol))
        return w, prim, sec

    def found(self, what, m):
        got = one_each(m)
        if got is None:
            self.problems.append(f"{what} found {m} (one rise and one fall at the stated "
                                 f"polarity {self.polarity} expected)")
        return got

    def delay(self):
        w, self.delay_ps, self.delay_se = self.edges("delay", 1)
        t = w["t"]
        # two stages: polarity squared, the output follows the source
        lat = self.found("delay: latency source -> DUT output", measure.diff_delays(
            t, w["v(x_sp)"], w["v(x_sn)"], w["v(x_op)"], w["v(x_on)"], 1))
        # one stage: the first output crossing in either direction (the function check judges it)
        st = self.found("delay: latency source -> driver output", measure.diff_delays(
            t, w["v(x_sp)"], w["v(x_sn)"], w["v(x_ip)"], w["v(x_in)"], 0))
        self.latency = lat["mean"] if lat else None
        self.stage_latency = st["mean"] if st else None
        return {"delay_ps": self.delay_ps, "delay_se_ps": self.delay_se,
                "latency_ps": self.latency, "stage_latency_ps": self.stage_latency}

    def delay_fo4(self):
        _, self.fo4_ps, self.fo4_se = self.edges("delay_fo4", 4)
        return {"delay_fo4_ps": self.fo4_ps, "delay_fo4_se_ps": self.fo4_se}

    def prbs_one(self, rate):
        ui = 1000.0 / rate
        bits = prbs.spec_bits()
        d = self.out / f"prbs_{rate_tag(rate)}"
        d.mkdir(exist_ok=True)
        lat, st_lat = self.latency or 0.0, self.stage_latency or 0.0
        tstop = len(bits) * ui + max(lat, st_lat) + ui
        deck = self.tran_deck(f"PRBS7 at {rate:g} Gb/s", d, bits, rate, tstop)
        self._run(f"prbs_{rate_tag(rate)}", deck, d)
        w = self.read_tran(d)
        step = self.s["bench"]["tstep_ps"]
        # two stages (driver, DUT): polarity squared, the DUT output follows the source
        e = measure.eye(w["t"], w["v(x_op)"] - w["v(x_on)"], bits, ui, 0.0, lat, self.swing, step)
        best = e["best"]
        # one stage (the driver, fed by the ideal source): raw bits at bit centres + its latency,
        # compared with the source at the stated polarity
        want = bits if self.pol > 0 else [1 - b for b in bits]
        one = measure.eye(w["t"], w["v(x_ip)"] - w["v(x_in)"], want, ui, 0.0, st_lat, self.swing,
                          step)["centre"]
        (self.out / f"bits_{rate_tag(rate)}.txt").write_text("".join(f"{b}\n" for b in one["bits"]))
        wrong = [k for k, (a, b) in enumerate(zip(one["bits"], want)) if a != b]
        eye_lim = limits.spec_limit("eye")
        res = {"eye": best["eye"], "bits_ok": best["bits_ok"], "phase_ps": best["phase_ps"],
               "eye_centre": e["centre"]["eye"], "bits_ok_centre": e["centre"]["bits_ok"],
               "stage_bits_ok": one["bits_ok"], "stage_bits_wrong": len(wrong),
               "stage_first_wrong": wrong[0] if wrong else None, "stage_eye_centre": one["eye"],
               "pass": one["bits_ok"] and best["bits_ok"] and eye_lim.ok(best["eye"]),
               "run_s": self.run_s[f"prbs_{rate_tag(rate)}"]}
        return rate, res, w

    def prbs_all(self, jobs, rates=None):
        rates = rates or self.s["bench"]["rates_gbps"]
        # spec order, `jobs` rates at a time; no further rates once one has failed: the maximum
        # rate is the highest up to which every rate passes, so the rates above cannot change it
        done = []
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
            for k in range(0, len(rates), jobs):
                chunk = list(ex.map(self.prbs_one, rates[k:k + jobs]))
                done += chunk
                if not all(res["pass"] for _, res, _ in chunk):
                    break
        per = {rate_tag(r): res for r, res, _ in done}
        max_rate, eye_at_max = 0.0, None
        for r in rates:                       # spec order; stop at the first failing rate
            if rate_tag(r) not in per or not per[rate_tag(r)]["pass"]:
                break
            max_rate, eye_at_max = r, per[rate_tag(r)]["eye"]
        passing = [r for r in rates if rate_tag(r) in per and per[rate_tag(r)]["pass"]]
        # cross-correlation delay on the slowest rate's waveforms (the third delay method); the
        # DUT output is taken at the stated polarity
        r0, _, w0 = min(done, key=lambda x: x[0])
        xc = measure.xcorr_delay(w0["t"], w0["v(x_ip)"] - w0["v(x_in)"],
                                 self.pol * (w0["v(x_op)"] - w0["v(x_on)"]),
                                 self.s["bench"]["tstep_ps"], 1000.0 / r0)
        self.delay_xcorr = xc
        return {"rates": per, "max_rate_gbps": max_rate, "eye_at_max": eye_at_max,
                "highest_passing_gbps": max(passing) if passing else 0.0,
                "delay_xcorr_ps": xc, "delay_xcorr_rate_gbps": r0}

    # ---- checks -------------------------------------------------------------------------
    def function(self, per):
        """The function check on the lowest spec rate's one-stage bits: {ok, rate_gbps, message}."""
        r0 = min(self.s["bench"]["rates_gbps"])
        return function_check(self.cell, self.polarity, r0, per[rate_tag(r0)], len(prbs.spec_bits()))

    def independent(self):
        return independent_checks(self.swing, self.tail_ua, self.r_d, self.delay_ps,
                                  self.delay_se, self.delay_xcorr, self.fo4_ps, self.fo4_se)


def function_check(cell, polarity, rate, res, nbits):
    """{check, ok, rate_gbps, message} from one rate's results (stage_bits_*)."""
    n = res["stage_bits_wrong"]
    if n == 0:
        msg = (f"{cell}: one stage's {nbits} bits at {rate:g} Gb/s equal the source's at the stated "
               f"polarity {polarity}")
    else:
        msg = (f"{cell}: one stage's bits at {rate:g} Gb/s (source -> driver output, 1 when outp > "
               f"outn) differ from the source's at the stated polarity {polarity} in {n} of "
               f"{nbits} bits, first at bit {res['stage_first_wrong']}")
        if n == nbits:
            msg += ": every bit is the complement, the cell is " + (
                "inverting" if polarity == "non-inverting" else "non-inverting")
    return {"check": "bench/function", "ok": n == 0, "rate_gbps": rate, "message": msg}


def independent_checks(swing, tail_ua, r_d, delay_ps, delay_se, delay_xcorr, fo4_ps=None,
                       fo4_se=None):
    """The independent comparisons as [{check, value, limit, ok}] (value: relative error)."""
    out = []
    pred = tail_ua * 1e-6 * r_d
    lim = limits.spec_limit("indep_swing_rel")
    e = measure.rel_err(swing, pred)
    out.append({"check": "indep_swing_rel", "what": "swing vs I_tail * R_D",
                "measured": swing, "reference": pred, "value": e, "limit": lim.hi,
                "ok": lim.ok(e)})
    lim = limits.spec_limit("indep_delay_rel")
    pairs = [("delay", delay_ps, delay_se)] + ([("delay fo4", fo4_ps, fo4_se)] if fo4_ps else [])
    for name, prim, sec in pairs:
        for edge in ("rise", "fall"):
            e = measure.rel_err(prim[edge], sec[edge])
            out.append({"check": "indep_delay_rel",
                        "what": f"{name} {edge}: differential vs single-ended",
                        "measured": prim[edge], "reference": sec[edge], "value": e,
                        "limit": lim.hi, "ok": lim.ok(e)})
    if delay_xcorr is not None:
        e = measure.rel_err(delay_ps["mean"], delay_xcorr)
        out.append({"check": "indep_delay_rel", "what": "delay mean: edges vs PRBS cross-correlation",
                    "measured": delay_ps["mean"], "reference": delay_xcorr, "value": e,
                    "limit": lim.hi, "ok": lim.ok(e)})
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner", required=True, choices=sorted(spec.load()["corners"]))
    ap.add_argument("--out", required=True)
    ap.add_argument("--format", choices=("cdl", "spice"), default=None,
                    help="netlist format (default: cdl for *.cdl, spice otherwise)")
    ap.add_argument("--jobs", type=int, default=1, choices=(1, 2),
                    help="PRBS transients run at once (each ngspice on one thread)")
    ap.add_argument("--polarity", default=None,
                    help="the cell's polarity (default: cells/<cell>/datasheet.toml polarity)")
    ap.add_argument("--function-only", action="store_true",
                    help="dc, delay and the lowest rate's PRBS with the function check only")
    a = ap.parse_args(argv)
    spec.require_kit()
    t_all = time.monotonic()
    b = Bench(a.netlist, a.cell, a.corner, a.out, a.format, a.polarity)
    res = {"cell": a.cell, "corner": a.corner, "netlist": str(b.netlist), "netlist_format": b.fmt,
           "mode": "function-only" if a.function_only else "full", "polarity": b.polarity,
           "vdd": b.vdd, "temp": b.corner["temp"], "iref_ua": b.s["bias"]["iref_ua"]}
    res.update(b.dc())
    if not a.function_only:
        res.update(b.rppd())
    res.update(b.delay())
    if not a.function_only:
        res.update(b.delay_fo4())
    rates = [min(b.s["bench"]["rates_gbps"])] if a.function_only else None
    res.update(b.prbs_all(a.jobs, rates))
    res["function"] = b.function(res["rates"])

    def finish():
        res["run_s"] = dict(b.run_s)
        res["run_s"]["total"] = round(time.monotonic() - t_all, 2)
        (b.out / "results.json").write_text(json.dumps(res, indent=1) + "\n")
        print(summary(res))

    if not res["function"]["ok"]:
        finish()
        print(f"FAIL bench/function: {res['function']['message']}")
        return 2
    if b.problems:
        raise RuntimeError("; ".join(b.problems))
    if not a.function_only:
        res["independent"] = b.independent()
        res["datasheet"] = [
            {"figure": lim.figure, "lo": lim.lo, "hi": lim.hi, "value": v, "ok": ok}
            for lim, v, ok in limits.check_results(res, limits.datasheet_limits(a.cell, a.corner))
            if lim.figure not in limits.NOT_FROM_ONE_RUN]
    finish()
    print(f"PASS bench/function: {res['function']['message']}")
    return 0 if all(c["ok"] for c in res.get("independent", [])) else 2


def summary(res):
    def ps(d):
        if d is None:
            return "none found"
        return f"rise {d['rise']:.2f} fall {d['fall']:.2f} mean {d['mean']:.2f} ps"

    lines = [f"{res['cell']} {res['corner']} ({res['netlist_format']}, {res['mode']}, "
             f"{res['polarity']}): swing {res['swing_v']:.4f} V, tail {res['tail_ua']:.1f} uA, "
             f"power {res['power_uw']:.1f} uW, max rate {res['max_rate_gbps']:g} Gb/s "
             f"(eye {res['eye_at_max']})",
             f"  delay fan-out one: {ps(res['delay_ps'])}"]
    if "delay_fo4_ps" in res:
        lines.append(f"  delay fan-out four: {ps(res['delay_fo4_ps'])}")
    for r, v in res["rates"].items():
        lines.append(f"  {r:>4} Gb/s: eye {v['eye']:.3f} (centre {v['eye_centre']:.3f}) bits_ok "
                     f"{v['bits_ok']}, one stage bits_ok {v['stage_bits_ok']}, pass {v['pass']}  "
                     f"{v['run_s']} s")
    for c in res.get("independent", []):
        lines.append(f"  {'ok  ' if c['ok'] else 'FAIL'} {c['what']}: {c['measured']:.4g} vs "
                     f"{c['reference']:.4g} (rel {c['value']:.3f} <= {c['limit']})")
    for c in res.get("datasheet", []):
        lines.append(f"  datasheet {c['figure']}: {c['value']} in [{c['lo']}, {c['hi']}] -> "
                     f"{'met' if c['ok'] else 'UNMET'}")
    lines.append(f"  run times (s): {res['run_s']}")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spec.NoKit as e:
        print(e, file=sys.stderr)
        print("nokit")
        sys.exit(1)
