"""Speed of the engine and of the PCell redraw (a benchmark, not a test): `make speed`.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout TMPDIR=<own> klayout -zz -r pcell/speed.py -rd out=reports/speed.tsv

engine        each cell (the recipe cells and the four primitives) at its defaults: `pitail build` with
              a kit file measured before, the binary run 10 times; the median wall time, process
              start included.
redraw        one running KLayout, one instance of the PCell: its parameters changed 10 times,
              each time to a set it has not drawn before (KLayout keeps every variant it drew,
              so going back to an earlier set draws nothing), whose kit devices were measured
              once before (kitdev.measure_cached); the median time of change_pcell_parameters:
              the engine's devices and build, the kit devices instantiated, the shapes copied.
redraw_first  the same for cml_buf_x1 with sets whose kit device (the loads' rppd) was not
              measured before: the first time a user asks for a new size.
Columns: what, cell, median_ms, runs, aim_ms (engine 100, redraw 500), met.
"""
_AT_START = list(globals())  # the -rd names (and KLayout's own), for pitail_lib.check_rd
import json
import pathlib
import statistics
import subprocess
import sys
import tempfile
import time

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import kitdev  # noqa: E402
import pitail_lib  # noqa: E402

pya = pitail_lib.pya
RUNS = 10
AIM = {"engine": 100, "redraw": 500, "redraw_first": 500}
OUT = pathlib.Path(globals().get("out") or pitail_lib.ROOT / "reports" / "speed.tsv")


def um(x):
    s = f"{x:.3f}".rstrip("0").rstrip(".")
    return s + "u"


def candidates(cell, first=False):
    """Parameter sets for the redraw, one size stepped (distinct kit devices each time)."""
    d = pitail_lib.defaults(cell)
    if cell == "tap_strip":
        return [dict(d, sites=str(k)) for k in range(2, 30)]
    # a recipe cell steps its loads' length: within range at every drive (a pair width step
    # would fall below the finger width at the wider drives' finger counts)
    key = {"diff_pair": "w", "tail": "w", "load_pair": "l"}.get(cell, "load_l")
    if first:  # 10 nm steps between the plain sets' 50 nm steps: never measured before
        return [dict(d, **{key: um(3.0 + 0.01 * k)}) for k in range(1, 80) if k % 5]
    return [dict(d, **{key: um(3.0 + 0.05 * k)}) for k in range(0, 40)]


def engine_ok(cell, values, work, measure):
    """True when the engine takes this set: built (its devices measured) when measure, else
    only checked (`pitail devices`)."""
    w = pathlib.Path(tempfile.mkdtemp(prefix="set_", dir=work))
    try:
        if measure:
            pitail_lib.run_engine(cell, w, values=values)
        else:
            pf = w / "p.toml"
            pitail_lib.write_params(pf, values)
            pitail_lib.call_engine("devices", "--spec", pitail_lib.SPEC, *pitail_lib.source_args(cell),
                                   "--params", pf)
        return True
    except pitail_lib.PitailError:
        return False


def pick_sets(cell, work, first=False):
    """RUNS + 1 sets that the engine accepts (the first drawn untimed); plain sets measured now."""
    got = []
    for v in candidates(cell, first):
        if engine_ok(cell, v, work, measure=not first):
            got.append(v)
        if len(got) == RUNS + 1:
            return got
    raise pitail_lib.PitailError(f"speed: only {len(got)} parameter sets of {cell} build")


def bench_engine(cell, work):
    w = work / f"engine_{cell}"
    res = pitail_lib.run_engine(cell, w, values=pitail_lib.defaults(cell))
    args = [pitail_lib.engine_binary(), "build", "--spec", str(pitail_lib.SPEC), *pitail_lib.source_args(cell),
            "--kit", str(res["abstracts"]), "--out", str(w / "runs")]
    times = []
    for _ in range(RUNS):
        t0 = time.perf_counter()
        p = subprocess.run(args, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        times.append(time.perf_counter() - t0)
        if p.returncode != 0:
            raise pitail_lib.PitailError(f"speed: engine build {cell}: {p.stderr.strip()}")
    return statistics.median(times) * 1000


def bench_redraw(cell, work, first=False):
    sets = pick_sets(cell, work, first)
    ly = kitdev.new_layout()
    top = ly.create_cell("top")
    c = ly.create_cell(cell, pitail_lib.LIBRARY, sets[0])
    inst = top.insert(pya.CellInstArray(c.cell_index(), pya.Trans()))
    times = []
    for values in sets[1:]:
        calls, measured = pitail_lib.produced["calls"], kitdev.stats["measured"]
        t0 = time.perf_counter()
        inst.change_pcell_parameters(values)
        times.append(time.perf_counter() - t0)
        drawn = ly.cell(inst.cell_index)
        if pitail_lib.produced["calls"] - calls != 1:
            raise pitail_lib.PitailError(f"speed: redraw of {cell} to {values} drew {pitail_lib.produced['calls'] - calls} times")
        if drawn.bbox().empty():
            raise pitail_lib.PitailError(f"speed: redraw of {cell} to {values} drew an empty cell")
        if not first and kitdev.stats["measured"] != measured:
            raise pitail_lib.PitailError(f"speed: redraw of {cell} measured a device again")
    return statistics.median(times) * 1000


def main():
    pitail_lib.check_rd("speed.py", ("out",), _AT_START)
    pitail_lib.register()
    cells = ["cml_buf_x1"] + [c for c in pitail_lib.cell_names() if c != "cml_buf_x1"]
    work = pathlib.Path(tempfile.mkdtemp(prefix="pitail_speed_"))
    rows = []
    for cell in cells:
        rows.append(("engine", cell, bench_engine(cell, work)))
    for cell in cells:
        rows.append(("redraw", cell, bench_redraw(cell, work)))
    rows.append(("redraw_first", "cml_buf_x1", bench_redraw("cml_buf_x1", work, first=True)))
    lines = ["# make speed (pcell/speed.py): medians of 10 on this machine; engine = one `pitail build` process,\n",
             "# redraw = one PCell parameter change in a running KLayout (devices measured once per set; redraw_first: not)\n",
             "what\tcell\tmedian_ms\truns\taim_ms\tmet\n"]
    for what, cell, ms in rows:
        aim = AIM[what]
        lines.append(f"{what}\t{cell}\t{ms:.1f}\t{RUNS}\t{aim}\t{'yes' if ms < aim else 'no'}\n")
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("".join(lines))
    print("".join(lines), end="")


try:
    main()
except (pitail_lib.PitailError, kitdev.KitDeviceError) as e:
    print(f"speed: {e}", file=sys.stderr)
    sys.exit(1)
