#!/usr/bin/env python3
"""Figures of the convert bench, from the conversions.txt that each run of benches/convert.sp
writes, taken together (combine(): benches/convert_bench.py), or from one file:

    python3 benches/convert_figures.py [FILE]      (default: $SIGNOFF_DIR/conversions.txt)

Prints, as "name = number":
  fit_error_lsb  largest |code - endpoint line| over every conversion, the first included. Each
                 conversion n is judged against the endpoint line of the others, through the
                 codes of the lowest and the highest input among them:
                     line_n(v) = c_lo + (c_hi - c_lo) (v - v_lo) / (v_hi - v_lo)
                 For a conversion between the extremes that is the endpoint line of the whole
                 run; the two extreme conversions are judged too, against the line through the
                 next ones (a plain endpoint line would pass them by construction).
  cm_swing_mv    largest excursion of the comparator's input common mode within one conversion:
                     max over conversions of (max_j cm_j - min_j cm_j), j its ten decisions
  cm_max_v       highest decision common mode among the conversions whose input common mode is
                 the highest of the bench (0.475 V in convert.sp)
  endpoint_gain  (c_hi - c_lo) / ((v_hi - v_lo) / LSB) over the whole run, and code_N for each
                 conversion.
  vref_ua_min, vref_ua_max, vrefh_ua_min, vrefh_ua_max
                 the mean current from Vref and from Vref/2 into the converter over each 2 us
                 period n (conversion n, its return and the next track), Q_n / 2 us, the least
                 and the largest over the periods 1 .. N-1 of each run; negative: the converter
                 pushes charge back into the source. For the datasheet; no row holds them.
It exits non-zero when a file is missing, garbled or incomplete (an input, a sample, a code and
ten decisions for each conversion, a reference charge for each period but a run's last), or when
the endpoint gain is not within 0.5 .. 1.5 code per LSB of input (a converter that does not
convert would otherwise fit its own flat line).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conversions import CONVERSION_S, LSB, FigureError, check_complete, main  # noqa: E402


def figures(data):
    """The figures of one conversions file."""
    return combine([data])


def combine(runs):
    """The figures of several runs' conversions files taken together (the convert bench's three
    runs of two, benches/convert_bench.py): each run is checked on its own, and its conversions
    are numbered on from the last run's."""
    inputs, codes, per, refq = {}, {}, {}, []
    for data in runs:
        own = data["input"]
        if not own or any(len(v) != 2 for v in own.values()):
            raise FigureError("no inputs, or an input line without 'vd cm'")
        own_per = check_complete(data, len(own))
        if sorted(own) != sorted(own_per):
            raise FigureError("input lines do not match the conversions")
        periods = list(range(1, len(own)))
        if not periods:
            raise FigureError("a run of one conversion has no reference period")
        if sorted(data["refq"]) != periods:
            raise FigureError("reference charge lines do not match the periods 1 .. N-1")
        base = len(inputs)
        for n in sorted(own):
            inputs[base + n] = own[n]
            codes[base + n] = data["code"][n][1]
            per[base + n] = own_per[n]
        refq += [data["refq"][n] for n in periods]
    v = {n: inputs[n][0] for n in inputs}
    lo = min(v, key=v.get)
    hi = max(v, key=v.get)
    if v[hi] <= v[lo]:
        raise FigureError("the inputs do not span a range")
    gain = (codes[hi] - codes[lo]) / ((v[hi] - v[lo]) / LSB)
    if not 0.5 <= gain <= 1.5:
        raise FigureError(f"endpoint gain {gain:.3f} code/LSB: the converter does not convert")

    def error(n):
        others = [k for k in inputs if k != n]
        a = min(others, key=v.get)
        b = max(others, key=v.get)
        if v[b] <= v[a]:
            raise FigureError("the inputs do not span a range without one of them")
        return abs(codes[n] - codes[a] - (codes[b] - codes[a]) * (v[n] - v[a]) / (v[b] - v[a]))

    if len(inputs) < 3:
        raise FigureError(f"{len(inputs)} conversions: each must be judged by a line through others")
    top_cm = max(cm for _, cm in inputs.values())
    out = {
        "fit_error_lsb": max(error(n) for n in inputs),
        "cm_swing_mv": 1e3 * max(max(c) - min(c) for c in per.values()),
        "cm_max_v": max(max(per[n]) for n in inputs if inputs[n][1] == top_cm),
        "endpoint_gain": gain,
    }
    for name, i in (("vref", 0), ("vrefh", 1)):
        current = [1e6 * q[i] / CONVERSION_S for q in refq]
        out[f"{name}_ua_min"] = min(current)
        out[f"{name}_ua_max"] = max(current)
    for n in sorted(codes):
        out[f"code_{n}"] = codes[n]
    return out


if __name__ == "__main__":
    main(figures, sys.argv)
