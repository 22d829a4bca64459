"""Runs of one converter deck side by side: a bench's parts, each the deck with its own values of
some parameters, after the corner's header and the cells' netlist, one ngspice run (one thread)
each, in a folder of its own. Used by benches/convert_bench.py, benches/agree_bench.py and
benches/sine_bench.py.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import conversions  # noqa: E402
import edge_bench  # noqa: E402
import trim  # noqa: E402

BenchError = edge_bench.BenchError
# the latch splits on lp or on ln: the measure of the other finds nothing in the last decision
ALLOWED = ("tl", "tn")


def deck_text(name, values):
    """benches/NAME.sp with each '.param KEY=1' line of VALUES set to its value, and the
    converter's harness copied in (its d_cosim model names $ROOT, which ngspice reads only in an
    .include's path)."""
    text = (ROOT / f"benches/{name}.sp").read_text()
    harness = (ROOT / "benches/converter_harness.sp").read_text()
    include = f".include {edge_bench.HARNESS}\n"
    if text.count(include) != 1:
        raise BenchError(f"benches/{name}.sp does not include the converter's harness once")
    text = text.replace(include, harness.rstrip("\n") + "\n")
    for key, value in values.items():
        line = re.compile(rf"(?m)^\.param {key}=1$")
        if len(line.findall(text)) != 1:
            raise BenchError(f"benches/{name}.sp does not set .param {key}=1 once")
        text = line.sub(f".param {key}={value}", text)
    return text


def run(name, folder, runs, allowed=()):
    """RUNS: {subfolder: {parameter: value}}. Writes and runs the deck for each at once; returns
    {subfolder: (its folder, its log's text)}. A run that fails (a non-zero exit, an error line,
    a failed measure other than the ALLOWED ones) raises BenchError, after every run has ended."""
    header, netlist = edge_bench.environment()[:2]
    decks = {}
    for sub, values in runs.items():
        where = Path(folder) / sub
        where.mkdir(exist_ok=True)
        (where / "conversions.txt").unlink(missing_ok=True)
        deck = where / f"{name}.sp"
        deck.write_text(trim.compose(deck_text(name, values), header, netlist))
        decks[sub] = (deck, where / f"{name}.log")
    started = {sub: edge_bench.start(*decks[sub]) for sub in runs}
    failures, out = [], {}
    for sub in runs:
        try:
            out[sub] = (decks[sub][0].parent, edge_bench.finish(started[sub], *decks[sub], allowed))
        except BenchError as why:
            failures.append(str(why))
    if failures:
        raise BenchError("; ".join(failures))
    return out


def halves(name, parts):
    """The two runs of a part (signoff's $SIGNOFF_PART, one of PARTS) of benches/NAME.sp, its
    parameter half 1 and 2, side by side in half1/ and half2/; each run's conversions.txt, read."""
    given = os.environ.get("SIGNOFF_PART", "")
    try:
        part = float(given)
    except ValueError:
        part = None
    if part not in parts:                  # `signoff sim --at part=1` gives "1.0", the rows "1"
        raise BenchError(f"SIGNOFF_PART is {given!r}, not one of {parts}")
    folder = edge_bench.environment()[2]
    done = run(name, folder, {f"half{h}": {"part": int(part), "half": h} for h in (1, 2)}, ALLOWED)
    return [conversions.load(where / "conversions.txt") for where, _ in done.values()]


def main(name, bench):
    """Run BENCH(); a run or record that does not serve prints its reason and exits 1."""
    try:
        bench()
    except (BenchError, conversions.FigureError, trim.TrimError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
