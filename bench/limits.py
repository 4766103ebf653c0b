"""The one checker of the bench gates: min/max limits from cells/<cell>/datasheet.toml and spec.

A limit is (figure, lo, hi, source); a value passes when lo <= value <= hi (a missing side is
open; both ends inclusive). A value that is missing (None) or not a finite number fails.

Datasheet keys, per corner table ([typ], [slow], ...):
    figure = [lo, hi]      both sides
    figure_min = x         lower side only
    figure_max = x         upper side only
Top-level keys that are not tables (cell, drive, polarity) are not limits. Any other form is an
error: no key of a datasheet is silently skipped. `polarity` is "non-inverting" (outp follows
inp on one stage) or "inverting"; any other value is an error (polarity_sign()).

Spec limits the benches use (figure names as the measured values are named in results.json):
    eye               >= bench.eye_min_fraction     (per data rate)
    indep_swing_rel   <= limits.indep_swing_rel     (|swing - I_tail R_D| / (I_tail R_D))
    indep_delay_rel   <= limits.indep_delay_rel     (primary vs second delay method)
    indep_slew_rel    <= limits.indep_slew_rel
    indep_cap_rel     <= limits.indep_cap_rel

Datasheet figures and the bench result they are compared with (figure_value()):
    swing_v -> swing_v, tail_ua -> tail_ua, delay_ps -> max(rise, fall) of delay_ps (the worse
    edge, fan-out one), fo4_delay_ps -> max(rise, fall) of delay_fo4_ps (fan-out four),
    power_uw -> power_uw (corner VDD x the larger DUT supply current), max_rate_gbps ->
    max_rate_gbps, area_um2 -> area_um2 (from the LEF, set by datasheet.py), delay_vs_unit ->
    delay_ps / delay_ps of spec bias.unit_cell at the same corner (set by datasheet.py with
    delay_vs_unit(); a drive above one states delay_vs_unit_max = 1: no slower than the unit),
    eye_loss -> eye_loss_at_max (what the eye loses a copy at the end of the row at the max rate).
NOT_FROM_ONE_RUN lists the figures that one bench run cannot give (run_bench leaves them out).
"""
import math
import pathlib
import sys
from dataclasses import dataclass

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "spec"))
import pitail_spec as spec  # noqa: E402

# figure -> (spec section, key, side)
SPEC_LIMITS = {
    "eye": ("bench", "eye_min_fraction", "min"),
    "indep_swing_rel": ("limits", "indep_swing_rel", "max"),
    "indep_delay_rel": ("limits", "indep_delay_rel", "max"),
    "indep_slew_rel": ("limits", "indep_slew_rel", "max"),
    "indep_cap_rel": ("limits", "indep_cap_rel", "max"),
}


# figures a single run_bench run does not hold (the LEF's area, a comparison with another cell)
NOT_FROM_ONE_RUN = ("area_um2", "delay_vs_unit")

POLARITIES = {"non-inverting": 1, "inverting": -1}


def polarity_sign(polarity):
    """+1 for "non-inverting", -1 for "inverting"; ValueError for anything else."""
    if not isinstance(polarity, str) or polarity not in POLARITIES:
        raise ValueError(f"polarity {polarity!r}: must be one of {sorted(POLARITIES)}")
    return POLARITIES[polarity]


def stated_polarity(cell):
    """The `polarity` of cells/<cell>/datasheet.toml (checked with polarity_sign())."""
    p = spec.cell_datasheet(cell).get("polarity")
    if p is None:
        raise ValueError(f"cells/{cell}/datasheet.toml states no polarity")
    polarity_sign(p)
    return p


@dataclass(frozen=True)
class Limit:
    figure: str
    lo: float | None
    hi: float | None
    source: str

    def ok(self, value):
        return check(self, value)


def check(limit, value):
    """True when value is a finite number within [lo, hi] (open sides ignored)."""
    if value is None or isinstance(value, bool):
        return False
    try:
        x = float(value)
    except (TypeError, ValueError):
        return False
    if not math.isfinite(x):
        return False
    if limit.lo is not None and x < limit.lo:
        return False
    if limit.hi is not None and x > limit.hi:
        return False
    return True


def parse_datasheet_table(table, source):
    """Limits of one corner table of a datasheet."""
    out = []
    for key, val in table.items():
        if isinstance(val, list):
            if len(val) != 2 or not all(isinstance(v, (int, float)) for v in val) or val[0] > val[1]:
                raise ValueError(f"{source}: {key} must be [lo, hi] with lo <= hi, got {val}")
            out.append(Limit(key, float(val[0]), float(val[1]), f"{source}.{key}"))
        elif isinstance(val, (int, float)) and not isinstance(val, bool) and key.endswith("_max"):
            out.append(Limit(key[:-4], None, float(val), f"{source}.{key}"))
        elif isinstance(val, (int, float)) and not isinstance(val, bool) and key.endswith("_min"):
            out.append(Limit(key[:-4], float(val), None, f"{source}.{key}"))
        else:
            raise ValueError(f"{source}: key {key} = {val!r} is not a limit form ([lo, hi], _min, _max)")
    return out


def datasheet_corners(cell):
    ds = spec.cell_datasheet(cell)
    return [k for k, v in ds.items() if isinstance(v, dict)]


def datasheet_limits(cell, corner):
    ds = spec.cell_datasheet(cell)
    if corner not in ds or not isinstance(ds[corner], dict):
        raise KeyError(f"{cell}: datasheet has no [{corner}] table")
    return parse_datasheet_table(ds[corner], f"cells/{cell}/datasheet.toml[{corner}]")


def spec_limits():
    s = spec.load()
    out = []
    for fig, (sec, key, side) in SPEC_LIMITS.items():
        v = float(s[sec][key])
        out.append(Limit(fig, v if side == "min" else None, v if side == "max" else None,
                         f"spec {sec}.{key}"))
    return out


def spec_limit(figure):
    for lim in spec_limits():
        if lim.figure == figure:
            return lim
    raise KeyError(figure)


def figure_value(results, figure):
    """The value of a datasheet figure in a results.json dict (None when not there)."""
    if figure == "eye_loss":
        return results.get("eye_loss_at_max")
    if figure in ("delay_ps", "fo4_delay_ps"):
        d = results.get("delay_ps" if figure == "delay_ps" else "delay_fo4_ps")
        if not d or d.get("rise") is None or d.get("fall") is None:
            return None
        return max(d["rise"], d["fall"])
    return results.get(figure)


def delay_vs_unit(results, unit_results):
    """delay_ps of one run / delay_ps of the unit cell's run at the same corner (None when
    either is missing)."""
    a = figure_value(results, "delay_ps")
    b = figure_value(unit_results or {}, "delay_ps")
    if a is None or b is None or b <= 0:
        return None
    return a / b


def check_results(results, limits):
    """[(limit, value, ok)] for each limit, the value taken with figure_value()."""
    return [(lim, figure_value(results, lim.figure), check(lim, figure_value(results, lim.figure)))
            for lim in limits]
