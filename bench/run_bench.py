"""ngspice benches of one CML cell at one corner, in a chain of copies of the cell.

    $PYTHON_EXE bench/run_bench.py --netlist N --cell C --corner typ|slow --out DIR [--jobs 1|2]
                                   [--function-only]

N is the hand CDL (cells/C/C.cdl, *.cdl: translated with spice.cdl_to_spice) or an extracted
SPICE netlist (klayout-pex: translated with spice.extracted_to_spice); the cell is instantiated
by port name. Every copy of the cell in a bench is the same netlist N.

A figure holds where a user uses the cell: in a row of copies of itself, each driven by one
copy (fan-in one) and loading it with its own inputs (fan-out one). Every bench is such a row
fed by an ideal differential source (spec bench: rail to rail in DC; in the transients the
settled static swing below VDD with input_transition_ps 20-80 % linear edges), and each figure
is read where it has settled along the row (bench/chain.py: settle()).

Bias: vbias from spice.bias_reference(): a diode-connected copy of the unit tail device (the MT
line of spec bias.unit_cell's CDL) fed by spec bias.iref_ua from VDD; supply, models and
temperature from spec corners.<corner>. Each copy has its own supply source, so its supply
current is its tail current.

Polarity: the cell's stated polarity (cells/C/datasheet.toml `polarity`, the only place it is
read from): "non-inverting" (outp follows inp on one stage) or "inverting"; anything else, or
none stated, is an error.
Stage k of a row carries the source's bits at polarity^k (chain.stage_bits()).

Benches (each in its own folder under DIR):
  dc/      the source at the rails (both input states) -> spec bench.dc_stages copies. Static
           swing |v(outp) - v(outn)| of each stage (the smaller of the two states); swing_v is
           read at the first stage from which it has settled to spec bench.dc_settle_rel
           (swing_stage), tail_ua and power_uw (corner VDD x the larger supply current of the
           two states) of that stage's copy. The bias reference's own current is not counted.
  rppd/    one load rppd alone (w, l of the CDL's load on outp) carrying the tail current from
           VDD: R_D for the independent swing check swing ~ I_tail * R_D.
  delay/   the source, one rising and one falling edge (each bit one UI of spec
           bench.rate_lo_gbps) -> spec bench.chain_stages copies -> one more copy (outputs open).
           The DUT is copy spec bench.delay_stage: its delay_ps (rise, fall) from its input's
           differential zero crossing to its output's, at the stated polarity; second method:
           single-ended mid-level crossings (measure.se_delays). Also each stage's delay
           (stage_delays_ps), the latency source -> each stage's output (stage_latencies_ps;
           latency_ps: the DUT's) and stage_latency_ps: source -> first copy's output, the first
           output crossing after each input crossing in either direction (the function check,
           not the delay bench, judges the direction).
  delay_fo4/  the source -> delay_stage - 1 copies -> the DUT driving four copies of itself (each
           copy's outputs open): delay_fo4_ps, both methods.
  delay_edge/ delay/ again with the source's edge doubled: delay_source_edge, how much the DUT's
           delay moves with the source two copies up the row.
  prbs_<rate>/  spec_bits() at one rate from the source through a row of spec bench.rate_stages
           copies and two more (the first loads the row's last copy as a copy inside the row is
           loaded; the second loads it). Each copy's differential output is sampled at bit
           centres after its latency (copies of the delay/ row: theirs; further copies: the one
           before's plus the lag that maximises the cross-correlation of the two copies' outputs),
           at phases from -UI/2 to +UI/2 in steps of spec bench.tstep_ps; its eye is the best
           phase's min_k |v_diff| / swing_v over the bits of the PRBS period (the spec
           bench.prbs_lead_bits before it are its history, not judged), with every one of those
           bits equal to what the copy must carry (stage_eyes). The rate's eye is the smallest over the row (eye); eye_loss is what the
           eye loses a copy over the row's last spec bench.eye_tail_stages copies (their first
           one's eye minus the last's, over eye_tail_stages). One stage: the first copy's output
           (x_p1/x_n1) is decoded at bit centres + stage_latency_ps, raw (1 when outp > outn),
           into DIR/bits_<rate>.txt (one bit a line, the lead-in too) and compared with the
           source bits at the stated polarity, every bit of the stream. A rate passes when the one-stage bits are right, every copy's bits
           are right, the eye is >= spec bench.eye_min_fraction and eye_loss <= spec
           bench.eye_loss_max (the loss has all but stopped).
           The rates: spec bench.rate_lo_gbps first (the function check), then the bisection
           of [row_rate_min_gbps, row_rate_hi_gbps] in row_rate_steps halvings (chain.bisect_rate; a rate
           already run is not run again; with --jobs 2 two runs at a time, each step beside the
           step that follows it if it fails: when it passes, that run is spare, kept in rates but
           in no trial). max_rate_gbps is the
           highest rate that passed (0 when row_rate_min failed), eye_at_max and eye_loss_at_max its
           eye and loss.

Function check (bench/function): at rate_lo the one-stage bits must equal the source bits at
the stated polarity; if not, `FAIL bench/function: ...` and exit 2. It is judged before anything
else: a cell of the other polarity also fails the DUT delay measurement.

Independent checks (must be able to fail; the run exits 2 if one does):
  indep_swing_rel  |swing - I_tail R_D| / (I_tail R_D) <= spec limits.indep_swing_rel
  indep_delay_rel  rise and fall, primary vs single-ended method (fan-out one and four); mean
                   vs the PRBS cross-correlation lag of the DUT (rate_lo) <= spec
                   limits.indep_delay_rel

--function-only: dc/, delay/ and the rate_lo PRBS with the function check (no rppd/, delay_fo4/,
delay_edge/, bisection, independent checks or datasheet figures); results.json says "mode":
"function-only" and datasheet.py refuses it.

DIR/results.json: swing_v, swing_stage, tail_ua, power_uw, delay_ps {rise, fall, mean},
delay_fo4_ps, stage_delays_ps, stage_latencies_ps, conditions (the source and the rows),
rates {<rate>: {eye, eye_loss, stage_eyes, bits_ok, stage_bits_ok, pass, ...}}, trials (the
bisection's rates in order), max_rate_gbps, eye_at_max, eye_loss_at_max, function,
independent checks, run time per ngspice run (run_s).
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
import chain  # noqa: E402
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
        if p.is_dir() and (p.name in ("dc", "rppd", "delay", "delay_fo4", "delay_edge")
                           or p.name.startswith("prbs_")):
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


def node(tag, k, side):
    """Stage k's output wire of row `tag` (k = 0: the source), side "p" or "n"."""
    return f"{tag}_{side}{k}"


