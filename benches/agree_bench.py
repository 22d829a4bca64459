#!/usr/bin/env python3
"""The agree bench as a command: a part's four DC inputs in two runs of two, side by side, then
the model's codes for the same inputs.

    python3 benches/agree_bench.py     signoff sets SIGNOFF_PART (1 to 4: the row model_agreement's
                                       at = {part = [1, 2, 3, 4]}), SIGNOFF_HEADER, SIGNOFF_NETLIST
                                       and SIGNOFF_DIR (`signoff sim signoff/elmtap.toml agree`)

benches/agree.sp converts two of a part's four inputs, chosen by the parameter half, from a cold
start. This command writes the deck for both halves, after the corner's header and the cells'
netlist, into half1/ and half2/ of the run folder and runs them at once, one ngspice a run (one
thread each); then the model's block simulations of this run's netlist give its codes for the
same four inputs (model/agree.py). It prints code_K and model_code_K for each input K, and
code_diff_lsb, the largest |model code - transistor code| of the four (benches/agree_figures.py).

Exits non-zero, with no figure, when a run fails (an error line, or a failed measure other than
the latch-split ones that the decisions' search expects), a record is missing, incomplete or
garbled, or a model simulation fails; "agree bench complete" is its last line otherwise.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import agree_figures  # noqa: E402
import parts  # noqa: E402
from model.agree import codes  # noqa: E402
from model.spice import ExtractionError  # noqa: E402

PARTS = (1, 2, 3, 4)


def bench():
    data = parts.halves("agree", PARTS)
    inputs = {}
    for d in data:
        agree_figures.figures(d)                    # refuse a garbled file before simulating
        inputs.update({int(v[2]): (v[0], v[1]) for v in d["input"].values()})
    try:
        model_codes = codes(inputs)
    except ExtractionError as e:
        raise parts.BenchError(f"model: {e}") from None
    figures = agree_figures.combine(data, model_codes)
    print("\n".join(f"{key} = {value}" for key, value in figures.items()))
    print("agree bench complete")


if __name__ == "__main__":
    sys.exit(parts.main("agree_bench", bench))
