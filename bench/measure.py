"""Waveform measurements of the benches (numpy only, no kit): crossings, delays, eye.

Times in ps, voltages in V. Waveforms are sampled (t, v) arrays as ngspice writes them;
between samples they are taken as linear.

Two delay methods, meant to disagree when one of them is wrong:
  diff_delays()  primary: DUT input differential zero crossing -> next DUT output differential
                 zero crossing in the direction the polarity gives (the same for +1, the
                 opposite for -1, either for 0); an edge is "rise" when the output differential
                 goes up.
  se_delays()    second: single-ended crossings of each wire's own static mid-level; the edge
                 time of a pair is the mean of its two wires' crossings; an edge is "rise" when
                 the single-ended outp goes up (found from outp alone, not from the difference).
  xcorr_delay()  third, for the mean only: the lag that maximises the cross-correlation of the
                 input and output differential waveforms of a PRBS run.
"""
import os

for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")     # numpy on one thread: the machine is shared

import numpy as np  # noqa: E402


def crossings(t, v, level=0.0, direction=0):
    """Times where v crosses level; direction +1 rising only, -1 falling only, 0 both.

    Returns (times, directions) as arrays."""
    t = np.asarray(t, float)
    d = np.asarray(v, float) - level
    s = np.sign(d)
    # a sample exactly on the level belongs to the side it leaves to
    for i in range(len(s)):
        if s[i] == 0:
            s[i] = s[i - 1] if i > 0 else (np.sign(d[np.nonzero(d)[0][0]]) if np.any(d) else 1)
    idx = np.nonzero(s[1:] != s[:-1])[0]
    if len(idx) == 0:
        return np.array([]), np.array([], int)
    d0, d1 = d[idx], d[idx + 1]
    frac = np.where(d1 != d0, d0 / (d0 - d1), 0.0)
    tc = t[idx] + frac * (t[idx + 1] - t[idx])
    dirs = np.where(s[idx + 1] > 0, 1, -1)
    if direction:
        keep = dirs == direction
        return tc[keep], dirs[keep]
    return tc, dirs


def _pair_edges(t_in, d_in, t_out, d_out, polarity=1):
    """For each input crossing, the first output crossing after it and before the next input
    crossing, in the input's direction times polarity (+1 the same, -1 the opposite, 0 either).
    Returns (rise delays, fall delays) by output direction."""
    if polarity not in (1, -1, 0):
        raise ValueError(f"polarity {polarity!r}: +1, -1 or 0")
    rise, fall = [], []
    for i, (ti, di) in enumerate(zip(t_in, d_in)):
        t_next = t_in[i + 1] if i + 1 < len(t_in) else np.inf
        cand = [(to, do) for to, do in zip(t_out, d_out)
                if ti < to < t_next and (polarity == 0 or do == polarity * di)]
        if not cand:
            continue
        to, do = cand[0]
        (rise if do > 0 else fall).append(to - ti)
    return rise, fall


def diff_delays(t, in_p, in_n, out_p, out_n, polarity=1):
    """Primary method. Returns dict rise, fall (lists of ps, one per edge)."""
    vin = np.asarray(in_p) - np.asarray(in_n)
    vout = np.asarray(out_p) - np.asarray(out_n)
    ti, di = crossings(t, vin, 0.0)
    to, do = crossings(t, vout, 0.0)
    rise, fall = _pair_edges(ti, di, to, do, polarity)
    return {"rise": rise, "fall": fall}


def _pair_times(t, a, b, level_a, level_b):
    """Edge times of a differential pair from single-ended crossings: for each crossing of a
    (its direction tells the edge), the nearest opposite crossing of b; the edge time is the
    mean of the two. Returns (times, directions of a)."""
    ta, da = crossings(t, a, level_a)
    tb, db = crossings(t, b, level_b)
    times, dirs = [], []
    for x, dx in zip(ta, da):
        opp = tb[db == -dx]
        if len(opp) == 0:
            continue
        y = opp[np.argmin(np.abs(opp - x))]
        times.append(0.5 * (x + y))
        dirs.append(dx)
    return np.array(times), np.array(dirs, int)


def se_delays(t, in_p, in_n, out_p, out_n, mid_in, mid_out, polarity=1):
    """Second method: mid_in = (mid-level of in_p, mid-level of in_n), mid_out the same for the
    outputs (each wire's own static (high + low) / 2). Returns dict rise, fall (ps)."""
    ti, di = _pair_times(t, in_p, in_n, mid_in[0], mid_in[1])
    to, do = _pair_times(t, out_p, out_n, mid_out[0], mid_out[1])
    rise, fall = _pair_edges(ti, di, to, do, polarity)
    return {"rise": rise, "fall": fall}


def xcorr_delay(t, vin, vout, dt, max_lag_ps):
    """Lag (ps) of vout behind vin that maximises their cross-correlation, searched on a
    uniform grid of step dt from 0 to max_lag_ps, refined by a parabola through the peak."""
    t = np.asarray(t, float)
    tg = np.arange(t[0], t[-1], dt)
    a = np.interp(tg, t, vin)
    b = np.interp(tg, t, vout)
    a = a - a.mean()
    b = b - b.mean()
    nlag = int(max_lag_ps / dt)
    n = len(tg) - nlag
    c = np.array([np.dot(a[:n], b[k:k + n]) for k in range(nlag + 1)])
    k = int(np.argmax(c))
    if 0 < k < nlag:
        y0, y1, y2 = c[k - 1], c[k], c[k + 1]
        den = y0 - 2 * y1 + y2
        off = 0.5 * (y0 - y2) / den if den != 0 else 0.0
    else:
        off = 0.0
    return (k + off) * dt


def eye(t, vdiff, bits, ui_ps, t0_ps, latency_ps, swing, phase_step_ps, first=0):
    """Sample vdiff at bit centres t0 + (k + 1/2) ui + latency + phase, for phases from -ui/2 to
    +ui/2 in steps of phase_step_ps. Bit k holds from t0 + k ui; only bits k >= first are judged
    (those before are the stream's lead-in, history for the judged ones). At each phase: the
    judged bits decoded (vdiff > 0 is a 1) and the opening min_k (2 b_k - 1) vdiff(t_k) / swing
    over them (negative when a bit is wrong).

    Returns dict: centre {eye, bits_ok, bits}, best {eye, bits_ok, bits, phase_ps}; bits are the
    judged bits, decoded."""
    t = np.asarray(t, float)
    v = np.asarray(vdiff, float)
    b = np.asarray(bits, int)
    if not 0 <= int(first) < len(b):
        raise ValueError(f"eye: first judged bit {first} of {len(b)} bits")
    k = np.arange(int(first), len(b))
    b = b[k]
    sgn = 2 * b - 1
    nstep = int(np.floor((ui_ps / 2) / phase_step_ps))
    phases = np.arange(-nstep, nstep + 1) * phase_step_ps

    def at(phase):
        ts = t0_ps + (k + 0.5) * ui_ps + latency_ps + phase
        if ts[-1] > t[-1] or ts[0] < t[0]:
            raise ValueError("eye: sampling instants outside the simulated time")
        vs = np.interp(ts, t, v)
        dec = (vs > 0).astype(int)
        return {"eye": float(np.min(sgn * vs) / swing), "bits_ok": bool(np.all(dec == b)),
                "bits": dec.tolist(), "phase_ps": float(phase)}

    centre = at(0.0)
    best = max((at(p) for p in phases), key=lambda r: r["eye"])
    return {"centre": centre, "best": best}


def rel_err(measured, reference):
    return abs(measured - reference) / abs(reference)
