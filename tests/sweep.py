"""Fixed-seed sweep of the Pitail PCells: the four primitives and every recipe cell.

    $PYTHON_EXE tests/sweep.py --out DIR [--count N] [--cells a,b] [--jobs N]
    $PYTHON_EXE tests/sweep.py --out DIR --grid INST [--finger-widths 0.6u,0.8u,...] [--cells a,b]

For each cell, COUNT parameter sets (a fixed count; the seed below is fixed) drawn uniformly over
the range `pitail params` states for each length/int parameter: lengths on the 5 nm grid, a
finger count even where the engine says so; where a width is split over fingers (w and ng of a
device, <inst>_w and <inst>_ng in a recipe) ng is drawn first and then the finger width w / ng on
the grid, uniformly within both [w min / ng, w max / ng] and spec [primitives.<prim>].finger_w
(the kit rounds each finger down to the grid), and w = ng x finger width.
Each set is built with pcell/build_cell.py, then, when built, checked by the kit DRC (one merged
run, signoff/prims.py) and the kit LVS (signoff/lvs.py) against a CDL this script writes from the
parameters, not from the layout: the hand CDL (tests/cases/prims/<prim>.cdl for a primitive,
cells/<cell>/<cell>.cdl for a recipe cell) with each device's sizes replaced by the set's. A
recipe's devices are matched to its instances by the circuit of each instance's primitive (the
primitive's hand CDL, its nets renamed as the recipe names them). tap_strip holds no device: DRC
only. Outcome per set: clean; or refused (build_cell exit 1 with the engine's message naming a
parameter and a value, nothing written) ending with a set to take that itself builds clean (built
and checked in turn: prims.run_offers), or saying that nothing in range fits; anything else
fails. DIR/sweep.tsv gets one row a set (the offered sets after them).

--grid INST: instead of the draw, the finger grid of the MOS instance INST (`pair`, `tail`; a
primitive alone: `-`) of each cell: every finger count in its range by each finger width of
--finger-widths (w = ng x width, inside w's range), every other size at its default.
"""
import argparse
import pathlib
import random
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "signoff"))
import gatelib as g  # noqa: E402
import prims  # noqa: E402

GATE = "sweep"
SEED = 20260606          # fixed: the same sets on every run
COUNT = 8                # sets per cell, fixed
spec = g.spec


def cells():
    return list(spec.PRIMITIVES) + sorted(spec.recipes())


# ---------------------------------------------------------------- drawing the sets

