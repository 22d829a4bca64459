#!/usr/bin/env python3
"""Figures of the thresholds bench, from the edges.txt records of benches/thresholds.sp.

    python3 benches/thresholds_figures.py [FILE ...]  (each part's record; default:
                                                      $SIGNOFF_DIR/edges.txt)

The edges (benches/edges.py says how each is found): D8's after each D9 outcome (255/256,
767/768) and the D0 edges beside them (254/255, 256/257, 766/767, 768/769). Prints, as
"name = number", every edge's position (V), final bracket and threshold shift (LSB), and
  width_C_lsb         the widths of codes 255, 256, 767 and 768, in LSB_conv
  d8_width_error_lsb  max |width - 1| over those four
  lsb_conv_mv         LSB_conv = (e(767/768) - e(255/256)) / 512, the converter's mean step
  kick_lsb            the largest |threshold shift| over the six edges
  edge_bracket_lsb    the widest final bracket
  conversions         the conversions the search made, each run's first (cold start) included
It exits non-zero, with no figure, when a record is missing, garbled, cut short or not
monotonic, or an edge is not bracketed to 0.05 LSB.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from edges import edge_figures, edges, main, width  # noqa: E402

EDGES = [255, 256, 257, 767, 768, 769]
LSB_PAIR = (256, 768)
WIDTH_CODES = [255, 256, 767, 768]


def figures(data):
    found, lsb_conv = edges(data, EDGES, LSB_PAIR)
    widths = {code: width(found, lsb_conv, code) for code in WIDTH_CODES}
    out = {f"width_{code}_lsb": w for code, w in widths.items()}
    out["d8_width_error_lsb"] = max(abs(w - 1) for w in widths.values())
    out.update(edge_figures(found, lsb_conv, len(data["conversions"])))
    return out


if __name__ == "__main__":
    main(figures, sys.argv)
