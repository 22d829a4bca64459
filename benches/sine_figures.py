#!/usr/bin/env python3
"""Figures of the sine bench, from the conversions.txt that each run of benches/sine.sp writes
(combine(): benches/sine_bench.py takes a part's two runs together), or from one file:

    python3 benches/sine_figures.py [FILE]      (default: $SIGNOFF_DIR/conversions.txt)

Each sample's ideal value is the differential input at the end of its track, in LSB:
    x_n = A sin(2 pi f (t_n + t_off) + phase) / LSB
The least-squares line code = a x + b through the pairs (x_n, code_n) gives
    fit_error_lsb = max_n |code_n - (a x_n + b)|
printed with the line's gain a and the codes. It exits non-zero when the file is missing,
garbled or incomplete, when fewer than three samples are left to fit over the runs, or when the gain is not
within 0.5 .. 1.5 (a converter that does not convert).
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conversions import LSB, FigureError, check_complete, main  # noqa: E402


def figures(data):
    """The figures of one conversions file."""
    return combine([data])


def combine(runs):
    """The figures of several runs' files taken together (a part's two runs of two,
    benches/sine_bench.py), each run's samples at its own time offset; the codes are numbered on
    from the last run's."""
    xs, codes = [], []
    for data in runs:
        if data["sine"] is None:
            raise FigureError("no sine line")
        amp, freq, phase, t_off = data["sine"]
        conversions = len(data["code"])
        check_complete(data, conversions)
        for k in sorted(data["code"]):
            xs.append(amp * math.sin(2 * math.pi * freq * (data["sample"][k] + t_off) + phase) / LSB)
            codes.append(data["code"][k][1])
    if len(codes) < 3:
        raise FigureError(f"{len(codes)} conversions: too few to fit a line")
    x = np.array(xs)
    code = np.array(codes, dtype=float)
    if np.ptp(x) < 10:
        raise FigureError("the samples' ideal values span under 10 LSB: nothing to fit")
    a, b = np.polyfit(x, code, 1)
    if not 0.5 <= a <= 1.5:
        raise FigureError(f"fitted gain {a:.3f} code/LSB: the converter does not convert")
    out = {"fit_error_lsb": float(np.max(np.abs(code - (a * x + b)))), "fit_gain": float(a)}
    for k, c in enumerate(code, 1):
        out[f"code_{k}"] = int(c)
    return out


if __name__ == "__main__":
    main(figures, sys.argv)
