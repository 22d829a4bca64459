#!/usr/bin/env python3
"""The table of the 16-code carry sweep on the converter (`make trim-carry-sweep`).

    python3 trim/carry_sweep.py OUT...  (OUT: the --out folder of `signoff sim signoff/elmtap.toml
                                         carry --corner tt --at trim_code=0,...,15`, or of several
                                         such runs that share the codes out between them)

Reads each code's run (OUT/spec/carry/tt_trim_code_N.0/: its log run.log and its record edges.txt, in exactly one
OUT), takes the widths of codes 64, 959, 63 and 960 and carry_error_lsb with the trim bench's own
reader (benches/trim.py, which recomputes them from the record with benches/carry_figures.py), and
prints a Markdown table with each side's mean error, e_P = (w(63) + w(959))/2 - 1 and
e_N = (w(64) + w(960))/2 - 1 (each side once shifted and once not, as the production rule takes
them, docs/trim.md), the code with the smallest carry_error_lsb and the code that the production
rule picks (the smallest of max(|e_P|, |e_N|)). A code whose run is
missing, failed or garbled makes it exit non-zero after the table (its row says why).
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402


def main(argv):
    if len(argv) < 2:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    outs = [Path(arg) for arg in argv[1:]]
    print("| code | width 64 | width 959 | width 63 | width 960 | carry_error_lsb | e_P | e_N |")
    print("|---|---|---|---|---|---|---|---|")
    found, sides, failed = {}, {}, []
    for code in trim.CODES:
        runs = [out / f"spec/carry/tt_trim_code_{code}.0" for out in outs]
        runs = [run for run in runs if (run / "run.log").exists()]
        try:
            if len(runs) != 1:
                raise trim.TrimError(f"{len(runs)} run logs of this code")
            if not (runs[0] / "edges.txt").exists():
                raise trim.TrimError("the run wrote no edges.txt")
            error, widths = trim.read_carry((runs[0] / "run.log").read_text(errors="replace"),
                                            (runs[0] / "edges.txt").read_text(errors="replace"))
        except (trim.TrimError, OSError) as why:
            failed.append(code)
            print(f"| {code} | no figures: {why} | | | | | | |")
            continue
        found[code] = error
        sides[code] = trim.sides(widths)
        print(f"| {code} | " + " | ".join(f"{widths[c]:.3f}" for c in trim.CARRY_CODES)
              + f" | {error:.3f} | {sides[code][0]:+.3f} | {sides[code][1]:+.3f} |")
    if found:
        best = min(found, key=lambda code: (found[code], code))
        print(f"\nSmallest carry_error_lsb: code {best}, {found[best]:.3f} LSB.")
        best = min(sides, key=lambda code: (trim.largest(sides[code]), code))
        print(f"Production rule (smallest max(|e_P|, |e_N|)): code {best}, {trim.largest(sides[best]):.3f} LSB.")
    if failed:
        print(f"carry_sweep: no figures at codes {failed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
