#!/usr/bin/env python3
"""Figures of the agree bench, from the conversions.txt that each run of benches/agree.sp writes
(combine(): benches/agree_bench.py takes a part's two runs together), or from one file:

    python3 benches/agree_figures.py [FILE]      (default: $SIGNOFF_DIR/conversions.txt)

Prints code_K = the transistors' code for each of this run's inputs, K being the input's number
among the sixteen; model_code_K, the model's code for the same input (noiseless, committed trim
code), its parameters taken from the model's own short block simulations of this run's netlist
at its corner (model/agree.py); and code_diff_lsb, the largest |model code - transistor code| over
the inputs (the row model_agreement holds the worst of the four parts). It exits non-zero
when the file is missing, garbled or incomplete, or when a model simulation fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conversions import FigureError, check_complete, main  # noqa: E402


def figures(data):
    inputs = data["input"]
    if not inputs or any(len(v) != 3 for v in inputs.values()):
        raise FigureError("no inputs, or an input line without 'vd cm K'")
    check_complete(data, len(inputs))
    out = {}
    for n in sorted(inputs):
        k = inputs[n][2]
        if k != int(k) or not 1 <= k <= 16 or f"code_{int(k)}" in out:
            raise FigureError(f"input {n}: K = {k} is not a new input number 1..16")
        out[f"code_{int(k)}"] = data["code"][n][1]
    return out


def compare(data, model_codes):
    """code_K, model_code_K and code_diff_lsb from the transistor codes and {K: model code}."""
    out = figures(data)
    diffs = []
    for n in sorted(data["input"]):
        k = int(data["input"][n][2])
        if k not in model_codes:
            raise FigureError(f"no model code for input {k}")
        out[f"model_code_{k}"] = model_codes[k]
        diffs.append(abs(model_codes[k] - out[f"code_{k}"]))
    out["code_diff_lsb"] = max(diffs)
    return out


def combine(runs, model_codes):
    """compare() over several runs' files (a part's two runs): each input's codes, and the
    largest |model code - transistor code| over all of them."""
    out, diffs = {}, []
    for data in runs:
        own = compare(data, model_codes)
        diffs.append(own.pop("code_diff_lsb"))
        if set(own) & set(out):
            raise FigureError("an input number in two runs")
        out.update(own)
    if not diffs:
        raise FigureError("no run")
    out["code_diff_lsb"] = max(diffs)
    return out


def with_model(data):
    figures(data)                                   # refuse a garbled file before simulating
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    from model.agree import codes
    from model.spice import ExtractionError
    inputs = {int(v[2]): (v[0], v[1]) for v in data["input"].values()}
    try:
        model_codes = codes(inputs)
    except ExtractionError as e:
        raise FigureError(f"model: {e}") from None
    return compare(data, model_codes)


if __name__ == "__main__":
    main(with_model, sys.argv, "{}")
