#!/usr/bin/env python3
"""The trim procedure as a command bench: find the bridge trim code at the run's corner (tt).

    python3 benches/trim.py                 the bench (signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST
                                            and SIGNOFF_DIR; `signoff sim signoff/elmtap.toml trim`)
    python3 benches/trim.py --table LOG     the pick alone, from a weights session's log

1. One ngspice session over the 16 trim codes (benches/trim_weights.sp after the corner's header
   and the cells' netlist, the extracted array): each side's carry error at the 64j transitions,
   e(code) = 32 (w(b5) - w(b4..b0)) / w(b5) - 1 LSB.
2. The code with the smallest largest error, max(|e_P|, |e_N|); of equal ones the lowest code.
3. One run of the converter's carry deck (benches/gen_carry.py's deck, holding the chosen code as
   a parameter): carry_error_lsb, the largest |width - 1| of codes 64, 959, 63 and 960.

Prints each code's errors, chosen_code, committed_code (trim/trim_code.sp), code_change (chosen
minus committed), chosen_largest_error_lsb, the confirming run's widths and carry_error_lsb, and
last "trim procedure complete". Writes only into SIGNOFF_DIR. Exits non-zero, with no figure, when
a simulation fails, a line is missing or garbled, or a figure is not a finite number.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gen_carry  # noqa: E402

CODES = range(16)
WEIGHTS_DECK = ROOT / "benches/trim_weights.sp"
COMMITTED = ROOT / "trim/trim_code.sp"
CARRY_CODES = [64, 959, 63, 960]
# ngspice's lines that make a run worthless (as signoff reads them), and its failed measures
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit", re.I | re.M)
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


def read_carry(text):
    """(carry_error_lsb, {code: width}) from the carry deck's log; tl and tn may fail (one of the
    latch's two sides finds no crossing), nothing else."""
    if bad := errors(text, allowed=("tl", "tn")):
        raise TrimError(f"the carry run failed: {bad[0]}")
    if "a decision or a measure failed" in text:
        raise TrimError("the carry run: a decision or a measure failed")
    widths = {}
    for code, width in re.findall(rf"(?m)^code (\d+): carry width ({NUMBER}) LSB", text):
        widths[int(code)] = number(width, f"code {code}'s width")
    if sorted(widths) != sorted(CARRY_CODES):
        raise TrimError(f"the carry run gave widths for codes {sorted(widths)}, not {CARRY_CODES}")
    found = re.findall(rf"(?m)^carry_error_lsb = ({NUMBER})\s*$", text)
    if len(found) != 1:
        raise TrimError("the carry run printed no single carry_error_lsb")
    error = number(found[0], "carry_error_lsb")
    # ngspice's echo gives six digits: 1.29628 against 0.296278
    if abs(error - max(abs(w - 1) for w in widths.values())) > 1e-4:
        raise TrimError("the carry run's carry_error_lsb is not the largest |width - 1|")
    return error, widths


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
    deck.write_text(compose(gen_carry.deck(chosen), header, netlist))
    carry, widths = read_carry(run_ngspice(deck, folder / "trim_carry.log"))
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
    print(f"carry_error_lsb = {carry:.4f}")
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
