"""The model bench: block simulations of this run's netlist at its corner (and sample), then the
converter's equations (model/converter.py) on a sine and a ramp.

    python3 -m model.bench          (a command bench of signoff/elmtap.toml: reads $SIGNOFF_*)

Order: the top node's weights, trim gain, alpha(V) and capacitances; the comparator's offsets
(at a corner with the one-sigma steps of every matched pair); its noise (an estimate); hold
droop; the kick. A mismatch sample (SIGNOFF_SEED set) is trimmed first, as production would
(the code with the smallest largest carry error at the 64j transitions); at a corner the
committed code (trim/trim_code.sp) is held. Prints, as 'name = number':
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
and the parameters. Exits non-zero, printing no figure, when a simulation fails or a figure is
missing or not a number.
"""
import math
import re
import sys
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
    off = extract.offsets(run, pattern)
    if with_noise:
        nz = extract.noise(run, off["tint"], off["dmid"])
    else:
        nz = {"cm": off["cm"], "sigma": [0.0] * len(off["cm"])}
    dr = extract.droop(run, code0)
    kk = extract.kick(run, code0)
    W = top["W"]
    units = 8 * W[[0, 1], :, [0, 1]] / W[[0, 1], :, [0, 1]].sum(axis=1, keepdims=True)
    m_gnd = 8 - units[1][-1]                     # s2 / s4: N's plates grounded, its terminator not
    k = kk["kick"]
    kref = np.array([k[3] / 8, k[1] / 8])        # at 0.45 V (s3) and 0.66 V (s1)
    kgnd = np.array([(8 * kref[0] - k[2]) / m_gnd, -k[4] / m_gnd])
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
                  kick_cm=np.array([0.45, 0.66]), kappa_ref=kref, kappa_gnd=kgnd,
                  droop_v=np.array(dr["v"]), droop_t=np.array(dr["t"]),
                  droop_top=dr["top"] - np.mean(bridge) * dr["lsb"], droop_lsb=dr["lsb"])
    info = {"off": off, "pattern": pat, "noise": nz, "droop": dr, "kick": kk, "top": top}
    return p, info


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
    k = info["kick"]["kick"]
    out["kick_max_lsb"] = max(abs(x) for x in k) / cv.LSB_NOMINAL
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
