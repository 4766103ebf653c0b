"""ngspice benches of one CML cell at one corner.

    $PYTHON_EXE bench/run_bench.py --netlist N --cell C --corner typ|slow --out DIR [--jobs 1|2]

N is the hand CDL (cells/C/C.cdl, *.cdl: translated with spice.cdl_to_spice) or an extracted
SPICE netlist (klayout-pex: translated with spice.extracted_to_spice); the cell is instantiated
by port name. Every copy of the cell in a bench (driver, DUT, load) is the same netlist N.

Bias: vbias from a diode-connected copy of the tail device (w, l, ng, m of the CDL's MT line)
fed by spec bias.iref_ua from VDD; supply, models and temperature from spec corners.<corner>.
The DUT has its own supply source, so its supply current is the tail current.

Benches (each in its own folder under DIR):
  dc/      ideal rails (VDD / VSS) -> driver -> DUT -> load, both input states: static swing
           |v(outp) - v(outn)| of the DUT (the smaller of the two states), tail current (the
           larger DUT supply current of the two states), every wire's static levels.
  rppd/    one load rppd alone (w, l of the CDL's load on outp) carrying the tail current from
           VDD: R_D for the independent swing check swing ~ I_tail * R_D.
  delay/   ideal differential source (spec input transition, levels VDD / VDD - swing) ->
           driver -> DUT -> load (fan-out one); one rising and one falling input edge, each
           held one bit time of the slowest spec rate. DUT input differential zero crossing to
           DUT output differential zero crossing; second method: single-ended mid-level
           crossings (measure.se_delays).
  prbs_<rate>/  the same chain driven by spec_bits() at each spec rate, in spec order. The DUT
           output differential is sampled at bit centres after the latency (source -> DUT output,
           from delay/), at phases from -UI/2 to +UI/2 in steps of spec bench.tstep_ps; the
           eye is the best phase's min_k |v_diff| / swing with all bits right. Decoded bits go to
           DIR/bits_<rate>.txt (one bit a line). A rate passes when the bits are right and the
           eye >= spec bench.eye_min_fraction. max_rate_gbps is the highest rate up to which every
           spec rate passes (highest_passing_gbps, reported too, ignores gaps).

Independent checks (must be able to fail; the run exits 2 if one does):
  indep_swing_rel  |swing - I_tail R_D| / (I_tail R_D) <= spec limits.indep_swing_rel
  indep_delay_rel  rise and fall, primary vs single-ended method; mean vs the PRBS cross-
                   correlation lag (lowest rate) <= spec limits.indep_delay_rel

DIR/results.json: swing_v, tail_ua, delay_ps {rise, fall, mean}, rates {<rate>: {eye, bits_ok,
...}}, max_rate_gbps, eye_at_max, independent checks, run time per ngspice run (run_s).
Exit: 0 when every independent check passes, 2 when one fails, 1 on an error; `nokit` without
the kit. Datasheet figures are checked (datasheet.py, limits.py) but do not set the exit code.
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
        if p.is_dir() and (p.name in ("dc", "rppd", "delay") or p.name.startswith("prbs_")):
            shutil.rmtree(p)
        elif p.is_file() and (p.name in ("results.json", CELL_FILE) or
                              (p.name.startswith("bits_") and p.suffix == ".txt")):
            p.unlink()


class Bench:
    def __init__(self, netlist, cell, corner, out, fmt=None):
        self.s = spec.load()
        self.cell = cell
        self.corner_name = corner
        self.corner = spec.corner(corner)
        self.vdd = float(self.corner["vdd"])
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
        self.tail = spice.cdl_device(self.cdl, "MT", cell)
        self.run_s = {}

    # ---- deck pieces -------------------------------------------------------------------
    def header(self, title, run_dir):
        shutil.copy(self.out / CELL_FILE, pathlib.Path(run_dir) / CELL_FILE)
        p = self.tail["params"]
        ref_params = " ".join(f"{k}={p[k]}" for k in ("w", "l", "ng", "m") if k in p)
        return [
            f"* {title}: {self.cell} ({self.netlist.name}) at corner {self.corner_name}",
            *spice.corner_lines(self.corner_name),
            f".include {CELL_FILE}",
            f"Vdd vdd 0 {self.vdd}",
            f"Iref vdd vbias {self.s['bias']['iref_ua']}u",
            f"Xref vbias vbias 0 0 {self.tail['model']} {ref_params}",
        ]

    def copy(self, name, inp, inn, outp, outn, vdd="vdd"):
        return spice.instance(name, self.cell, self.ports, dict(
            inp=inp, inn=inn, outp=outp, outn=outn, vbias="vbias", VDD=vdd, VSS="0", sub="0"))

    def chain(self, tag, src_p, src_n, vdd_dut):
        """driver -> DUT -> load; DUT inputs <tag>_ip/_in, outputs <tag>_op/_on."""
        return [
            self.copy(f"drv_{tag}", src_p, src_n, f"{tag}_ip", f"{tag}_in"),
            self.copy(f"dut_{tag}", f"{tag}_ip", f"{tag}_in", f"{tag}_op", f"{tag}_on", vdd_dut),
            self.copy(f"load_{tag}", f"{tag}_op", f"{tag}_on", f"{tag}_lp", f"{tag}_ln"),
        ]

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
        return {"swing_v": self.swing, "tail_ua": self.tail_ua,
                "dc": {"diff_state1_v": sw1, "diff_state0_v": sw0, "tail_state1_ua": tails[0],
                       "tail_state0_ua": tails[1], "vbias_v": g["v(vbias)"], "levels_v": lv}}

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
    def tran_deck(self, title, run_dir, bits, rate, tstop_ps):
        deck = self.header(title, run_dir)
        deck.append(prbs.diff_sources("src", "x_sp", "x_sn", bits, rate, self.vdd, self.swing,
                                      self.s["bench"]["input_transition_ps"]))
        deck.append(f"Vdutx vdd_x 0 {self.vdd}")
        deck += self.chain("x", "x_sp", "x_sn", "vdd_x")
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

    def delay(self):
        rate = min(self.s["bench"]["rates_gbps"])
        ui = 1000.0 / rate
        bits = [0, 1, 0]
        d = self.out / "delay"
        d.mkdir(exist_ok=True)
        deck = self.tran_deck("fan-out-one delay", d, bits, rate, len(bits) * ui)
        self._run("delay", deck, d)
        w = self.read_tran(d)
        t = w["t"]
        prim = measure.diff_delays(t, w["v(x_ip)"], w["v(x_in)"], w["v(x_op)"], w["v(x_on)"])
        lv = self.levels

        def mid(a, b):   # each wire's own static mid-level
            return 0.5 * (lv["s1"][a] + lv["s0"][a]), 0.5 * (lv["s1"][b] + lv["s0"][b])

        sec = measure.se_delays(t, w["v(x_ip)"], w["v(x_in)"], w["v(x_op)"], w["v(x_on)"],
                                mid("ip", "in"), mid("op", "on"))
        lat = measure.diff_delays(t, w["v(x_sp)"], w["v(x_sn)"], w["v(x_op)"], w["v(x_on)"])
        for name, m in (("primary", prim), ("single-ended", sec), ("latency", lat)):
            if len(m["rise"]) != 1 or len(m["fall"]) != 1:
                raise RuntimeError(f"delay bench: {name} found {m} (one rise and one fall expected)")
        rise, fall = prim["rise"][0], prim["fall"][0]
        self.delay_ps = {"rise": rise, "fall": fall, "mean": 0.5 * (rise + fall)}
        self.delay_se = {"rise": sec["rise"][0], "fall": sec["fall"][0]}
        self.latency = 0.5 * (lat["rise"][0] + lat["fall"][0])
        return {"delay_ps": self.delay_ps, "delay_se_ps": self.delay_se,
                "latency_ps": self.latency}

    def prbs_one(self, rate):
        ui = 1000.0 / rate
        bits = prbs.spec_bits()
        d = self.out / f"prbs_{rate_tag(rate)}"
        d.mkdir(exist_ok=True)
        tstop = len(bits) * ui + self.latency + ui
        deck = self.tran_deck(f"PRBS7 at {rate:g} Gb/s", d, bits, rate, tstop)
        self._run(f"prbs_{rate_tag(rate)}", deck, d)
        w = self.read_tran(d)
        vd = w["v(x_op)"] - w["v(x_on)"]
        e = measure.eye(w["t"], vd, bits, ui, 0.0, self.latency, self.swing,
                        self.s["bench"]["tstep_ps"])
        best = e["best"]
        (self.out / f"bits_{rate_tag(rate)}.txt").write_text("".join(f"{b}\n" for b in best["bits"]))
        eye_lim = limits.spec_limit("eye")
        res = {"eye": best["eye"], "bits_ok": best["bits_ok"], "phase_ps": best["phase_ps"],
               "eye_centre": e["centre"]["eye"], "bits_ok_centre": e["centre"]["bits_ok"],
               "pass": best["bits_ok"] and eye_lim.ok(best["eye"]),
               "run_s": self.run_s[f"prbs_{rate_tag(rate)}"]}
        return rate, res, w

    def prbs_all(self, jobs):
        rates = self.s["bench"]["rates_gbps"]
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
            done = list(ex.map(self.prbs_one, rates))
        per = {rate_tag(r): res for r, res, _ in done}
        max_rate, eye_at_max = 0.0, None
        for r in rates:                       # spec order; stop at the first failing rate
            if not per[rate_tag(r)]["pass"]:
                break
            max_rate, eye_at_max = r, per[rate_tag(r)]["eye"]
        passing = [r for r in rates if per[rate_tag(r)]["pass"]]
        # cross-correlation delay on the slowest rate's waveforms (the third delay method)
        r0, _, w0 = min(done, key=lambda x: x[0])
        xc = measure.xcorr_delay(w0["t"], w0["v(x_ip)"] - w0["v(x_in)"],
                                 w0["v(x_op)"] - w0["v(x_on)"], self.s["bench"]["tstep_ps"],
                                 1000.0 / r0)
        self.delay_xcorr = xc
        return {"rates": per, "max_rate_gbps": max_rate, "eye_at_max": eye_at_max,
                "highest_passing_gbps": max(passing) if passing else 0.0,
                "delay_xcorr_ps": xc, "delay_xcorr_rate_gbps": r0}

    # ---- independent checks ---------------------------------------------------------------
    def independent(self):
        return independent_checks(self.swing, self.tail_ua, self.r_d, self.delay_ps,
                                  self.delay_se, self.delay_xcorr)


def independent_checks(swing, tail_ua, r_d, delay_ps, delay_se, delay_xcorr):
    """The independent comparisons as [{check, value, limit, ok}] (value: relative error)."""
    out = []
    pred = tail_ua * 1e-6 * r_d
    lim = limits.spec_limit("indep_swing_rel")
    e = measure.rel_err(swing, pred)
    out.append({"check": "indep_swing_rel", "what": "swing vs I_tail * R_D",
                "measured": swing, "reference": pred, "value": e, "limit": lim.hi,
                "ok": lim.ok(e)})
    lim = limits.spec_limit("indep_delay_rel")
    for edge in ("rise", "fall"):
        e = measure.rel_err(delay_ps[edge], delay_se[edge])
        out.append({"check": "indep_delay_rel", "what": f"delay {edge}: differential vs single-ended",
                    "measured": delay_ps[edge], "reference": delay_se[edge], "value": e,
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
    a = ap.parse_args(argv)
    spec.require_kit()
    t_all = time.monotonic()
    b = Bench(a.netlist, a.cell, a.corner, a.out, a.format)
    res = {"cell": a.cell, "corner": a.corner, "netlist": str(b.netlist), "netlist_format": b.fmt,
           "vdd": b.vdd, "temp": b.corner["temp"], "iref_ua": b.s["bias"]["iref_ua"]}
    res.update(b.dc())
    res.update(b.rppd())
    res.update(b.delay())
    res.update(b.prbs_all(a.jobs))
    res["independent"] = b.independent()
    res["datasheet"] = [
        {"figure": lim.figure, "lo": lim.lo, "hi": lim.hi, "value": v, "ok": ok}
        for lim, v, ok in limits.check_results(res, limits.datasheet_limits(a.cell, a.corner))
        if lim.figure != "area_um2"]
    res["run_s"] = dict(b.run_s)
    res["run_s"]["total"] = round(time.monotonic() - t_all, 2)
    (b.out / "results.json").write_text(json.dumps(res, indent=1) + "\n")
    print(summary(res))
    return 0 if all(c["ok"] for c in res["independent"]) else 2


def summary(res):
    lines = [f"{res['cell']} {res['corner']} ({res['netlist_format']}): swing {res['swing_v']:.4f} V, "
             f"tail {res['tail_ua']:.1f} uA, delay rise {res['delay_ps']['rise']:.2f} fall "
             f"{res['delay_ps']['fall']:.2f} mean {res['delay_ps']['mean']:.2f} ps, "
             f"max rate {res['max_rate_gbps']:g} Gb/s (eye {res['eye_at_max']})"]
    for r, v in res["rates"].items():
        lines.append(f"  {r:>4} Gb/s: eye {v['eye']:.3f} (centre {v['eye_centre']:.3f}) bits_ok "
                     f"{v['bits_ok']} pass {v['pass']}  {v['run_s']} s")
    for c in res["independent"]:
        lines.append(f"  {'ok  ' if c['ok'] else 'FAIL'} {c['what']}: {c['measured']:.4g} vs "
                     f"{c['reference']:.4g} (rel {c['value']:.3f} <= {c['limit']})")
    for c in res["datasheet"]:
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
