"""The model bench: block simulations of this run's netlist at its corner (and sample), then the
converter's equations (model/converter.py) on a sine and a ramp.

    python3 -m model.bench          (a command bench of signoff/elmtap.toml: reads $SIGNOFF_*)

Order: the top node's weights, trim gain, alpha(V) and capacitances; then, side by side, the
decisions' thresholds in the plate states a conversion meets, and the comparator's offsets (at a
corner with the one-sigma steps of every matched pair), its noise (an estimate) and hold droop.
A mismatch sample (SIGNOFF_SEED set) is trimmed first, as production would (the code with the
smallest largest carry error at the 64j transitions); at a corner the committed code
(trim/trim_code.sp) is held. Prints, as 'name = number':
    sndr_db           4096-point coherent sine, 236.94 kHz, -1 dBFS of the converter's own full
                      scale, sampled and comparator noise drawn from a fixed seed
    dnl_lsb, inl_lsb  largest |DNL| and |INL| (endpoint) from a dense noiseless ramp, after trim
    dnl_vrefh_lo_lsb, dnl_vrefh_hi_lsb, inl_vrefh_lo_lsb, inl_vrefh_hi_lsb
                      the same with vrefh at the low and high end of its stated tolerance
    offset_before_lsb, gain_before, offset_lsb, gain   offset (transition 512 against 0 V, in
                      nominal LSB) and gain (average code step over 1.8 V / 1024) before trim (the
                      committed code) and after
    width_C_lsb       the width of code C after trim, in LSB of the endpoint line, for the codes
                      of WIDTH_CODES: D8's (255/256, 767/768) and the carry decision's (63/64,
                      959/960), which the converter's closed-loop benches measure too; at a
                      corner without the 3-sigma offset pattern (those benches have no mismatch)
    shift_max_lsb     the largest threshold shift of the threshold runs (extract.thresholds), in
                      nominal LSB at the top plates; shift_STATE_lsb each state's;
                      threshold_trials and threshold_retries, the decisions it took and the
                      trials it had to run again; tail_45_v, tail_66_v the comparator's tail
                      node 125 ns after a clock rise, where every trial starts it
and the parameters. Exits non-zero, printing no figure, when a simulation fails or a figure is
missing or not a number.
"""
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import converter as cv
from . import extract
from .spice import ExtractionError, Run

ROOT = Path(__file__).resolve().parents[1]
VREFH_TOL = 0.25e-3      # V: the permitted error of vrefh from vref/2 (datasheet, R22)
NOISE_SEED = 20261225    # the sine's noise draws: fixed, offset by the mismatch sample's seed
WIDTH_CODES = [63, 64, 255, 256, 767, 768, 959, 960]


def committed_code():
    text = (ROOT / "trim/trim_code.sp").read_text()
    found = re.search(r"(?m)^\.param\s+trim_code\s*=\s*(\d+)\s*$", text)
    if not found or not 0 <= int(found[1]) <= 15:
        raise ExtractionError("trim/trim_code.sp holds no trim code 0..15")
    return int(found[1])


def corner_pattern(off):
    """The 3-sigma offset pattern at a corner: each step's change of offset from D9's common
    mode (the first) to each other, twice its variance for the pair (both devices), combined
    root-sum-square over every step, times 3; added to the unstepped offsets."""
    d = off["step_offsets"]
    change = d - d[0]
    pattern = 3 * np.sqrt(2 * np.sum(change ** 2, axis=1))
    return np.asarray(off["offset"]) + pattern, pattern