def _grid_pick(rng, lo, hi, step):
    """A uniform multiple of step in [lo, hi] (nm), or None when there is none."""
    a, b = -(-lo // step), hi // step
    return None if a > b else rng.randint(a, b) * step


def _half(lo, hi, k):
    """Set k draws from the lower half of [lo, hi] when k is even, the upper half when odd: every
    parameter reaches both halves of its range in any count >= 2 (a cell's stream alone might not)."""
    mid = (lo + hi) // 2
    return (lo, mid) if k % 2 == 0 else (mid, hi)


def draw(cell, rng, count=COUNT):
    """`count` override dicts (every sized parameter of the cell given as a string)."""
    names = prims.sized(cell)
    gr = prims.grid_nm()
    groups = prims.finger_groups(cell)
    grouped = {f"{pre}{k}" for pre, _ in groups for k in ("w", "ng")}
    out = []
    for k in range(count):
        vals = {}
        for pre, fprim in groups:
            wd, nd = names[f"{pre}w"], names[f"{pre}ng"]
            step = 2 if nd.get("even") else 1
            lo_ng, hi_ng = int(nd["min"]), int(nd["max"])
            ng = _grid_pick(rng, lo_ng, hi_ng, step)
            wlo, whi = prims.nm(wd["min"]), prims.nm(wd["max"])
            flo, fhi = -(-wlo // ng), whi // ng
            fr = prims.finger_range(fprim)
            fw = _grid_pick(rng, max(flo, fr[0]), min(fhi, fr[1]), gr) if fr else None
            if fw is None:  # no finger width fits this ng within both ranges: across w's range only
                fw = _grid_pick(rng, flo, fhi, gr)
            vals[f"{pre}ng"] = str(ng)
            vals[f"{pre}w"] = prims.fmt_um(fw * ng)
        for n, d in names.items():
            if n in grouped:
                continue
            if d["kind"] == "length":
                vals[n] = prims.fmt_um(_grid_pick(rng, *_half(prims.nm(d["min"]), prims.nm(d["max"]), k), gr))
            else:
                vals[n] = str(_grid_pick(rng, *_half(int(d["min"]), int(d["max"]), k), 2 if d.get("even") else 1))
        out.append({n: vals[n] for n in names})  # in declaration order
    return out


GRID_WIDTHS = "0.6u,0.8u,1.2u,1.6u,2.0u,2.2u"


def grid_sets(inst, widths=GRID_WIDTHS, which=None):
    """[(cell, i, overrides)] of the finger grid of instance `inst` ("-": a primitive alone) of each
    cell: every allowed finger count by each finger width, w = ng x width inside w's range."""
    out = []
    for cell in (which or cells()):
        pre = "" if inst == "-" else f"{inst}_"
        names = prims.sized(cell)
        if f"{pre}w" not in names or f"{pre}ng" not in names:
            raise g.GateFail(f"{cell} has no {pre}w and {pre}ng")
        wd, nd = names[f"{pre}w"], names[f"{pre}ng"]
        i = 0
        for ng in range(int(nd["min"]), int(nd["max"]) + 1, 2 if nd.get("even") else 1):
            for fw in widths.split(","):
                w = prims.nm(fw) * ng
                if prims.nm(wd["min"]) <= w <= prims.nm(wd["max"]):
                    vals = {n: d["default"] for n, d in names.items()}
                    vals.update({f"{pre}w": prims.fmt_um(w), f"{pre}ng": str(ng)})
                    out.append((cell, i, vals))
                    i += 1
    return out


def all_sets(count=COUNT, which=None):
    """[(cell, i, overrides)] of the sweep, in a fixed order from one seeded stream per cell."""
    out = []
    for cell in (which or cells()):
        rng = random.Random(f"{SEED}:{cell}")
        for i, vals in enumerate(draw(cell, rng, count)):
            out.append((cell, i, vals))
    return out


# ---------------------------------------------------------------- CDLs from the parameters

def _cdl_lines(path):
    """Logical lines of a CDL (continuations joined), comments kept."""
    lines = []
    for raw in pathlib.Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def _device(line):
    """(name, model, terminals) of a device line M.../R..., or None."""
    toks = line.split()
    if not toks or toks[0][0].upper() not in "MR" or toks[0].startswith("*"):
        return None
    pos = [t for t in toks[1:] if "=" not in t]
    return toks[0], pos[-1], tuple(x.lower() for x in pos[:-1])


def hand_cdl(cell):
    return (prims.HAND / f"{cell}.cdl") if cell in spec.PRIMITIVES else spec.cell_dir(cell) / f"{cell}.cdl"


def prim_circuit(prim, nets):
    """[(model, terminals)] of a primitive's devices with its nets named by `nets`
    ({net param: net}), from the primitive's hand CDL (written with its default nets)."""
    rename = {d["default"].lower(): nets.get(d["name"], d["default"]).lower()
              for d in prims.declarations(prim) if d.get("kind") == "net"}
    out = []
    for line in _cdl_lines(hand_cdl(prim)):
        dev = _device(line)
        if dev:
            out.append((dev[1], tuple(rename.get(t, t) for t in dev[2])))
    return out


def recipe(cell):
    with open(spec.recipes()[cell], "rb") as f:
        return tomllib.load(f)


def device_sizes(cell, values):
    """{device name in the cell's hand CDL: {size param: value}} for the set `values`
    (every sized parameter of the cell)."""
    devs = [d for d in (_device(ln) for ln in _cdl_lines(hand_cdl(cell))) if d]
    if cell in spec.PRIMITIVES:
        return {name: dict(values) for name, _, _ in devs}
    insts = recipe(cell)["inst"]
    owner = {}
    for inst, body in insts.items():
        circuit = prim_circuit(body["prim"], body.get("nets", {}))
        sizes = {k[len(inst) + 1:]: v for k, v in values.items() if k.startswith(f"{inst}_")}
        for name, model, terms in devs:
            if (model, terms) in circuit:
                if name in owner:
                    raise ValueError(f"{cell}: device {name} matches instances {owner[name][0]} and {inst}")
                owner[name] = (inst, sizes)
    missing = [name for name, _, _ in devs if name not in owner]
    if missing:
        raise ValueError(f"{cell}: devices {missing} of the hand CDL match no instance's circuit")
    return {name: sizes for name, (_, sizes) in owner.items()}


def cdl_text(cell, values):
    """The cell's hand CDL with each device's w, l, ng replaced by the set's values."""
    sizes = device_sizes(cell, values)
    out = [f"* {cell}: written by tests/sweep.py from the parameters "
           f"({' '.join(f'{k}={v}' for k, v in values.items())}), over the hand CDL {hand_cdl(cell).relative_to(ROOT)}"]
    for line in _cdl_lines(hand_cdl(cell)):
        dev = _device(line)
        if dev:
            for k, v in sizes[dev[0]].items():
                line, n = re.subn(rf"(?<=\s){re.escape(k)}=\S+", f"{k}={v}", line)
                if n != 1 and k in ("w", "l", "ng"):
                    raise ValueError(f"{cell}: device {dev[0]} has {n} '{k}=' fields")
        out.append(line)
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- the sweep

def cdl_writer(run):
    """cdl_for(cell, values, name) for prims.run_offers: the CDL from the parameters (None for a
    cell the kit LVS finds no device in)."""
    cdls = pathlib.Path(run) / "cdl"

    def cdl_for(cell, vals, name):
        if cell in prims.NO_LVS:
            return None
        cdls.mkdir(parents=True, exist_ok=True)
        full = {k: vals.get(k, d["default"]) for k, d in prims.sized(cell).items()}
        p = cdls / f"{name}.cdl"
        p.write_text(cdl_text(cell, full))
        return p
    return cdl_for


def make_sets(run, count=COUNT, which=None, grid=None):
    sets = []
    cdls = run / "cdl"
    cdls.mkdir(parents=True, exist_ok=True)
    for cell, i, vals in (grid_sets(*grid, which=which) if grid else all_sets(count, which)):
        s = prims.Set(f"{cell}.{i:02d}", cell, vals, note="sweep")
        if cell not in prims.NO_LVS:
            s.cdl = cdls / f"{s.name}.cdl"
            s.cdl.write_text(cdl_text(cell, vals))
        sets.append(s)
    return sets


def counts(sets):
    out = {}
    for s in sets:
        c = out.setdefault(s.cell, {"clean": 0, "refused": 0, "failed": 0})
        c[s.outcome or "failed"] += 1
    return out


def sweep(out, count=COUNT, which=None, jobs=None, grid=None):
    out = g.run_dir(out)
    sets = make_sets(out, count, which, grid)
    what = f"the finger grid of {grid[0]} ({grid[1]})" if grid else f"seed {SEED}, {count} per cell"
    print(f"  {len(sets)} sets ({what}): {', '.join(sorted({s.cell for s in sets}))}")
    _, times = prims.run_sets(sets, out, jobs=jobs)
    offers = prims.run_offers(sets, out, cdl_writer(out), jobs=jobs)
    prims.write_tsv(out / "sweep.tsv", sets + offers)
    for s in sets:
        print(f"  {s.outcome:8s} {s.name}: {s.params_text()}" + (f"  -- {s.message}" if s.message else ""))
    per = counts(sets)
    line = "; ".join(f"{c} {v['clean']} built-clean/{v['refused']} refused/{v['failed']} failed"
                     for c, v in per.items())
    tim = f"build {times['build']:.0f} s, DRC {times['drc']:.0f} s, checks {times['check']:.0f} s, " \
          f"total {times['total']:.0f} s"
    print(f"  table: {out / 'sweep.tsv'}")
    print(f"  counts: {line}")
    print(f"  time: {tim}")
    bad = [s for s in sets if s.outcome not in ("clean", "refused")]
    if bad:
        raise g.GateFail(f"{len(bad)} of {len(sets)} set(s) failed: " +
                         " | ".join(f"{s.name} ({s.params_text()}): {s.message}" for s in bad) + f" [{line}]")
    return f"{len(sets)} sets: {line} ({tim})"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", required=True, help="run folder (made fresh); the table is OUT/sweep.tsv")
    ap.add_argument("--count", type=int, default=COUNT, help=f"sets per cell (default {COUNT}; keep it fixed)")
    ap.add_argument("--cells", help="comma-separated subset of the cells (default: all)")
    ap.add_argument("--jobs", type=int, help="workers (at most min(4, cores))")
    ap.add_argument("--grid", metavar="INST", help="the finger grid of this MOS instance (pair, tail; - for a "
                    "primitive alone) instead of the seeded draw")
    ap.add_argument("--finger-widths", default=GRID_WIDTHS, help=f"the grid's finger widths (default {GRID_WIDTHS})")
    a = ap.parse_args(argv)
    which = a.cells.split(",") if a.cells else None
    grid = (a.grid, a.finger_widths) if a.grid else None
    g.gate_main(GATE, lambda: sweep(a.out, a.count, which, a.jobs, grid))


if __name__ == "__main__":
    main()
