"""The model's codes for the agree bench's inputs, from its own block simulations in that run.

benches/agree_figures.py calls codes() after each part of benches/agree.sp: the model's
parameters come from short runs of this run's netlist at its corner (the top node's weights and
alpha(V), the comparator's offsets at the decisions' common modes, hold droop, the decisions'
threshold shifts), noise off, the committed trim code; benches share no results (R3, R27).

The header. signoff writes $SIGNOFF_HEADER only for command benches; for a deck's post script
the variable names a file that is not there. The header of the deck that signoff ran in this
folder (run.sp: its lines before '.include cells.spice') is the same text, and is used then.
"""
import os
from pathlib import Path

from . import converter as cv
from .bench import committed_code, parameters
from .spice import ExtractionError, Run


def _environment():
    env = dict(os.environ)
    header = Path(env.get("SIGNOFF_HEADER", ""))
    if not header.is_file():
        folder = Path(env.get("SIGNOFF_DIR", "."))
        deck = folder / "run.sp"
        if not deck.is_file():
            raise ExtractionError(f"no header: neither {header} nor {deck} is there")
        lines = deck.read_text().split("\n")
        try:
            end = next(i for i, line in enumerate(lines) if line.strip().lower() == ".include cells.spice")
        except StopIteration:
            raise ExtractionError(f"{deck} has no '.include cells.spice' after its header") from None
        header = folder / "model_header.spice"
        header.write_text("\n".join(lines[1:end]) + "\n")
        env["SIGNOFF_HEADER"] = str(header)
    return env


def codes(inputs):
    """{K: model code} for {K: (vd, cm)}: noiseless, committed trim code."""
    run = Run(_environment())
    code0 = committed_code()
    p, _ = parameters(run, code0, pattern=False, with_noise=False)
    out = {}
    for k, (vd, cm) in inputs.items():
        out[k] = int(cv.convert(p, [cm + vd / 2], [cm - vd / 2], noise=False)[0])
    return out
