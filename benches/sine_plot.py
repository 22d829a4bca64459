#!/usr/bin/env python3
"""The converted sine of `make sine`: each sample's input and code, and a plot.

    python3 benches/sine_plot.py RUN_FOLDER [PNG]

RUN_FOLDER is the --out folder of `signoff sim signoff/elmtap.toml sine --corner tt`; the
conversions.txt of each run of its parts is read (benches/conversions.py). For each sample it prints
the differential input at the end of its track (the sine of benches/sine.sp),
    x_n = A sin(2 pi f (t_n + t_off) + phase),
the converter's code and the code of the least-squares line through all samples, and it draws
the codes over the sine (default PNG: RUN_FOLDER/sine.png). It exits non-zero when a part's file
is missing, garbled or incomplete.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conversions import LSB, FigureError, check_complete, load  # noqa: E402


def samples(folder):
    files = sorted(Path(folder).glob("spec/sine/*/half*/conversions.txt"))
    if not files:
        raise FigureError(f"no spec/sine/*/half*/conversions.txt under {folder}")
    rows = []
    for f in files:
        data = load(f)
        if data["sine"] is None:
            raise FigureError(f"{f}: no sine line")
        amp, freq, phase, t_off = data["sine"]
        check_complete(data, len(data["code"]))
        for k in sorted(data["code"]):
            t = data["sample"][k] + t_off
            rows.append((t, amp * math.sin(2 * math.pi * freq * t + phase), data["code"][k][1],
                         amp, freq, phase))
    rows.sort()
    return rows


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__)
    folder = Path(argv[1])
    png = Path(argv[2]) if len(argv) == 3 else folder / "sine.png"
    try:
        rows = samples(folder)
    except (FigureError, OSError) as e:
        sys.exit(f"sine_plot: {e}")
    t = np.array([r[0] for r in rows])
    x = np.array([r[1] for r in rows])
    code = np.array([r[2] for r in rows], dtype=float)
    a, b = np.polyfit(x / LSB, code, 1)
    print(f"{'t (us)':>8} {'input (V)':>10} {'code':>5} {'line':>8} {'error (LSB)':>11}")
    for ti, xi, ci in zip(t, x, code):
        line = a * xi / LSB + b
        print(f"{ti * 1e6:8.3f} {xi:10.4f} {int(ci):5d} {line:8.2f} {ci - line:11.2f}")
    print(f"line: code = {a:.4f} * input/LSB + {b:.2f}; largest error "
          f"{np.max(np.abs(code - (a * x / LSB + b))):.2f} LSB")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    amp, freq, phase = rows[0][3], rows[0][4], rows[0][5]
    tt = np.linspace(t.min() - 0.5e-6, t.max() + 0.5e-6, 800)
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(tt * 1e6, a * amp * np.sin(2 * math.pi * freq * tt + phase) / LSB + b, lw=0.8,
            color="0.6", label="input, through the fitted line")
    ax.plot(t * 1e6, code, "o", ms=4, label="code (transistors, tt)")
    ax.set_xlabel("time in the input sine (us)")
    ax.set_ylabel("code")
    ax.set_ylim(0, 1023)
    ax.legend(loc="lower right", fontsize=8)
    ax.set_title("Elmtap: 237 kHz sine, -3 dBFS, 500 kS/s", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    print(f"plot: {png}")


if __name__ == "__main__":
    main(sys.argv)
