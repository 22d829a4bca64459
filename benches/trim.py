#!/usr/bin/env python3
"""The trim procedure as a command bench: find the bridge trim code at the run's corner (tt).

    python3 benches/trim.py                 the bench (signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST
                                            and SIGNOFF_DIR; `signoff sim signoff/elmtap.toml trim`)
    python3 benches/trim.py --table LOG     the pick alone, from a weights session's log

1. One ngspice session over the 16 trim codes (benches/trim_weights.sp after the corner's header
   and the cells' netlist, the extracted array): each side's carry error at the 64j transitions,
   e(code) = 32 (w(b5) - w(b4..b0)) / w(b5) - 1 LSB.
2. The code with the smallest largest error, max(|e_P|, |e_N|); of equal ones the lowest code.
3. One run of the converter's carry deck (benches/carry.sp, the chosen code held as a parameter
   after the committed one): the code edges at the carries found where the running converter's
   decisions flip, and from its record (benches/carry_figures.py) the widths of codes 63, 64, 959
   and 960 and carry_error_lsb, the largest |width - 1| of the four. Each side's carry error as
   the closed loop gives it, e_P = (w(63) + w(959)) / 2 - 1 and e_N = (w(64) + w(960)) / 2 - 1
   (each side's LSB sub-array once shifted and once not), beside the weights session's at the
   chosen code, and the larger difference, closed_loop_vs_weights_lsb: whether the faster
   reading that picks the code agrees with the closed loop.

Prints each code's errors, chosen_code, committed_code (trim/trim_code.sp), code_change (chosen
minus committed), chosen_largest_error_lsb, the confirming run's widths, both sides' errors both
ways, carry_error_lsb and closed_loop_vs_weights_lsb, and last "trim procedure complete". Writes
only into SIGNOFF_DIR. Exits non-zero, with no figure, when a simulation fails, a line is missing
or garbled, or a figure is not a finite number.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import carry_figures  # noqa: E402
import edges  # noqa: E402

CODES = range(16)
WEIGHTS_DECK = ROOT / "benches/trim_weights.sp"
COMMITTED = ROOT / "trim/trim_code.sp"
CARRY_DECK = ROOT / "benches/carry.sp"
HARNESS = "$ROOT/benches/converter_harness.sp"
CARRY_CODES = [64, 959, 63, 960]
# ngspice's lines that make a run worthless (as signoff reads them), and its failed measures
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|Message: .*(failed to|cannot open|mismatched)",
                   re.I | re.M)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)|"
                    r"^(\w+) *= +failed *$", re.I | re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TrimError(Exception):
    """The procedure can't give a code: a simulation failed or its output is not complete."""


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise TrimError(f"{what}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{what} is {value}")
    return value


def failed_measures(text):
    return [next(name for name in match.groups() if name).lower() for match in FAILED.finditer(text)]


def errors(text, allowed=()):
    """The error lines of an ngspice log, and its failed measures other than the allowed ones."""
    found = [line.strip() for line in text.splitlines()
             if ERROR.search(line) and not FAILED.search(line)]
    found += [f"measure {name} failed" for name in failed_measures(text) if name not in allowed]
    return found


def read_table(text):
    """{code: (error P, error N)} from a weights session's log; every code once, each read good."""
    if bad := errors(text):
        raise TrimError(f"the weights session failed: {bad[0]}")
    table = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "trim_table":
            continue
        if len(words) != 5:
            raise TrimError(f"garbled line in the weights session: '{line.strip()}'")
        code = int(number(words[1], "a code"))
        if code not in CODES or code in table:
            raise TrimError(f"code {words[1]} out of range or twice in the weights session")
        if number(words[4], f"code {code}'s read flag") != 1:
            raise TrimError(f"code {code}: a top-plate read was not a voltage")
        table[code] = (number(words[2], f"code {code}, P"), number(words[3], f"code {code}, N"))
    if not re.search(r"(?m)^trim_table_end 16\s*$", text):
        raise TrimError("the weights session did not finish (no 'trim_table_end 16')")
    if missing := [code for code in CODES if code not in table]:
        raise TrimError(f"the weights session gave no errors at codes {missing}")
    return table


def largest(errors_pn):
    return max(abs(errors_pn[0]), abs(errors_pn[1]))


def pick(table):
    """The code with the smallest largest error of the two sides; the lowest of equal ones."""
    if sorted(table) != list(CODES):
        raise TrimError("the table needs each of the 16 codes once")
    return min(CODES, key=lambda code: (largest(table[code]), code))


def committed_code(path=COMMITTED):
    """The code that trim/trim_code.sp holds: one '.param trim_code=N' line, N in 0..15."""
    found = re.findall(r"(?m)^\.param\s+trim_code\s*=\s*(\S+)\s*$", Path(path).read_text())
    if len(found) != 1 or not re.fullmatch(r"\d+", found[0]) or int(found[0]) not in CODES:
        raise TrimError(f"{path} holds no single '.param trim_code=N' with N in 0..15")
    return int(found[0])


