"""The chain benches' decisions (numpy only, no kit): where a figure has settled along a chain of
copies, what a figure loses a copy at the end of a row, what each stage's output must carry, and
the fixed-step bisection of the data rate.

    settle(values, rel)              -> (stage, value)  first stage s >= 2 from which each stage is
                                        within rel of the one before it (|v_j - v_j-1| <= rel |v_j-1|
                                        for every j >= s); value = min(v_s .. v_N), the figure read
                                        from there on. (None, None) when the last stage is not.
    tail_loss(values, tail)          -> float   what a row's figure loses a copy over its last `tail`
                                        copies: (v_(N-tail) - v_N) / tail, N the last copy (a
                                        gain is a negative loss).
    stage_bits(bits, polarity, k)    -> list[int]   what stage k (1 = driven by the source) must
                                        carry: the source bits, complemented when polarity is -1
                                        and k is odd.
    rate_grid(lo, hi, steps)         -> float   the bisection's resolution (hi - lo) / 2^steps.
    bisect_rate(run, lo, hi, steps, first_two=False, ahead=False, known=None)
                                     -> (max_rate, trials)
        run(rates) -> {rate: passed} runs the given rates (several at once when it can). lo runs
        first (with the first midpoint when first_two: two runs at once); if lo fails the result
        is 0.0 and no other rate runs. Then exactly `steps` halvings of [lo, hi]: a passing
        midpoint becomes lo, a failing one hi. max_rate is the final lo: the highest rate seen
        to pass, within one grid step of the highest passing rate below hi (hi is never run: a
        cell that passes every step is reported as hi - one step, a lower bound). trials lists
        (rate, passed) of the bisection's own steps in the order judged. known: {rate: passed}
        already run (not run again). ahead: each midpoint runs together with the next rate
        the bisection needs if that midpoint fails (two at once; when it passes, that run is
        spare: in no trial). The verdicts, max_rate and trials are the same either way.
"""


def settle(values, rel):
    v = [float(x) for x in values]
    if len(v) < 2:
        raise ValueError("settle: at least two stages")
    if rel < 0:
        raise ValueError("settle: rel must be >= 0")
    s = None
    for j in range(len(v) - 1, 0, -1):          # 0-based j: stage j+1 against stage j
        if abs(v[j] - v[j - 1]) <= rel * abs(v[j - 1]):
            s = j
        else:
            break
    if s is None:
        return None, None
    return s + 1, min(v[s:])


def tail_loss(values, tail):
    v = [float(x) for x in values]
    if tail < 1 or len(v) < tail + 1:
        raise ValueError(f"tail_loss: {len(v)} copies, a tail of {tail}: at least tail + 1 copies")
    return (v[-1 - tail] - v[-1]) / tail


def stage_bits(bits, polarity, k):
    if polarity not in (1, -1):
        raise ValueError(f"polarity {polarity!r}: +1 or -1")
    if k < 1:
        raise ValueError("stage_bits: stages count from 1")
    flip = polarity < 0 and k % 2 == 1
    return [1 - b for b in bits] if flip else list(bits)


def rate_grid(lo, hi, steps):
    if not (0 < lo < hi) or steps < 0:
        raise ValueError(f"bisection bracket [{lo}, {hi}] with {steps} steps")
    return (hi - lo) / 2 ** steps


def bisect_rate(run, lo, hi, steps, first_two=False, ahead=False, known=None):
    rate_grid(lo, hi, steps)
    trials = []
    got = {float(r): bool(v) for r, v in (known or {}).items()}
    mid = 0.5 * (lo + hi)
    first = [lo, mid] if first_two and steps > 0 else [lo]
    new = [r for r in first if r not in got]
    if new:
        got.update(run(new))
    trials += [(r, bool(got[r])) for r in first]
    if not got[lo]:
        return 0.0, trials
    a, b = lo, hi
    for k in range(steps):
        m = 0.5 * (a + b)
        if m not in got:
            batch = [m]
            nxt = _next_if_fails(got, a, m, steps - k - 1) if ahead else None
            if nxt is not None:
                batch.append(nxt)
            got.update(run(batch))
        if m not in [r for r, _ in trials]:
            trials.append((m, bool(got[m])))
        if got[m]:
            a = m
        else:
            b = m
    return a, trials


def _next_if_fails(got, a, b, left):
    """The first rate not yet known on the bisection's path from [a, b] (b failing) within the
    `left` halvings that remain; None when that path needs no other run."""
    for _ in range(left):
        m = 0.5 * (a + b)
        if m not in got:
            return m
        if got[m]:
            a = m
        else:
            b = m
    return None
