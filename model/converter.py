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
    x_k = V_P(t_k) - V_N(t_k) - os(cm_k) - s_k + sigma_c(cm_k) N(0, 1),
    cm_k = (V_P(t_k) + V_N(t_k)) / 2,   D_k = [x_k > 0],
os(cm) the offset at the decision's common mode (a sample's own, or at a corner the nominal
offset plus the 3-sigma pattern of the one-sigma steps, combined root-sum-square), sigma_c the
noise estimate from .noise, and s_k the code-dependent shift of the decision's threshold: the
input at which the comparator flips with the plates where this decision finds them, less the
same with every plate at vrefh (the threshold runs, extract.thresholds). It comes mostly from
the comparator's clock-edge charge, which the plates return through unequal paths (vref PMOS,
vrefh transmission gate, ground NMOS) while stage 1 integrates. What the threshold runs showed
(tt, extracted array; docs/model.md): the two sides' parts add (to 14 uV); the common mode
scales every part alike (to 5 %); within a side the plates' parts do not add (b7 and b6 moved
together leave 0.4 % of the shift of all plates at vref, b7 alone 18 %, b6 alone 59 %), but a
side's plates at ground follow the same pattern over b7, b6 and b5 as its plates at vref (b7
alone grounded gives 58.6 % of all grounded, at vref 58.5 %). So each side's part is an
amplitude times a shape over its three largest plates:
    s_k = sum over sides s of  tau_s [ F_ref(cm_k) phi(c7_s, c6_s, c5_s)
                                       + q(cm_k) F_gnd phi(g7_s, g6_s, 1) h(g5_s) ],
c_j,s = 1 when side s's plate b_j sits at vref, g_j,s = 1 when it sits at ground (b5 standing
for b5 and the LSB plates behind it). From the threshold runs:
    F_ref(cm)   P all at vref (N at vrefh): at 0.45 V and at D8's 0.66 V, linear between, held
                beyond; q(cm) = F_ref(cm) / F_ref(0.45)
    phi         phi(1,1,1) = 1; phi(1,1,0) = r5, phi(1,0,1), phi(0,1,1): P with b5, b6 or b7
                moved to vrefh, over F_ref(0.45); phi(1,0,0) = phi(1,0,1) r5, phi(0,1,0) =
                phi(0,1,1) r5 (b5 as a factor); phi(0,0,c5) = 0 (b7 and b6 moved: 0.4 %)
    F_gnd       P all grounded (N at vrefh), from its mirror: P all at vref against N all
                grounded, less F_ref(0.45), over -rho
    h           h(1) = 1, h(0) = N's b7 and b6 grounded (b5 not) over N all grounded
    tau_P = 1, tau_N = -rho: N's part mirrors P's, rho from N all at vref at 0.66 V against P's
                (the same rho taken for ground: 1.006 and 1.02 at tt).
A ratio whose denominator is under FLOOR (10 times the runs' 16 uV resolution) is taken as 1
(nothing to scale). A positive s_k moves the threshold up: the code below it widens.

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


FLOOR = 160e-6                          # V: a shift this small scales nothing (10 x 16 uV)


@dataclass
class Shift:
    """The threshold shift's amplitudes and shape of the module's docstring (volts at the top)."""
    cm: tuple = (0.45, 0.66)
    ref: tuple = (0.0, 0.0)                      # F_ref at the two common modes
    phi: dict = field(default_factory=lambda: {(1, 1, 0): 1.0, (1, 0, 1): 1.0, (0, 1, 1): 1.0})
    gnd: float = 0.0                             # F_gnd (0.45 V, P's)
    h0: float = 1.0                              # h(0)
    rho: float = 1.0

    def q(self, cm):
        full = np.interp(cm, self.cm, self.ref)
        return full / self.ref[0] if abs(self.ref[0]) >= FLOOR else np.ones_like(full)

    def shape(self, b7, b6, b5):
        """phi over arrays of booleans."""
        r5, p10, p01 = self.phi[(1, 1, 0)], self.phi[(1, 0, 1)], self.phi[(0, 1, 1)]
        out = np.where(b7 & b6, 1.0, np.where(b7, p10, np.where(b6, p01, 0.0)))
        return out * np.where(b5, 1.0, r5)

    def __call__(self, at_ref, at_gnd, cm):
        """s for each conversion: AT_REF[s][j], AT_GND[s][j] booleans of side s's plates b7, b6,
        b5 (j = 0, 1, 2) at vref and at ground; CM the decisions' common modes."""
        full = np.interp(cm, self.cm, self.ref)
        q = self.q(cm)
        out = np.zeros(np.shape(cm))
        for s, tau in enumerate([1.0, -self.rho]):
            c7, c6, c5 = (np.asarray(a, bool) for a in at_ref[s])
            g7, g6, g5 = (np.asarray(a, bool) for a in at_gnd[s])
            out = out + tau * full * self.shape(c7, c6, c5)
            ground = self.shape(g7, g6, np.ones_like(g5)) * np.where(g5, 1.0, self.h0)
            out = out + tau * q * self.gnd * ground
        return out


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
    shift: "Shift" = None                         # threshold shifts (default: none)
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
        x = tops[0] - tops[1] - np.interp(cm, p.os_cm, p.os)
        if p.shift is not None:
            at_ref = [[np.isclose(level[s][j], vref) for j in range(3)] for s in range(2)]
            at_gnd = [[np.isclose(level[s][j], 0.0) for j in range(3)] for s in range(2)]
            x = x - p.shift(at_ref, at_gnd, cm)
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
