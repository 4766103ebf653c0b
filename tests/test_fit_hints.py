"""Every fit hint builds: a refused size set that can be fixed ends with the nearest set that
passes (`: take pair_w = "17.3u", pair_ng = "10"`, every parameter it changes), and that set,
applied to the refused one, builds; where nothing in range fits the refusal says so and names the
limit.

Refusals are drawn at random from a fixed seed, COUNT per cell, for every primitive and every
recipe cell under cells/, from the ranges `pitail params` states, the other sizes of the set at
their defaults or drawn legal:
  off_grid         a length off the 5 nm grid (1-4 nm, or a fraction of a nm, past a grid value)
  out_of_range     a length or a count one or more steps past its least or greatest value
  finger_out       a MOS width on the grid whose fingers are narrower or wider than finger_w
  finger_off_grid  a MOS width on the grid that does not split into fingers on the grid
  ng_odd           an odd finger count (a MOS is its own mirror image)
  sites_odd        an odd tap_strip length (the template is an even count of sites wide)
  unit             a length with a unit a length does not take, or padded: refused for how it is
                   written, with no fit (the refusal says what is wrong)
Each refusal is `pitail devices` exiting 2; its hint applied, `pitail devices` must pass (every
check made before building), then every hinted set is built through the library in KLayout
(pitail_lib.run_engine: the kit devices measured, `pitail build`: the builder's fit into the
two-row template, the router) and a handful through the PCell itself (layout.create_cell with
the kit's SG13_dev devices). Counts, not seconds; the test prints them. The library (pitail_lib.run_engine, what the PCells and build_cell.py run)
offers the engine's hint when it builds, else the next nearest set that does (`pitail fit`); the
test builds each hint the library offers, as it stands.
Needs the kit and the engine binary; without the kit: `nokit`, failure.
"""
import concurrent.futures
import json
import pathlib
import random
import re
import shutil
import subprocess
import sys
import tomllib
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
import pitail_spec as spec  # noqa: E402

OUT = ROOT / "build" / "tests" / "fit_hints"
SEED = 20260617
COUNT = 45            # refusals drawn per cell
PCELL_COUNT = 6       # of the hinted sets, built through the PCell too (spread over the cells)
WORKERS = 3           # KLayout processes building the hinted sets
GRID = round(spec.load()["kit"]["grid"] * 1000)
TAKE = re.compile(r': take ((?:[A-Za-z0-9_]+ = "[^"]*"(?:, )?)+)$')
PAIR = re.compile(r'([A-Za-z0-9_]+) = "([^"]*)"')
NOTHING = re.compile(r": nothing in range fits: (.+)$")


def cells():
    return list(spec.PRIMITIVES) + sorted(spec.recipes())


def source(cell):
    return ["--prim", cell] if cell in spec.PRIMITIVES else ["--recipe", str(spec.recipe_path(cell))]


