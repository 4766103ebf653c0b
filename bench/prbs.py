"""PRBS7 stimulus for the Pitail benches (and for the Verilog model's test bench).

Stable API -- other parts import these; keep names, arguments and results as they are:

    prbs7(nbits, seed)            -> list[int]   PRBS7 bits, x^7 + x^6 + 1, from a 7-bit seed
    spec_bits()                   -> list[int]   the bench sequence: spec bench.prbs_bits *
                                                 bench.prbs_periods bits from spec bench.seed,
                                                 after their own last bench.prbs_lead_bits bits
                                                 (one period's every pattern with its history)
    lead_bits()                   -> int         how many bits of spec_bits() are that lead-in
                                                 (spec bench.prbs_lead_bits): history for the
                                                 period, never judged by an eye
    full_ramp_ps(transition_ps)   -> float       0-100 % length of a linear edge whose 20-80 %
                                                 time is transition_ps
    pwl_points(bits, ui_ps, v_hi, v_lo, transition_ps, t0_ps=0.0)
                                  -> list[(t_ps, v)]  exact piecewise-linear waveform: bit k
                                                 holds from t0 + k*ui to t0 + (k+1)*ui; each
                                                 change is a linear ramp centred on the bit
                                                 boundary (so the 50 % crossing is on it)
    pwl_source(name, node, points, ref="0") -> str   one ngspice PWL voltage source
    diff_sources(name, node_p, node_n, bits, rate_gbps, vdd, swing, transition_ps=None,
                 t0_ps=0.0, ref="0")
                                  -> str   two sources V<name>p, V<name>n: node_p at VDD for a 1
                                           and VDD - swing for a 0, node_n the complement.
                                           transition_ps defaults to spec bench.input_transition_ps.

LFSR convention (Fibonacci form): state s holds 7 bits, s != 0; each step
    b = ((s >> 6) ^ (s >> 5)) & 1;   s = ((s << 1) | b) & 0x7f;   emit b.
The sequence has period 127. With seed 0x7f the first bits are 0 0 0 0 0 0 1.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "spec"))
import pitail_spec as spec  # noqa: E402

PERIOD = 127
RAMP_LO, RAMP_HI = 0.2, 0.8   # the transition time is the 20-80 % time


def prbs7(nbits, seed):
    s = int(seed) & 0x7F
    if s == 0:
        raise ValueError("prbs7: the seed must be a non-zero 7-bit value")
    bits = []
    for _ in range(int(nbits)):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        bits.append(b)
    return bits


def spec_bits():
    b = spec.load()["bench"]
    seq = prbs7(b["prbs_bits"] * b["prbs_periods"], b["seed"])
    lead = lead_bits()
    # the sequence is periodic: its last `lead` bits run straight into its first
    return seq[len(seq) - lead:] + seq


def lead_bits():
    b = spec.load()["bench"]
    n = int(b["prbs_bits"]) * int(b["prbs_periods"])
    lead = b["prbs_lead_bits"]
    if isinstance(lead, bool) or not isinstance(lead, int) or not 0 <= lead <= n:
        raise ValueError(f"spec bench.prbs_lead_bits {lead!r}: a whole number 0 .. {n}")
    return lead


def full_ramp_ps(transition_ps):
    return transition_ps / (RAMP_HI - RAMP_LO)


def pwl_points(bits, ui_ps, v_hi, v_lo, transition_ps, t0_ps=0.0):
    """Exact PWL of the bit stream: the sum of clamped linear ramps, evaluated at every break.

    Ramps longer than a bit overlap and add up (the waveform then does not reach the rails):
    this is exact for any rate, not only when the ramp fits in a bit.
    """
    if not bits:
        raise ValueError("pwl_points: no bits")
    tr = full_ramp_ps(transition_ps)
    amp = v_hi - v_lo
    v0 = v_hi if bits[0] else v_lo
    edges = []   # (centre time, +1 / -1)
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            edges.append((t0_ps + k * ui_ps, 1 if bits[k] else -1))
    breaks = {0.0, t0_ps + len(bits) * ui_ps}
    for tc, _ in edges:
        breaks.add(tc - tr / 2)
        breaks.add(tc + tr / 2)
    # breaks closer than a femtosecond are one break (ramps that meet end to end)
    breaks = sorted({round(t, 9) for t in breaks if t >= 0.0})

    def value(t):
        v = v0
        for tc, sgn in edges:
            x = (t - (tc - tr / 2)) / tr
            v += sgn * amp * min(1.0, max(0.0, x))
        return v

    pts = [(t, value(t)) for t in breaks]
    # drop points that lie on the straight line between their neighbours (same value runs)
    out = [pts[0]]
    for i in range(1, len(pts) - 1):
        if not (abs(pts[i][1] - out[-1][1]) < 1e-15 and abs(pts[i + 1][1] - pts[i][1]) < 1e-15):
            out.append(pts[i])
    out.append(pts[-1])
    return out


def pwl_source(name, node, points, ref="0"):
    body = " ".join(f"{t:.10g}p {v:.9g}" for t, v in points)
    # wrap long lines with SPICE continuations
    words, lines, cur = body.split(" "), [], ""
    for i in range(0, len(words), 2):
        pair = words[i] + " " + words[i + 1]
        if len(cur) + len(pair) > 100:
            lines.append(cur)
            cur = ""
        cur = (cur + " " + pair).strip()
    lines.append(cur)
    return f"V{name} {node} {ref} PWL(\n+ " + "\n+ ".join(lines) + " )"


def diff_sources(name, node_p, node_n, bits, rate_gbps, vdd, swing, transition_ps=None,
                 t0_ps=0.0, ref="0"):
    if transition_ps is None:
        transition_ps = spec.load()["bench"]["input_transition_ps"]
    ui = 1000.0 / rate_gbps
    p = pwl_points(bits, ui, vdd, vdd - swing, transition_ps, t0_ps)
    n = pwl_points([1 - b for b in bits], ui, vdd, vdd - swing, transition_ps, t0_ps)
    return pwl_source(name + "p", node_p, p, ref) + "\n" + pwl_source(name + "n", node_n, n, ref)
