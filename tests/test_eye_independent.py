"""The max-rate bench's eye figures against an eye read apart from the benches' code and against
an independent simulation (tests/eye_indep.py: its own PRBS, waveform reader, sampling and deck).

ReadBack    every cell and corner of make's benches (build/bench/pex/<cell>/<corner>/results.json),
            every rate the bench ran: each copy's eye read from the bench's own waveform
            (prbs_<rate>/tran.txt) over the period after the lead-in, the sampling instant
            scanned over the whole run; within EYE_TOL of the bench's stage_eyes; the rate's eye
            (the smallest), its eye_loss (within LOSS_TOL) and its verdict as the bench's.
Simulated   each cell at typ and the unit cell at slow, at the datasheet's max rate: a row of spec
            bench.rate_stages copies (and two more) in a deck written by tests/eye_indep.py from
            the README's bench conditions: the cell's extracted netlist as the bench translated it
            (prbs_<rate>/cell.spice), the kit's corner libraries, an ideal differential source
            between the bench's settled levels with spec input_transition_ps 20-80 % edges, vbias
            from a diode-connected copy of the unit cell's tail device (its CDL's MT line) fed
            spec bias.iref_ua, the solver's largest step the bench's (spec max_step_ui of the UI:
            with UI / 30 instead, x1's eyes at typ moved by up to 0.0013 of the swing and its
            eye_loss from 0.00029 to 0.00020, the solver's path being part of the figure).
            eye_at_max within SIM_EYE_TOL, eye_loss within SIM_LOSS_REL of the independent value
            plus SIM_LOSS_ABS.
Catches     each comparison rejects the bench's figure doubled, halved, and the row's largest
            eye in place of its smallest (eye_at_max) or the loss's sign turned (eye_loss).

One ngspice run per simulated (cell, corner), a deck no bench runs; two at a time (one on
fewer than 4 cores), one thread each. Needs make's bench results and the kit.
"""
import concurrent.futures
import json
import os
import pathlib
import re
import sys
import tomllib
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "spec"))
import eye_indep as ei  # noqa: E402
import pitail_spec as spec  # noqa: E402
import spice  # noqa: E402   the ngspice runner (the kit's .spiceinit beside the deck) only

S = spec.load()
B = S["bench"]
N, TAIL = int(B["rate_stages"]), int(B["eye_tail_stages"])
EYE_MIN, LOSS_MAX = float(B["eye_min_fraction"]), float(B["eye_loss_max"])
BENCH = ROOT / "build" / "bench" / "pex"
OUT = ROOT / "build" / "tests" / "eye_independent"
UNIT = S["bias"]["unit_cell"]

EYE_TOL = 0.001          # the bench's phase grid (spec tstep_ps) against a scan 20x finer (seen: 0.0003)
LOSS_TOL = 0.00006       # two eyes' differences over eye_tail_stages copies (seen: 0.00002)
SIM_EYE_TOL = 0.003      # another deck of the same circuit (seen: 0.0003)
SIM_LOSS_REL = 0.3
SIM_LOSS_ABS = 0.00003
STEP_UI = float(B["max_step_ui"])


def cells():
    return sorted(p.parent.name for p in (ROOT / "cells").glob("*/recipe.toml"))


def polarity(cell):
    p = tomllib.loads((ROOT / "cells" / cell / "datasheet.toml").read_text())["polarity"]
    return {"non-inverting": 1, "inverting": -1}[p]


def results(cell, corner):
    f = BENCH / cell / corner / "results.json"
    if not f.is_file():
        raise AssertionError(f"{f} is missing: make runs the benches first")
    return json.loads(f.read_text())


def rate_dir(cell, corner, rate):
    tag = f"{float(rate):g}"
    d = BENCH / cell / corner / f"prbs_{tag}"
    if not (d / "tran.txt").is_file():
        raise AssertionError(f"{d}/tran.txt is missing: make's bench wrote no waveform there")
    return d


def loss_ok(bench, indep):
    return abs(bench - indep) <= SIM_LOSS_REL * abs(indep) + SIM_LOSS_ABS


def eye_ok(bench, indep):
    return abs(bench - indep) <= SIM_EYE_TOL


