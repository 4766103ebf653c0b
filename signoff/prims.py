"""Primitive gate: each primitive PCell alone, at its defaults and at its parameter limits.

    $PYTHON_EXE signoff/prims.py --out DIR [--sets all|defaults] [--jobs N] [--hand CDLDIR]

For diff_pair, load_pair, tail and tap_strip (spec.PRIMITIVES):
- defaults: built alone with pcell/build_cell.py, kit DRC 0 errors, and kit LVS (signoff/lvs.py:
  deep mode, port names) against the hand CDL tests/cases/prims/<prim>.cdl (--hand: another
  folder; each is read before anything is built, and one missing or cut short fails). tap_strip holds no
  device: the kit LVS extracts no circuit from it, so it is checked by DRC only, and by the DRC of
  its copies abutting (signoff/abut.py's array: side by side and in rows mirrored about the rails,
  at its default and its least length);
- limits: each length/int parameter `pitail params` states at its min and at its max, the others
  at their defaults; and for the devices with fingers a few corners that fit the finger-width
  range of spec [primitives.<prim>].finger_w (the smallest and the largest device, each limit of w
  with the fewest fingers that fit it, the most fingers). Each set is built and kit-DRC clean, or
  refused: build_cell exits 1 with the engine's message, which names a parameter of the cell and a
  value, and nothing is written (no output folder, nothing left in its TMPDIR). A corner that
  fits the stated ranges must build; a stated limit that no set within the ranges can reach
  fails the gate.
Built sets are checked in one kit DRC run (signoff/drc.py's runner and lyrdb reader) of one GDS
holding every set as its own cell, placed apart; each item is mapped back to its set by where it
lies. Builds and LVS runs go through a pool of min(4, cores, --jobs) workers, each process with
its own TMPDIR and run folder. DIR/prims.tsv lists every set and its outcome.
The machinery (build, judge a refusal, merged DRC, LVS, pool, the set a refusal offers built
and checked in turn) is shared with tests/sweep.py and tests/test_pcell_sets.py.
"""
import argparse
import concurrent.futures as cf
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gatelib as g  # noqa: E402

GATE = "prims"
ROOT = g.ROOT
spec = g.spec
HAND = ROOT / "tests" / "cases" / "prims"
NO_LVS = {"tap_strip": "no device: the kit LVS extracts no circuit from it (DRC only)"}
GAP_UM = 20.0          # space between the sets in the merged DRC layout (LU.b reach is 20 um)
ROW_UM = 400.0         # sets are packed into rows about this wide


# ---------------------------------------------------------------- numbers

def grid_nm():
    return round(spec.load()["kit"]["grid"] * 1000)


_LEN = re.compile(r"^\s*([0-9]*\.?[0-9]+)\s*([munp]?)\s*$")
_SCALE = {"m": 1e6, "u": 1e3, "n": 1.0, "p": 1e-3}


def nm(s):
    """A length string ("4u", "130n", "0.13u") in integer nanometres."""
    m = _LEN.match(str(s))
    if m is None or not m.group(2):
        raise ValueError(f"not a length with a unit: {s!r}")
    v = float(m.group(1)) * _SCALE[m.group(2)]
    if abs(v - round(v)) > 1e-6:
        raise ValueError(f"{s!r} is not a whole number of nanometres")
    return int(round(v))


def fmt_um(n):
    """Integer nanometres as the PCells' length string: 4000 -> "4u", 155 -> "0.155u"."""
    s = f"{n / 1000:.3f}".rstrip("0").rstrip(".")
    return f"{s}u"


# ---------------------------------------------------------------- the engine's declarations

_DECLS = {}


def source_args(cell):
    if cell in spec.PRIMITIVES:
        return ["--prim", cell]
    rec = spec.recipes().get(cell)
    if rec is None:
        raise g.GateFail(f"unknown cell {cell!r}")
    return ["--recipe", str(rec)]


