"""bench/prbs.py: the PRBS7 sequence and the PWL stimulus. No kit needed."""
import os
import pathlib
import sys
import unittest

for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "spec"))
import measure  # noqa: E402
import pitail_spec as spec  # noqa: E402
import prbs  # noqa: E402


def prbs_state_before(seed, n):
    """The LFSR state n steps before `seed` (the sequence is periodic: step it PERIOD - n times)."""
    s = seed
    for _ in range((prbs.PERIOD - n) % prbs.PERIOD):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
    return s


class Prbs7(unittest.TestCase):
    def test_period_and_balance(self):
        b = prbs.prbs7(3 * prbs.PERIOD, 1)
        self.assertEqual(b[:127], b[127:254])
        self.assertEqual(sum(b[:127]), 64)                     # 2^(n-1) ones, 2^(n-1)-1 zeros
        windows = {tuple((b + b)[i:i + 7]) for i in range(127)}
        self.assertEqual(len(windows), 127)                    # every non-zero 7-bit word once
        self.assertNotIn((0,) * 7, windows)

    def test_recurrence_x7_x6(self):
        b = prbs.prbs7(300, 0x55)
        for n in range(7, 300):
            self.assertEqual(b[n], b[n - 6] ^ b[n - 7])       # x^7 + x^6 + 1

    def test_spec_bits(self):
        s = spec.load()["bench"]
        b = prbs.spec_bits()
        n, lead = s["prbs_bits"] * s["prbs_periods"], s["prbs_lead_bits"]
        self.assertEqual(len(b), n + lead)
        self.assertEqual(b[lead:], prbs.prbs7(n, s["seed"]))
        # the lead bits are the sequence's own last bits: it runs on without a seam
        self.assertEqual(b[:lead], prbs.prbs7(n, s["seed"])[n - lead:])
        self.assertEqual(b, prbs.prbs7(lead + n, prbs_state_before(s["seed"], lead)))

    def test_zero_seed_refused(self):
        with self.assertRaises(ValueError):
            prbs.prbs7(10, 0)


class Pwl(unittest.TestCase):
    def wave(self, bits, ui, tr, hi=1.2, lo=0.8):
        pts = np.array(prbs.pwl_points(bits, ui, hi, lo, tr))
        return pts[:, 0], pts[:, 1]

    def test_crossings_on_bit_boundaries_and_levels(self):
        bits = prbs.spec_bits()[:40]
        b = spec.load()["bench"]
        for rate in (b["rate_lo_gbps"], 0.5 * (b["rate_lo_gbps"] + b["rate_hi_gbps"]), b["rate_hi_gbps"]):
            ui = 1000.0 / rate
            t, v = self.wave(bits, ui, spec.load()["bench"]["input_transition_ps"])
            tc, _ = measure.crossings(t, v, 1.0)
            want = [k * ui for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
            np.testing.assert_allclose(tc, want, atol=1e-6)
            self.assertLessEqual(v.max(), 1.2 + 1e-12)
            self.assertGreaterEqual(v.min(), 0.8 - 1e-12)
            self.assertTrue(np.all(np.diff(t) > 0))

    def test_transition_is_20_80(self):
        tr = 20.0
        t, v = self.wave([0, 1], 200.0, tr)
        t20 = measure.crossings(t, v, 0.8 + 0.2 * 0.4)[0][0]
        t80 = measure.crossings(t, v, 0.8 + 0.8 * 0.4)[0][0]
        self.assertAlmostEqual(t80 - t20, tr, places=9)

    def test_source_text(self):
        txt = prbs.diff_sources("s", "a", "b", [0, 1, 1, 0], 10.0, 1.2, 0.4)
        self.assertTrue(txt.startswith("Vsp a 0 PWL("))
        self.assertIn("\nVsn b 0 PWL(", txt)


if __name__ == "__main__":
    unittest.main()
