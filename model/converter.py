"""Elmtap's converter as its equations: charge redistribution on each side, the level-shift-up
monotonic switching, and the errors and noise that the block simulations give.

Notation. Sides s = P, N; plates k = b7, b6, b5, b4..b0 (LSB sub-array, behind the bridge), bt
(terminator). All voltages in volts; t = 0 is the end of tracking.

Sampling (kT/C). Each top plate holds its input plus its thermal charge:
    V_s(0) = vin_s + n_s,   n_s ~ N(0, kT / C_Ts),
and each LSB node, held at vrefh, its own kT/C_Ls, which reaches its top through the bridge
(ratio r_s = dV_top / dV_lsb):  n_s += r_s N(0, kT / C_Ls).

Charge redistribution. The top node is floating: a plate k moved by dV_k puts the charge C_k dV_k
on it (through the bridge for the LSB sub-array). With C_Ts(v) the top node's whole capacitance
(array, sampler in hold, comparator gates, wiring), normalised to 1 at v0 = 0.45 V as
C_Ts(v) / C_Ts(v0) = 1 + a1 u + a2 u^2, u = v - v0, the top voltage after the moves solves
    F_s(V_s) - F_s(V_s(0)) = q_s,   F_s(v) = u + a1 u^2 / 2 + a2 u^3 / 3,
    q_s = sum_k W[k -> s] dV_k      (both sides' plates: W holds the coupling to the other top),
W being each plate's simulated weight in this charge coordinate (per volt of plate move). The
attenuation alpha(V) = 1 / (1 + a1 u + a2 u^2) relative to v0 follows from it; alpha itself is in W
(sum of the MSB-equivalent weights, about 0.92). The LSB sub-array's weights scale with the trim
code through the LSB node's capacitance: W[k -> s](code) = W[k -> s](c0) g_s(code) / g_s(c0),
    1 / g_s(code) = 1 + sum_j beta_sj (bit_j(code) - bit_j(c0)),
exact for a linear network whose LSB-node capacitance is linear in the shunts that are on.

Switching (level-shift-up, docs/elmtap.md). Every plate sits at vrefh while tracking. D9 compares
the samples. The side found lower then shifts: all its plates (bt included) go to vref,
dV = vref - vrefh. After D(k+1), k = 7..0, b[k] on the side found higher drops: on a shifted side
from vref to vrefh (dV = -(vref - vrefh)), on the other from vrefh to 0 (dV = -vrefh). D0 moves
nothing. With vrefh = (vref / 2)(1 + e) the shifted side's moves and the other's differ by
vref e: codes 255/256 and 767/768 take widths of 1 +- 255 e LSB (R22), which trim cannot correct.

Hold droop. The top plate and the LSB node drift in hold by d_top(V, t) and d_lsb(V_lsb, t),
interpolated from the droop simulation; the LSB node's drift reaches the top through the bridge:
    V_s(t) = V_s + d_top(V_s, t) + r_s d_lsb(V_lsb,s, t),
    V_lsb,s = vrefh + sum_k L[k -> s] dV_k   (L: each plate's step on its own LSB node).

Comparator. Decision k (clock rise t_k) sees
    x_k = V_P(t_k) - V_N(t_k) + kick_k - os(cm_k) + sigma_c(cm_k) N(0, 1),
    cm_k = (V_P(t_k) + V_N(t_k)) / 2,   D_k = [x_k > 0],
os(cm) the offset at the decision's common mode (a sample's own, or at a corner the nominal
offset plus the 3-sigma pattern of the one-sigma steps, combined root-sum-square), sigma_c the
noise estimate from .noise, and the kick's code-dependent offset
    kick_k = kappa_ref(cm_k) (m_ref,P - m_ref,N) + kappa_gnd(cm_k) (m_gnd,P - m_gnd,N),
m_level,s being the share (MSB units, 8 in all) of side s's array whose plates sit at that level
(vref, or ground; plates at vrefh are the reference), kappa from the kick simulation.

The code is D9..D0, offset binary.
"""
from dataclasses import dataclass, field

import numpy as np

PLATES = ["b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bt"]
LSB_INDEX = [3, 4, 5, 6, 7, 8]          # plates behind the bridge (trim scales them)
MOVED = [0, 1, 2, 3, 4, 5, 6, 7]        # b[k] = PLATES index 7 - k, moved after D(k+1)
K_BOLTZMANN = 1.380649e-23
V0 = 0.45
T_CLOCK = 125e-9
T_FIRST = 62.5e-9 + 5e-9                # end of track to D9's decision (the clock's rise + ~5 ns)
LSB_NOMINAL = 1.8 / 1024