def parameters(run, code0, pattern=None, with_noise=True):
    """Every parameter of the converter's equations from this run's block simulations. PATTERN
    (default: at a corner, not in a mismatch sample) takes the 3-sigma offset pattern; without
    WITH_NOISE the comparator's noise is not simulated and set to zero (agree: noise off)."""
    pattern = run.seed is None if pattern is None else pattern
    top = extract.top_node(run, code0, trim=run.seed is not None)
    # the threshold runs' two sessions (one a common mode) beside the offsets, noise and droop
    # runs: three ngspice runs of one thread at a time, each with its own deck and log in the
    # run's folder (the bench's time at a corner about halves; docs/benches.md)
    with ThreadPoolExecutor(max_workers=2) as pool:
        sessions = [pool.submit(extract.thresholds, run, code0, top["lam"], cm)
                    for cm in extract.REFERENCE]
        off = extract.offsets(run, pattern)
        if with_noise:
            nz = extract.noise(run, off["tint"], off["dmid"])
        else:
            nz = {"cm": off["cm"], "sigma": [0.0] * len(off["cm"])}
        dr = extract.droop(run, code0)
        th = merge_thresholds([s.result() for s in sessions])
    W = top["W"]
    if pattern:
        os, pat = corner_pattern(off)
    else:
        os, pat = np.asarray(off["offset"]), None
    bridge = np.array([top["bridge"]["p"], top["bridge"]["n"]])
    p = cv.Params(vref=run.vref, W=W, L=top["lam"], shape=np.array([top["shape"]["p"], top["shape"]["n"]]),
                  beta=top["beta"], code0=code0, code=code0, bridge=bridge,
                  c_top=np.array([top["caps"]["topp"], top["caps"]["topn"]]),
                  c_lsb=np.array([top["caps"]["lsbp"], top["caps"]["lsbn"]]), temp=run.temp,
                  os_cm=np.array(off["cm"]), os=os, noise_cm=np.array(nz["cm"]), noise=np.array(nz["sigma"]),
                  shift=shift_tables(th["shift"]),
                  droop_v=np.array(dr["v"]), droop_t=np.array(dr["t"]),
                  droop_top=dr["top"] - np.mean(bridge) * dr["lsb"], droop_lsb=dr["lsb"])
    info = {"off": off, "pattern": pat, "noise": nz, "droop": dr, "thresholds": th, "top": top}
    return p, info


def merge_thresholds(parts):
    """The threshold runs' sessions (extract.thresholds with cm_only) as one result."""
    th = {"x": {}, "shift": {}, "trials": [], "retries": [], "states": [], "tail": {}}
    for part in parts:
        for key in ("x", "shift", "tail"):
            th[key].update(part[key])
        for key in ("trials", "retries", "states"):
            th[key] += part[key]
    return th


def _ratio(num, den):
    """NUM / DEN, or 1 when DEN is under the floor (a shift that small scales nothing)."""
    return num / den if abs(den) >= cv.FLOOR else 1.0


def shift_tables(sh):
    """converter.Shift from the threshold shifts of extract.thresholds (its docstring names the
    states; converter's docstring has the equation). When P all at vref shifts less than the
    floor, a partial state that shifts more than twice the floor does not fit the equation's
    form: ExtractionError rather than a shift the model cannot carry."""
    full = sh["p45"]
    if abs(full) < cv.FLOOR:
        worse = [k for k in ("p45_b5", "p45_b6", "p45_b7") if abs(sh[k]) > 2 * cv.FLOOR]
        if worse:
            raise ExtractionError(f"thresholds: {worse[0]} shifts {sh[worse[0]] * 1e6:.0f} uV where "
                                  f"every plate at vref shifts {full * 1e6:.0f} uV: the shift's "
                                  f"shape does not hold")
    rho = _ratio(-sh["n66"], sh["p66"])
    gnd_n = sh["end_lo"] - full                          # N all grounded, P's part removed
    return cv.Shift(cm=(0.45, 0.66), ref=(full, sh["p66"]),
                    phi={(1, 1, 0): _ratio(sh["p45_b5"], full), (1, 0, 1): _ratio(sh["p45_b6"], full),
                         (0, 1, 1): _ratio(sh["p45_b7"], full)},
                    gnd=-gnd_n / rho, h0=_ratio(sh["n45_g76"], gnd_n), rho=rho)


def static_figures(p, widths=None):
    """Largest |DNL| and |INL|, offset (LSB) and gain from the dense ramp; with WIDTHS (a dict),
    the widths of WIDTH_CODES are put into it as width_C_lsb (dnl[c - 1] is code c's)."""
    dnl, inl, offset, gain = cv.static(p, per_lsb=64)
    if widths is not None:
        widths.update({f"width_{c}_lsb": 1 + float(dnl[c - 1]) for c in WIDTH_CODES})
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), offset / cv.LSB_NOMINAL, gain