class Bench:
    def __init__(self, netlist, cell, corner, out, fmt=None, rate_stages=None):
        """rate_stages: the PRBS row's length (default spec bench.rate_stages; a test of a
        longer row gives its own)."""
        self.s = spec.load()
        self.b = self.s["bench"]
        self.rate_stages = int(rate_stages if rate_stages is not None else self.b["rate_stages"])
        tail = int(self.b["eye_tail_stages"])
        if not 1 <= tail < self.rate_stages:
            raise ValueError(f"spec bench.eye_tail_stages {tail}: 1 .. rate_stages - 1 ({self.rate_stages - 1})")
        self.cell = cell
        self.corner_name = corner
        self.corner = spec.corner(corner)
        self.vdd = float(self.corner["vdd"])
        # the stated polarity: +1 non-inverting, -1 inverting (an unknown word is an error)
        self.polarity = limits.stated_polarity(cell)
        self.pol = limits.polarity_sign(self.polarity)
        self.stages = int(self.b["chain_stages"])
        self.dut = int(self.b["delay_stage"])
        if not 2 <= self.dut <= self.stages:
            raise ValueError(f"spec bench.delay_stage {self.dut}: 2 .. chain_stages ({self.stages})")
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

    def row(self, tag, stages, fanout=1, supplies=False):
        """The source nodes <tag>_p0/_n0 -> `stages` copies in a row (stage k's outputs
        <tag>_p<k>/_n<k>) -> `fanout` copies on the last stage's outputs (their outputs open).
        supplies: each stage on its own VDD source vdd_<tag>_<k> (its supply current)."""
        lines = []
        for k in range(1, stages + 1):
            vdd = f"vdd_{tag}_{k}" if supplies else "vdd"
            if supplies:
                lines.append(f"Vdd_{tag}_{k} {vdd} 0 {self.vdd}")
            lines.append(self.copy(f"s{k}_{tag}", node(tag, k - 1, "p"), node(tag, k - 1, "n"),
                                   node(tag, k, "p"), node(tag, k, "n"), vdd))
        for j in range(fanout):
            lines.append(self.copy(f"load{j + 1}_{tag}", node(tag, stages, "p"),
                                   node(tag, stages, "n"), f"{tag}_lp{j + 1}", f"{tag}_ln{j + 1}"))
        return lines

    def _run(self, key, deck, run_dir):
        t = time.monotonic()
        spice.run("\n".join(deck) + "\n.end\n", run_dir, name=key.split("/")[0])
        self.run_s[key] = round(time.monotonic() - t, 2)

    # ---- DC ----------------------------------------------------------------------------
    def dc(self):
        n = int(self.b["dc_stages"])
        d = self.out / "dc"
        d.mkdir(exist_ok=True)
        deck = self.header("DC: static levels, swing and tail current along a row", d)
        states = (("s1", (self.vdd, 0.0)), ("s0", (0.0, self.vdd)))
        for st, (hp, hn) in states:
            deck += [f"Vsrc{st}p {node(st, 0, 'p')} 0 {hp}", f"Vsrc{st}n {node(st, 0, 'n')} 0 {hn}"]
            deck += self.row(st, n, fanout=1, supplies=True)
        vecs = [f"v({node(st, k, s)})" for st, _ in states for k in range(1, n + 1) for s in "pn"]
        vecs += [f"i(vdd_{st}_{k})" for st, _ in states for k in range(1, n + 1)] + ["v(vbias)"]
        deck += [".control", "op", "set wr_singlescale", "set wr_vecnames",
                 "wrdata dc.txt " + " ".join(vecs), ".endc"]
        self._run("dc", deck, d)
        r = spice.read_wrdata(d / "dc.txt")
        g = {k.lower(): v[0] for k, v in r.items()}

        def v(st, k, s):
            return g[f"v({node(st, k, s)})"]

        # stage k's levels: ip/in its inputs (stage k-1's outputs; the source at k = 1), op/on its outputs
        src = {st: {"p": hp, "n": hn} for st, (hp, hn) in states}

        def lv(st, k):
            i = (lambda s: src[st][s]) if k == 1 else (lambda s: v(st, k - 1, s))
            return {"ip": i("p"), "in": i("n"), "op": v(st, k, "p"), "on": v(st, k, "n")}

        diff = {st: [v(st, k, "p") - v(st, k, "n") for k in range(1, n + 1)] for st, _ in states}
        swings = [min(abs(a), abs(b)) for a, b in zip(diff["s1"], diff["s0"])]
        tails = {st: [-g[f"i(vdd_{st}_{k})"] * 1e6 for k in range(1, n + 1)] for st, _ in states}
        k, _ = chain.settle(swings, float(self.b["dc_settle_rel"]))
        if k is None:
            raise RuntimeError(f"the static swing has not settled to spec bench.dc_settle_rel within "
                               f"{n} copies: {swings}")
        self.swing_stage = k
        self.swing = swings[k - 1]
        # the settled stage's high and low levels: what the transients' ideal source swings between
        s1, s0 = lv("s1", k), lv("s0", k)
        self.v_hi = 0.5 * (s1["op"] + s0["on"])
        self.v_lo = 0.5 * (s1["on"] + s0["op"])
        self.tail_ua = max(tails["s1"][k - 1], tails["s0"][k - 1])
        # stage j's levels, for the single-ended delay method (stages beyond the DC row: the last)
        self.levels_at = lambda j: {st: lv(st, min(j, n)) for st, _ in states}
        t1, t0 = tails["s1"][k - 1], tails["s0"][k - 1]
        # static power of the settled stage's copy alone (its own supply); the reference not counted
        return {"swing_v": self.swing, "swing_stage": k, "levels_hi_lo_v": [self.v_hi, self.v_lo],
                "tail_ua": self.tail_ua,
                "power_uw": self.vdd * self.tail_ua,
                "dc": {"stage_swings_v": swings, "diff_state1_v": diff["s1"][k - 1],
                       "diff_state0_v": diff["s0"][k - 1], "tail_state1_ua": t1,
                       "tail_state0_ua": t0, "power_state1_uw": self.vdd * t1,
                       "power_state0_uw": self.vdd * t0, "stage_tails_ua": tails,
                       "vbias_v": g["v(vbias)"], "levels_v": {st: lv(st, k) for st, _ in states}}}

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
    def conditions(self):
        """The source and the row every transient figure is measured in (for the datasheet)."""
        return {"source": "ideal differential", "source_levels_v": [self.v_hi, self.v_lo],
                "source_edge_ps": float(self.b["input_transition_ps"]), "source_edge": "20-80 % linear",
                "fan_in": "one copy of the cell", "fan_out": "one copy (delay_fo4: four copies)",
                "delay_stage": self.dut, "chain_stages": self.stages,
                "delay_rate_gbps": float(self.b["rate_lo_gbps"]), "swing_stage": self.swing_stage,
                "rate_stages": self.rate_stages, "rate_load": "two copies in a row after the last",
                "eye_tail_stages": int(self.b["eye_tail_stages"])}

    def tran_deck(self, title, run_dir, bits, rate, tstop_ps, stages, fanout=1, edge_ps=None):
        deck = self.header(title, run_dir) + [spice.KLU]
        deck.append(prbs.diff_sources("src", node("x", 0, "p"), node("x", 0, "n"), bits, rate,
                                      self.v_hi, self.v_hi - self.v_lo,
                                      edge_ps if edge_ps is not None else self.b["input_transition_ps"]))
        deck += self.row("x", stages, fanout)
        ts = self.b["tstep_ps"]
        # the solver's step is bounded by a fraction of the unit interval and otherwise set by its
        # truncation-error control; read_tran puts the waveforms on the tstep grid
        tmax = max(ts, self.b["max_step_ui"] * 1000.0 / rate)
        vecs = " ".join(f"v({node('x', k, s)})" for k in range(stages + 1) for s in "pn")
        deck += [f".tran {ts}p {tstop_ps:.6f}p 0 {tmax:g}p", f".save {vecs}", ".control", "run",
                 "set wr_singlescale", "set wr_vecnames", f"wrdata tran.txt {vecs}", ".endc"]
        return deck

    def read_tran(self, run_dir):
        """Waveforms on a uniform grid of spec bench.tstep_ps (linear interpolation of the
        solver's points), time in ps; keys p<k>, n<k> (stage k's outputs, 0 the source), t."""
        r = spice.read_wrdata(pathlib.Path(run_dir) / "tran.txt")
        w = {k.lower(): np.array(v) for k, v in r.items()}
        t = w.pop("time") * 1e12
        keep = np.concatenate(([True], np.diff(t) > 0))  # drop repeated time points
        ts = self.b["tstep_ps"]
        grid = np.arange(0.0, t[keep][-1] + ts / 2, ts)
        out = {k[len("v(x_"):-1]: np.interp(grid, t[keep], v[keep]) for k, v in w.items()}
        out["t"] = grid
        return out

    def found(self, what, m):
        got = one_each(m)
        if got is None:
            self.problems.append(f"{what} found {m} (one rise and one fall at the stated "
                                 f"polarity {self.polarity} expected)")
        return got

    def edges(self, name, stages, fanout, edge_ps=None):
        """One rising and one falling source edge (each bit one UI at rate_lo) through `stages`
        copies and `fanout` loads on the last. Returns the waveforms and the delays of copy
        spec bench.delay_stage (the DUT) by both methods (None, and a problem noted, when not
        one rise and one fall at the stated polarity)."""
        rate = float(self.b["rate_lo_gbps"])
        bits = [0, 1, 0]
        d = self.out / name
        d.mkdir(exist_ok=True)
        deck = self.tran_deck(f"delay, {stages} copies, fan-out {fanout}", d, bits, rate,
                              len(bits) * 1000.0 / rate, stages, fanout, edge_ps)
        self._run(name, deck, d)
        w = self.read_tran(d)
        return w, self.stage_delays(name, w, self.dut)

    def stage_delays(self, name, w, k):
        """Stage k's delay in waveforms w, both methods."""
        t = w["t"]
        ip, in_, op, on = w[f"p{k - 1}"], w[f"n{k - 1}"], w[f"p{k}"], w[f"n{k}"]
        prim = self.found(f"{name}: stage {k}", measure.diff_delays(t, ip, in_, op, on, self.pol))
        lv = self.levels_at(k)
        mid = {x: 0.5 * (lv["s1"][x] + lv["s0"][x]) for x in ("ip", "in", "op", "on")}
        if k == 1:              # the transient source swings between the settled levels
            mid["ip"] = mid["in"] = 0.5 * (self.v_hi + self.v_lo)
        sec = self.found(f"{name}: stage {k} single-ended", measure.se_delays(
            t, ip, in_, op, on, (mid["ip"], mid["in"]), (mid["op"], mid["on"]), self.pol))
        return prim, sec

    def delay(self):
        w, (self.delay_ps, self.delay_se) = self.edges("delay", self.stages, 1)
        t = w["t"]
        per, lat = [], []
        for k in range(1, self.stages + 1):
            per.append(self.delay_ps if k == self.dut else self.found(
                f"delay: stage {k}", measure.diff_delays(
                    t, w[f"p{k - 1}"], w[f"n{k - 1}"], w[f"p{k}"], w[f"n{k}"], self.pol)))
            # source -> stage k: polarity^k
            got = self.found(f"delay: latency source -> stage {k}", measure.diff_delays(
                t, w["p0"], w["n0"], w[f"p{k}"], w[f"n{k}"], self.pol ** k))
            lat.append(got["mean"] if got else None)
        # one stage: the first output crossing in either direction (the function check judges it)
        st = self.found("delay: latency source -> first copy", measure.diff_delays(
            t, w["p0"], w["n0"], w["p1"], w["n1"], 0))
        self.latencies = lat
        self.latency = lat[self.dut - 1]
        self.stage_latency = st["mean"] if st else None
        return {"delay_ps": self.delay_ps, "delay_se_ps": self.delay_se, "stage_delays_ps": per,
                "latency_ps": self.latency, "stage_latencies_ps": lat,
                "stage_latency_ps": self.stage_latency, "conditions": self.conditions()}

    def delay_fo4(self):
        _, (self.fo4_ps, self.fo4_se) = self.edges("delay_fo4", self.dut, 4)
        return {"delay_fo4_ps": self.fo4_ps, "delay_fo4_se_ps": self.fo4_se}

    def delay_edge(self):
        """delay/ with the source edge doubled: how much the DUT's delay depends on the source."""
        e0 = float(self.b["input_transition_ps"])
        _, (d2, _) = self.edges("delay_edge", self.stages, 1, 2.0 * e0)
        return {"delay_source_edge": {"edge_ps": [e0, 2.0 * e0], "delay_ps": [self.delay_ps, d2]}}

    def take_levels(self, res):
        """The levels, swing and latencies of an earlier full run of this cell and corner (its
        results.json dict): what prbs_one() needs, without simulating the DC and delay rows
        again (a row of another length at one rate, for a test)."""
        for k in ("cell", "corner"):
            want = self.cell if k == "cell" else self.corner_name
            if res.get(k) != want:
                raise ValueError(f"results of {res.get('cell')} {res.get('corner')}, not {self.cell} {self.corner_name}")
        self.swing = float(res["swing_v"])
        self.v_hi, self.v_lo = (float(x) for x in res["levels_hi_lo_v"])
        self.latencies = [float(x) for x in res["stage_latencies_ps"]]
        self.stage_latency = float(res["stage_latency_ps"])

    def prbs_one(self, rate):
        ui = 1000.0 / rate
        bits = prbs.spec_bits()
        lead = prbs.lead_bits()
        d = self.out / f"prbs_{rate_tag(rate)}"
        d.mkdir(exist_ok=True)
        n = self.rate_stages
        lats = [x or 0.0 for x in self.latencies]
        # past the delay row each copy takes about the delay row's last copy's delay: time enough
        # for the row's last copy to carry every bit (the latencies are measured below)
        d_last = max(lats[-1] - (lats[-2] if len(lats) > 1 else 0.0), 1.0)
        reach = lats[-1] + 2.0 * d_last * max(0, n - len(lats))
        tstop = len(bits) * ui + max(lats + [reach, self.stage_latency or 0.0]) + ui
        # n copies, then one more copy in the row (loading the n-th as inside the row) and its load
        deck = self.tran_deck(f"PRBS7 at {rate:g} Gb/s", d, bits, rate, tstop, n + 1)
        self._run(f"prbs_{rate_tag(rate)}", deck, d)
        w = self.read_tran(d)
        step = self.b["tstep_ps"]
        stage_eyes = []
        lat = []
        for k in range(1, n + 1):
            if k <= len(lats):
                lat.append(lats[k - 1])
            else:   # the copy before's latency plus the lag of this copy's output behind its input
                lat.append(lat[-1] + measure.xcorr_delay(w["t"], w[f"p{k - 1}"] - w[f"n{k - 1}"],
                                                         self.pol * (w[f"p{k}"] - w[f"n{k}"]),
                                                         step, 3.0 * d_last))
            want = chain.stage_bits(bits, self.pol, k)
            # judged over the period after the lead-in (the lead-in is its history)
            e = measure.eye(w["t"], w[f"p{k}"] - w[f"n{k}"], want, ui, 0.0, lat[k - 1],
                            self.swing, step, first=lead)
            stage_eyes.append({"stage": k, "eye": e["best"]["eye"], "bits_ok": e["best"]["bits_ok"],
                               "phase_ps": e["best"]["phase_ps"], "eye_centre": e["centre"]["eye"],
                               "latency_ps": lat[k - 1]})
        # one stage (the first copy, fed by the ideal source): raw bits at bit centres + its
        # latency, compared with the source at the stated polarity
        want1 = chain.stage_bits(bits, self.pol, 1)
        one = measure.eye(w["t"], w["p1"] - w["n1"], want1, ui, 0.0, self.stage_latency or 0.0,
                          self.swing, step)["centre"]
        (self.out / f"bits_{rate_tag(rate)}.txt").write_text("".join(f"{b}\n" for b in one["bits"]))
        wrong = [k for k, (a, b) in enumerate(zip(one["bits"], want1)) if a != b]
        res = rate_verdict(stage_eyes, one["bits_ok"])
        res.update({"stage_bits_wrong": len(wrong), "stage_first_wrong": wrong[0] if wrong else None,
                    "stage_eye_centre": one["eye"], "run_s": self.run_s[f"prbs_{rate_tag(rate)}"]})
        return rate, res, w

    def rates(self, jobs, function_only=False):
        """rate_lo (the function check), then the bisection of [row_rate_min, row_rate_hi]
        (chain.bisect_rate), each rate run once; only rate_lo when function_only."""
        lo = float(self.b["rate_lo_gbps"])
        rmin, hi = float(self.b["row_rate_min_gbps"]), float(self.b["row_rate_hi_gbps"])
        steps = int(self.b["row_rate_steps"])
        done = {}

        def run(rates):
            new = [r for r in rates if r not in done]
            with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
                for r, res, w in ex.map(self.prbs_one, new):
                    done[r] = (res, w)
            return {r: done[r][0]["pass"] for r in rates}

        if function_only:
            run([lo])
            max_rate, trials = None, [(lo, done[lo][0]["pass"])]
        else:
            # rate_lo beside the bracket's bottom when two run at once
            run([lo, rmin] if jobs > 1 and lo != rmin else [lo])
            # two at once: each step beside the one that follows if it fails
            max_rate, trials = chain.bisect_rate(run, rmin, hi, steps, ahead=jobs > 1,
                                                 known={r: v[0]["pass"] for r, v in done.items()})
            trials = [(lo, done[lo][0]["pass"])] + [t for t in trials if t[0] != lo]
        per = {rate_tag(r): done[r][0] for r in sorted(done)}
        at = done.get(max_rate, ({}, None))[0]
        # cross-correlation delay of the DUT on rate_lo's waveforms (the third delay method),
        # the DUT output at the stated polarity
        w0 = done[lo][1]
        k = self.dut
        self.delay_xcorr = measure.xcorr_delay(w0["t"], w0[f"p{k - 1}"] - w0[f"n{k - 1}"],
                                               self.pol * (w0[f"p{k}"] - w0[f"n{k}"]),
                                               self.b["tstep_ps"], 1000.0 / lo)
        return {"rates": per, "trials": [{"rate_gbps": r, "pass": p} for r, p in trials],
                "rate_resolution_gbps": None if function_only else chain.rate_grid(rmin, hi, steps),
                "max_rate_gbps": max_rate, "eye_at_max": at.get("eye"),
                "eye_loss_at_max": at.get("eye_loss"),
                "delay_xcorr_ps": self.delay_xcorr, "delay_xcorr_rate_gbps": lo}

    # ---- checks -------------------------------------------------------------------------
    def function(self, per):
        """The function check on rate_lo's one-stage bits: {ok, rate_gbps, message}."""
        r0 = float(self.b["rate_lo_gbps"])
        return function_check(self.cell, self.polarity, r0, per[rate_tag(r0)], len(prbs.spec_bits()))

    def independent(self):
        return independent_checks(self.swing, self.tail_ua, self.r_d, self.delay_ps,
                                  self.delay_se, self.delay_xcorr, self.fo4_ps, self.fo4_se)


