#!/usr/bin/env python3
"""The code-edge benches as commands: each bench's three parts searched side by side.

    python3 benches/edge_bench.py carry        signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
    python3 benches/edge_bench.py thresholds   SIGNOFF_DIR and SIGNOFF_CORNER
                                               (`signoff sim signoff/elmtap.toml carry`)

A bench's deck (benches/carry.sp, benches/thresholds.sp) searches two of its six edges, chosen by
the parameter part. This command writes the deck for parts 1, 2 and 3, each after the corner's
header and the cells' netlist, into part1/ to part3/ of the run folder, and runs the three at
once, one ngspice a run (one thread each). It then prints the figures of the three records
taken together (benches/carry_figures.py, benches/thresholds_figures.py): LSB_conv spans the
parts, and every edge is bracketed over all runs' conversions. A part takes about six
conversions, where one run of all six edges took fourteen or more, over the 25 minutes that a
run may take (docs/benches.md).

The carry bench at tt also runs the trim procedure (benches/trim.py, docs/trim.md) beside its
parts: the weights session over the 16 trim codes, then the code from the closed-loop carry
errors at the committed code, each side's moved by that code's change in the array's errors.

Exits non-zero, with no figure, when a run fails, a record is missing, cut short or garbled, or
a figure is not a finite number; "edge bench complete" is its last line otherwise.
"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import carry_figures  # noqa: E402
import edges  # noqa: E402
import thresholds_figures  # noqa: E402
import trim  # noqa: E402

BENCHES = {"carry": carry_figures, "thresholds": thresholds_figures}
HARNESS = "$ROOT/benches/converter_harness.sp"
PARTS = (1, 2, 3)


class BenchError(Exception):
    """The bench gives no figure: a run failed or its record does not serve."""


def deck_text(name, part, code=None):
    """benches/NAME.sp for one part: the converter's harness copied in (its d_cosim model names
    $ROOT, which ngspice reads only in an .include's path), the part's parameter after the deck's
    own, which it overrides, and a trim code likewise where one is given."""
    if part not in PARTS:
        raise ValueError(f"part is 1, 2 or 3, not {part!r}")
    text = (ROOT / f"benches/{name}.sp").read_text()
    harness = (ROOT / "benches/converter_harness.sp").read_text()
    if text.count(f".include {HARNESS}\n") != 1 or not text.rstrip().endswith("\n.end"):
        raise BenchError(f"benches/{name}.sp does not include the converter's harness once and end with .end")
    text = text.replace(f".include {HARNESS}\n", harness.rstrip("\n") + "\n")
    held = f"* this run's part of the edges\n.param part={part}\n"
    if code is not None:
        if not (isinstance(code, int) and 0 <= code <= 15):
            raise ValueError(f"a trim code is an integer 0..15, not {code!r}")
        held += f"* trim code {code} held here, after the committed one\n.param trim_code={code}\n"
    return text.rstrip()[: -len(".end")] + held + ".end\n"


def start(deck, log):
    out = open(log, "w")
    return subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT,
                            cwd=deck.parent), out


def finish(run, deck, log, allowed=()):
    """The log of a run started by start(); a non-zero exit, an error line or a failed measure
    (but the ALLOWED ones) raises BenchError."""
    process, out = run
    code = process.wait()
    out.close()
    text = Path(log).read_text(errors="replace")
    if code != 0:
        raise BenchError(f"ngspice exited {code} on {deck}; see {log}")
    if bad := trim.errors(text, allowed):
        raise BenchError(f"{deck}: {bad[0]}")
    return text


def records(name, folder, header, netlist, code=None, beside=None):
    """Run the parts of bench NAME at once (and the weights session, where given as beside =
    (deck, log), with them); return the merged record, and beside's log or None."""
    runs = []
    for part in PARTS:
        sub = folder / f"part{part}"
        sub.mkdir(exist_ok=True)
        (sub / "edges.txt").unlink(missing_ok=True)
        deck = sub / f"{name}.sp"
        deck.write_text(trim.compose(deck_text(name, part, code), header, netlist))
        runs.append((deck, sub / f"{name}.log"))
    started = [start(deck, log) for deck, log in runs]
    side = start(*beside) if beside else None
    failures, texts = [], []
    for run, (deck, log) in zip(started, runs):
        try:
            texts.append(finish(run, deck, log))
        except BenchError as why:
            failures.append(str(why))
    side_text = None
    if side:
        try:
            side_text = finish(side, *beside)
        except BenchError as why:
            failures.append(str(why))
    if failures:
        raise BenchError("; ".join(failures))
    parts = []
    for deck, _ in runs:
        record = deck.parent / "edges.txt"
        if not record.exists():
            raise BenchError(f"{deck} wrote no edges.txt")
        parts.append(edges.read(record.read_text(errors="replace")))
    return edges.merge(parts), side_text


def closed_loop_pick(table, committed, closed):
    """{code: (e_P, e_N)}: the closed loop's errors at the committed code, each side moved by the
    array's change from the committed code to this one; and the code of the smallest largest."""
    base = table[committed]
    moved = {code: (closed[0] + table[code][0] - base[0], closed[1] + table[code][1] - base[1])
             for code in trim.CODES}
    return moved, trim.pick(moved)


def environment():
    """(header, netlist, run folder) that signoff sets for a command bench."""
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{key}"] for key in ("HEADER", "NETLIST", "DIR"))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: the bench runs under signoff") from None
    return header, netlist, Path(folder)


def bench(name):
    header, netlist, folder = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    beside = None
    if name == "carry" and corner == "tt":
        committed = trim.committed_code()
        weights = folder / "trim_weights.sp"
        weights.write_text(trim.compose(trim.WEIGHTS_DECK.read_text(), header, netlist))
        beside = (weights, folder / "trim_weights.log")
    data, weights_log = records(name, folder, header, netlist, beside=beside)
    figures = BENCHES[name].figures(data)
    lines = [f"{key} = {value:.7g}" for key, value in figures.items()]
    if beside:
        table = trim.read_table(weights_log)
        widths = {code: figures[f"width_{code}_lsb"] for code in trim.CARRY_CODES}
        closed = trim.sides(widths)
        moved, chosen = closed_loop_pick(table, committed, closed)
        lines.append(f"trim procedure at {corner}: closed-loop carry errors at code {committed} (this "
                     f"run), e_P {closed[0]:+.4f} e_N {closed[1]:+.4f} LSB; each code's moved by the "
                     f"weights session's change")
        for code in trim.CODES:
            p, n = moved[code]
            wp, wn = table[code]
            lines.append(f"code {code}: P {p:+.4f} N {n:+.4f} largest {trim.largest(moved[code]):.4f} "
                         f"(weights session P {wp:+.4f} N {wn:+.4f})")
        lines += [f"chosen_code = {chosen}", f"committed_code = {committed}",
                  f"code_change = {chosen - committed}",
                  f"chosen_largest_error_lsb = {trim.largest(moved[chosen]):.4f}",
                  f"weights_only_code = {trim.pick(table)}", "trim procedure complete"]
    print("\n".join(lines))
    print("edge bench complete")


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        bench(argv[1])
    except (BenchError, edges.EdgeError, trim.TrimError, OSError) as error:
        print(f"edge_bench {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
