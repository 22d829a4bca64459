"""The model's codes for the agree bench's inputs, from its own block simulations in that run.

benches/agree_bench.py calls codes() after a part's runs of benches/agree.sp: the model's
parameters come from short runs of this run's netlist at its corner (the top node's weights and
alpha(V), the comparator's offsets at the decisions' common modes, hold droop, the decisions'
threshold shifts), noise off, the committed trim code; benches share no results (R3, R27).
"""
from . import converter as cv
from .bench import committed_code, parameters
from .spice import Run


def codes(inputs):
    """{K: model code} for {K: (vd, cm)}: noiseless, committed trim code."""
    run = Run()
    code0 = committed_code()
    p, _ = parameters(run, code0, pattern=False, with_noise=False)
    out = {}
    for k, (vd, cm) in inputs.items():
        out[k] = int(cv.convert(p, [cm + vd / 2], [cm - vd / 2], noise=False)[0])
    return out