def declarations(cell):
    """`pitail params` of a cell (a list of dicts, as the engine prints them)."""
    if cell not in _DECLS:
        exe = spec.engine_binary()
        if not exe.is_file():
            raise g.GateFail(f"no engine binary {exe} (make engine)")
        p = subprocess.run([str(exe), "params", "--spec", str(spec.SPEC_FILE), *source_args(cell)],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if p.returncode != 0:
            raise g.GateFail(f"pitail params for {cell}: exit {p.returncode}: {p.stderr.strip()}")
        _DECLS[cell] = json.loads(p.stdout)
    return _DECLS[cell]


def sized(cell):
    """{name: declaration} of the length and int parameters (those with min and max)."""
    return {d["name"]: d for d in declarations(cell) if d.get("kind") in ("length", "int")}


def defaults(cell):
    return {d["name"]: d["default"] for d in declarations(cell)}


def as_int(decl, v):
    return nm(v) if decl["kind"] == "length" else int(v)


def as_str(decl, n):
    return fmt_um(n) if decl["kind"] == "length" else str(n)


def finger_range(prim):
    """(lo, hi) nm of w / ng from spec [primitives.<prim>].finger_w, or None."""
    fw = spec.load().get("primitives", {}).get(prim, {}).get("finger_w")
    return (nm(fw[0]), nm(fw[1])) if fw else None


def finger_groups(cell):
    """[(prefix, prim)] of the device instances with a width and a finger count: a primitive is
    its own instance ("", prim); a recipe cell names them <inst>_w / <inst>_ng."""
    if cell in spec.PRIMITIVES:
        inst = {"": cell}
    else:
        import tomllib
        with open(spec.recipes()[cell], "rb") as f:
            inst = {f"{k}_": v["prim"] for k, v in tomllib.load(f).get("inst", {}).items()}
    names = sized(cell)
    return [(pre, prim) for pre, prim in inst.items() if f"{pre}w" in names and f"{pre}ng" in names]


def fitting_ngs(cell, pre, prim, w):
    """The finger counts in the stated ng range for which w / ng lies on the grid and in the
    finger-width range (all of the ng range when the spec states no finger range)."""
    d = sized(cell)[f"{pre}ng"]
    lo, hi = int(d["min"]), int(d["max"])
    fr, gr = finger_range(prim), grid_nm()
    out = []
    for ng in range(lo, hi + 1):
        if d.get("even") and ng % 2:
            continue
        if w % (ng * gr):
            continue
        if fr and not fr[0] <= w // ng <= fr[1]:
            continue
        out.append(ng)
    return out


# ---------------------------------------------------------------- one set

class Set:
    """One parameter set of one cell: name (unique in a run), cell, overrides (strings),
    cdl (a Path, or None for no LVS), must_build (a corner that fits the stated ranges),
    note (why the set is there)."""

    def __init__(self, name, cell, overrides=None, cdl=None, must_build=False, note=""):
        self.name, self.cell = name, cell
        self.overrides = dict(overrides or {})
        self.cdl, self.must_build, self.note = cdl, must_build, note
        self.outcome = None       # clean | refused | failed
        self.message = ""
        self.build = {}           # rc, secs, gds, top
        self.drc = None           # {rule: count} once checked
        self.lvs = None           # closing line of the lvs gate
        self.problems = []
        self.offer = None         # the Set a refusal offers, once built and checked (run_offers)

    def params_text(self):
        return " ".join(f"{k}={v}" for k, v in self.overrides.items()) or "(defaults)"


def write_params(path, values):
    """A params TOML of string values, each escaped in full (spec.toml_key, spec.toml_string)."""
    path.write_text("".join(f"{spec.toml_key(k)} = {spec.toml_string(v)}\n" for k, v in values.items()))


ENGINE_PREFIX = "pitail:"
FIT_WORDS = re.compile(r"\b(take|nearest|at most|at least|up to|fits?|range|use|between|allowed|"
                       r"limit|min|max|wide|long|short)\b|\.\.", re.I)
NUMBER = re.compile(r"\d")


def judge_refusal(cell, message, out_dir, tmp):
    """[] when a failed build is a proper refusal, else the reasons it is not: the engine's
    message (prefix `pitail:`) naming a parameter of the cell and a value, with a word about the
    limit or what fits, and nothing written (no output folder, no pitail_* work folder left in
    the process's TMPDIR)."""
    why = []
    names = [d["name"] for d in declarations(cell)]
    msg = message or ""
    if ENGINE_PREFIX not in msg:
        why.append("not the engine's refusal (no 'pitail:' message)")
    if not any(re.search(rf"(?<![A-Za-z0-9_]){re.escape(n)}(?![A-Za-z0-9_])", msg) for n in names):
        why.append(f"the message names no parameter of {cell} ({', '.join(names)})")
    if not NUMBER.search(msg):
        why.append("the message states no value")
    if not FIT_WORDS.search(msg):
        why.append("the message says nothing of the limit or what would fit")
    out_dir = pathlib.Path(out_dir)
    if out_dir.exists() and any(out_dir.iterdir()):
        why.append(f"files written in {out_dir}: {sorted(p.name for p in out_dir.iterdir())}")
    left = sorted(p.name for p in pathlib.Path(tmp).glob("pitail*")) if pathlib.Path(tmp).exists() else []
    if left:
        why.append(f"left behind in TMPDIR: {left}")
    return why


def build(s, run):
    """Build set s with build_cell.py into run/<name>/cell; set s.outcome to refused/failed, or
    leave it None when built (s.build['gds'])."""
    d = run / s.name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    tmp, out = d / "tmp", d / "cell"
    tmp.mkdir()
    cmd = ["klayout", "-zz", "-r", str(ROOT / "pcell" / "build_cell.py"), "-rd", f"cell={s.cell}"]
    if s.overrides:
        pf = d / "params.toml"
        write_params(pf, s.overrides)
        cmd += ["-rd", f"params={pf}"]
    cmd += ["-rd", f"out={out}"]
    env = spec.klayout_env(tmpdir=tmp)
    t0 = time.monotonic()
    p = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=ROOT, stdin=subprocess.DEVNULL)
    secs = time.monotonic() - t0
    (d / "build.log").write_text("$ " + " ".join(cmd) + f"\n--- stdout\n{p.stdout}--- stderr\n{p.stderr}"
                                 f"--- exit {p.returncode}, {secs:.1f} s\n")
    s.build = {"rc": p.returncode, "secs": round(secs, 2)}
    errs = [ln for ln in p.stderr.splitlines() if ln.strip()]
    said = [ln for ln in errs if ln.startswith("build_cell:")]
    msg = (said[-1][len("build_cell:"):].strip() if said else (errs[-1] if errs else "")).strip()
    if p.returncode == 0:
        gds = out / f"{s.cell}.gds"
        if not gds.is_file():
            s.outcome, s.message = "failed", f"exit 0 but no {gds.name} in {out}"
            return s
        left = sorted(x.name for x in tmp.glob("pitail*"))
        if left:
            s.problems.append(f"built, but left behind in TMPDIR: {left}")
        s.build.update(gds=gds, top=s.cell)
        shutil.rmtree(tmp, ignore_errors=True)
        return s
    s.message = msg or f"exit {p.returncode} without a message"
    why = judge_refusal(s.cell, msg, out, tmp)
    if p.returncode != 1:
        why.append(f"exit {p.returncode} (a refusal is exit 1)")
    if s.must_build:
        why.insert(0, "this set fits every stated range and must build")
    if why:
        s.outcome = "failed"
        s.problems += why
        s.message = f"{s.message} [not a proper refusal: {'; '.join(why)}]"
    else:
        s.outcome = "refused"
    shutil.rmtree(tmp, ignore_errors=True)
    return s


