#!/usr/bin/env python3
"""The convert bench as a command: its six DC inputs in three runs of two, side by side.

    python3 benches/convert_bench.py      signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST and
                                          SIGNOFF_DIR (`signoff sim signoff/elmtap.toml convert`)

benches/convert.sp converts two of its six inputs, chosen by the parameter part, from a cold
start. This command writes the deck for parts 1, 2 and 3, each after the corner's header and the
cells' netlist, into part1/ to part3/ of the run folder, and runs the three at once, one ngspice a
run (one thread each): about 6 minutes of the whole converter where one run of six conversions
took 16 (docs/benches.md). It then prints the figures of the three runs' conversions taken
together (benches/convert_figures.py combine(): fit_error_lsb, cm_swing_mv, cm_max_v, the
endpoint gain, the codes, the reference currents) and, of the runs' own extremes, the lowest
top_min_v and lsb_min_v, the highest top_max_v and lsb_max_v, and the largest rail_excursion_mv.

Exits non-zero, with no figure, when a run fails (an error line, or a failed measure other than
the latch-split ones that the decisions' search expects), a record is missing, incomplete or
garbled, or a figure is not a finite number; "convert bench complete" is its last line otherwise.
"""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import conversions  # noqa: E402
import convert_figures  # noqa: E402
import parts  # noqa: E402

PARTS = (1, 2, 3)
EXTREMES = {"top_min_v": min, "lsb_min_v": min, "top_max_v": max, "lsb_max_v": max,
            "rail_excursion_mv": max}


def extremes(text, where):
    """The deck's own figures (EXTREMES) from a run's log, each printed once."""
    found = {}
    for name in EXTREMES:
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(values) != 1:
            raise parts.BenchError(f"{where}: {name} printed {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise parts.BenchError(f"{where}: {name} = {values[0]} is not a number") from None
    return found


def bench():
    folder = parts.edge_bench.environment()[2]
    done = parts.run("convert", folder, {f"part{p}": {"part": p} for p in PARTS}, parts.ALLOWED)
    data = [conversions.load(where / "conversions.txt") for where, _ in done.values()]
    figures = convert_figures.combine(data)
    own = [extremes(text, where) for where, text in done.values()]
    for name, pick in EXTREMES.items():
        figures[name] = pick(o[name] for o in own)
    bad = [name for name, value in figures.items() if not math.isfinite(float(value))]
    if bad:
        raise parts.BenchError(f"figure {bad[0]} is not a number")
    print("\n".join(f"{key} = {value:.6g}" for key, value in figures.items()))
    print("convert bench complete")


if __name__ == "__main__":
    sys.exit(parts.main("convert_bench", bench))