def t_decision(k):
    """Time of decision Dk after the end of tracking."""
    return T_FIRST + (9 - k) * T_CLOCK


@dataclass
class Params:
    """Everything the converter's equations need; see the module's docstring."""
    vref: float = 0.9
    vrefh_err: float = 0.0                       # e in vrefh = (vref / 2)(1 + e)
    W: np.ndarray = None                         # [plate side, plate, top side] per volt
    L: np.ndarray = None                         # [side, plate] LSB node step per volt
    shape: np.ndarray = field(default_factory=lambda: np.zeros((2, 2)))   # [side, (a1, a2)]
    beta: np.ndarray = field(default_factory=lambda: np.zeros((2, 4)))    # trim, [side, bit]
    code0: int = 8                               # trim code at which W was simulated
    code: int = 8                                # trim code in use
    bridge: np.ndarray = field(default_factory=lambda: np.full(2, 1 / 8.0))   # r_s
    c_top: np.ndarray = field(default_factory=lambda: np.full(2, 0.44e-12))   # C_Ts (F)
    c_lsb: np.ndarray = field(default_factory=lambda: np.full(2, 1.75e-12))   # C_Ls (F)
    temp: float = 27.0
    os_cm: np.ndarray = field(default_factory=lambda: np.array([0.45, 0.66]))
    os: np.ndarray = field(default_factory=lambda: np.zeros(2))
    noise_cm: np.ndarray = field(default_factory=lambda: np.array([0.45, 0.66]))
    noise: np.ndarray = field(default_factory=lambda: np.zeros(2))
    kick_cm: np.ndarray = field(default_factory=lambda: np.array([0.45, 0.66]))
    kappa_ref: np.ndarray = field(default_factory=lambda: np.zeros(2))
    kappa_gnd: np.ndarray = field(default_factory=lambda: np.zeros(2))
    droop_v: np.ndarray = field(default_factory=lambda: np.array([0.0, 0.9]))
    droop_t: np.ndarray = field(default_factory=lambda: np.array([0.0, 1.5e-6]))
    droop_top: np.ndarray = field(default_factory=lambda: np.zeros((2, 2)))   # [level, time]
    droop_lsb: np.ndarray = field(default_factory=lambda: np.zeros((2, 2)))
    ktc: bool = True                             # sampled thermal noise on

    def copy(self, **changes):
        out = Params(**{k: getattr(self, k) for k in self.__dataclass_fields__})
        for k, v in changes.items():
            setattr(out, k, v)
        return out

    @property
    def vrefh(self):
        return self.vref / 2 * (1 + self.vrefh_err)


def ideal(alpha=1.0, vref=0.9):
    """An ideal converter of attenuation ALPHA: binary weights, no parasitic bend, no coupling,
    no offset, noise or droop (the model's own check)."""
    W = np.zeros((2, 9, 2))
    w = alpha * np.array([4, 2, 1, 0.5, 0.25, 0.125, 0.0625, 0.03125, 0.03125]) / 8
    W[0, :, 0] = w
    W[1, :, 1] = w
    return Params(vref=vref, W=W, L=np.zeros((2, 9)), ktc=False)


def _trim_gain(p, side):
    bits = lambda c: np.array([(c >> j) & 1 for j in range(4)])
    inv = 1 + np.dot(p.beta[side], bits(p.code) - bits(p.code0))
    return 1 / inv


def weights(p):
    """W at the trim code in use."""
    W = p.W.copy()
    for s in range(2):
        W[s, LSB_INDEX, :] *= _trim_gain(p, s)
    return W


def _solve_top(v_start, q, a1, a2):
    """V with F(V) - F(v_start) = q, F(v) = u + a1 u^2/2 + a2 u^3/3 (Newton from v_start + q)."""
    u0 = v_start - V0
    target = u0 + a1 * u0 ** 2 / 2 + a2 * u0 ** 3 / 3 + q
    u = u0 + q
    for _ in range(6):
        f = u + a1 * u ** 2 / 2 + a2 * u ** 3 / 3 - target
        u = u - f / (1 + a1 * u + a2 * u ** 2)
    return u + V0


