#!/usr/bin/env python3
"""The datasheet's plots (docs/plots/), from the run folders of a sign-off run.

    python3 benches/datasheet_plots.py [SPEC_DIR] [OUT_DIR]

SPEC_DIR is a sign-off run's spec folder (default build/signoff/elmtap/spec, left by
`signoff run signoff/elmtap.toml`); OUT_DIR defaults to docs/plots. It reads, and draws:
  power/tt/run.log            power by supply at tt (core_uw, vref_uw, vrefh_uw, logic_uw lines)
  model/tt_sample_K/          the model's DNL and INL of the sample with the largest |DNL|
                              (model_transfer.csv: code, dnl_lsb, inl_lsb), for K = 1..10
  model/CORNER/               the model's spectrum at the corner with the lowest SNDR
                              (model_spectrum.csv: bin, dbfs; command.log: sndr_db)
It exits non-zero when a file is missing or a line is not understood: a plot is never drawn
from part of a run.
"""
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class PlotError(Exception):
    pass


def figures(log):
    """name = value lines of a run's log."""
    try:
        text = Path(log).read_text()
    except OSError as e:
        raise PlotError(str(e)) from None
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            try:
                out[m[1]] = float(m[2])
            except ValueError:
                pass
    return out


def need(found, names, where):
    missing = [n for n in names if n not in found]
    if missing:
        raise PlotError(f"{where}: no {', '.join(missing)}")
    return [found[n] for n in names]


def table(path, columns):
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except OSError as e:
        raise PlotError(str(e)) from None
    if not rows or any(c not in rows[0] for c in columns):
        raise PlotError(f"{path}: no columns {', '.join(columns)}")
    try:
        return [np.array([float(r[c]) for r in rows]) for c in columns]
    except (TypeError, ValueError):
        raise PlotError(f"{path}: a value is not a number") from None


def power(spec, out):
    log = spec / "power" / "tt" / "run.log"
    names = ["core_uw", "vref_uw", "vrefh_uw", "logic_uw"]
    values = need(figures(log), names + ["power_uw"], log)
    labels = ["analog core\n(vdd)", "Vref", "Vref/2", "logic and its\nbuffers (vdd)"]
    fig, ax = plt.subplots(figsize=(5, 2.8), dpi=100)
    bars = ax.bar(labels, values[:4], color=["C0", "C1", "C2", "C3"])
    for b, v in zip(bars, values[:4]):
        ax.annotate(f"{v:.2f}", (b.get_x() + b.get_width() / 2, v), ha="center", va="bottom",
                    fontsize=8)
    ax.set_ylabel("uW")
    ax.set_title(f"Power by supply, tt, 500 kS/s: {values[4]:.2f} uW (transistors)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "power.png")
    plt.close(fig)


def dnl_inl(spec, out):
    worst = None
    for k in range(1, 11):
        folder = spec / "model" / f"tt_sample_{k}"
        code, dnl, inl = table(folder / "model_transfer.csv", ["code", "dnl_lsb", "inl_lsb"])
        peak = np.max(np.abs(dnl))
        if worst is None or peak > worst[0]:
            worst = (peak, k, code, dnl, inl)
    _, k, code, dnl, inl = worst
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    a1.plot(code, dnl, lw=0.6)
    a1.set_ylabel("DNL (LSB)")
    a2.plot(code, inl, lw=0.6, color="C1")
    a2.set_ylabel("INL (LSB)")
    a2.set_xlabel("code")
    a1.set_title(f"DNL and INL after trim, tt, mismatch sample {k} (the largest |DNL| of ten; "
                 "model)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "dnl_inl.png")
    plt.close(fig)


def spectrum(spec, out):
    worst = None
    for corner in ("tt", "ss_cold", "ff_hot"):
        folder = spec / "model" / corner
        sndr = need(figures(folder / "command.log"), ["sndr_db"], folder / "command.log")[0]
        if worst is None or sndr < worst[0]:
            worst = (sndr, corner, folder)
    sndr, corner, folder = worst
    f_bin, dbfs = table(folder / "model_spectrum.csv", ["bin", "dbfs"])
    fig, ax = plt.subplots(figsize=(6, 3), dpi=100)
    keep = f_bin > 0          # the mean is taken out before the transform: no DC bin
    ax.plot(f_bin[keep] * 500.0 / 4096, dbfs[keep], lw=0.5)
    ax.set_ylim(max(-140.0, float(np.min(dbfs[keep])) - 5), 5)
    ax.set_xlabel("frequency (kHz; 4096 points at 500 kS/s)")
    ax.set_ylabel("dBFS")
    ax.set_title(f"Spectrum, 237 kHz at -1 dBFS, {corner} (the lowest SNDR): {sndr:.1f} dB "
                 "(model)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "spectrum.png")
    plt.close(fig)


def main(argv):
    spec = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/elmtap/spec")
    out = Path(argv[2]) if len(argv) > 2 else Path("docs/plots")
    out.mkdir(parents=True, exist_ok=True)
    try:
        power(spec, out)
        dnl_inl(spec, out)
        spectrum(spec, out)
    except PlotError as e:
        sys.exit(f"datasheet_plots: {e}")
    print(f"plots written to {out}")


if __name__ == "__main__":
    main(sys.argv)
