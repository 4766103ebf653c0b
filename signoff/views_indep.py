"""Independent check of every entry type of a Liberty view (delay, transition, capacitance,
timing sense) against simulations that share no deck or measurement code with
bench/characterize.py.

    $PYTHON_EXE signoff/views_indep.py --lib views/C_<corner>.lib [--netlist N] --cell C
                                       --corner typ|slow --out DIR [--jobs 1|2]

--netlist defaults to the netlist the view names in its header (`Netlist:` line).
What the Liberty states is taken from the file itself: thresholds (% of the CML swing between
the levels it declares, its output_voltage group), table indices, arcs, senses. The independent bench (class Indep) finds its own static
levels, drives its own stimulus and measures in Python:
  levels      one operating point of a chain of CHAIN copies of the cell, the first driven from
              the rails (VDD / VSS): the last copy's inputs sit at the converged CML levels.
  own edge    a row of ROW copies, the first driven by B-sources on a linear control ramp; the
              ROW_SHAPE-th copy's outputs give the edge the view's definitions ask for (a copy
              driven by a copy, loading a copy), its rise and fall normalized in Python.
  delay,      one deck per table point and edge (a single edge, not two), inputs from B-sources
  transition  following controls that take the own edge stretched to the slew index, the load
              a copy of the cell scaled (instance multiplier) to the view's own input
              capacitance; crossings interpolated in Python from the waveforms; compared with
              every table entry within limits.indep_delay_rel / indep_slew_rel.
  capacitance inp, inn: small-signal AC at CAP_POINTS bias points along the complementary swing
              (inp up, inn down), C(v) integrated over the swing (quasi-static charge / swing);
              vbias: charge of a VB_STEP_V step of an ideal vbias source / step. Within
              limits.indep_cap_rel.
  sense       only the related pin moves (full swing), the other input sits at mid-swing: the
              output pin's direction gives the sense.
  power       one operating point of two chains of POWER_CHAIN copies, one driven from the rails each
              way (VDD / VSS and VSS / VDD); each chain's last copy has its own VDD source: its
              static power VDD x I in the input state its inputs show (v(inp) > v(inn): the state
              `inp&!inn`). Each leakage_power value vs its state's, cell_leakage_power vs the
              states' mean, within limits.indep_power_rel.
  area        equal to the committed LEF's SIZE W x H (views/<cell>.lef, bench/liberty.lef_size),
              to the file's 6 decimals.
The tolerances catch a factor of 2, a rise/fall swap (rise and fall differ by more than the
tolerance at some points of every table: tests/test_views_model.py checks that they do), a
swapped sense and a swapped index order (smallest and largest load) -- tests/test_views_gates.py
shows each on a damaged copy of the view.
"""
import concurrent.futures
import json
import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import views_lib as vl  # noqa: E402
import spice  # noqa: E402  (bench/spice.py)
import gatelib  # noqa: E402

GATE = "views_indep"
CHAIN = 16
POWER_CHAIN = 4         # the levels settle in a few copies: 4 give the power of 16 within 1.1e-4 (x1, typ)
CAP_POINTS = 21
AC_FREQ_HZ = 1e7
VB_STEP_V = 0.01
SETTLE_PS = 1000.0      # one edge and its settling
VBIAS_DECAP_PF = 10.0   # vbias decoupled in the transient decks, as a bias line is
SENSE_MIN_SWING = 0.1   # sense: the output must move at least this fraction of the swing
ROW = 5                 # own_edge: copies in a row; the ROW_SHAPE-th's outputs give the edge
ROW_SHAPE = 3
ROW_SOURCE_PS = 30.0    # the row's first copy driven by a linear ramp this long
EDGE_U = np.concatenate(([0.001, 0.003, 0.01, 0.03], np.linspace(0.05, 0.95, 19), [0.97, 0.99, 0.997]))
LEVEL_TOL_V = 1e-4      # last two copies of the chain agree this well
T0_PS = 50.0
AREA_TOL_UM2 = 0.5e-6   # the file's 6 decimals
WHEN = {True: "inp&!inn", False: "!inp&inn"}    # by v(inp) > v(inn)