def figures(p, seed, folder=None):
    """The printed figures of a parameter set (its trim code already chosen); with FOLDER, its
    spectrum and transfer are written there too."""
    out = {}
    rng = np.random.default_rng(NOISE_SEED + (seed or 0))
    s, fs, bins = cv.sndr(p, rng, spectrum=True)
    out["sndr_db"] = s
    out["full_scale_v"] = fs
    out["dnl_lsb"], out["inl_lsb"], out["offset_lsb"], out["gain"] = static_figures(p)
    if folder is not None:
        # for the datasheet's plots (benches/datasheet_plots.py): the spectrum and the transfer
        np.savetxt(folder / "model_spectrum.csv", np.column_stack([np.arange(len(bins)), bins]),
                   delimiter=",", header="bin,dbfs", comments="", fmt=["%d", "%.3f"])
        dnl, inl, _, _ = cv.static(p, per_lsb=64)
        np.savetxt(folder / "model_transfer.csv",
                   np.column_stack([np.arange(1, 1023), dnl, inl[:-1]]), delimiter=",",
                   header="code,dnl_lsb,inl_lsb", comments="", fmt=["%d", "%.4f", "%.4f"])
    e = VREFH_TOL / (p.vref / 2)
    for tag, err in (("lo", -e), ("hi", e)):
        d, i, _, _ = static_figures(p.copy(vrefh_err=err))
        out[f"dnl_vrefh_{tag}_lsb"], out[f"inl_vrefh_{tag}_lsb"] = d, i
    return out


def main():
    try:
        run = Run()
        code0 = committed_code()
        p, info = parameters(run, code0)
    except ExtractionError as e:
        sys.exit(f"model: {e}")
    out = {}
    before = static_figures(p)
    out["dnl_before_lsb"], out["inl_before_lsb"], out["offset_before_lsb"], out["gain_before"] = before
    if run.seed is not None:
        code, errors = cv.trim(p)
        out["carry_before_lsb"], out["carry_after_lsb"] = errors[code0], errors[code]
    else:
        code = code0
        out["carry_after_lsb"] = cv.carry_error(p)
    p = p.copy(code=code)
    out["trim_code"] = code
    out.update(figures(p, run.seed, run.folder))
    # the widths the closed-loop benches measure (no mismatch there): at a corner without the
    # 3-sigma offset pattern, the nominal offsets instead; in a sample its own offsets (as above)
    widths = {}
    static_figures(p.copy(os=np.asarray(info["off"]["offset"])), widths)
    out.update(widths)
    # the parameters, for the record
    W = cv.weights(p)
    out["alpha_p"] = float(W[0, :, 0].sum())
    out["alpha_n"] = float(W[1, :, 1].sum())
    for s, side in enumerate("pn"):
        a1, a2 = p.shape[s]
        out[f"alpha_bow_{side}_pct"] = 100 * (a1 * 0.45 + a2 * 0.45 ** 2)
    out["c_top_ff"] = float(np.mean(p.c_top)) * 1e15
    kt = cv.K_BOLTZMANN * (p.temp + 273.15)
    out["ktc_noise_mv"] = 1e3 * math.sqrt(kt / p.c_top[0] + kt / p.c_top[1])
    out["comparator_noise_estimate_mv"] = 1e3 * float(max(p.noise))
    out["offset_d9_mv"], out["offset_d8_mv"] = 1e3 * p.os[0], 1e3 * p.os[-1]
    out["offset_change_lsb"] = abs(p.os[-1] - p.os[0]) / cv.LSB_NOMINAL
    shifts = info["thresholds"]["shift"]
    out["shift_max_lsb"] = max(abs(x) for x in shifts.values()) / cv.LSB_NOMINAL
    for name, value in shifts.items():
        if not name.startswith("ref"):
            out[f"shift_{name}_lsb"] = value / cv.LSB_NOMINAL
    out["threshold_trials"] = len(info["thresholds"]["trials"])
    out["threshold_retries"] = len(info["thresholds"]["retries"])
    for cm, level in info["thresholds"]["tail"].items():
        out[f"tail_{round(cm * 100)}_v"] = level
    t0 = cv.t_decision(0)
    own = [np.interp(t0, p.droop_t, row) for row in p.droop_top]
    lsb = [np.interp(t0, p.droop_t, row) for row in p.droop_lsb]
    out["droop_top_at_d0_lsb"] = float(np.max(np.abs(own))) / cv.LSB_NOMINAL
    out["droop_lsb_node_at_d0_mv"] = 1e3 * float(np.max(np.abs(lsb)))
    bad = [name for name, value in out.items() if not math.isfinite(float(value))]
    if bad:
        sys.exit(f"model: figure {bad[0]} is not a number")
    for name, value in out.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    main()
