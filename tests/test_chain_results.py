"""The row benches' results, as `make` left them (build/bench/pex/<cell>/<corner>/results.json),
read again: no simulation.

- every cell and corner: the swing was read where the DC row settled (each copy from there on
  within spec bench.dc_settle_rel of the one before); the delay is the spec's delay_stage copy's;
  every PRBS run's row holds spec bench.rate_stages copies and its verdict is
  run_bench.rate_verdict() of its own copies' eyes; the runs are rate_lo (the function check) and
  the bisection's (row_rate_min, then the halvings, 1 + row_rate_steps in all, or 1 when row_rate_min failed),
  each once (results.json's rates may hold spare runs besides: run ahead of a step that then
  passed, in no trial), and max_rate_gbps is what chain.bisect_rate() gives on those verdicts; the max
  rate's eye and loss are that run's;
- the swing the datasheet states is the one the Liberty is measured with: reports/datasheet.tsv's
  swing_v within spec limits.views_rel of VH - VL in views/<cell>_<corner>.lib (both are a copy's
  levels in a row of copies; the Liberty's are the fixed point of one copy's DC transfer);
- one step past: a datasheet swing 1.01 x views_rel away from the Liberty's fails the comparison.
"""
import csv
import json
import pathlib
import re
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "spec"))
import chain  # noqa: E402
import limits  # noqa: E402
import pitail_spec as spec  # noqa: E402
import run_bench  # noqa: E402

S = spec.load()
B = S["bench"]
CORNERS = list(S["corners"])
DATASHEET = ROOT / "reports" / "datasheet.tsv"


def cells():
    return sorted(p.parent.name for p in (ROOT / "cells").glob("*/datasheet.toml"))


def results(cell, corner):
    p = ROOT / "build" / "bench" / "pex" / cell / corner / "results.json"
    if not p.is_file():
        raise AssertionError(f"{p} is missing: run `make` first")
    return json.loads(p.read_text())


def liberty_swing(cell, corner):
    text = (ROOT / "views" / f"{cell}_{corner}.lib").read_text()
    m = re.search(r"swing s = ([0-9.]+) V", text)
    if not m:
        raise AssertionError(f"views/{cell}_{corner}.lib states no swing s")
    return float(m.group(1))


def datasheet_swing():
    with open(DATASHEET, newline="") as f:
        rows = [r for r in csv.DictReader((ln for ln in f if not ln.startswith("#")), delimiter="\t")]
    return {(r["cell"], r["corner"]): float(r["swing_v"]) for r in rows}


def swing_misses(ds, lib_of, rel):
    """[(cell, corner, datasheet, liberty)] further apart than rel (relative)."""
    out = []
    for (cell, corner), s in sorted(ds.items()):
        lib = lib_of(cell, corner)
        if abs(s - lib) > rel * max(abs(s), abs(lib)):
            out.append((cell, corner, s, lib))
    return out


class RowResults(unittest.TestCase):
    def test_swing_read_where_the_dc_row_settled(self):
        for cell in cells():
            for corner in CORNERS:
                r = results(cell, corner)
                sw = r["dc"]["stage_swings_v"]
                self.assertEqual(len(sw), B["dc_stages"])
                k, _ = chain.settle(sw, B["dc_settle_rel"])
                self.assertEqual(r["swing_stage"], k, f"{cell} {corner}")
                self.assertEqual(r["swing_v"], sw[k - 1])

    def test_delay_is_the_delay_stage_copys(self):
        for cell in cells():
            for corner in CORNERS:
                r = results(cell, corner)
                self.assertEqual(r["conditions"]["delay_stage"], B["delay_stage"])
                self.assertEqual(len(r["stage_delays_ps"]), B["chain_stages"])
                self.assertEqual(r["delay_ps"]["rise"], r["stage_delays_ps"][B["delay_stage"] - 1]["rise"])
                self.assertEqual(r["delay_ps"]["fall"], r["stage_delays_ps"][B["delay_stage"] - 1]["fall"])
                self.assertEqual(r["conditions"]["source_edge_ps"], B["input_transition_ps"])

    def test_bisection_replayed(self):
        lo, hi, steps = B["row_rate_min_gbps"], B["row_rate_hi_gbps"], B["row_rate_steps"]
        for cell in cells():
            for corner in CORNERS:
                r = results(cell, corner)
                verdict = {}
                for tr in r["trials"]:
                    got = r["rates"][run_bench.rate_tag(tr["rate_gbps"])]
                    self.assertEqual(len(got["stage_eyes"]), B["rate_stages"])
                    again = run_bench.rate_verdict(got["stage_eyes"], got["stage_bits_ok"])
                    self.assertEqual(again["pass"], got["pass"], f"{cell} {corner} {tr}")
                    self.assertEqual(tr["pass"], got["pass"])
                    verdict[tr["rate_gbps"]] = got["pass"]
                order = []

                def run(rates):
                    order.extend(rates)
                    return {x: verdict[x] for x in rates}

                mx, _ = chain.bisect_rate(run, lo, hi, steps)
                fn = B["rate_lo_gbps"]
                self.assertEqual(r["trials"][0]["rate_gbps"], fn, f"{cell} {corner}: the function check first")
                self.assertEqual(sorted(set(order) | {fn}), sorted(verdict), f"{cell} {corner}: other rates run")
                self.assertEqual(len({tr["rate_gbps"] for tr in r["trials"]}), len(r["trials"]),
                                 f"{cell} {corner}: a rate run twice")
                self.assertEqual(r["max_rate_gbps"], mx, f"{cell} {corner}")
                self.assertEqual(len(set(order)), 1 + steps if verdict[lo] else 1)
                if mx > 0:
                    at = r["rates"][run_bench.rate_tag(mx)]
                    self.assertTrue(at["bits_ok"] and at["stage_bits_ok"] and at["stopped"])
                    self.assertEqual(r["eye_at_max"], at["eye"])
                    self.assertEqual(r["eye_loss_at_max"], at["eye_loss"])
                    self.assertGreaterEqual(at["eye"], B["eye_min_fraction"])
                    self.assertLessEqual(at["eye_loss"], B["eye_loss_max"])

    def test_datasheet_swing_is_the_liberty_swing(self):
        ds = datasheet_swing()
        self.assertEqual({c for c, _ in ds}, set(cells()))
        rel = S["limits"]["views_rel"]
        self.assertEqual(swing_misses(ds, liberty_swing, rel), [])

    def test_swing_one_step_past_fails(self):
        rel = S["limits"]["views_rel"]
        ds = datasheet_swing()
        key = sorted(ds)[0]
        lib = liberty_swing(*key)
        for factor in (1 + 1.01 * rel / (1 - 1.01 * rel), 1 - 1.01 * rel):
            bad = dict(ds)
            bad[key] = lib * factor
            self.assertEqual([m[:2] for m in swing_misses(bad, liberty_swing, rel)], [key], factor)
        ok = dict(ds)
        ok[key] = lib * (1 - 0.99 * rel)
        self.assertEqual(swing_misses(ok, liberty_swing, rel), [])


if __name__ == "__main__":
    unittest.main()