# ---------------------------------------------------------------- what a refusal offers

TAKE = re.compile(r': take ((?:[A-Za-z0-9_]+ = "(?:[^"\\]|\\.)*"(?:, )?)+)$')
TAKE_PAIR = re.compile(r'([A-Za-z0-9_]+) = "((?:[^"\\]|\\.)*)"')
NOTHING_FITS = ": nothing in range fits: "


def offered(message):
    """The changes a refusal ends with (`...: take pair_ng = "8", pair_w = "6u"`) as a dict, or None
    when it ends with none."""
    m = TAKE.search((message or "").strip())
    if m is None:
        return None
    return {k: json.loads(f'"{v}"') for k, v in TAKE_PAIR.findall(m.group(1))}


def run_offers(sets, run, cdl_for, jobs=None, log=print):
    """The set each refusal offers (its overrides with the changes it ends with), built and checked
    like any other set (run_sets) in run/offers, as a set that must build: cdl_for(cell, values,
    name) gives its CDL (or None: no LVS). A refused set fails when its offer is not clean, and when
    it offers nothing without saying that nothing in range fits. Returns the offered Sets."""
    follow = []
    for s in sets:
        if s.outcome != "refused":
            continue
        ch = offered(s.message)
        if ch is None:
            if NOTHING_FITS not in s.message:
                s.outcome = "failed"
                s.problems.append("the refusal offers no set that builds and does not say that nothing in range fits")
                s.message += f" [{s.problems[-1]}]"
            continue
        unknown = sorted(set(ch) - {d["name"] for d in declarations(s.cell)})
        if unknown:
            s.outcome = "failed"
            s.message += f" [the offered set names no parameter of {s.cell}: {unknown}]"
            continue
        vals = dict(s.overrides, **ch)
        t = Set(f"{s.name}.take", s.cell, vals, must_build=True, note=f"what the refusal of {s.name} offers")
        t.cdl = cdl_for(s.cell, vals, t.name)
        follow.append((s, t))
    if follow:
        run_sets([t for _, t in follow], pathlib.Path(run) / "offers", jobs=jobs, log=log)
    for s, t in follow:
        s.offer = t
        if t.outcome != "clean":
            s.outcome = "failed"
            s.problems.append(f"its offered set ({t.params_text()}) is {t.outcome}: {t.message}")
            s.message += f" [{s.problems[-1]}]"
    return [t for _, t in follow]


