#!/usr/bin/env python3
"""Figures of the carry bench, from the edges.txt records of benches/carry.sp.

    python3 benches/carry_figures.py [FILE ...]  (each part's record; default: $SIGNOFF_DIR/edges.txt)

The edges (benches/edges.py says how each is found): 62/63, 63/64, 64/65 (the P side's carry
decision D6 and the D0 edges beside it) and 958/959, 959/960, 960/961 (the N side's). Prints, as
"name = number", every edge's position (V), final bracket and threshold shift (LSB), and
  width_C_lsb      the widths of codes 63, 64, 959 and 960, in LSB_conv
  carry_error_lsb  max |width - 1| over those four
  lsb_conv_mv      LSB_conv = (e(959/960) - e(63/64)) / 896, the converter's mean step
  kick_lsb         the largest |threshold shift| over the six edges
  edge_bracket_lsb the widest final bracket
  conversions      the conversions the search made, each run's first (cold start) included
It exits non-zero, with no figure, when a record is missing, garbled, cut short or not
monotonic, or an edge is not bracketed to 0.05 LSB.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from edges import edge_figures, edges, main, width  # noqa: E402

EDGES = [63, 64, 65, 959, 960, 961]
LSB_PAIR = (64, 960)
WIDTH_CODES = [63, 64, 959, 960]


def figures(data):
    found, lsb_conv = edges(data, EDGES, LSB_PAIR)
    widths = {code: width(found, lsb_conv, code) for code in WIDTH_CODES}
    out = {f"width_{code}_lsb": w for code, w in widths.items()}
    out["carry_error_lsb"] = max(abs(w - 1) for w in widths.values())
    out.update(edge_figures(found, lsb_conv, len(data["conversions"])))
    return out


if __name__ == "__main__":
    main(figures, sys.argv)