class ReadBack(unittest.TestCase):
    """Each copy's eye read again from make's own waveforms."""

    def test_every_cell_corner_and_rate(self):
        bits, lead = ei.stream(S)
        for cell in cells():
            pol = polarity(cell)
            for corner in S["corners"]:
                res = results(cell, corner)
                for tag, r in res["rates"].items():
                    rate = float(tag)
                    with self.subTest(cell=cell, corner=corner, rate=rate):
                        cols = ei.read_columns(rate_dir(cell, corner, rate) / "tran.txt")
                        eyes = ei.row_eyes(cols, bits, lead, 1000.0 / rate, res["swing_v"], pol,
                                           len(r["stage_eyes"]), float(B["tstep_ps"]),
                                           p="v(x_p{})", n="v(x_n{})")
                        theirs = [s["eye"] for s in r["stage_eyes"]]
                        self.assertEqual(len(theirs), N)
                        # where every bit is right the two eyes agree; where one is wrong both
                        # are negative
                        for k, (a, b) in enumerate(zip(eyes, theirs)):
                            if a > 0 or b > 0:
                                self.assertAlmostEqual(b, a, delta=EYE_TOL, msg=f"copy {k + 1}")
                        self.assertAlmostEqual(r["eye"], min(eyes), delta=EYE_TOL)
                        loss = ei.tail_loss(eyes, TAIL)
                        if min(eyes) > 0:
                            self.assertAlmostEqual(r["eye_loss"], loss, delta=LOSS_TOL)
                            verdict = min(eyes) >= EYE_MIN and loss <= LOSS_MAX
                            # a verdict within the tolerances of its limits is not decided here
                            near = (abs(min(eyes) - EYE_MIN) <= EYE_TOL
                                    or abs(loss - LOSS_MAX) <= LOSS_TOL)
                            if not near:
                                self.assertEqual(bool(r["pass"]), verdict,
                                                 f"eye {min(eyes):.4f}, loss {loss:.5f}")
                        else:
                            self.assertFalse(r["pass"])
                        if rate == res["max_rate_gbps"]:
                            # the datasheet's figures are this rate's; each comparison rejects
                            # them doubled, halved, the row's largest eye for its smallest and
                            # the loss's sign turned
                            self.assertEqual((res["eye_at_max"], res["eye_loss_at_max"]),
                                             (r["eye"], r["eye_loss"]))
                            for wrong in (2 * r["eye"], 0.5 * r["eye"], max(theirs)):
                                self.assertGreater(abs(wrong - min(eyes)), EYE_TOL, wrong)
                            for wrong in (2 * r["eye_loss"], 0.5 * r["eye_loss"], -r["eye_loss"]):
                                self.assertGreater(abs(wrong - loss), LOSS_TOL, wrong)


def simulate(cell, corner):
    res = results(cell, corner)
    rate = float(res["max_rate_gbps"] or 0)
    if rate <= 0:
        raise AssertionError(f"{cell} {corner}: no max rate")
    ui = 1000.0 / rate
    src = rate_dir(cell, corner, rate) / "cell.spice"
    text = src.read_text()
    m = re.search(r"^\.subckt\s+(\S+)\s+([^\n]*)", text, re.I | re.M)
    if not m or m.group(1) != cell:
        raise AssertionError(f"{src}: no .SUBCKT {cell}")
    ports = m.group(2).split()
    out = OUT / f"{cell}_{corner}"
    out.mkdir(parents=True, exist_ok=True)
    (out / "cell.spice").write_text(text)
    bits, lead = ei.stream(S)
    c = S["corners"][corner]
    hi, lo = (float(x) for x in res["levels_hi_lo_v"])
    model, params = ei.mos_line((ROOT / "cells" / UNIT / f"{UNIT}.cdl").read_text(), "MT")
    delay = float(res["delay_ps"]["mean"])
    tstop = (len(bits) + 2) * ui + 2.0 * delay * (N + 1)
    deck = ei.row_deck(f"independent PRBS row: {cell} {corner} {rate:g} Gb/s", "cell.spice", cell,
                       ports, c, float(c["vdd"]), float(S["bias"]["iref_ua"]), model,
                       {k: params[k] for k in ("w", "l", "ng", "m") if k in params}, bits, ui, hi,
                       lo, float(B["input_transition_ps"]), N, tstop, STEP_UI * ui)
    (out / "tran.txt").unlink(missing_ok=True)
    spice.run(deck, out, name="row")            # raises on an ngspice error or a non-zero exit
    if not (out / "tran.txt").is_file():
        raise AssertionError(f"{cell} {corner}: ngspice wrote no waveform, see {out}/row.log")
    cols = ei.read_columns(out / "tran.txt")
    eyes = ei.row_eyes(cols, bits, lead, ui, float(res["swing_v"]), polarity(cell), N,
                       float(B["tstep_ps"]), p="v(x{}p)", n="v(x{}n)")
    return cell, corner, rate, res, eyes


