#!/usr/bin/env python3
"""The sine bench as a command: a part's four samples of the sine in two runs of two, side by
side.

    python3 benches/sine_bench.py     signoff sets SIGNOFF_PART (1 or 2: the row function_typical's
                                      at = {part = [1, 2]}), SIGNOFF_HEADER, SIGNOFF_NETLIST and
                                      SIGNOFF_DIR (`signoff sim signoff/elmtap.toml sine`)

benches/sine.sp converts two samples of the sine from a cold start, the second run's (the
parameter half) 4 us later in the sine. This command writes the deck for both halves of its part,
after the corner's header and the cells' netlist, into half1/ and half2/ of the run folder, and
runs them at once, one ngspice a run (one thread each). It prints the fit of the part's four
samples (benches/sine_figures.py combine(): fit_error_lsb, fit_gain, the codes).

Exits non-zero, with no figure, when a run fails (an error line, or a failed measure other than
the latch-split ones that the decisions' search expects), or a record is missing, incomplete or
garbled; "sine bench complete" is its last line otherwise.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import parts  # noqa: E402
import sine_figures  # noqa: E402

PARTS = (1, 2)


def bench():
    figures = sine_figures.combine(parts.halves("sine", PARTS))
    print("\n".join(f"{key} = {value:.6g}" for key, value in figures.items()))
    print("sine bench complete")


if __name__ == "__main__":
    sys.exit(parts.main("sine_bench", bench))
