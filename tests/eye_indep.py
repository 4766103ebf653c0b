"""An eye reader and a PRBS row deck written apart from the benches' code, from what the README
states of the max-rate bench (its bench conditions), for tests/test_eye_independent.py.

Nothing here imports bench/measure.py, bench/prbs.py or bench/run_bench.py: the bits come from
the PRBS7 recurrence x[n] = x[n-7] xor x[n-6] started from the spec's seed, the waveforms are
read from ngspice's own `wrdata` columns, and each copy's eye is found by scanning the sampling
instant over the whole run (no latency from the benches): at the right alignment every judged bit
has the sign it must carry, at any other a PRBS bit is wrong and the opening is negative.

    prbs7_bits(seed, n)           the first n bits of PRBS7 x^7 + x^6 + 1 from a 7-bit seed
    stream(spec)                  (bits, lead): the spec's period after its own last lead bits
    read_columns(path)            {name: array} of a wrdata file (first column time, in ps)
    copy_eye(t, v, want, ui, first, swing, step)
                                  {eye, at_ps}: max over sampling instants of the smallest
                                  opening (2 b - 1) v / swing over bits first.. of want
    row_eyes(cols, bits, lead, ui, swing, polarity, copies, step)
                                  each copy's eye, copy 1 first
    tail_loss(eyes, tail)         (eyes[-1 - tail] - eyes[-1]) / tail
    row_deck(...)                 the deck of a row of copies fed by an ideal differential source
"""
import pathlib
import re

import numpy as np


def prbs7_bits(seed, n):
    seed = int(seed)
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed {seed}: 1 .. 127")
    x = [(seed >> (6 - i)) & 1 for i in range(7)]     # the register, oldest bit first
    for _ in range(n):
        x.append(x[-7] ^ x[-6])
    return x[7:]


def stream(s):
    b = s["bench"]
    period = prbs7_bits(b["seed"], int(b["prbs_bits"]) * int(b["prbs_periods"]))
    lead = int(b["prbs_lead_bits"])
    return period[len(period) - lead:] + period, lead


def read_columns(path):
    lines = pathlib.Path(path).read_text().splitlines()
    names = lines[0].split()
    data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names, rows of {data.shape}")
    cols = {n.lower(): data[:, i] for i, n in enumerate(names)}
    t = cols.pop(names[0].lower()) * 1e12
    keep = np.concatenate(([True], np.diff(t) > 0))
    out = {k: v[keep] for k, v in cols.items()}
    out["t"] = t[keep]
    return out


def copy_eye(t, v, want, ui, first, swing, step):
    """The opening over bits first.. of want at the best sampling instant. Instants: bit centres
    plus a lag scanned from 0 to the end of the run on a grid of `step` ps, then refined to
    step / 20 around the best."""
    want = np.asarray(want[first:], int)
    sgn = 2 * want - 1
    centres = (first + np.arange(len(want)) + 0.5) * ui
    last = t[-1] - centres[-1]
    if last <= 0:
        raise ValueError("copy_eye: the run ends before the last judged bit")

    def opening(lags):
        ts = centres[None, :] + lags[:, None]
        return np.min(sgn[None, :] * np.interp(ts, t, v), axis=1)

    lags = np.arange(0.0, last, step)
    op = opening(lags)
    k = int(np.argmax(op))
    fine = np.clip(np.arange(lags[k] - step, lags[k] + step, step / 20.0), 0.0, last)
    of = opening(fine)
    j = int(np.argmax(of))
    return {"eye": float(of[j] / swing), "at_ps": float(fine[j])}


def row_eyes(cols, bits, lead, ui, swing, polarity, copies, step, p="p{}", n="n{}"):
    eyes = []
    for k in range(1, copies + 1):
        flip = polarity < 0 and k % 2 == 1
        want = [1 - x for x in bits] if flip else list(bits)
        v = cols[p.format(k)] - cols[n.format(k)]
        eyes.append(copy_eye(cols["t"], v, want, ui, lead, swing, step)["eye"])
    return eyes


def tail_loss(eyes, tail):
    if len(eyes) < tail + 1:
        raise ValueError(f"tail_loss: {len(eyes)} eyes, a tail of {tail}")
    return (eyes[-1 - tail] - eyes[-1]) / tail


def pwl(bits, ui, hi, lo, edge_2080):
    """Points of a source holding bit k from k ui to (k + 1) ui, each change a linear ramp of
    20-80 % time edge_2080 centred on the boundary."""
    ramp = edge_2080 / 0.6
    if ramp >= ui:
        raise ValueError(f"pwl: a ramp of {ramp:.1f} ps does not fit a bit of {ui:.1f} ps")
    lvl = [hi if b else lo for b in bits]
    pts = [(0.0, lvl[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            pts += [(k * ui - ramp / 2, lvl[k - 1]), (k * ui + ramp / 2, lvl[k])]
    pts.append((len(bits) * ui + ui, lvl[-1]))
    return pts


def mos_line(cdl_text, name):
    """The MOS line `name` of a CDL: (model, {w, l, ng, m})."""
    text = re.sub(r"\n\+", " ", cdl_text)
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0].upper() == name.upper():
            params = dict(x.split("=", 1) for x in f[1:] if "=" in x)
            model = [x for x in f[1:] if "=" not in x][4]
            return model, {k.lower(): v for k, v in params.items()}
    raise ValueError(f"no device {name} in the CDL")


def row_deck(title, cell_file, cell, ports, corner, vdd, iref_ua, ref_model, ref_params, bits,
             ui, hi, lo, edge_2080, copies, tstop, max_step):
    """A row: source -> copies 1..copies -> one more copy -> its load; vbias from a diode-connected
    device (ref_model, ref_params) fed iref_ua from VDD; outputs x<k>p / x<k>n (0: the source)."""
    def inst(name, ip, in_, op, on):
        conn = {"inp": ip, "inn": in_, "outp": op, "outn": on, "vbias": "vb", "vdd": "vdd",
                "vss": "0", "sub": "0", "sub!": "0", "vsubs": "0"}
        return f"X{name} " + " ".join(conn[p.lower()] for p in ports) + f" {cell}"
    lines = [f"* {title}",
             f".lib cornerMOSlv.lib {corner['mos']}",
             f".lib cornerRES.lib {corner['res']}",
             f".temp {corner['temp']}",
             ".option num_threads=1",
             f".include {cell_file}",
             f"Vdd vdd 0 {vdd}",
             f"Iref vdd vb {iref_ua}u",
             f"Xref vb vb 0 0 {ref_model} " + " ".join(f"{k}={v}" for k, v in ref_params.items())]
    for s, lvl in (("p", (hi, lo)), ("n", (lo, hi))):
        pts = pwl(bits, ui, *lvl, edge_2080)
        lines.append(f"V{s}src x0{s} 0 PWL(" + " ".join(f"{t:.4f}p {v:.6f}" for t, v in pts) + ")")
    for k in range(1, copies + 2):
        lines.append(inst(f"c{k}", f"x{k - 1}p", f"x{k - 1}n", f"x{k}p", f"x{k}n"))
    lines.append(inst("load", f"x{copies + 1}p", f"x{copies + 1}n", "ldp", "ldn"))
    vecs = " ".join(f"v(x{k}{s})" for k in range(copies + 1) for s in "pn")
    lines += [".option klu", f".tran 0.5p {tstop:.3f}p 0 {max_step:.4f}p", f".save {vecs}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata tran.txt {vecs}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"