def read_carry(log, record):
    """(carry_error_lsb, {code: width}) of a carry run: its ngspice log must hold no error and no
    failed measure, and its record (edges.txt) give the figures (benches/carry_figures.py)."""
    if bad := errors(log):
        raise TrimError(f"the carry run failed: {bad[0]}")
    try:
        figures = carry_figures.figures(edges.read(record))
    except edges.EdgeError as why:
        raise TrimError(f"the carry run's record: {why}") from None
    widths = {code: number(str(figures[f"width_{code}_lsb"]), f"code {code}'s width") for code in CARRY_CODES}
    return number(str(figures["carry_error_lsb"]), "carry_error_lsb"), widths


def sides(widths):
    """Each side's carry error from the closed loop's widths: (e_P, e_N)."""
    return (widths[63] + widths[959]) / 2 - 1, (widths[64] + widths[960]) / 2 - 1


def carry_deck(code):
    """benches/carry.sp holding the given code: the converter's harness copied in (its d_cosim
    model names $ROOT, which ngspice reads only in an .include's path) and the code's parameter
    after the committed one's, which it overrides."""
    if not (isinstance(code, int) and 0 <= code <= 15):
        raise ValueError(f"a trim code is an integer 0..15, not {code!r}")
    text = CARRY_DECK.read_text()
    harness = (ROOT / "benches/converter_harness.sp").read_text()
    if text.count(f".include {HARNESS}\n") != 1 or not text.rstrip().endswith("\n.end"):
        raise TrimError("benches/carry.sp does not include the converter's harness once and end with .end")
    text = text.replace(f".include {HARNESS}\n", harness.rstrip("\n") + "\n")
    held = f"* trim code {code} held here, after the committed one\n.param trim_code={code}\n"
    return text.rstrip()[: -len(".end")] + held + ".end\n"


def run_ngspice(deck, log):
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT,
                              cwd=deck.parent)
    text = Path(log).read_text(errors="replace")
    if done.returncode != 0:
        raise TrimError(f"ngspice exited {done.returncode} on {deck.name}; see {log}")
    return text


def compose(text, header, netlist):
    """A deck's title, then the corner's header and the cells' netlist, then the rest of it."""
    title, _, body = text.replace("$ROOT", str(ROOT)).partition("\n")
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


def bench():
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR"))
    except KeyError as missing:
        raise TrimError(f"{missing} is not set: the bench runs under signoff") from None
    folder = Path(folder)
    committed = committed_code()
    deck = folder / "trim_weights.sp"
    deck.write_text(compose(WEIGHTS_DECK.read_text(), header, netlist))
    table = read_table(run_ngspice(deck, folder / "trim_weights.log"))
    chosen = pick(table)
    deck = folder / "trim_carry.sp"
    deck.write_text(compose(carry_deck(chosen), header, netlist))
    (folder / "edges.txt").unlink(missing_ok=True)
    log = run_ngspice(deck, folder / "trim_carry.log")
    record = folder / "edges.txt"
    if not record.exists():
        raise TrimError("the carry run wrote no edges.txt")
    carry, widths = read_carry(log, record.read_text(errors="replace"))
    closed = sides(widths)
    agree = max(abs(closed[0] - table[chosen][0]), abs(closed[1] - table[chosen][1]))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"weights session at {corner}, 16 codes: carry error at the 64j transitions (LSB)")
    for code in CODES:
        p, n = table[code]
        print(f"code {code}: P {p:+.4f} N {n:+.4f} largest {largest(table[code]):.4f}")
    print(f"chosen_code = {chosen}")
    print(f"committed_code = {committed}")
    print(f"code_change = {chosen - committed}")
    print(f"chosen_largest_error_lsb = {largest(table[chosen]):.4f}")
    print(f"carry run at code {chosen}: widths " + " ".join(f"{code} {widths[code]:.4f}" for code in CARRY_CODES))
    print(f"carry run at code {chosen}: closed loop e_P {closed[0]:+.4f} e_N {closed[1]:+.4f}, "
          f"weights session e_P {table[chosen][0]:+.4f} e_N {table[chosen][1]:+.4f}")
    print(f"carry_error_lsb = {carry:.4f}")
    print(f"closed_loop_vs_weights_lsb = {agree:.4f}")
    print("trim procedure complete")


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "--table":
            table = read_table(Path(argv[2]).read_text(errors="replace"))
            chosen = pick(table)
            print(f"chosen code {chosen}, largest error {largest(table[chosen]):.4f} LSB")
        elif len(argv) == 1:
            bench()
        else:
            raise TrimError(__doc__.split("\n\n")[1])
    except (TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