def _interp2(vs, ts, table, v, t):
    """Bilinear interpolation in (voltage, time), held at the table's edges."""
    v = np.clip(v, vs[0], vs[-1])
    t = min(max(t, ts[0]), ts[-1])
    col = np.array([np.interp(t, ts, row) for row in table])
    return np.interp(v, vs, col)


def convert(p, vinp, vinn, rng=None, noise=True):
    """Codes (0..1023) for the single-ended inputs vinp, vinn (arrays). RNG draws the sampled
    and comparator noise when NOISE; without it the converter is noiseless."""
    vinp = np.atleast_1d(np.asarray(vinp, float))
    vinn = np.atleast_1d(np.asarray(vinn, float))
    n = vinp.size
    W = weights(p)
    vh, vref = p.vrefh, p.vref
    kt = K_BOLTZMANN * (p.temp + 273.15)
    start = [vinp.copy(), vinn.copy()]
    if noise and p.ktc:
        for s in range(2):
            start[s] += rng.standard_normal(n) * np.sqrt(kt / p.c_top[s])
            start[s] += p.bridge[s] * rng.standard_normal(n) * np.sqrt(kt / p.c_lsb[s])
    q = np.zeros((2, n))
    vlsb = np.full((2, n), vh)
    level = np.full((2, 9, n), vh)                  # each plate's voltage
    shifted = np.zeros((2, n), bool)
    msb_units = 8 * W[[0, 1], :, [0, 1]] / W[[0, 1], :, [0, 1]].sum(axis=1, keepdims=True)
    code = np.zeros(n, int)
    for k in range(9, -1, -1):
        t = t_decision(k)
        tops = []
        for s in range(2):
            v = _solve_top(start[s], q[s], *p.shape[s])
            v = v + _interp2(p.droop_v, p.droop_t, p.droop_top, v, t)
            v = v + p.bridge[s] * _interp2(p.droop_v, p.droop_t, p.droop_lsb, vlsb[s], t)
            tops.append(v)
        cm = (tops[0] + tops[1]) / 2
        m_ref = [(msb_units[s][:, None] * np.isclose(level[s], vref)).sum(axis=0) for s in range(2)]
        m_gnd = [(msb_units[s][:, None] * np.isclose(level[s], 0.0)).sum(axis=0) for s in range(2)]
        kick = (np.interp(cm, p.kick_cm, p.kappa_ref) * (m_ref[0] - m_ref[1]) +
                np.interp(cm, p.kick_cm, p.kappa_gnd) * (m_gnd[0] - m_gnd[1]))
        x = tops[0] - tops[1] + kick - np.interp(cm, p.os_cm, p.os)
        if noise:
            x = x + np.interp(cm, p.noise_cm, p.noise) * rng.standard_normal(n)
        d = x > 0
        code |= d.astype(int) << k
        # moves after this decision
        if k == 9:
            lower = np.where(d, 1, 0)                 # D9 = 1: P higher, N shifts
            for s in range(2):
                mask = lower == s
                shifted[s] = mask
                dv = np.where(mask, vref - vh, 0.0)
                level[s][:, mask] = vref
                for j in range(9):
                    q[0] += W[s, j, 0] * dv
                    q[1] += W[s, j, 1] * dv
                    vlsb[s] += p.L[s, j] * dv
        elif k >= 1:
            j = 7 - (k - 1)                           # b[k-1]'s index in PLATES
            higher = np.where(d, 0, 1)
            for s in range(2):
                mask = higher == s
                dv = np.where(mask, np.where(shifted[s], -(vref - vh), -vh), 0.0)
                level[s][j] = np.where(mask, level[s][j] + dv, level[s][j])
                q[0] += W[s, j, 0] * dv
                q[1] += W[s, j, 1] * dv
                vlsb[s] += p.L[s, j] * dv
    return code


# --------------------------------------------------------------------------------------------
# figures

def convert_diff(p, vd, cm=0.45, rng=None, noise=True):
    vd = np.asarray(vd, float)
    return convert(p, cm + vd / 2, cm - vd / 2, rng, noise)