# ---------------------------------------------------------------- merged DRC

def merge(parts, out_gds, top):
    """One GDS holding each part (name, gds, cell) as its own cell (its hierarchy copied), placed
    GAP_UM apart in rows; returns {name: DBox where it lies}."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = spec.load()["kit"]["dbu"]
    topc = ly.create_cell(top)
    boxes, x, y, row_h = {}, 0.0, 0.0, 0.0
    for name, gds, cell in parts:
        src = db.Layout()
        src.read(str(gds))
        sc = src.cell(cell)
        if sc is None:
            raise g.GateFail(f"no cell {cell} in {gds}")
        c = ly.create_cell(name)
        c.copy_tree(sc)
        b = c.dbbox()
        if x > 0 and x + b.width() > ROW_UM:
            x, y, row_h = 0.0, y + row_h + GAP_UM, 0.0
        t = db.DTrans(x - b.left, y - b.bottom)
        topc.insert(db.DCellInstArray(c.cell_index(), t))
        boxes[name] = b.transformed(t)
        x += b.width() + GAP_UM
        row_h = max(row_h, b.height())
    out_gds = pathlib.Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(out_gds), opt)
    return boxes


def drc_merged(parts, run, top="all_sets"):
    """Kit DRC of the parts in one run: ({name: {rule: count}}, [unplaced item texts], secs)."""
    import drc
    import klayout.db as db
    gds = run / f"{top}.gds"
    boxes = merge(parts, gds, top)
    # one core (--mp=1, one thread); gatelib.run gives the kit's process a TMPDIR of its own
    _, per_rule, secs, _ = drc.check(gds, top, run / "drc", threads=1)
    counts = {name: {} for name in boxes}
    unplaced = []
    for rule, items in per_rule.items():
        for it in items:
            owner = None
            for (px, py) in it["top"][:1]:
                for name, b in boxes.items():
                    if b.enlarged(GAP_UM / 2, GAP_UM / 2).contains(db.DPoint(px, py)):
                        owner = name
                        break
            if owner is None:
                unplaced.append(f"{rule} at {it['top'][:1] or it['cell']}")
            else:
                counts[owner][rule] = counts[owner].get(rule, 0) + 1
    (run / "drc_sets.json").write_text(json.dumps(
        {"gds": str(gds), "boxes": {k: [b.left, b.bottom, b.right, b.top] for k, b in boxes.items()},
         "counts": counts, "unplaced": unplaced, "seconds": round(secs, 2)}, indent=1))
    return counts, unplaced, secs


# ---------------------------------------------------------------- LVS

# The nets a primitive fixes itself (README: Primitives and recipes): VSS on every one (bulks,
# substrate, the tail's sources), and the tail's gate on vbias.
FIXED_NETS = {"diff_pair": ["VSS"], "load_pair": ["VSS"], "tail": ["vbias", "VSS"], "tap_strip": ["VSS"]}


def interface(cell, overrides=None):
    """A primitive's interface, the order of its CDL's `.SUBCKT` line: its nets in the order
    `pitail params` declares them (the set's values, else the defaults), then FIXED_NETS. None for
    a recipe cell: the lvs gate reads its interface from the cell's Verilog model."""
    if cell not in spec.PRIMITIVES:
        return None
    vals = dict(overrides or {})
    nets = [vals.get(d["name"], d["default"]) for d in declarations(cell) if d["kind"] == "net"]
    return nets + [n for n in FIXED_NETS[cell] if n not in nets]


def lvs(gds, cdl, top, out, ports=None):
    """The lvs gate as a command (its own TMPDIR), with --ports when given: (ok, closing line)."""
    tmp = spec.fresh_tmpdir("lvs_")
    env = dict(os.environ, TMPDIR=str(tmp))
    try:
        p = subprocess.run([spec.python_exe(), str(ROOT / "signoff" / "lvs.py"), "--gds", str(gds), "--cdl", str(cdl),
                            "--top", top, "--out", str(out)] + (["--ports", " ".join(ports)] if ports else []),
                           capture_output=True, text=True, env=env, cwd=ROOT, stdin=subprocess.DEVNULL)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    pathlib.Path(out).mkdir(parents=True, exist_ok=True)
    (pathlib.Path(out) / "gate.out").write_text(p.stdout + p.stderr)
    lines = [ln for ln in p.stdout.splitlines() if ln.startswith(("PASS ", "FAIL "))]
    line = lines[-1] if lines else f"no closing line (exit {p.returncode})"
    return p.returncode == 0 and line.startswith("PASS lvs:"), line


# ---------------------------------------------------------------- a run of sets

def cores():
    """Cores this process may run on (taskset counts; os.cpu_count() does not)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def workers(jobs=None):
    n = min(4, cores())
    return max(1, min(n, jobs)) if jobs else n


def cellname(kind, name):
    """The name of a set's cell in the merged DRC layout."""
    return f"{kind}_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


def run_sets(sets, run, extra_drc=(), jobs=None, log=print):
    """Build every set, DRC the built ones in one merged run (with extra_drc parts
    (name, gds, cell) -> extra results), LVS those with a CDL; set each outcome.
    Returns (extra {name: {rule: count}}, timings {phase: s})."""
    run = pathlib.Path(run)
    n = workers(jobs)
    times = {}
    t0 = time.monotonic()
    with cf.ThreadPoolExecutor(n) as ex:
        list(ex.map(lambda s: build(s, run / "sets"), sets))
    times["build"] = time.monotonic() - t0
    built = [s for s in sets if s.outcome is None]
    log(f"  built {len(built)} of {len(sets)} sets in {times['build']:.1f} s ({n} workers)")
    extras = [(cellname("x", name), gds, cell) for name, gds, cell in extra_drc]
    parts = [(cellname("s", s.name), s.build["gds"], s.build["top"]) for s in built] + extras
    t1 = time.monotonic()
    with cf.ThreadPoolExecutor(n) as ex:
        fdrc = ex.submit(drc_merged, parts, run) if parts else None
        flvs = {s.name: ex.submit(lvs, s.build["gds"], s.cdl, s.build["top"], run / "sets" / s.name / "lvs",
                                  interface(s.cell, s.overrides))
                for s in built if s.cdl is not None}
        counts, unplaced, dsecs = fdrc.result() if fdrc else ({}, [], 0.0)
        lres = {k: f.result() for k, f in flvs.items()}
    times["drc"], times["check"] = dsecs, time.monotonic() - t1
    log(f"  kit DRC of {len(parts)} cells in one run: {dsecs:.1f} s; {len(lres)} LVS runs; "
        f"checks {times['check']:.1f} s")
    for s in built:
        s.drc = counts.get(cellname("s", s.name), {})
        if s.drc:
            s.problems.append("DRC " + ", ".join(f"{r}:{c}" for r, c in sorted(s.drc.items())))
        if s.name in lres:
            ok, line = lres[s.name]
            s.lvs = line
            if not ok:
                s.problems.append(line)
        s.outcome = "failed" if s.problems else "clean"
        if s.problems:
            s.message = "; ".join(s.problems)
        else:
            s.message = "DRC 0; " + (s.lvs if s.lvs else f"no LVS: {NO_LVS.get(s.cell, 'no CDL given')}")
    for s in sets:
        if s.outcome == "failed" and not s.message:
            s.message = "; ".join(s.problems)
    if unplaced:
        raise g.GateFail(f"DRC items outside every set: {unplaced[:5]}")
    extra = {name: counts.get(cellname("x", name), {}) for name, _, _ in extra_drc}
    times["total"] = time.monotonic() - t0
    return extra, times


def write_tsv(path, sets):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = ["set\tcell\tparams\toutcome\tmessage"]
    for s in sets:
        msg = (s.message or (s.lvs or "")).replace("\t", " ").replace("\n", " ")
        rows.append(f"{s.name}\t{s.cell}\t{s.params_text()}\t{s.outcome}\t{msg}")
    path.write_text("\n".join(rows) + "\n")


# ---------------------------------------------------------------- the gate's sets

def limit_sets(prim):
    """The sets at the limits of one primitive: (list of Set, list of problems of the stated ranges)."""
    out, problems = [], []
    names = sized(prim)
    for n, d in names.items():
        for end in ("min", "max"):
            out.append(Set(f"{prim}.{n}_{end}", prim, {n: d[end]}, note=f"{n} at its {end}"))
    for pre, fprim in finger_groups(prim):
        wd, ngd, fr = names[f"{pre}w"], names[f"{pre}ng"], finger_range(fprim)
        gr = grid_nm()
        for end in ("min", "max"):
            w = nm(wd[end])
            ngs = fitting_ngs(prim, pre, fprim, w)
            if not ngs:
                problems.append(f"{prim}: {pre}w = {wd[end]} (its {end}) fits no {pre}ng in "
                                f"{ngd['min']}..{ngd['max']}{' (even)' if ngd.get('even') else ''} with "
                                f"w/ng on the {gr} nm grid" + (f" and in {fmt_um(fr[0])}..{fmt_um(fr[1])}"
                                                               if fr else ""))
                continue
            out.append(Set(f"{prim}.{pre}w_{end}_fit", prim, {f"{pre}w": wd[end], f"{pre}ng": str(ngs[0])},
                           must_build=True, note=f"{pre}w at its {end} with the fewest fingers that fit"))
        # the most fingers, widest fingers that fit; all at their least; all at their most
        ng_hi = int(ngd["max"])
        if fr:
            wmax = min(nm(wd["max"]), ng_hi * fr[1]) // (ng_hi * gr) * (ng_hi * gr)
            wmin = max(nm(wd["min"]), ng_hi * fr[0])
            wmin = -(-wmin // (ng_hi * gr)) * (ng_hi * gr)
            ng_lo = int(ngd["min"])
            wlo = -(-max(nm(wd["min"]), ng_lo * fr[0]) // (ng_lo * gr)) * (ng_lo * gr)
        else:
            wmax, wmin, ng_lo, wlo = nm(wd["max"]), nm(wd["min"]), int(ngd["min"]), nm(wd["min"])
        others = {n: d for n, d in names.items() if n not in (f"{pre}w", f"{pre}ng")}
        if wmin <= wmax:
            out.append(Set(f"{prim}.{pre}ng_max_fit", prim, {f"{pre}w": fmt_um(wmax), f"{pre}ng": str(ng_hi)},
                           must_build=True, note=f"{pre}ng at its max, the widest fingers that fit"))
            out.append(Set(f"{prim}.all_max", prim, {f"{pre}w": fmt_um(wmax), f"{pre}ng": str(ng_hi),
                                                     **{n: d["max"] for n, d in others.items()}},
                           must_build=True, note="every size at its max (w as wide as ng max allows)"))
        else:
            problems.append(f"{prim}: {pre}ng = {ng_hi} (its max) fits no {pre}w in {wd['min']}..{wd['max']}")
        out.append(Set(f"{prim}.all_min", prim, {f"{pre}w": fmt_um(wlo), f"{pre}ng": str(ng_lo),
                                                 **{n: d["min"] for n, d in others.items()}},
                       must_build=True, note="every size at its min (w as narrow as ng min allows)"))
    if not finger_groups(prim) and len(names) > 1:
        out.append(Set(f"{prim}.all_min", prim, {n: d["min"] for n, d in names.items()}, note="every size at its min"))
        out.append(Set(f"{prim}.all_max", prim, {n: d["max"] for n, d in names.items()}, note="every size at its max"))
    return out, problems


def gate(out, which="all", jobs=None, hand=None):
    hand = pathlib.Path(hand) if hand else HAND
    # every hand CDL read before anything is built: missing, empty, without its .SUBCKT or cut
    # short (no .ENDS) fails here, naming the file
    for p in spec.PRIMITIVES:
        if p not in NO_LVS:
            g.parse_cdl_ports(hand / f"{p}.cdl", p)
    out = g.run_dir(out)
    sets, problems = [], []
    for p in spec.PRIMITIVES:
        cdl = None if p in NO_LVS else hand / f"{p}.cdl"
        sets.append(Set(f"{p}.default", p, {}, cdl=cdl, must_build=True, note="defaults"))
        if which == "all":
            ls, pr = limit_sets(p)
            sets += ls
            problems += pr
    for s in sets:
        print(f"  {s.name}: {s.params_text()}  ({s.note})")
    # the tap strip's copies abutting: built first at the sizes that abut (default, least)
    abut_sets = [Set("tap_strip.abut_default", "tap_strip", {}, must_build=True, note="abutment, default"),
                 Set("tap_strip.abut_min", "tap_strip", {"sites": sized("tap_strip")["sites"]["min"]},
                     note="abutment, least length")]
    for s in abut_sets:
        build(s, out / "abut")
    import abut
    extra = []
    for s in abut_sets:
        if s.outcome is None:
            agds = out / "abut" / f"{s.name}.gds"
            abut.build(s.build["gds"], s.build["top"], agds, f"{s.build['top']}_abut")
            extra.append((s.name, agds, f"{s.build['top']}_abut"))
    drc_extra, times = run_sets(sets, out, extra_drc=extra, jobs=jobs)
    for s in abut_sets:
        if s.outcome is None:
            rules = drc_extra.get(s.name, {})
            s.drc = rules
            s.outcome = "failed" if rules else "clean"
            s.message = ("abutment DRC " + ", ".join(f"{r}:{c}" for r, c in sorted(rules.items()))) if rules else \
                "3 rows of 3 copies (rows mirrored about the rails): DRC 0"
    sets += abut_sets
    write_tsv(out / "prims.tsv", sets)
    print(f"  table: {out / 'prims.tsv'}")
    for s in sets:
        print(f"  {s.outcome:8s} {s.name}: {s.params_text()}" + (f"  -- {s.message}" if s.message else ""))
    bad = [s for s in sets if s.outcome != "clean" and s.outcome != "refused"]
    per = []
    for p in spec.PRIMITIVES:
        mine = [s for s in sets if s.cell == p]
        per.append(f"{p} {sum(s.outcome == 'clean' for s in mine)} clean/"
                   f"{sum(s.outcome == 'refused' for s in mine)} refused/"
                   f"{sum(s.outcome == 'failed' for s in mine)} failed")
    summary = "; ".join(per) + f"; {times['total']:.0f} s"
    if bad or problems:
        what = [f"{s.name} ({s.params_text()}): {s.message}" for s in bad] + problems
        raise g.GateFail(f"{len(bad)} set(s) failed, {len(problems)} unreachable limit(s): " +
                         " | ".join(what) + f" [{summary}]")
    lvs_note = ", ".join(f"{p} {NO_LVS[p]}" for p in NO_LVS)
    return (f"defaults DRC 0 and LVS match by port names ({lvs_note}); "
            f"{'limits: ' if which == 'all' else ''}{summary}")


def main(argv=None):
    ap = g.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", required=True, help="run folder (made fresh)")
    ap.add_argument("--sets", choices=["all", "defaults"], default="all")
    ap.add_argument("--jobs", type=int, help="workers (at most min(4, cores))")
    ap.add_argument("--hand", help=f"folder of the hand CDLs <prim>.cdl (default {HAND.relative_to(ROOT)})")

    def body():
        a = ap.parse_args(argv)
        return gate(a.out, a.sets, a.jobs, a.hand)
    g.gate_main(GATE, body)


if __name__ == "__main__":
    main()