def lib_facts(lib_text, cell):
    """What a Liberty view states: voltage, thresholds (V), indices (ps, fF), arcs, caps (fF)."""
    lib = vl.liberty.parse(lib_text)
    oc = lib.find("operating_conditions")[0]
    vdd = float(oc.attr("voltage"))
    pct = {k: float(lib.attr(k)) for k in vl.REL_ATTRS if "threshold" in k}
    for a, b in (("input_threshold_pct_rise", "output_threshold_pct_rise"),
                 ("input_threshold_pct_rise", "input_threshold_pct_fall"),
                 ("output_threshold_pct_rise", "output_threshold_pct_fall"),
                 ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
                 ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")):
        if pct[a] != pct[b]:
            raise ValueError(f"{a} {pct[a]} != {b} {pct[b]}: this bench measures one level each")
    arcs = vl.arc_tables_ps(lib_text, cell)
    first = next(iter(arcs.values()))["cell_rise"]
    lo, hi = vl.liberty.levels(lib, cell)

    def volts(k):
        return lo + pct[k] / 100.0 * (hi - lo)
    return {"vdd": vdd, "temp": float(oc.attr("temperature")), "levels": (lo, hi),
            "delay_v": volts("input_threshold_pct_rise"),
            "slew_lo_v": volts("slew_lower_threshold_pct_rise"),
            "slew_hi_v": volts("slew_upper_threshold_pct_rise"),
            "slews": first[0], "loads": first[1], "arcs": arcs,
            "caps": vl.input_caps_ff(lib_text, cell)}


def cross(t, v, level, rising, t_from):
    """First crossing of level (linear interpolation) after t_from, or None."""
    i0 = int(np.searchsorted(t, t_from))
    a = v[i0:] - level
    s = (a[:-1] < 0) & (a[1:] >= 0) if rising else (a[:-1] > 0) & (a[1:] <= 0)
    k = np.nonzero(s)[0]
    if len(k) == 0:
        return None
    k = k[0] + i0
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


class Indep:
    def __init__(self, netlist, cell, corner, out):
        self.s = vl.spec.load()
        self.cell = cell
        self.corner = corner
        self.c = vl.spec.corner(corner)
        self.vdd = float(self.c["vdd"])
        self.out = pathlib.Path(out).resolve()
        self.out.mkdir(parents=True, exist_ok=True)
        self.netlist = pathlib.Path(netlist).resolve()
        self.sp, self.ports = spice.cell_netlist(self.netlist, cell)
        self.ref, self.ref_params = spice.bias_reference()
        self.run_s = {}

    def head(self, title):
        return [f"* independent view check: {title}", *spice.corner_lines(self.corner), self.sp,
                f"VSUP vdd 0 {self.vdd}", f"IBIAS vdd nbias {self.s['bias']['iref_ua']}u",
                f"XBIAS nbias nbias 0 0 {self.ref['model']} {self.ref_params}"]

    def x(self, name, a, b, op, on, vbias="nbias", vdd="vdd"):
        return spice.instance(name, self.cell, self.ports, dict(
            inp=a, inn=b, outp=op, outn=on, vbias=vbias, VDD=vdd, VSS="0", sub="0"))

    def _run(self, key, lines):
        t = time.monotonic()
        log = spice.run("\n".join(lines) + "\n.end\n", self.out / key, name=key)
        self.run_s[key] = round(time.monotonic() - t, 2)
        return log

    def _wr(self, key, vecs):
        return {k: np.array(v) for k, v in spice.read_wrdata(self.out / key / "w.txt").items()}

    # --------------------------------------------------------------- levels
    def levels(self):
        lines = self.head("levels from a chain driven by the rails")
        nodes = [("vdd", "0")] + [(f"c{k}p", f"c{k}n") for k in range(1, CHAIN + 1)]
        for k in range(CHAIN):
            lines.append(self.x(f"c{k}", *nodes[k], *nodes[k + 1]))
        last = nodes[CHAIN]
        prev = nodes[CHAIN - 1]
        vecs = f"v({prev[0]}) v({prev[1]}) v({last[0]}) v({last[1]})"
        lines += [".control", "op", "set wr_singlescale", "set wr_vecnames", f"wrdata w.txt {vecs}", ".endc"]
        self._run("levels", lines)
        w = self._wr("levels", vecs)
        # the last copy's inputs (prev) are driven by a CML output; its outputs are the levels
        vh, vl_ = float(w[f"v({last[0]})"][0]), float(w[f"v({last[1]})"][0])
        vhp, vlp = float(w[f"v({prev[0]})"][0]), float(w[f"v({prev[1]})"][0])
        hi, lo = max(vh, vl_), min(vh, vl_)
        if not (abs(max(vhp, vlp) - hi) <= LEVEL_TOL_V and abs(min(vhp, vlp) - lo) <= LEVEL_TOL_V):
            raise gatelib.GateFail(f"levels: chain not converged ({vhp},{vlp}) vs ({vh},{vl_})")
        self.vh, self.vl = hi, lo
        return {"vh": hi, "vl": lo}

    # --------------------------------------------------------------- static power
    def power(self):
        """{when: uW} of the last copy of two rail-driven chains, each on its own VDD source."""
        lines = self.head("static power of a chain's last copy, both ways")
        vecs = {}
        for ch, rails in (("a", ("vdd", "0")), ("b", ("0", "vdd"))):
            nodes = [rails] + [(f"{ch}{k}p", f"{ch}{k}n") for k in range(1, POWER_CHAIN + 1)]
            for k in range(POWER_CHAIN):
                last = k == POWER_CHAIN - 1
                lines.append(self.x(f"{ch}{k}", *nodes[k], *nodes[k + 1], vdd=f"vdd_{ch}" if last else "vdd"))
            lines.append(f"VSUP_{ch} vdd_{ch} 0 {self.vdd}")
            vecs[ch] = (f"v({nodes[-2][0]})", f"v({nodes[-2][1]})", f"i(vsup_{ch})")
        names = " ".join(v for vs in vecs.values() for v in vs)
        lines += [".control", "op", "set wr_singlescale", "set wr_vecnames", f"wrdata w.txt {names}", ".endc"]
        self._run("power", lines)
        w = self._wr("power", names)
        out = {}
        for ch, (vp, vn, i) in vecs.items():
            out[WHEN[float(w[vp][0]) > float(w[vn][0])]] = -float(w[i][0]) * self.vdd * 1e6
        if len(out) != 2:
            raise gatelib.GateFail(f"power: both chains' last copies in one state: {out}")
        return out

    # --------------------------------------------------------------- the cell's own edge
    def own_edge(self, f):
        """The edge a copy of the cell delivers in a row of ROW copies (driven by a copy, loading
        a copy), its rise and fall: {"u": fractions, "rise": [time from mid-swing / transition],
        "fall": [...]}, against the view's slew thresholds (fractions of its swing)."""
        if getattr(self, "_edge", None) is not None:
            return self._edge
        s = self.vh - self.vl
        lo, hi = ((f[k] - f["levels"][0]) / (f["levels"][1] - f["levels"][0]) for k in ("slew_lo_v", "slew_hi_v"))
        mid = (f["delay_v"] - f["levels"][0]) / (f["levels"][1] - f["levels"][0])
        full = ROW_SOURCE_PS
        lines = self.head("the cell's own edge: a row of copies") + [
            f"CVB nbias 0 {VBIAS_DECAP_PF}p",
            f"VCTL ctl 0 PWL(0 0 {T0_PS}p 0 {T0_PS + full:.6f}p 1)",
            f"BINP r0p 0 V = {self.vl:.9f} + {s:.9f} * v(ctl)", f"BINN r0n 0 V = {self.vh:.9f} - {s:.9f} * v(ctl)"]
        for k in range(1, ROW + 1):
            lines.append(self.x(f"r{k}", f"r{k - 1}p", f"r{k - 1}n", f"r{k}p", f"r{k}n"))
        ts = self.s["bench"]["tstep_ps"]
        vecs = f"v(r{ROW_SHAPE}p) v(r{ROW_SHAPE}n)"
        lines += [f".tran {ts}p {T0_PS + full + SETTLE_PS:.3f}p 0 {self.s['bench']['char_max_step_ps']}p", ".control",
                  "run", "set wr_singlescale",
                  "set wr_vecnames", f"wrdata w.txt {vecs}", ".endc"]
        self._run("own_edge", lines)
        w = self._wr("own_edge", vecs)
        tt = w["time"] * 1e12
        out = {"u": EDGE_U.tolist()}
        for kind, node in (("rise", f"r{ROW_SHAPE}p"), ("fall", f"r{ROW_SHAPE}n")):
            v = w[f"v({node})"]
            u = (v - v[0]) / (v[-1] - v[0])
            at = {x: cross(tt, u, x, True, 0.0) for x in (*EDGE_U, lo, hi, mid)}
            if None in at.values():
                raise gatelib.GateFail(f"own edge: {node} does not cross every fraction of its swing")
            out[kind] = [(at[x] - at[mid]) / (at[hi] - at[lo]) for x in EDGE_U]
        self._edge = out
        return out

    # --------------------------------------------------------------- single edges
    def edge(self, f, slew_ps, load_ff, rising, tag, drive="both"):
        """One edge at the view's table point: the pins that move take the cell's own edge
        (own_edge) stretched to slew_ps, reaching mid-swing together; drive 'both': inp rises
        (rising) or falls and inn does the reverse; 'inp' / 'inn': that pin alone moves, the
        other sits at mid-swing. The load: a copy of the cell whose pin capacitance, as the view
        states it, is load_ff, its outputs loaded alike. Returns the waveforms (t in ps)."""
        e = self.own_edge(f)
        s = self.vh - self.vl
        mid = 0.5 * (self.vh + self.vl)
        lead = max(-e["rise"][0], -e["fall"][0]) * slew_ps + 1.0
        t_mid = T0_PS + lead

        def ctl(kind):
            pts = [(0.0, 0.0)] + [(t_mid + x * slew_ps, u) for x, u in zip(e[kind], e["u"])]
            return " ".join(f"{a:.4f}p {b:.6f}" for a, b in pts)
        up_p = "r" if rising else "f"          # the control inp follows
        up_n = "f" if rising else "r"
        ep = (f"{self.vl:.9f} + {s:.9f} * v(c{up_p})" if rising else f"{self.vh:.9f} - {s:.9f} * v(c{up_p})")
        en = (f"{self.vh:.9f} - {s:.9f} * v(c{up_n})" if rising else f"{self.vl:.9f} + {s:.9f} * v(c{up_n})")
        if drive == "inp":            # inp alone moves, inn at mid-swing
            en = f"{mid:.9f}"
        elif drive == "inn":          # inn alone moves as inp would, inp at mid-swing
            ep, en = f"{mid:.9f}", ep
        m = load_ff / f["caps"]["inp"]["capacitance"]
        tstop = t_mid + max(e["rise"][-1], e["fall"][-1]) * slew_ps + SETTLE_PS
        ts = self.s["bench"]["tstep_ps"]
        vecs = "v(inp) v(inn) v(outp) v(outn)"
        lines = self.head(f"{tag}: slew {slew_ps} ps, load {load_ff} fF, {'rising' if rising else 'falling'}") + [
            f"CVB nbias 0 {VBIAS_DECAP_PF}p",
            f"VCR cr 0 PWL({ctl('rise')})", f"VCF cf 0 PWL({ctl('fall')})",
            f"BINP inp 0 V = {ep}", f"BINN inn 0 V = {en}",
            self.x("dut", "inp", "inn", "outp", "outn"),
            self.x("load", "outp", "outn", "lp", "ln") + f" m={m:.9g}",
            f"CLP lp 0 {load_ff}f", f"CLN ln 0 {load_ff}f",
            f".tran {ts}p {tstop:.3f}p 0 {self.s['bench']['char_max_step_ps']}p", ".control", "run", "set wr_singlescale",
            "set wr_vecnames", f"wrdata w.txt {vecs}", ".endc"]
        self._run(tag, lines)
        w = self._wr(tag, vecs)
        w["t"] = w.pop("time") * 1e12
        return w

    def point(self, f, i, j, rising):
        """Delays and transitions of one table point and input edge (inp rising when rising)."""
        slew, load = f["slews"][i], f["loads"][j]
        tag = f"p{i}_{j}_{'r' if rising else 'f'}"
        w = self.edge(f, slew, load, rising, tag)
        t = w["t"]
        d = {"inp": "rise" if rising else "fall", "inn": "fall" if rising else "rise",
             "outp": "rise" if rising else "fall", "outn": "fall" if rising else "rise"}
        at = {p: cross(t, w[f"v({p})"], f["delay_v"], d[p] == "rise", 0.0) for p in d}
        out = {}
        for (rel, pin) in f["arcs"]:
            if at[rel] is None or at[pin] is None:
                raise gatelib.GateFail(f"{tag}: no crossing of {rel} or {pin}")
            out[(rel, pin, "cell_" + d[pin])] = at[pin] - at[rel]
        for pin in ("outp", "outn"):
            r = d[pin] == "rise"
            a, b = (f["slew_lo_v"], f["slew_hi_v"]) if r else (f["slew_hi_v"], f["slew_lo_v"])
            ta = cross(t, w[f"v({pin})"], a, r, 0.0)
            tb = cross(t, w[f"v({pin})"], b, r, ta if ta is not None else 0.0)
            if ta is None or tb is None:
                raise gatelib.GateFail(f"{tag}: {pin} does not cross its slew thresholds")
            out[(pin, d[pin] + "_transition")] = tb - ta
        return out

    def sense(self, f, rel, pin):
        """Direction of pin when only rel rises (other input at mid-swing): positive/negative."""
        slew, load = f["slews"][0], f["loads"][0]
        w = self.edge(f, slew, load, True, f"sense_{rel}", drive=rel)
        v = w[f"v({pin})"]
        dv = v[-1] - v[0]
        if abs(dv) < SENSE_MIN_SWING * (self.vh - self.vl):
            raise gatelib.GateFail(f"sense {rel}->{pin}: output moved only {dv:.4f} V")
        return "positive_unate" if dv > 0 else "negative_unate"

    # --------------------------------------------------------------- capacitance
    def cap_inputs(self):
        """Quasi-static complementary-swing capacitance (fF) of inp and inn (AC along the swing)."""
        s = self.vh - self.vl
        xs = np.linspace(0.0, 1.0, CAP_POINTS)
        lines = self.head("input capacitance along the swing (AC)")
        for k, xk in enumerate(xs):
            vp, vn = self.vl + xk * s, self.vh - xk * s
            lines += [f"VP{k} p{k} 0 DC {vp:.9f} AC 1", f"VN{k} n{k} 0 DC {vn:.9f} AC 1 180",
                      self.x(f"a{k}", f"p{k}", f"n{k}", f"op{k}", f"on{k}")]
        lets = []
        for k in range(CAP_POINTS):
            lets += [f"let cp{k} = -imag(i(vp{k})) / (2*pi*{AC_FREQ_HZ:g})",
                     f"let cn{k} = imag(i(vn{k})) / (2*pi*{AC_FREQ_HZ:g})"]
        vecs = " ".join(f"cp{k} cn{k}" for k in range(CAP_POINTS))
        lines += [".control", f"ac lin 1 {AC_FREQ_HZ:g} {AC_FREQ_HZ:g}", *lets, "set wr_singlescale",
                  "set wr_vecnames", f"wrdata w.txt {vecs}", ".endc"]
        self._run("cap_in", lines)
        w = self._wr("cap_in", vecs)
        cp = np.array([float(np.real(w[f"cp{k}"][0])) for k in range(CAP_POINTS)]) * 1e15
        cn = np.array([float(np.real(w[f"cn{k}"][0])) for k in range(CAP_POINTS)]) * 1e15
        return {"inp": float(np.trapezoid(cp, xs)), "inn": float(np.trapezoid(cn, xs)),
                "inp_curve": cp.tolist(), "inn_curve": cn.tolist()}

    def cap_vbias(self):
        """Charge of a small vbias step / step (fF), vbias from an ideal source at the bias point."""
        lines = self.head("vbias operating point") + [".control", "op", "set wr_singlescale",
                                                      "set wr_vecnames", "wrdata w.txt v(nbias)", ".endc"]
        self._run("vb_op", lines)
        vb = float(self._wr("vb_op", "")["v(nbias)"][0])
        ts = self.s["bench"]["tstep_ps"]
        t1, t2 = T0_PS, T0_PS + 10 * ts
        lines = self.head("vbias charge") + [
            f"VP p 0 {self.vh:.9f}", f"VN n 0 {self.vl:.9f}",
            f"VBX b 0 PWL(0 {vb:.9f} {t1}p {vb:.9f} {t2}p {vb + VB_STEP_V:.9f})",
            self.x("a", "p", "n", "op", "on", vbias="b"),
            f".tran {ts}p {t1 + SETTLE_PS}p 0 {ts}p", ".control", "run",
            f"meas tran i0 avg i(vbx) from=0p to={t1}p",
            f"meas tran q integ i(vbx) from={t1}p to={t1 + SETTLE_PS}p",
            f"meas tran i1 avg i(vbx) from={t1 + SETTLE_PS - 100}p to={t1 + SETTLE_PS}p",
            "print i0 q i1", ".endc"]
        log = self._run("cap_vb", lines)
        vals = {k: float(re.search(rf"^{k}\s*=\s*([-+0-9.eE]+)", log, re.M).group(1)) for k in ("i0", "q", "i1")}
        # DC gate current (leakage) is removed: it is not charge
        q = vals["q"] - 0.5 * (vals["i0"] + vals["i1"]) * SETTLE_PS * 1e-12
        return abs(q) / VB_STEP_V * 1e15


def simulate(lib_text, netlist, cell, corner, out, jobs=1):
    """Run every independent simulation; returns a JSON-able dict (also DIR/indep.json)."""
    t0 = time.monotonic()
    f = lib_facts(lib_text, cell)
    b = Indep(netlist, cell, corner, out)
    lev = b.levels()
    pts = [(i, j, r) for i in range(len(f["slews"])) for j in range(len(f["loads"])) for r in (True, False)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        res = list(ex.map(lambda p: (p, b.point(f, *p)), pts))
    tables = {}
    for (i, j, _), d in res:
        for k, v in d.items():
            tables.setdefault("|".join(k), {})[f"{i},{j}"] = v
    senses = {f"{rel}|{pin}": b.sense(f, rel, pin) for (rel, pin) in f["arcs"]}
    caps = b.cap_inputs()
    caps["vbias"] = b.cap_vbias()
    power = b.power()
    size = vl.liberty.lef_size(cell)
    r = {"levels": lev, "tables": tables, "senses": senses, "caps_ff": caps, "power_uw": power,
         "lef_size_um": list(size),
         "run_s": b.run_s, "total_s": round(time.monotonic() - t0, 2)}
    (b.out / "indep.json").write_text(json.dumps(r, indent=1) + "\n")
    return r


def check(lib_text, cell, sim):
    """Misses of a Liberty text against the independent results (no simulation here)."""
    lim = vl.limits()
    f = lib_facts(lib_text, cell)
    misses, n = [], 0
    for (rel, pin), d in f["arcs"].items():
        want = sim["senses"].get(f"{rel}|{pin}")
        n += 1
        if d["sense"] != want:
            misses.append(f"{rel}->{pin}: timing_sense {d['sense']}, simulated {want}")
        for tab in vl.TIME_TABLES:
            key = "|".join((rel, pin, tab)) if tab.startswith("cell") else "|".join((pin, tab))
            rel_lim = lim["indep_delay_rel"] if tab.startswith("cell") else lim["indep_slew_rel"]
            _, _, vals = d[tab]
            for i, row in enumerate(vals):
                for j, v in enumerate(row):
                    ref = sim["tables"][key][f"{i},{j}"]
                    n += 1
                    if not vl.within(v, ref, rel_lim):
                        misses.append(f"{rel}->{pin} {tab}[{i}][{j}]: {v:.3f} ps in the view, "
                                      f"{ref:.3f} ps simulated (limit {rel_lim:g})")
    for pin, c in f["caps"].items():
        ref = sim["caps_ff"][pin]
        for k, v in c.items():
            n += 1
            if not vl.within(v, ref, lim["indep_cap_rel"]):
                misses.append(f"{pin} {k}: {v:.3f} fF in the view, {ref:.3f} fF independent "
                              f"(limit {lim['indep_cap_rel']:g})")
    pw = vl.power_uw(lib_text, cell)
    sp = sim["power_uw"]
    ref = {**sp, "cell": sum(sp.values()) / len(sp)}
    if set(pw) != set(ref):
        misses.append(f"leakage: the view has {sorted(pw)}, the cell's states are {sorted(ref)}")
    for k in sorted(set(pw) & set(ref)):
        n += 1
        if not vl.within(pw[k], ref[k], lim["indep_power_rel"]):
            what = "cell_leakage_power" if k == "cell" else f"leakage_power when {k}"
            misses.append(f"{what}: {pw[k]:.3f} uW in the view, {ref[k]:.3f} uW independent "
                          f"(limit {lim['indep_power_rel']:g})")
    w, h = sim["lef_size_um"]
    a = vl.area_um2(lib_text, cell)
    n += 1
    if not abs(a - w * h) <= AREA_TOL_UM2:   # nan: a miss
        misses.append(f"area: {a} um2 in the view, LEF SIZE {w:g} x {h:g} = {w * h:.6f} um2")
    return misses, n


def main(argv=None):
    ap = gatelib.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--lib", required=True)
    ap.add_argument("--netlist", help="default: the view header's Netlist: line")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=1, choices=(1, 2))

    def body():
        a = ap.parse_args(argv)
        text, _ = vl.read_lib(a.lib, cell=a.cell)
        a.netlist = a.netlist or vl.view_netlist(a.lib)
        if not a.netlist:
            raise gatelib.GateFail(f"no --netlist, and {a.lib} names none in its header")
        gatelib.read_input(a.netlist, "netlist")
        out = gatelib.run_dir(a.out)
        sim = simulate(text, a.netlist, a.cell, a.corner, out, a.jobs)
        misses, n = check(text, a.cell, sim)
        if misses:
            raise gatelib.GateFail(f"{a.lib}: {len(misses)} of {n} entries off: " + "; ".join(misses[:8])
                                   + (" ..." if len(misses) > 8 else ""))
        return (f"{a.lib}: {n} entries (senses, delays, transitions, capacitances, power, area) agree with "
                f"independent simulation and the LEF")

    gatelib.gate_main(GATE, body)


if __name__ == "__main__":
    main()
