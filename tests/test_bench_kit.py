"""Benches with the kit (ngspice, kit models): DC, one rppd, fan-out-one and fan-out-four delay of
cml_buf_x1 at typ; static power is VDD x the tail current, and the fan-out-four delay is above
the fan-out-one delay.

Needs the kit: without it the test prints `nokit` and fails (never a skip). About 3 s.
Also: the same cell written the way klayout-pex writes it (ports in another order, a sub! port,
escaped internal names, X$ devices, substrate ties kept) gives the same figures as the CDL, so
an extracted netlist is instantiated by port name correctly.
"""
import pathlib
import shutil
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "spec"))
import pitail_spec as spec  # noqa: E402
import spice  # noqa: E402

CELL = "cml_buf_x1"
RUN = ROOT / "build" / "test_bench_kit"


def need_kit(test):
    try:
        spec.kit_root()
    except spec.NoKit as e:
        print(e, file=sys.stderr)
        print("nokit")
        test.fail("nokit")


def kpex_form(cdl_text, cell):
    """The CDL's devices in klayout-pex's form: reversed ports + sub!, X$ devices, \\$ nets."""
    ports = spice.subckt_ports(cdl_text, cell)
    devs = spice.cdl_devices(cdl_text, cell)
    nets = {n for d in devs for n in d["nodes"]}
    internal = sorted(n for n in nets if n not in ports and n != "sub!")
    rename = {n: f"\\${i + 10}" for i, n in enumerate(internal)}
    lines = ["*** test: klayout-pex form", f".SUBCKT {cell} " + " ".join(list(reversed(ports))[:4])]
    lines.append("+ " + " ".join(list(reversed(ports))[4:] + ["sub!"]))
    for i, d in enumerate(devs, 1):
        nodes = [rename.get(n, n) for n in d["nodes"]]
        params = " ".join(f"{k}={v}" for k, v in d["params"].items())
        lines.append(f"X${i} " + " ".join(nodes) + f" {d['model']} {params}")
    lines.append(f".ENDS {cell}")
    return "\n".join(lines) + "\n"


def run_short(netlist, out, fmt=None):
    import run_bench
    b = run_bench.Bench(netlist, CELL, "typ", out, fmt)
    r = {}
    r.update(b.dc())
    r.update(b.rppd())
    r.update(b.delay())
    r.update(b.delay_fo4())
    if b.problems:
        raise AssertionError(b.problems)
    checks = run_bench.independent_checks(b.swing, b.tail_ua, b.r_d, b.delay_ps, b.delay_se, None,
                                          b.fo4_ps, b.fo4_se)
    return r, checks, b


class KitBench(unittest.TestCase):
    def test_cdl_and_kpex_form_agree(self):
        need_kit(self)
        if RUN.exists():
            shutil.rmtree(RUN)
        RUN.mkdir(parents=True)
        cdl = spec.cell_dir(CELL) / f"{CELL}.cdl"
        r1, c1, b = run_short(cdl, RUN / "cdl")
        for c in c1:
            self.assertTrue(c["ok"], c)
        self.assertEqual(len([c for c in c1 if c["what"].startswith("delay fo4")]), 2)
        self.assertGreater(r1["swing_v"], 0.0)
        self.assertGreater(r1["tail_ua"], 0.0)
        self.assertGreater(r1["delay_ps"]["rise"], 0.0)
        self.assertGreater(r1["delay_ps"]["fall"], 0.0)
        for e in ("rise", "fall"):
            self.assertGreater(r1["delay_fo4_ps"][e], r1["delay_ps"][e])
        # static power: corner VDD x the larger DUT supply current; per state too
        self.assertAlmostEqual(r1["power_uw"], b.vdd * r1["tail_ua"], places=9)
        self.assertAlmostEqual(r1["power_uw"], max(r1["dc"]["power_state1_uw"], r1["dc"]["power_state0_uw"]),
                               places=9)
        self.assertAlmostEqual(r1["dc"]["power_state1_uw"], b.vdd * r1["dc"]["tail_state1_ua"], places=9)
        # one stage's latency (source -> driver output) lies between nothing and two stages'
        self.assertGreater(r1["stage_latency_ps"], 0.0)
        self.assertLess(r1["stage_latency_ps"], r1["latency_ps"])
        kp = RUN / "kpex_form.spice"
        kp.write_text(kpex_form(cdl.read_text(), CELL))
        r2, _, _ = run_short(kp, RUN / "kpex", "spice")
        self.assertAlmostEqual(r2["swing_v"], r1["swing_v"], delta=1e-6 * r1["swing_v"])
        self.assertAlmostEqual(r2["tail_ua"], r1["tail_ua"], delta=1e-6 * r1["tail_ua"])
        for e in ("rise", "fall"):
            self.assertAlmostEqual(r2["delay_ps"][e], r1["delay_ps"][e], delta=1e-3)
            self.assertAlmostEqual(r2["delay_fo4_ps"][e], r1["delay_fo4_ps"][e], delta=1e-3)


if __name__ == "__main__":
    unittest.main()