def engine(*args):
    return subprocess.run([str(spec.engine_binary()), *map(str, args)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def declarations(cell):
    p = engine("params", "--spec", spec.SPEC_FILE, *source(cell))
    if p.returncode != 0:
        raise AssertionError(f"pitail params {cell}: {p.stderr}")
    return {d["name"]: d for d in json.loads(p.stdout)}


def nm(s):
    v = float(s[:-1]) * (1000 if s.endswith("u") else 1)
    return int(round(v))


def um(n):
    s = f"{n / 1000:.3f}".rstrip("0").rstrip(".")
    return f"{s}u"


def write_params(path, values):
    path.write_text("".join(f"{spec.toml_key(k)} = {spec.toml_string(v)}\n" for k, v in values.items()))


def devices(cell, values, path):
    """(exit code, stderr) of `pitail devices` for the set."""
    write_params(path, values)
    p = engine("devices", "--spec", spec.SPEC_FILE, *source(cell), "--params", path)
    return p.returncode, p.stderr.strip()


# ---------------------------------------------------------------- drawing refusals

class Cell:
    def __init__(self, name):
        self.name = name
        self.decls = declarations(name)
        self.sized = {n: d for n, d in self.decls.items() if d["kind"] in ("length", "int")}
        # MOS groups: (w name, ng name, finger lo nm, finger hi nm)
        self.mos = []
        for n, d in self.sized.items():
            f = d.get("finger_w")
            if f and d["kind"] == "length":
                ngn = f["of"].split("/")[1]
                self.mos.append((n, ngn, nm(f["min"]), nm(f["max"])))
        grouped = {x for g in self.mos for x in g[:2]}
        self.lengths = [n for n, d in self.sized.items() if d["kind"] == "length" and n not in grouped]
        self.counts = [n for n, d in self.sized.items() if d["kind"] == "int" and n not in grouped]

    def legal(self, rng):
        """A set of legal sizes: the defaults, or (half the time) drawn within every range."""
        vals = {n: d["default"] for n, d in self.sized.items()}
        if rng.random() < 0.5:
            return vals
        for wn, ngn, flo, fhi in self.mos:
            wd, nd = self.sized[wn], self.sized[ngn]
            for _ in range(100):
                ng = rng.randrange(int(nd["min"]), int(nd["max"]) + 1, 2)
                lo, hi = max(flo, -(-nm(wd["min"]) // ng)), min(fhi, nm(wd["max"]) // ng)
                a, b = -(-lo // GRID), hi // GRID
                if a <= b:
                    vals[wn], vals[ngn] = um(rng.randint(a, b) * GRID * ng), str(ng)
                    break
        for n in self.lengths:
            d = self.sized[n]
            vals[n] = um(rng.randint(-(-nm(d["min"]) // GRID), nm(d["max"]) // GRID) * GRID)
        for n in self.counts:
            d = self.sized[n]
            step = 2 if d.get("even") else 1
            lo = int(d["min"]) + (int(d["min"]) % step)
            vals[n] = str(rng.randrange(lo, int(d["max"]) + 1, step))
        return vals

    def kinds(self):
        k = ["out_of_range"] + (["off_grid", "unit"] if self.lengths or self.mos else [])
        if self.mos:
            k += ["finger_out", "finger_off_grid", "ng_odd"]
        if any(self.sized[n].get("even") for n in self.counts):
            k += ["sites_odd"]
        return k

    def perturb(self, kind, vals, rng):
        """vals with one refusal of `kind` planted (None when this cell cannot hold it)."""
        v = dict(vals)
        lens = self.lengths + [g[0] for g in self.mos]
        if kind == "off_grid":
            n = rng.choice(lens)
            d = self.sized[n]
            base = rng.randint(-(-nm(d["min"]) // GRID), nm(d["max"]) // GRID - 1) * GRID
            if rng.random() < 0.5:
                v[n] = um(base + rng.randint(1, GRID - 1))
            else:  # a fraction of a nanometre
                v[n] = f"{base / 1000:.3f}{rng.randint(1, 9)}u"
        elif kind == "out_of_range":
            n = rng.choice(list(self.sized))
            d = self.sized[n]
            if d["kind"] == "length":
                steps = rng.choice([1, 2, 10, 100, 2000])
                v[n] = um(max(GRID, nm(d["min"]) - steps * GRID)) if rng.random() < 0.5 else um(nm(d["max"]) + steps * GRID)
                if v[n] == d["min"]:
                    return None
            else:
                step = 2 if d.get("even") else 1
                v[n] = str(max(0, int(d["min"]) - step * rng.randint(1, 3))) if rng.random() < 0.5 \
                    else str(int(d["max"]) + step * rng.randint(1, 40))
        elif kind == "finger_out":
            wn, ngn, flo, fhi = rng.choice(self.mos)
            wd, nd = self.sized[wn], self.sized[ngn]
            ng = rng.randrange(int(nd["min"]), int(nd["max"]) + 1, 2)
            if rng.random() < 0.5:  # too narrow
                lo, hi = -(-nm(wd["min"]) // ng), flo - GRID
            else:
                lo, hi = fhi + GRID, nm(wd["max"]) // ng
            a, b = -(-lo // GRID), hi // GRID
            if a > b:
                return None
            v[wn], v[ngn] = um(rng.randint(a, b) * GRID * ng), str(ng)
        elif kind == "finger_off_grid":
            wn, ngn, flo, fhi = rng.choice(self.mos)
            wd, nd = self.sized[wn], self.sized[ngn]
            ng = rng.randrange(max(4, int(nd["min"])), int(nd["max"]) + 1, 2)
            w = rng.randint(-(-max(nm(wd["min"]), flo * ng) // GRID), min(nm(wd["max"]), fhi * ng) // GRID) * GRID
            if w % (ng * GRID) == 0:
                w += GRID
            v[wn], v[ngn] = um(w), str(ng)
        elif kind == "ng_odd":
            wn, ngn, _, _ = rng.choice(self.mos)
            nd = self.sized[ngn]
            v[ngn] = str(rng.randrange(int(nd["min"]) + 1, int(nd["max"]), 2))
        elif kind == "sites_odd":
            n = rng.choice([c for c in self.counts if self.sized[c].get("even")])
            d = self.sized[n]
            v[n] = str(rng.randrange(int(d["min"]) + 1, int(d["max"]), 2))
        elif kind == "unit":
            n = rng.choice(lens)
            x = vals[n][:-1]
            v[n] = rng.choice([f"{x}um", f"{x}U", f" {x}u", f"{x}u\n", f"{x}e-6", f"{x}m"])
        return v


def draw_all():
    """[(cell, kind, values)]: COUNT refused sets per cell, from the fixed seed."""
    out = []
    for name in cells():
        c = Cell(name)
        rng = random.Random(f"{SEED}:{name}")
        tries = 0
        got = 0
        while got < COUNT:
            tries += 1
            assert tries < 50 * COUNT, f"{name}: cannot draw refusals"
            kind = rng.choice(c.kinds())
            v = c.perturb(kind, c.legal(rng), rng)
            if v is None:
                continue
            out.append((name, kind, v))
            got += 1
    return out


# ---------------------------------------------------------------- building in KLayout

BUILD_SCRIPT = r'''
import json, pathlib, re, sys
sys.path.insert(0, str(pathlib.Path(ROOT) / "pcell"))
import kitdev, pitail_lib
pitail_lib.register()
TAKE = re.compile(TAKE_RE)
PAIR = re.compile(PAIR_RE)
jobs = json.loads(pathlib.Path(JOBS).read_text())
lib = pitail_lib.library()
desc = {c: {p.name: p.description for p in lib.layout().pcell_declaration(c).get_parameters()}
        for c in pitail_lib.cell_names()}
pathlib.Path(OUTFILE + ".desc.json").write_text(json.dumps(desc))
res = []
work = pathlib.Path(WORK)


def empty(ly, c):
    return c is None or (c.child_instances() == 0 and all(c.shapes(li).is_empty() for li in ly.layer_indexes()))


for j in jobs:
    r = {"id": j["id"]}
    try:  # the refused set through the library: its refusal, the hint verified by building
        pitail_lib.run_engine(j["cell"], work / f"{j['id']}_refused", values=j["values"])
        r["refused"] = False
    except (pitail_lib.PitailError, kitdev.KitDeviceError) as e:
        r["refused"], r["message"] = True, str(e)[-1500:]
    m = TAKE.search(r.get("message", ""))
    if m:
        r["take"] = dict(PAIR.findall(m.group(1)))
        fixed = dict(j["values"], **r["take"])
        try:  # the hint applied, built as it stands
            b = pitail_lib.run_engine(j["cell"], work / f"{j['id']}_fixed", values=fixed, verify=False)
            r["built"], r["devices"] = b["gds"].is_file(), len(b["place"]["instances"])
        except (pitail_lib.PitailError, kitdev.KitDeviceError) as e:
            r["built"], r["error"] = False, str(e)[-600:]
        if j.get("pcell"):  # through the PCell: the refusal names the hint, the hint draws
            ly = kitdev.new_layout()
            with kitdev._StderrCapture() as cap:
                bad = ly.create_cell(j["cell"], "Pitail", j["values"])
            with kitdev._StderrCapture() as cap2:
                c = ly.create_cell(j["cell"], "Pitail", fixed)
            r["pcell"] = {"refused_empty": bool(empty(ly, bad)), "refusal_log": cap.text[-800:],
                          "drawn": not empty(ly, c), "devices": 0 if c is None else c.child_instances(),
                          "log": cap2.text[-400:]}
    res.append(r)
pathlib.Path(OUTFILE).write_text(json.dumps(res))
'''


def build_in_klayout(jobs):
    """Build the jobs in WORKERS KLayout processes at once (each with its own TMPDIR)."""
    chunks = [jobs[i::WORKERS] for i in range(WORKERS)]
    script = OUT / "build.py"
    script.write_text(BUILD_SCRIPT)

    def run(k, chunk):
        jf, rf = OUT / f"jobs{k}.json", OUT / f"built{k}.json"
        jf.write_text(json.dumps(chunk))
        p = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"ROOT={ROOT}", "-rd", f"JOBS={jf}",
                            "-rd", f"TAKE_RE={TAKE.pattern}", "-rd", f"PAIR_RE={PAIR.pattern}",
                            "-rd", f"WORK={OUT / f'work{k}'}", "-rd", f"OUTFILE={rf}"], cwd=ROOT,
                           env=spec.klayout_env(extra_path=None, base=OUT / "tmp"), capture_output=True,
                           text=True, stdin=subprocess.DEVNULL, timeout=3000)
        if not rf.exists():
            raise AssertionError(f"worker {k} wrote nothing:\n{p.stdout[-1500:]}{p.stderr[-1500:]}")
        return json.loads(rf.read_text())

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as ex:
        parts = list(ex.map(run, range(WORKERS), chunks))
    R["described"] = json.loads((OUT / "built0.json.desc.json").read_text())
    return {r["id"]: r for part in parts for r in part}


R = {}


def setUpModule():
    spec.require_kit()
    if OUT.exists():
        shutil.rmtree(OUT)
    OUT.mkdir(parents=True)
    cases = []
    pf = OUT / "params.toml"
    for i, (cell, kind, vals) in enumerate(draw_all()):
        rc, msg = devices(cell, vals, pf)
        case = {"id": i, "cell": cell, "kind": kind, "values": vals, "rc": rc, "message": msg}
        m = TAKE.search(msg)
        if m:
            take = dict(PAIR.findall(m.group(1)))
            fixed = dict(vals, **take)
            case["take"], case["fixed"] = take, fixed
            case["fixed_rc"], case["fixed_message"] = devices(cell, fixed, pf)
        else:
            n = NOTHING.search(msg)
            case["nothing"] = n.group(1) if n else None
        cases.append(case)
    jobs, seen = [], set()
    for c in cases:
        if c["rc"] == 2:
            pcell = "take" in c and c["cell"] not in seen and len(seen) < PCELL_COUNT
            if pcell:
                seen.add(c["cell"])
            jobs.append({"id": c["id"], "cell": c["cell"], "values": c["values"], "pcell": pcell})
    built = build_in_klayout(jobs)
    for c in cases:
        if c["id"] in built:
            c["lib"] = built[c["id"]]
    (OUT / "cases.json").write_text(json.dumps(cases, indent=1))
    R["cases"] = cases
    report(cases)


def why_no_hint(c):
    if c.get("nothing"):
        return f"nothing in range fits ({c['nothing']})"
    m = c["message"]
    for word in ("not a length", "unit", "line break", "spaces around", "control character", "not a whole number"):
        if word in m:
            return f"written wrong: {word}"
    return "no hint: " + m[-120:]


def report(cases):
    refused = [c for c in cases if c["rc"] == 2]
    hinted = [c for c in refused if "take" in c]
    passed = [c for c in hinted if c["fixed_rc"] == 0]
    lib = [c for c in refused if "take" in c.get("lib", {})]
    built = [c for c in lib if c["lib"].get("built")]
    moved = [c for c in lib if c["lib"]["take"] != c.get("take")]
    pc = [c for c in lib if "pcell" in c["lib"]]
    pcb = [c for c in pc if c["lib"]["pcell"]["drawn"]]
    reasons = {}
    for c in refused:
        if "take" not in c.get("lib", {}):
            r = why_no_hint(c)
            reasons[r] = reasons.get(r, 0) + 1
    by_kind = {}
    for c in refused:
        k = by_kind.setdefault(c["kind"], [0, 0, 0])
        k[0] += 1
        k[1] += "take" in c.get("lib", {})
        k[2] += bool(c.get("lib", {}).get("built"))
    print(f"\nfit hints: {len(cases)} refusals drawn over {len(cells())} cells, {len(refused)} refused by "
          f"pitail devices; the engine's hint: {len(hinted)}, {len(passed)} of them pass pitail devices applied; "
          f"through the library: {len(lib)} with a hint, {len(built)} built applied (kit devices measured, "
          f"pitail build), {len(moved)} of them not the engine's first (it did not build); {len(pcb)} of "
          f"{len(pc)} drawn through the PCell; {len(refused) - len(lib)} with no hint:", file=sys.stderr)
    for r, n in sorted(reasons.items()):
        print(f"  {n:4d}  {r}", file=sys.stderr)
    for k, (n, h, b) in sorted(by_kind.items()):
        print(f"  {k:16s} drawn {n:3d}  hinted {h:3d}  built {b:3d}", file=sys.stderr)
    for c in moved:
        print(f"  not the first: {c['cell']} {c['take']} -> {c['lib']['take']}", file=sys.stderr)


class FitHints(unittest.TestCase):
    def test_every_drawn_set_is_refused(self):
        for c in R["cases"]:
            self.assertEqual(c["rc"], 2, f"{c['cell']} {c['kind']} {c['values']}: not refused")

    def test_every_fixable_refusal_has_a_complete_hint(self):
        for c in R["cases"]:
            with self.subTest(c["id"]):
                if c["kind"] == "unit":
                    self.assertNotIn("take", c, f"{c['message']}: a fit for a value written wrong")
                    continue
                self.assertIn("take", c, f"{c['cell']} {c['kind']} {c['values']}: no hint: {c['message']}")

    def test_every_hint_passes_the_engines_checks(self):
        for c in R["cases"]:
            if "take" in c:
                self.assertEqual(c["fixed_rc"], 0, f"{c['cell']} {c['kind']} {c['values']} -> {c['take']}: "
                                                   f"{c['fixed_message']}")

    def test_every_refusal_through_the_library_keeps_its_hint_or_says_why(self):
        for c in R["cases"]:
            lib = c.get("lib", {})
            with self.subTest(c["id"]):
                self.assertTrue(lib.get("refused"), f"{c['cell']} {c['values']}: the library built a refused set")
                if c["kind"] != "unit":
                    self.assertIn("take", lib, f"{c['cell']} {c['kind']} {c['values']}: {lib.get('message')}")

    def test_every_hint_builds(self):
        n = 0
        for c in R["cases"]:
            lib = c.get("lib", {})
            if "take" in lib:
                self.assertTrue(lib.get("built"), f"{c['cell']} {c['kind']} {c['values']} -> {lib['take']}: {lib.get('error')}")
                n += 1
        self.assertGreaterEqual(n, 250, "too few hints built")

    def test_hints_build_through_the_pcell(self):
        pc = [c for c in R["cases"] if "pcell" in c.get("lib", {})]
        self.assertGreaterEqual(len(pc), PCELL_COUNT - 1)
        for c in pc:
            p = c["lib"]["pcell"]
            self.assertTrue(p["refused_empty"], f"{c['cell']} {c['values']}: the PCell drew a refused set")
            self.assertIn(": take ", p["refusal_log"], f"{c['cell']}: the PCell's error has no hint")
            self.assertTrue(p["drawn"], f"{c['cell']} {c['lib']['take']}: {p['log']}")
            self.assertEqual(p["devices"], c["lib"]["devices"], c["cell"])

    def test_the_finger_range_is_shown_beside_w_and_ng(self):
        """`pitail params` and the PCells' parameter descriptions state w/ng's range, the spec's."""
        prims = spec.load()["primitives"]
        n = 0
        for name in cells():
            c = Cell(name)
            for wn, ngn, flo, fhi in c.mos:
                if name in spec.PRIMITIVES:
                    prim = name
                else:
                    with open(spec.recipe_path(name), "rb") as f:
                        prim = tomllib.load(f)["inst"][wn[:-len("_w")]]["prim"]
                lo, hi = prims[prim]["finger_w"]
                self.assertEqual((flo, fhi), (nm(lo), nm(hi)), f"{name} {wn}")
                shown = f"{wn}/{ngn} in {um(flo)}..{um(fhi)}"
                for p in (wn, ngn):
                    self.assertEqual(c.decls[p]["finger_w"], {"of": f"{wn}/{ngn}", "min": um(flo), "max": um(fhi)})
                    self.assertIn(shown, R["described"][name][p], f"{name}.{p}: the PCell does not show it")
                    n += 1
            for cn in c.counts:
                if c.sized[cn].get("even"):
                    self.assertIn("even", R["described"][name][cn])
        self.assertGreaterEqual(n, 4 + 4 * len(spec.recipes()))

    def test_a_hint_names_every_parameter_it_changes(self):
        # the example of the finger limit: the nearest width on the grid needs more fingers
        rc, msg = devices("cml_buf_x1", {"pair_w": "17.305u", "pair_ng": "4"}, OUT / "one.toml")
        self.assertEqual(rc, 2)
        self.assertTrue(msg.endswith(': take pair_w = "17.3u", pair_ng = "10"'), msg)


if __name__ == "__main__":
    unittest.main()
