#!/usr/bin/env python3
"""The table of the 16-code carry sweep on the converter (`make trim-carry-sweep`).

    python3 trim/carry_sweep.py OUT     (OUT: the --out folder of `signoff sim signoff/elmtap.toml
                                         carry --corner tt --at trim_code=0,...,15`)

Reads each code's run log (OUT/spec/carry/tt_trim_code_N.0/run.log), takes the widths of codes
64, 959, 63 and 960 and carry_error_lsb with the trim bench's own reader (benches/trim.py), and
prints a Markdown table and the code with the smallest carry_error_lsb. A code whose run is
missing, failed or garbled makes it exit non-zero after the table (its row says why).
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    out = Path(argv[1])
    print("| code | width 64 | width 959 | width 63 | width 960 | carry_error_lsb |")
    print("|---|---|---|---|---|---|")
    found, failed = {}, []
    for code in trim.CODES:
        log = out / f"spec/carry/tt_trim_code_{code}.0/run.log"
        try:
            error, widths = trim.read_carry(log.read_text(errors="replace"))
        except (trim.TrimError, OSError) as why:
            failed.append(code)
            print(f"| {code} | no figures: {why} | | | | |")
            continue
        found[code] = error
        print(f"| {code} | " + " | ".join(f"{widths[c]:.3f}" for c in trim.CARRY_CODES) + f" | {error:.3f} |")
    if found:
        best = min(found, key=lambda code: (found[code], code))
        print(f"\nSmallest carry_error_lsb: code {best}, {found[best]:.3f} LSB.")
    if failed:
        print(f"carry_sweep: no figures at codes {failed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