class Simulated(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        spec.require_kit()
        todo = [(c, "typ") for c in cells()] + [(UNIT, "slow")]
        jobs = 2 if (os.cpu_count() or 1) >= 4 else 1
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
            cls.runs = list(ex.map(lambda a: simulate(*a), todo))
        for cell, corner, rate, res, eyes in cls.runs:
            print(f"\n{cell} {corner} {rate:g} Gb/s: independent eye {min(eyes):.4f} loss "
                  f"{ei.tail_loss(eyes, TAIL):.5f}; bench eye {res['eye_at_max']:.4f} loss "
                  f"{res['eye_loss_at_max']:.5f}")

    def test_eye_at_max_and_eye_loss(self):
        for cell, corner, rate, res, eyes in self.runs:
            with self.subTest(cell=cell, corner=corner):
                self.assertTrue(eye_ok(res["eye_at_max"], min(eyes)),
                                f"eye_at_max {res['eye_at_max']:.4f}, independent {min(eyes):.4f}")
                loss = ei.tail_loss(eyes, TAIL)
                self.assertTrue(loss_ok(res["eye_loss_at_max"], loss),
                                f"eye_loss {res['eye_loss_at_max']:.5f}, independent {loss:.5f}")

    def test_the_comparisons_catch_a_factor_of_2_and_min_for_max(self):
        for cell, corner, rate, res, eyes in self.runs:
            with self.subTest(cell=cell, corner=corner):
                e, loss = min(eyes), ei.tail_loss(eyes, TAIL)
                b_e, b_l = res["eye_at_max"], res["eye_loss_at_max"]
                for wrong in (2 * b_e, 0.5 * b_e, max(s["eye"] for s in
                                                        res["rates"][f"{rate:g}"]["stage_eyes"])):
                    self.assertFalse(eye_ok(wrong, e), f"eye {wrong:.4f} passes against {e:.4f}")
                for wrong in (2 * b_l, 0.5 * b_l, -b_l):
                    self.assertFalse(loss_ok(wrong, loss), f"loss {wrong:.5f} passes against {loss:.5f}")


class ReadBackCatches(unittest.TestCase):
    """The read-back's own pieces on a synthetic row: its PRBS is the spec's, its loss takes the
    row's end, a wrong judged bit gives no eye (0 or less), a wrong lead-in bit is not judged."""

    def test_prbs_and_a_wrong_bit(self):
        sys.path.insert(0, str(ROOT / "bench"))
        import prbs  # noqa: PLC0415   compared with, not used by, eye_indep
        bits, lead = ei.stream(S)
        self.assertEqual(bits, prbs.spec_bits())
        self.assertEqual(lead, prbs.lead_bits())
        import numpy as np  # noqa: PLC0415
        ui, t = 100.0, np.arange(0.0, (len(bits) + 3) * 100.0, 0.5)
        pts = np.array(ei.pwl(bits, ui, 0.2, -0.2, 20.0))
        v = np.interp(t - 37.0, pts[:, 0], pts[:, 1])
        got = ei.copy_eye(t, v, bits, ui, lead, 0.4, 0.5)
        self.assertAlmostEqual(got["eye"], 0.5, delta=1e-3)
        wrong = list(bits)
        wrong[lead + 40] ^= 1
        self.assertLessEqual(ei.copy_eye(t, v, wrong, ui, lead, 0.4, 0.5)["eye"], 0.0)
        # a wrong bit in the lead-in is not judged
        wrong = list(bits)
        wrong[3] ^= 1
        self.assertAlmostEqual(ei.copy_eye(t, v, wrong, ui, lead, 0.4, 0.5)["eye"], 0.5, delta=1e-3)

    def test_tail_loss_in_both_orders(self):
        self.assertAlmostEqual(ei.tail_loss([0.9, 0.8, 0.7], 2), 0.1)
        self.assertAlmostEqual(ei.tail_loss([0.7, 0.8, 0.9], 2), -0.1)


if __name__ == "__main__":
    unittest.main()