def transitions(p, codes=None, cm=0.45, iters=40):
    """Input (differential, V) of each code transition T(c), c in CODES (default 1..1023): the
    least input whose noiseless code is at least c (bisection; the converter is taken as
    monotonic about each transition)."""
    codes = np.arange(1, 1024) if codes is None else np.asarray(codes)
    lo = np.full(codes.size, -1.2 * p.vref)
    hi = np.full(codes.size, 1.2 * p.vref)
    for _ in range(iters):
        mid = (lo + hi) / 2
        c = convert_diff(p, mid, cm, noise=False)
        up = c >= codes
        hi = np.where(up, mid, hi)
        lo = np.where(up, lo, mid)
    return (lo + hi) / 2


def static(p, cm=0.45, per_lsb=64):
    """DNL and INL from a dense ramp (PER_LSB inputs a nominal LSB, noiseless) over the whole
    range: each transition where the ramp's code first reaches it, refined by bisection within
    that step; each code's width from its transitions, the LSB and the endpoint line from the
    first and last transitions. Returns dnl[1..1022], inl at transitions 1..1023, offset (V, the input of
    transition 512 against 0) and gain (average code step over the nominal LSB)."""
    step = LSB_NOMINAL / per_lsb
    vd = np.arange(-1.1 * p.vref, 1.1 * p.vref, step)
    c = convert_diff(p, vd, cm, noise=False)
    if c[0] != 0 or c[-1] != 1023:
        raise ValueError("the ramp did not reach both ends of the code range")
    # transition c: between the last ramp point below c and the first at or above it (a ramp
    # that steps back is taken at its first crossing), then refined by bisection to step / 256
    codes = np.arange(1, 1024)
    first = np.searchsorted(np.maximum.accumulate(c), codes, side="left")
    lo, hi = vd[first] - step, vd[first]
    for _ in range(8):
        mid = (lo + hi) / 2
        up = convert_diff(p, mid, cm, noise=False) >= codes
        hi = np.where(up, mid, hi)
        lo = np.where(up, lo, mid)
    t = (lo + hi) / 2
    lsb = (t[-1] - t[0]) / 1022
    dnl = np.diff(t) / lsb - 1
    inl = (t - t[0]) / lsb - np.arange(0, 1023)
    return dnl, inl, t[511], lsb / LSB_NOMINAL


def carry_error(p, cm=0.45):
    """Largest |DNL| of the codes 64j - 1 and 64j (j = 1..15), where this scheme puts the
    bridge's error, from their transitions (noiseless)."""
    js = np.arange(1, 16) * 64
    want = np.unique(np.concatenate([js - 1, js, js + 1, [1, 1023]]))
    t = dict(zip(want, transitions(p, want, cm)))
    lsb = (t[1023] - t[1]) / 1022
    widths = [(t[c + 1] - t[c]) / lsb - 1 for c in np.concatenate([js - 1, js])]
    return float(np.max(np.abs(widths)))


def trim(p, cm=0.45):
    """The production search: the trim code with the smallest largest carry error at the 64j
    transitions. Returns (code, {code: error})."""
    errors = {c: carry_error(p.copy(code=c), cm) for c in range(16)}
    return min(errors, key=errors.get), errors


def sndr(p, rng, n=4096, cycles=1941, fs=500e3, dbfs=-1.0, cm=0.45, full_scale=None,
         spectrum=False):
    """SNDR (dB) of a coherent sine: N samples, CYCLES periods (odd, so every code phase is
    distinct; 1941 / 4096 x 500 kS/s = 236.94 kHz), amplitude DBFS against FULL_SCALE (peak,
    differential; default the converter's own, 512 of its average code steps). Signal: its bin;
    noise and distortion: every other bin but DC. With SPECTRUM, also each bin's power in dB
    against a full-scale sine's (0 dBFS), bins 0 .. N/2."""
    if full_scale is None:
        t1, t1023 = transitions(p, [1, 1023], cm)
        full_scale = 512 * (t1023 - t1) / 1022
    amp = full_scale * 10 ** (dbfs / 20)
    k = np.arange(n)
    vd = amp * np.sin(2 * np.pi * cycles * k / n + 0.3)
    codes = convert_diff(p, vd, cm, rng, noise=True).astype(float)
    spec = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    sig = spec[cycles]
    rest = spec[1:].sum() - sig
    if spectrum:
        # a sine of 512 codes' peak (the converter's full scale) puts (512 n / 2)^2 in its bin
        dbfs_bins = 10 * np.log10(np.maximum(spec, 1e-30) / (512 * n / 2) ** 2)
        return 10 * np.log10(sig / rest), full_scale, dbfs_bins
    return 10 * np.log10(sig / rest), full_scale
