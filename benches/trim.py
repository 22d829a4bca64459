#!/usr/bin/env python3
"""The trim procedure's parts: the weights session, the pick, the committed code.

    python3 benches/trim.py --table LOG     the pick alone, from a weights session's log

The procedure runs inside the carry bench at tt (benches/edge_bench.py carry; docs/trim.md):
1. One ngspice session over the 16 trim codes (benches/trim_weights.sp after the corner's header
   and the cells' netlist, the extracted array): each side's carry error at the 64j transitions,
   e(code) = 32 (w(b5) - w(b4..b0)) / w(b5) - 1 LSB.
2. The carry bench's closed loop, at the committed code: the widths of codes 63, 64, 959 and 960
   where the running converter's decisions flip, and each side's carry error from them,
   e_P = (w(63) + w(959)) / 2 - 1 and e_N = (w(64) + w(960)) / 2 - 1 (each side's LSB
   sub-array once shifted and once not).
3. Each code's errors: the closed loop's, each side moved by the session's change from the
   committed code to that code; the code with the smallest largest error, max(|e_P|, |e_N|); of
   equal ones the lowest code.
"""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CODES = range(16)
WEIGHTS_DECK = ROOT / "benches/trim_weights.sp"
COMMITTED = ROOT / "trim/trim_code.sp"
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


def sides(widths):
    """Each side's carry error from the closed loop's widths: (e_P, e_N)."""
    return (widths[63] + widths[959]) / 2 - 1, (widths[64] + widths[960]) / 2 - 1


def compose(text, header, netlist):
    """A deck's title, then the corner's header and the cells' netlist, then the rest of it."""
    title, _, body = text.replace("$ROOT", str(ROOT)).partition("\n")
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "--table":
            table = read_table(Path(argv[2]).read_text(errors="replace"))
            chosen = pick(table)
            print(f"chosen code {chosen}, largest error {largest(table[chosen]):.4f} LSB")
        else:
            raise TrimError(__doc__.split("\n\n")[1])
    except (TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