def rate_verdict(stage_eyes, one_stage_ok):
    """One rate's verdict from its copies' eyes [{stage, eye, bits_ok}, ...] (copy 1 first, as
    many as the row has) and the one-stage bits check: {eye, eye_loss, stopped, bits_ok,
    stage_eyes, stage_bits_ok, pass}. eye: the smallest over the row; eye_loss: the row's loss a
    copy over its last spec bench.eye_tail_stages copies (chain.tail_loss); stopped: eye_loss <=
    spec bench.eye_loss_max. It passes when the one-stage bits are right, every copy's bits are
    right, the eye is >= spec bench.eye_min_fraction and the loss has stopped."""
    b = spec.load()["bench"]
    eyes = [s["eye"] for s in stage_eyes]
    loss = chain.tail_loss(eyes, int(b["eye_tail_stages"]))
    eye = min(eyes)
    stopped = loss <= float(b["eye_loss_max"])
    bits_ok = all(s["bits_ok"] for s in stage_eyes)
    ok = bool(one_stage_ok and bits_ok and stopped and limits.spec_limit("eye").ok(eye))
    return {"eye": eye, "eye_loss": loss, "stopped": stopped, "bits_ok": bits_ok,
            "stage_eyes": stage_eyes, "stage_bits_ok": bool(one_stage_ok), "pass": ok}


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
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0], allow_abbrev=False)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner", required=True, choices=sorted(spec.load()["corners"]))
    ap.add_argument("--out", required=True)
    ap.add_argument("--format", choices=("cdl", "spice"), default=None,
                    help="netlist format (default: cdl for *.cdl, spice otherwise)")
    ap.add_argument("--jobs", type=int, default=1, choices=(1, 2),
                    help="PRBS transients run at once (each ngspice on one thread)")
    ap.add_argument("--function-only", action="store_true",
                    help="dc, delay and the PRBS at rate_lo with the function check only")
    a = ap.parse_args(argv)
    spec.require_kit()
    t_all = time.monotonic()
    b = Bench(a.netlist, a.cell, a.corner, a.out, a.format)
    res = {"cell": a.cell, "corner": a.corner, "netlist": str(b.netlist), "netlist_format": b.fmt,
           "mode": "function-only" if a.function_only else "full", "polarity": b.polarity,
           "vdd": b.vdd, "temp": b.corner["temp"], "iref_ua": b.s["bias"]["iref_ua"]}
    res.update(b.dc())
    if not a.function_only:
        res.update(b.rppd())
    res.update(b.delay())
    if not a.function_only:
        res.update(b.delay_fo4())
        res.update(b.delay_edge())
    res.update(b.rates(a.jobs, a.function_only))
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
             f"power {res['power_uw']:.1f} uW (stage {res['swing_stage']} of the DC row), max rate "
             f"{res['max_rate_gbps']} Gb/s (eye {res['eye_at_max']}, loss a copy at the row's end "
             f"{res['eye_loss_at_max']})",
             f"  delay fan-out one (stage {res['conditions']['delay_stage']}): {ps(res['delay_ps'])}"]
    if "delay_fo4_ps" in res:
        lines.append(f"  delay fan-out four: {ps(res['delay_fo4_ps'])}")
    if "delay_source_edge" in res:
        e = res["delay_source_edge"]
        lines.append(f"  source edge {e['edge_ps'][1]:g} ps instead of {e['edge_ps'][0]:g}: "
                     f"{ps(e['delay_ps'][1])}")
    for tr in res["trials"]:
        r = rate_tag(tr["rate_gbps"])
        v = res["rates"][r]
        eyes = " ".join(f"{s['eye']:.3f}" for s in v["stage_eyes"])
        lines.append(f"  {r:>5} Gb/s: copy eyes {eyes}; smallest {v['eye']:.3f}, loss a copy at the end "
                     f"{v['eye_loss']:.4f}, bits_ok {v['bits_ok']}, one stage bits_ok {v['stage_bits_ok']}, "
                     f"pass {v['pass']}  {v['run_s']} s")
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
