"""The model's parameters, each from one short block simulation of the run's own netlist.

Every deck here is one ngspice session (alterparam and reset between its runs) at the run's corner
and, in a mismatch sample, with the sample's draw (R25, R27). The decks and what they give:

top_node   samplers (hold), the array (extracted), both trim-switch banks, the comparator in
           reset: each plate's step on both top plates and on its LSB node (the weights, bridge
           included), the LSB sub-array's gain at the committed trim code and at the four codes
           one bit away (trim), the top node's capacitance against its voltage (alpha(V)), and the
           absolute capacitance of each top node and LSB node (kT/C).
droop      one sampler a top-plate level, in hold, with the array's load and a trim-switch bank:
           the top plate's and the LSB node's drift against voltage and time.
offsets    the comparator alone, as benches/comparator_offset.sp feeds it: its offset at the
           decisions' common modes (bisection); at a corner, the change of those offsets for a
           one-sigma step of threshold and of current factor on one device of every matched pair.
noise      the comparator held in evaluation: input-referred noise density from .noise, and the
           integration time from a transient (an estimate).
thresholds samplers, array, trim switches, the 18 drivers and the clocked comparator, plates held in
           the states a conversion meets: the input at which the comparator's decision flips in
           each state (a search on the released top plates' difference, as the converter's
           threshold is found), and its shift from the all-vrefh state at the same common mode.
"""
import math

import numpy as np

from .spice import ExtractionError, Session, mismatch_sigmas, simulate, subckt

PLATES = ["b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bt"]
LSB_PLATES = ["b4", "b3", "b2", "b1", "b0"]
SIDES = ["p", "n"]
CM0 = 0.45                      # V: the input common mode, reference of the top's capacitance
ALPHA_LEVELS = [0.05, 0.25, 0.45, 0.65, 0.85]
PART2_LEVEL = 0.85              # V: the tops' start for the single moves (about D8's level + 0.2 V)
CHARGE = 2e-6 * 9.5e-9          # C: the test charge put into a top or LSB node
DROOP_TIMES = [0.2e-6, 0.6e-6, 1.0e-6, 1.4e-6]
OFFSET_CMS = [0.45, 0.66]       # V: D9's (and the late decisions') and D8's common modes


def pwl(points):
    """A PWL source's list from [(t_ns, value)], value strings allowed."""
    return "pwl(" + " ".join(f"{t:g}n {v}" for t, v in points) + ")"


def steps(levels, t0=0.0, edge=1.0):
    """[(t_ns, level)] events as a PWL with edges of EDGE ns; levels are strings."""
    pts, last = [(t0, levels[0][1])], levels[0][1]
    for t, v in levels[1:]:
        pts += [(t, last), (t + edge, v)]
        last = v
    return pts


def plate(side, name):
    return f"{'b' + side if name != 'bt' else 'bt' + side}{name[1:] if name != 'bt' else ''}"


# --------------------------------------------------------------------------------------------
# top_node

def _trim_bits(code):
    return [(code >> k) & 1 for k in range(4)]


def top_node(run, code0, trim=True):
    """Weights, trim gain, alpha(V) and capacitances; see the module's docstring. The top plates
    and LSB nodes are set by ideal switches (no charge of their own) while every sampler sits in
    its hold state from the operating point on, so the top node carries the sampler's hold-state
    junctions and the comparator's reset-state gates. Without TRIM only the committed code is run
    (a corner holds it; the trim coefficients are then zero and unused). Moves go from vref/2 to 0 (or to vref) on
    plates driven through 50 Ohm; a read is 5.5 ns after an edge of 1 ns (weights.sp found the same to 1e-4 LSB at 5, 10 and 25 ns)."""
    vh = "{vref/2}"
    # --- schedule (ns)
    moves_lsb = [("p", 12.0), ("n", 19.0)]              # part 1: LSB sub-array together
    t_part1 = 26.0
    t_ind0 = 37.0                                      # part 2: one plate at a time
    # interleaved (P b7, N b7, P b6, ...) from tops at PART2_LEVEL down: both tops descend
    # together as in a conversion, from about D8's common mode to the input's
    ind = [(s, p, t_ind0 + 7 * i) for i, (p, s) in enumerate((p, s) for p in PLATES for s in SIDES)]
    t_alpha0 = 170.0                                   # part 3: alpha cycles (b7 on both sides)
    cycles = [t_alpha0 + 18 * i for i in range(len(ALPHA_LEVELS))]
    t_inj0 = t_alpha0 + 18 * len(ALPHA_LEVELS) + 10    # part 4: test charges
    injections = [("topp", t_inj0 + 2), ("topn", t_inj0 + 14), ("lsbp", t_inj0 + 26),
                  ("lsbn", t_inj0 + 38)]
    t_stop = t_inj0 + 50

    # switch control: closed (1) until 9, again for the return before part 2 and each alpha cycle
    ctl = [(0, "1"), (9, "0"), (27, "1"), (34, "0")]
    for c in cycles:
        ctl += [(c, "1"), (c + 8, "0")]
    ctl += [(t_inj0 - 10, "1"), (t_inj0 - 2, "0")]
    level = [(0, f"{CM0}"), (27, f"{PART2_LEVEL}")]
    for c, lv in zip(cycles, ALPHA_LEVELS):
        level += [(c, f"{lv}")]
    level += [(t_inj0 - 10, f"{CM0}")]

    lines = [".option reltol=1e-5 vntol=1e-9 abstol=1e-15 chgtol=1e-18 itl1=500",
             f".param code={code0}",
             ".param tb3={floor(code/8)-2*floor(code/16)} tb2={floor(code/4)-2*floor(code/8)}",
             ".param tb1={floor(code/2)-2*floor(code/4)} tb0={code-2*floor(code/2)}",
             ".model swm sw(vt=0.5 vh=0.05 ron=100 roff=1e14)",
             "vdd vdd0 0 {vdd}", "rdd vdd0 vdd 50",
             f"vh vh0 0 {vh}", "rh vh0 vh 50",
             f"vset set 0 {pwl(steps(ctl, edge=0.5))}",
             f"vlvl lvl 0 {pwl(steps(level))}",
             "stp topp lvl set 0 swm", "stn topn lvl set 0 swm",
             "slp lsbp vh set 0 swm", "sln lsbn vh set 0 swm",
             # samplers in hold: sample low, sample_b high; inputs at the level (isolated in hold)
             "vsm smp 0 0", "vsmb smpb 0 {vdd}",
             "xsp lvl topp lsbp smp smpb vh vdd 0 sampler",
             "xsn lvl topn lsbn smp smpb vh vdd 0 sampler",
             "xcmp topp topn 0 outp outn vdd 0 comparator",
             "xc topp topn lsbp lsbn bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 btp bn7 bn6 bn5 bn4 bn3 bn2 "
             "bn1 bn0 btn fp3 fp2 fp1 fp0 fn3 fn2 fn1 fn0 0 cdac"]
    for k in range(4):
        lines += [f"vt{k} t{k}0 0 {{vdd*tb{k}}}", f"rt{k} t{k}0 t{k} 1k",
                  f"vtb{k} tb{k}0 0 {{vdd*(1-tb{k})}}", f"rtb{k} tb{k}0 tbb{k} 1k"]
    lines += ["xtp lsbp fp3 fp2 fp1 fp0 t3 t2 t1 t0 tbb3 tbb2 tbb1 tbb0 vdd 0 trim_switches",
              "xtn lsbn fn3 fn2 fn1 fn0 t3 t2 t1 t0 tbb3 tbb2 tbb1 tbb0 vdd 0 trim_switches"]
    # plates
    for s in SIDES:
        for p in PLATES:
            ev = [(0, vh)]
            if p in LSB_PLATES:                      # part 1, then back at 37
                t = dict(moves_lsb)[s]
                ev += [(t, "0"), (27, vh)]
            t = next(t for (ss, pp, t) in ind if ss == s and pp == p)
            ev += [(t, "0"), (t_alpha0 - 6, vh)]
            if p == "b7":
                for c, lv in zip(cycles, ALPHA_LEVELS):
                    ev += [(c, vh), (c + 10, "{vref}" if lv < 0.5 else "0")]
                ev += [(t_inj0 - 10, vh)]
            name = plate(s, p)
            lines += [f"vpl_{name} {name}_0 0 {pwl(steps(ev))}", f"rpl_{name} {name}_0 {name} 50"]
    for node, t in injections:
        lines += [f"iq_{node} 0 {node} pwl(0 0 {t}n 0 {t + 0.5}n 2u {t + 9.5}n 2u {t + 10}n 0)"]
    lines += [".save v(topp) v(topn) v(lsbp) v(lsbn)"]

    nodes = ["topp", "topn", "lsbp", "lsbn"]
    reads1 = [11.5, 18.5, 25.5]
    reads2 = [t_ind0 - 0.5 + 7 * i for i in range(len(ind) + 1)]
    reads3 = [(c + 9.5, c + 16.5) for c in cycles]
    reads4 = [t - 0.5 for _, t in injections] + [injections[-1][1] + 11.5]

    def meas(tag, t):
        return [f"meas tran {tag}_{n} find v({n}) at={t:g}n" for n in nodes]

    codes = [code0] + ([code0 ^ (1 << k) for k in range(4)] if trim else [])
    control, expect = [], []
    for code in codes:
        control += [f"alterparam code = {code}", "reset",
                    f"tran 0.05n {t_stop if code == code0 else t_part1}n 0 0.5n"]
        tags = [(f"c{code}_l{i}", t) for i, t in enumerate(reads1)]
        if code == code0:
            tags += [(f"i{i}", t) for i, t in enumerate(reads2)]
            tags += [(f"a{i}{ba}", t) for i, pair in enumerate(reads3) for ba, t in zip("ab", pair)]
            tags += [(f"q{i}", t) for i, t in enumerate(reads4)]
        for tag, t in tags:
            control += meas(tag, t)
            expect += [f"{tag}_{n}" for n in nodes]
    v = simulate(run, "top_node", "\n".join(lines), "\n".join(control), expect)

    def r(tag, node):
        return v[f"{tag}_{node}"]

    out = {"codes": codes, "vh": run.vref / 2}
    # alpha(V): per side, fit (V1 - V0) + a1 [u1^2 - u0^2]/2 + a2 [u1^3 - u0^3]/3 = c dV
    shape = {}
    for s in SIDES:
        rows, rhs = [], []
        for i, lv in enumerate(ALPHA_LEVELS):
            v0, v1 = r(f"a{i}a", "top" + s), r(f"a{i}b", "top" + s)
            dv = (run.vref - run.vref / 2) if lv < 0.5 else -run.vref / 2
            u0, u1 = v0 - CM0, v1 - CM0
            # unknowns a1, a2, c: (u1^2-u0^2)/2 a1 + (u1^3-u0^3)/3 a2 - dV c = -(V1 - V0)
            rows.append([(u1 ** 2 - u0 ** 2) / 2, (u1 ** 3 - u0 ** 3) / 3, -dv])
            rhs.append(-(v1 - v0))
        sol, *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
        shape[s] = (float(sol[0]), float(sol[1]))
    out["shape"] = shape

    def charge(s, v0, v1):
        a1, a2 = shape[s]
        u0, u1 = v0 - CM0, v1 - CM0
        return (u1 - u0) + a1 * (u1 ** 2 - u0 ** 2) / 2 + a2 * (u1 ** 3 - u0 ** 3) / 3

    # weights: W[plate side][plate][top side] per volt of plate move, in the charge coordinate
    dv = -run.vref / 2
    W = np.zeros((2, len(PLATES), 2))
    lam = np.zeros((2, len(PLATES)))
    for i, (s, p, _) in enumerate(ind):
        a, b = f"i{i}", f"i{i + 1}"
        si, pi = SIDES.index(s), PLATES.index(p)
        for ti, t in enumerate(SIDES):
            W[si, pi, ti] = charge(t, r(a, "top" + t), r(b, "top" + t)) / dv
        lam[si, pi] = (r(b, "lsb" + s) - r(a, "lsb" + s)) / dv
    out["W"], out["lam"] = W, lam
    # trim: LSB sub-array gain g(code) on each side's own top, 1/g linear in the trim bits
    lsbsum = {}
    for code in codes:
        for si, s in enumerate(SIDES):
            a, b = (f"c{code}_l0", f"c{code}_l1") if s == "p" else (f"c{code}_l1", f"c{code}_l2")
            lsbsum[(code, s)] = charge(s, r(a, "top" + s), r(b, "top" + s)) / dv
    beta = np.zeros((2, 4))
    for si, s in enumerate(SIDES):
        for k in range(4 if trim else 0):
            other = code0 ^ (1 << k)
            inv = lsbsum[(code0, s)] / lsbsum[(other, s)]
            beta[si, k] = (inv - 1) / (_trim_bits(other)[k] - _trim_bits(code0)[k])
    out["beta"] = beta
    out["lsbsum"] = {f"{c}{s}": val for (c, s), val in lsbsum.items()}
    # capacitances: a test charge into each node; C = Q / dV (the other nodes float with it)
    caps = {}
    for j, (node, _) in enumerate(injections):
        caps[node] = CHARGE / (r(f"q{j + 1}", node) - r(f"q{j}", node))
    out["caps"] = caps
    # the LSB node's voltage reaches its top through the bridge: ratio from the LSB sub-array move
    out["bridge"] = {s: (r(f"c{code0}_l{1 if s == 'p' else 2}", "top" + s) -
                         r(f"c{code0}_l{0 if s == 'p' else 1}", "top" + s)) /
                        (r(f"c{code0}_l{1 if s == 'p' else 2}", "lsb" + s) -
                         r(f"c{code0}_l{0 if s == 'p' else 1}", "lsb" + s)) for s in SIDES}
    return out


# --------------------------------------------------------------------------------------------
# comparator: offsets at the decisions' common modes, their corner pattern, noise

# Matched pairs of spice/comparator.sp, latch included: the first device of each is stepped (the
# second, its mirror, gives the same change with the other sign, so each pair's variance is twice
# its first device's).
PAIRS = [("XM1", "XM2"), ("XMc1", "XMc2"), ("XMr1", "XMr2"), ("XMi1", "XMi2"),
         ("XMna", "XMnb"), ("XMpa", "XMpb"), ("XMp1", "XMp2"), ("XBpn", "XBnn"), ("XBpp", "XBnp"),
         ("XS1n", "XS3n"), ("XS2n", "XS4n"), ("XS1p", "XS3p"), ("XS2p", "XS4p")]
SPAN = 0.03             # V: the bisection's span either side of zero
TRIALS = 13             # bisection steps: 60 mV / 2^13 = 7 uV
STEP_SPAN = 0.001       # V: a one-sigma step's bisection span about the common mode's offset
STEP_TRIALS = 7         # 2 mV / 2^7 = 15.6 uV (the largest step at the three corners: 0.44 mV)
TRAN = "tran 0.1n 14n"  # one decision: the clock rises at 2 ns, the decision is read at 13.5 ns
# The SR latch's four pairs are driven by the latch's inverters after the split and load neither
# lp nor ln: a run with them stepped (tt, 2026-12-25, docs/model.md) moved no offset by more than
# 1e-8 V, so they are left out of the per-run pattern; so is the input pair's threshold, a source
# in series with its gate that moves every common mode's offset alike (model/README.md).
SKIP = {("xs1n", "dvt"), ("xs1n", "fu"), ("xs2n", "dvt"), ("xs2n", "fu"), ("xs1p", "dvt"),
        ("xs1p", "fu"), ("xs2p", "dvt"), ("xs2p", "fu"), ("xm1", "dvt")}


def _size(value):
    units = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}
    value = value.lower()
    return float(value[:-1]) * units[value[-1]] if value[-1] in units else float(value)


def _devices(lines):
    """{name: (tokens, params)} of the sg13_lv devices in subcircuit lines."""
    out = {}
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[5].lower() in ("sg13_lv_nmos", "sg13_lv_pmos"):
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            out[words[0].lower()] = (words, {k.lower(): v for k, v in params.items()})
    return out


def comparator_steps(text, sigmas):
    """The comparator subcircuit as comparator_step, with a threshold step (a source in series
    with the gate) and a current-factor step (W scaled by 1 + step) on the first device of each
    matched pair, both parameters of the deck; and the one-sigma values of each, from the kit's
    mismatch coefficients: sigma = coefficient / sqrt(W L m) (W L in um^2)."""
    lines = subckt(text, "comparator")
    devices = _devices(lines)
    steps = []
    for a, b in PAIRS:
        if a.lower() not in devices or b.lower() not in devices:
            raise ExtractionError(f"the comparator has no matched pair {a}/{b}")
        (wa, pa), (wb, pb) = devices[a.lower()], devices[b.lower()]
        if wa[5].lower() != wb[5].lower() or {k: pa[k] for k in ("w", "l")} != {k: pb[k] for k in ("w", "l")}:
            raise ExtractionError(f"{a} and {b} are not drawn alike")
        kind = "nmos" if wa[5].lower().endswith("nmos") else "pmos"
        area = _size(pa["w"]) * _size(pa["l"]) * 1e12 * float(pa.get("m", 1))
        steps.append((a.lower(), "dvt", sigmas[f"{kind}_delvto"] / math.sqrt(area)))
        steps.append((a.lower(), "fu", sigmas[f"{kind}_factuo"] / math.sqrt(area)))
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = "comparator_step"
            out.append(" ".join(words))
            continue
        if words and words[0].lower() in {a.lower() for a, _ in PAIRS}:
            name = words[0].lower()
            gate = words[2]
            words[2] = f"{gate}__{name}"
            words = [w if not w.lower().startswith("w=") else f"w={{{w[2:]}*(1+fu_{name})}}" for w in words]
            out.append(" ".join(words))
            out.append(f"vst_{name} {gate}__{name} {gate} {{dvt_{name}}}")
            continue
        out.append(line)
    return "\n".join(out), steps


def _bisect(tag, centre="0", span=SPAN, trials=TRIALS, check=True):
    """ngspice control lines: the offset at the present common mode by bisection over
    centre +- span; the result in the string variable os_TAG and printed as offset_TAG. With
    CHECK, both ends must first decide their own way."""
    c = [f"let lo = {centre} - {span}", 'set lo = "$&lo"', f"let hi = {centre} + {span}",
         'set hi = "$&hi"']
    if check:
        for end, test in (("$lo", "op > $half"), ("$hi", "op < $half")):
            c += [f"alterparam vod = {end}", "reset", TRAN, "let op = -1",
                  "meas tran op find v(outp) at=13.5n", "if op < 0", "  set ok = 0", "end",
                  f"if {test}", "  set ok = 0", f"  echo {tag}: the offset lies outside the span", "end"]
    c += [f"repeat {trials}", "  let mid = ($lo + $hi)/2",
          '  set m = "$&mid"', "  alterparam vod = $m", "  reset", "  " + TRAN, "  let op = -1",
          "  meas tran op find v(outp) at=13.5n", "  if op < 0", "    set ok = 0", "  end",
          "  if op > $half", "    set hi = $m", "  else", "    set lo = $m", "  end", "end",
          "let mid = ($lo + $hi)/2", f'set os_{tag} = "$&mid"', f"echo offset_{tag} = $&mid"]
    return c


def offsets(run, pattern):
    """The comparator's offset at each common mode of OFFSET_CMS (bisection); the time from the
    clock's rise to the latch's take-over and the integrating nodes' level then (for noise); and
    with PATTERN, each common mode's offset again for a one-sigma step of threshold or current
    factor on the first device of every matched pair (bisection about the unstepped offset)."""
    text = run.cells()
    comp, steps = comparator_steps(text, mismatch_sigmas(run))
    params = " ".join(f"{kind}_{name}=0" for name, kind, _ in steps)
    steps = [st for st in steps if (st[0], st[1]) not in SKIP]
    cell = "comparator_step" if pattern else "comparator"
    lines = [comp, ".param cm=0.45 vod=0", f".param {params}",
             "vdd vdd 0 {vdd}", "vck ck0 0 pulse(0 {vdd} 2n 1n 1n 61.5n 125n)", "rck ck0 clk 100",
             "vp sp 0 {cm+vod/2}", "vn sn 0 {cm-vod/2}", "rp sp inp 1k", "rn sn inn 1k",
             "cp inp 0 0.43p", "cn inn 0 0.43p",
             f"x1 inp inn clk outp outn vdd 0 {cell}",
             "xc1 outp 0 cparasitic c=10f", "xc2 outn 0 cparasitic c=10f",
             ".ic v(outp)=0 v(outn)={vdd}",
             "bl lm 0 v=(v(x1.lp)+v(x1.ln))/2", "bd dm 0 v=(v(x1.d1)+v(x1.d2))/2",
             ".save v(outp) v(lm) v(dm) v(clk)", ".csparam vdd={vdd}"]
    c = ["let h = vdd/2", 'set half = "$&h"', "let l9 = 0.9*vdd", 'set l9 = "$&l9"', "set ok = 1"]
    expect = []
    for i, cm in enumerate(OFFSET_CMS):
        c += [f"alterparam cm = {cm}"] + _bisect(str(i))
        # integration time: the clock's mid-rise to the latch's take-over (lp, ln down 10 %)
        c += ["let v = $os_" + str(i) + " + 0.002", 'set vs = "$&v"', "alterparam vod = $vs", "reset", TRAN,
              "meas tran tck when v(clk)=$half rise=1", "meas tran tlm when v(lm)=$l9 fall=1",
              "meas tran dmid find v(dm) at=$&tlm", "let ti = tlm - tck",
              f"echo tint_{i} = $&ti", f"echo dmid_{i} = $&dmid"]
        expect += [f"offset_{i}", f"tint_{i}", f"dmid_{i}"]
        if pattern:
            for j, (name, kind, sigma) in enumerate(steps):
                c += [f"alterparam {kind}_{name} = {sigma:.6g}"]
                c += _bisect(f"{i}_{j}", f"$os_{i}", STEP_SPAN, STEP_TRIALS, check=False)
                c += [f"alterparam {kind}_{name} = 0"]
                expect.append(f"offset_{i}_{j}")
    c += ["if $ok = 0", "  echo a trial failed: no decision read", "  echo failed_trial = 1", "end"]
    v = simulate(run, "offsets", "\n".join(lines), "\n".join(c), expect)
    if "failed_trial" in v:
        raise ExtractionError("offsets: a comparator trial gave no decision, or an offset lay "
                              "outside its span; see offsets.log")
    n = len(OFFSET_CMS)
    out = {"cm": list(OFFSET_CMS), "offset": [v[f"offset_{i}"] for i in range(n)],
           "tint": [v[f"tint_{i}"] for i in range(n)], "dmid": [v[f"dmid_{i}"] for i in range(n)]}
    if pattern:
        d = np.array([[v[f"offset_{i}_{j}"] - v[f"offset_{i}"] for j in range(len(steps))]
                      for i in range(n)])
        if np.any(np.abs(d) > STEP_SPAN * (1 - 2 ** (1 - STEP_TRIALS))):
            raise ExtractionError("offsets: a one-sigma step moved an offset to the end of its span")
        out["steps"] = steps
        out["step_offsets"] = d            # [common mode, step]: offset change for one sigma
    return out


def noise(run, tint, dlevel):
    """Input-referred comparator noise (V rms) at each common mode of OFFSET_CMS: an estimate.
    The comparator is held in evaluation (clock high, tail on, resets off) with its integrating
    nodes d1, d2 held by 0 V sources at half the level they reach when the latch takes over; .noise
    gives the input-referred density S of the difference of their currents (white part, 100 MHz);
    integrating it over the window T from the clock's rise to the latch's take-over gives
        sigma^2 = S / (2 T)
    (the variance of a white noise averaged over T). Sparse 1.3, not KLU, solves it (KLU breaks
    .noise in this ngspice)."""
    lines = subckt(run.cells(), "comparator")
    head = lines[0].split()
    lines[0] = " ".join([head[0], "comparator_nz", *head[2:], "d1", "d2"])
    deck = ["\n".join(lines), ".option sparse", ".param cm=0.45 dh=0.2",
            "vdd vdd 0 {vdd}", "vck clk 0 {vdd}", "vip inp 0 dc {cm} ac 1", "vin inn 0 dc {cm}",
            "x1 inp inn clk outp outn vdd 0 d1 d2 comparator_nz",
            "xc1 outp 0 cparasitic c=10f", "xc2 outn 0 cparasitic c=10f",
            "vh1 d1 dh1 0", "vh2 d2 dh2 0", "vd1 dh1 0 {dh}", "vd2 dh2 0 {dh}",
            "bno no 0 v=1e3*(i(vh1)-i(vh2))"]
    c, expect = [], []
    for i, cm in enumerate(OFFSET_CMS):
        c += [f"alterparam cm = {cm}", f"alterparam dh = {dlevel[i] / 2:.6g}", "reset",
              "noise v(no) vip dec 5 1e7 1e9", "setplot noise1" if i == 0 else f"setplot noise{2 * i + 1}",
              "let sv = inoise_spectrum[5]", "let f = frequency[5]", f"echo psd_{i} = $&sv",
              f"echo freq_{i} = $&f", "setplot const"]
        expect += [f"psd_{i}", f"freq_{i}"]
    v = simulate(run, "noise", "\n".join(deck), "\n".join(c), expect)
    out = []
    for i in range(len(OFFSET_CMS)):
        if abs(v[f"freq_{i}"] - 1e8) > 1:
            raise ExtractionError(f"noise: read at {v[f'freq_{i}']} Hz, not 100 MHz")
        s = v[f"psd_{i}"] ** 2
        if not (s > 0 and math.isfinite(s)) or tint[i] <= 0:
            raise ExtractionError("noise: no positive density or integration time")
        out.append(math.sqrt(s / (2 * tint[i])))
    return {"cm": list(OFFSET_CMS), "sigma": out, "psd": [v[f"psd_{i}"] for i in range(len(OFFSET_CMS))]}


def droop(run, code):
    """Top-plate and LSB-node drift in hold against voltage and time. Three copies of the array
    (extracted), each with a sampler a side in hold from the operating point on and a trim-switch
    bank a side at the committed code; every bottom plate at vrefh. Each top and LSB node is set
    to one of DROOP_V by an ideal switch (no charge of its own) that opens at 5 ns; the drift is
    read at DROOP_TIMES after 6 ns. The top's drift includes its LSB node's through the bridge;
    the model takes that part out (model.bench)."""
    levels = [(0.02, 0.88), (0.2, 0.7), (0.45, 0.6)]
    bits = [(code >> k) & 1 for k in range(4)]
    lines = [".option itl1=500", ".model swm sw(vt=0.5 vh=0.05 ron=100 roff=1e14)",
             "vdd vdd 0 {vdd}", "vh vh 0 {vref/2}", "vset set 0 pwl(0 1 4.5n 1 5n 0)",
             "vsm smp 0 0", "vsmb smpb 0 {vdd}"]
    for k in range(4):
        lines += [f"vt{k} t{k} 0 {run.vdd * bits[k]}", f"vtb{k} tb{k} 0 {run.vdd * (1 - bits[k])}"]
    nodes = []
    for i, (lp, ln) in enumerate(levels):
        for s, lv in (("p", lp), ("n", ln)):
            top, lsb = f"top{s}{i}", f"lsb{s}{i}"
            lines += [f"vl{s}{i} lv{s}{i} 0 {lv}", f"st{s}{i} {top} lv{s}{i} set 0 swm",
                      f"sl{s}{i} {lsb} lv{s}{i} set 0 swm",
                      f"xs{s}{i} lv{s}{i} {top} {lsb} smp smpb vh vdd 0 sampler",
                      f"xt{s}{i} {lsb} f{s}3_{i} f{s}2_{i} f{s}1_{i} f{s}0_{i} t3 t2 t1 t0 tb3 tb2 tb1 tb0 vdd 0 trim_switches"]
            nodes += [(top, lv), (lsb, lv)]
        plates = " ".join("vh" for _ in range(9))
        lines += [f"xc{i} topp{i} topn{i} lsbp{i} lsbn{i} {plates} {plates} "
                  + " ".join(f"fp{k}_{i}" for k in (3, 2, 1, 0)) + " "
                  + " ".join(f"fn{k}_{i}" for k in (3, 2, 1, 0)) + " 0 cdac"]
    lines += [".save " + " ".join(f"v({n})" for n, _ in nodes)]
    c = ["tran 1n 1410n 0 10n"]
    expect = []
    for n, _ in nodes:
        c += [f"meas tran {n}_0 find v({n}) at=6n"]
        expect.append(f"{n}_0")
        for j, t in enumerate(DROOP_TIMES):
            c += [f"meas tran {n}_{j + 1} find v({n}) at={6e-9 + t:.4g}"]
            expect.append(f"{n}_{j + 1}")
    v = simulate(run, "droop", "\n".join(lines), "\n".join(c), expect)
    table = {}
    for n, lv in nodes:
        kind = "top" if n.startswith("top") else "lsb"
        table.setdefault(kind, []).append((lv, [0.0] + [v[f"{n}_{j + 1}"] - v[f"{n}_0"]
                                                        for j in range(len(DROOP_TIMES))]))
    out = {"t": [0.0] + list(DROOP_TIMES)}
    for kind, rows in table.items():
        rows.sort()
        out["v"] = [lv for lv, _ in rows]
        out[kind] = np.array([r for _, r in rows])
    return out


# --------------------------------------------------------------------------------------------
# thresholds: each decision's threshold shift at the plate states the converter meets

# The states (name, common mode, P plates, N plates). A side's plates are all at one level ('r'
# vref, 'h' vrefh, 'g' ground) but those named after it, which sit at vrefh: 'r-b6' is every plate
# at vref but b6. The terminator follows its side's shift (vref on a side with plates at vref,
# else vrefh), as in the converter. See thresholds() for what each gives.
STATES = [
    ("ref66", 0.66, "h", "h"), ("p66", 0.66, "r", "h"), ("n66", 0.66, "h", "r"),
    ("ref45", 0.45, "h", "h"), ("p45", 0.45, "r", "h"),
    ("p45_b5", 0.45, "r-b5", "h"), ("p45_b6", 0.45, "r-b6", "h"), ("p45_b7", 0.45, "r-b7", "h"),
    ("n45_g76", 0.45, "h", "g-b5-b4-b3-b2-b1-b0"), ("end_lo", 0.45, "r", "g")]
REFERENCE = {0.66: "ref66", 0.45: "ref45"}
MIRROR = {"n66": "p66"}   # a mirror state's search starts at the other's mirror
HALF_BRACKET = 8e-6       # V: each threshold is bracketed by two opposite decisions 16 uV apart
MAX_TRIALS = 24           # a state's search that has not bracketed its threshold by then fails
SLOPE_STEP = 30e-6        # V: the reference's second trial, for the readout's slope
T_RELEASE = 0.1           # ns: the ideal switches open (tops and LSB nodes float from here)
T_CLOCK = 0.15            # ns: the clock starts to rise (1 ns edge, through 100 Ohm)
T_STOP = 16.0             # ns: a trial whose latch has not split by then took no decision
TSTEPS = ["0.5n", "0.1n"]  # a trial's step: the first, and the finer one of a trial run again
TAIL0 = 0.6               # V: the tail node's hold until the release in the whole cycle itself
CYCLE_TMAX = "5n"         # the largest step of the tail's cycle (1n: ts 0.9 mV up, 2.4 s more, tt)


def _levels(spec):
    """{plate: 'r' | 'h' | 'g'} of a side's state string ('r', 'g-b7', ...)."""
    base, *others = spec.split("-")
    return {p: ("h" if p in others else base) for p in PLATES if p != "bt"}


def _search(trial, x0, slope=None, flip=0.0, first_step=4):
    """The input at which trial(x) -> (decision, readout) flips, bracketed by two opposite
    decisions at most 2 HALF_BRACKET apart; returns (threshold, trials, slope, flip).

    The readout (the integrating nodes' difference where the latch takes over) falls about
    linearly with x, and the decision flips where it crosses the latch's own offset FLIP (a few
    mV in a mismatch sample, and a few hundred uV from one state to another): the next trial goes
    HALF_BRACKET past x - (readout - FLIP) / SLOPE, the decision's way (2 HALF_BRACKET from x if
    that estimate lies within HALF_BRACKET of it), inside the bracket found so far. Where the
    readout points against the decision, the trial instead steps the decision's way, each step
    twice the last, from FIRST_STEP HALF_BRACKETs before a bracket is found (the first reference,
    whose flip is not known, starts at 16) and from 2 within one; a bracket is halved where that
    trial would leave it, or once it is 8 HALF_BRACKET or less.
    Without SLOPE it is taken from the first two trials, SLOPE_STEP apart. The returned FLIP is
    the readout at the threshold (between the bracket's two readouts), for the searches that
    follow at the same common mode. A decision against the bracket (non-monotonic), a readout
    that does not fall with x, or no bracket within MAX_TRIALS raises ExtractionError."""
    h = HALF_BRACKET
    lo = hi = None                       # the largest x decided low, the smallest decided high
    r_lo = r_hi = None
    x, first, step = x0, None, None
    for n in range(1, MAX_TRIALS + 1):
        d, r = trial(x)
        if d and (hi is None or x < hi):
            hi, r_hi = x, r
        elif not d and (lo is None or x > lo):
            lo, r_lo = x, r
        bracket = lo is not None and hi is not None
        if bracket:
            if lo >= hi:
                raise ExtractionError(f"thresholds: decisions against the input at {lo:.6g} and {hi:.6g} V")
            if hi - lo <= 2 * h * (1 + 1e-6):
                return (lo + hi) / 2, n, slope, (r_lo + r_hi) / 2
        if slope is None:
            if first is None:
                first = (x, r)
                x = x - SLOPE_STEP if d else x + SLOPE_STEP
                continue
            slope = (r - first[1]) / (x - first[0])
            if not (math.isfinite(slope) and slope < 0):
                raise ExtractionError(f"thresholds: the integrating nodes' difference does not fall "
                                      f"with the input (slope {slope:.3g})")
        est = x - (r - flip) / slope
        toward = -1.0 if d else 1.0                       # where the decision puts the threshold
        if abs(est - x) < h:                              # the readout puts it within h of x
            cand = x + 2 * h * toward
        elif (est - x) * toward > 0:                      # the readout agrees with the decision
            cand = est + h * toward
        else:                                             # it does not: step the decision's way
            step = (first_step * h if not bracket else 2 * h) if step is None else 2 * step
            cand = x + step * toward
        if bracket:
            inside = lo + h * (1 - 1e-6) <= cand <= hi - h * (1 - 1e-6)
            x = cand if inside and hi - lo > 8 * h else (lo + hi) / 2
        else:
            x = cand
    raise ExtractionError(f"thresholds: no threshold bracketed within {MAX_TRIALS} trials")


def _attempts(ngs, groups, want, retries, what):
    """The figures of the first of GROUPS (command lists) that runs; each one that failed before
    is noted in RETRIES; when all fail, the first's ExtractionError."""
    first = None
    for group in groups:
        try:
            f = ngs.command("\n".join(group), want)
        except ExtractionError as e:
            first = first or e
            continue
        if first is not None:
            retries.append((what, str(first)[:120]))
        return f
    raise first


def decision(f, vdd, what):
    """(D, readout) of one trial's figures F: trial_d (lp - ln where the run stopped), trial_t
    (that time), trial_split (the latch's take-over) and trial_r (the readout there). A run that
    stopped without lp and ln half vdd apart (the falling one past the inverters' trip), or at
    T_STOP, took no decision; a take-over before the clock is not this evaluation's: both raise
    ExtractionError."""
    if abs(f["trial_d"]) < 0.5 * vdd * (1 - 1e-3) or f["trial_t"] > (T_STOP - 0.01) * 1e-9:
        raise ExtractionError(f"thresholds: {what}: no decision within {T_STOP:g} ns")
    if not T_CLOCK * 1e-9 < f["trial_split"] < f["trial_t"]:
        raise ExtractionError(f"thresholds: {what}: the latch took over at {f['trial_split']:.3g} s, "
                              f"not between the clock's start and the decision")
    return f["trial_d"] > 0, f["trial_r"]


def thresholds(run, code, lam, cm_only=None):
    """Each state's decision threshold, found as the converter finds it: the input at which the
    clocked comparator's decision flips; with CM_ONLY, only the states at that common mode, in a
    session of their own (thresholds_66, thresholds_45: model/bench.py runs the two side by
    side, and each reference is then its session's first). Samplers in hold (inputs at vrefh), the array
    (extracted), both trim-switch banks at CODE, the 18 drivers holding the plates in the state,
    the comparator; vdd as the converter's benches feed it, vref and vrefh through 50 Ohm each
    (vdd behind 10 Ohm moved D8's shift by 4 uV, tt). Ideal switches hold the tops at cm + x/2
    and cm - x/2 and each LSB node where the state's plates put it in the converter (vrefh + the
    LSB plates' moves times LAM, their steps on it) and open at T_RELEASE; the clock rises from
    T_CLOCK through 100 Ohm in 1 ns (a pulse of the converter's: high 62.5 ns, period 125 ns,
    which the tail's cycle below uses whole); a trial ends where
    lp and ln are half vdd apart (the decision: lp above ln is P higher, outp high), and one that
    has not split by T_STOP fails. One ngspice session in pipe mode: each trial is `alter` of
    the sources and a transient from the operating point (no re-parse). ngspice starts that
    operating point from the last run's end, which failed once in the kick deck before
    (docs/failures.md), and a latch's split or the comparator's reset edge can stop a run with
    'timestep too small': a trial (or the tail's cycle below) that fails is run again with finer
    steps, then after a reset (a re-parse, which keeps a sample's draw) with the state's sources
    set again; the retries are counted, and one that fails all three fails the extraction. Each threshold is bracketed by two opposite decisions
    16 uV apart (_search).

    The comparator's stage-1 tail node (ts) floats in reset, and where it sits at the clock's rise
    moves the kick: in the converter a decision comes 125 ns after the last, which left ts at
    0.81 V (tt, 0.66 V), against 0.60 V at the operating point; D8's shift from its reference
    was -0.99 mV after two whole cycles, -1.27 mV from the operating point, and -0.99 mV with ts
    alone held at 0.81 V until the release (tt, the extracted array; the well bias nb held at its
    cycled level moved nothing). So at each common mode one whole cycle (rise, fall 62.5 ns later,
    the next rise 125 ns after the first) is run first in the reference state, and every trial
    then starts with ts held at the level that cycle left it at until T_RELEASE, by an ideal
    switch like the tops'.

    Returns {"x": {state: threshold}, "shift": {state: threshold - its reference's}, "trials",
    "states"}. What the states give (converter.Shift):
      ref66, ref45   every plate at vrefh: the references at D8's and the late decisions' cm
      p66, n66       one side all at vref (shifted), the other at vrefh: D8 after each D9
      p45            P all at vref, at 0.45 V (the common mode's scaling, the shape's whole)
      p45_b5/b6/b7   the same with b5, b6 or b7 moved to vrefh (the shape)
      n45_g76        N's b7 and b6 grounded, b5 and the rest not (the carry decision's ground part)
      end_lo         P all at vref, N all grounded: the low end of the range (ground's amplitude)"""
    vdd = run.vdd
    bits = [(code >> k) & 1 for k in range(4)]
    lines = [".option noopiter itl1=500", ".model swm sw(vt=0.5 vh=0.05 ron=100 roff=1e14)",
             "vdd vdd 0 {vdd}", "vref vref0 0 {vref}", "rref vref0 vref 50",
             "vh vh0 0 {vref/2}", "rh vh0 vh 50",
             f"vset set 0 pwl(0 1 {T_RELEASE - 0.05:g}n 1 {T_RELEASE:g}n 0)",
             "vtp ltp 0 0.45", "vtn ltn 0 0.45", "vlp llp 0 0.45", "vln lln 0 0.45",
             "stp topp ltp set 0 swm", "stn topn ltn set 0 swm",
             "slp lsbp llp set 0 swm", "sln lsbn lln set 0 swm",
             # the comparator's stage-1 tail node, floating in reset, where the cycle before left it
             f"vts lts 0 {TAIL0}", "sts xcmp.ts lts set 0 swm",
             "vsm smp 0 0", "vsmb smpb 0 {vdd}",
             "xsp vh topp lsbp smp smpb vh vdd 0 sampler", "xsn vh topn lsbn smp smpb vh vdd 0 sampler",
             "xc topp topn lsbp lsbn bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 btp bn7 bn6 bn5 bn4 bn3 bn2 "
             "bn1 bn0 btn fp3 fp2 fp1 fp0 fn3 fn2 fn1 fn0 0 cdac",
             "vshp shp 0 0", "vshn shn 0 0"]
    for k in range(4):
        lines += [f"vt{k} t{k} 0 {vdd * bits[k]}", f"vtb{k} tb{k} 0 {vdd * (1 - bits[k])}"]
    lines += ["xtp lsbp fp3 fp2 fp1 fp0 t3 t2 t1 t0 tb3 tb2 tb1 tb0 vdd 0 trim_switches",
              "xtn lsbn fn3 fn2 fn1 fn0 t3 t2 t1 t0 tb3 tb2 tb1 tb0 vdd 0 trim_switches"]
    for s in SIDES:
        for p in PLATES:
            name = plate(s, p)
            if p == "bt":
                lines += [f"xd_{name} sh{s} 0 {name} vref vh vdd 0 driver"]
            else:
                lines += [f"vdn_{name} dn_{name} 0 0",
                          f"xd_{name} sh{s} dn_{name} {name} vref vh vdd 0 driver"]
    lines += [f"vck clk0 0 pulse(0 {{vdd}} {T_CLOCK:g}n 1n 1n 61.5n 125n)", "rck clk0 clk 100",
              "xcmp topp topn clk outp outn vdd 0 comparator",
              "xo1 outp 0 cparasitic c=10f", "xo2 outn 0 cparasitic c=10f",
              ".ic v(outp)=0 v(outn)={vdd}",
              "bsp sp 0 v=(v(xcmp.lp)+v(xcmp.ln))/2", "bdl dl 0 v=v(xcmp.lp)-v(xcmp.ln)",
              "bda da 0 v=abs(v(xcmp.lp)-v(xcmp.ln))", "bdd dd 0 v=v(xcmp.d1)-v(xcmp.d2)",
              ".save v(sp) v(dl) v(da) v(dd) v(xcmp.ts)"]
    vh, vref = run.vref / 2, run.vref
    volts = {"r": vref, "h": vh, "g": 0.0}
    trials, retries = [], []

    states = [st for st in STATES if cm_only is None or st[1] == cm_only]
    if not states:
        raise ExtractionError(f"thresholds: no state at common mode {cm_only}")
    session = "thresholds" if cm_only is None else f"thresholds_{round(cm_only * 100)}"
    with Session(run, session, "\n".join(lines)) as ngs:
        ngs.command(f"let l9 = {0.9 * vdd}\nset l9 = \"$&l9\"\nlet l5 = {0.5 * vdd}\nset l5 = \"$&l5\"")
        state = {}

        def trial(x):
            cm = state["cm"]
            run_it = [f"alter vtp dc = {cm + x / 2:.10g}", f"alter vtn dc = {cm - x / 2:.10g}",
                      "stop when v(da) > $l5", f"tran {TSTEPS[0]} {T_STOP:g}n",
                      "let n = length(time)", "let t_end = time[n-1]", "let d_end = dl[n-1]",
                      "meas tran t_split when v(sp)=$l9 fall=1",
                      "meas tran r_split find v(dd) at=$&t_split",
                      "echo trial_t = $&t_end", "echo trial_d = $&d_end",
                      "echo trial_split = $&t_split", "echo trial_r = $&r_split"]
            want = ["trial_t", "trial_d", "trial_split", "trial_r"]
            # again with a finer step; then from a re-parsed circuit (reset keeps the sample's
            # draw; the operating point no longer starts from the last run's end) with the
            # state's sources set again
            finer = [r.replace(f"tran {TSTEPS[0]}", f"tran {TSTEPS[1]}") for r in run_it]
            clear = ["destroy all", "delete all"]
            again = clear + ["reset"] + state["alters"] + finer
            f = _attempts(ngs, [clear + run_it, clear + finer, again], want, retries,
                          f"{state['name']} at x = {x:.6g} V")
            trials.append((state["name"], x, f["trial_d"], f["trial_split"]))
            return decision(f, vdd, f"{state['name']} at x = {x:.6g} V")

        x, shift, slope, tail, flip = {}, {}, {}, {}, {}
        for name, cm, sp, sn in states:
            levels = {"p": _levels(sp), "n": _levels(sn)}
            control = []
            for s in SIDES:
                lv = levels[s]
                shifted = "r" in lv.values()
                if shifted and "g" in lv.values():
                    raise ExtractionError(f"thresholds: {name}: a side with plates at vref and at ground")
                control.append(f"alter vsh{s} dc = {vdd if shifted else 0}")
                for p, l in lv.items():
                    dn = l == "g" or (shifted and l == "h")      # (0,1) ground, (1,1) vrefh
                    control.append(f"alter vdn_{plate(s, p)} dc = {vdd if dn else 0}")
                si = SIDES.index(s)
                moves = sum(lam[si, PLATES.index(p)] * (volts[l] - vh) for p, l in lv.items()
                            if p in LSB_PLATES)
                moves += lam[si, PLATES.index("bt")] * ((vref - vh) if shifted else 0.0)
                control.append(f"alter vl{s} dc = {vh + moves:.10g}")
            ref = REFERENCE[cm]
            if name == ref:
                # the tail node's level at a clock rise 125 ns after the last (one whole cycle
                # from the operating point, the references' state, zero input); a cycle that
                # stops is run again with finer steps, then from a re-parsed circuit
                cycle = lambda tmax: control + [
                    f"alter vtp dc = {cm:.10g}", f"alter vtn dc = {cm:.10g}", f"alter vts dc = {TAIL0}",
                    f"tran 1n {T_CLOCK + 124.7:g}n 0 {tmax}",
                    f"meas tran ts_end find v(xcmp.ts) at={T_CLOCK + 124.5:g}n",
                    "echo tail_end = $&ts_end"]
                clear = ["destroy all", "delete all"]
                f = _attempts(ngs, [clear + cycle(CYCLE_TMAX), clear + cycle("0.2n"),
                                    clear + ["reset"] + cycle("0.2n")], ["tail_end"],
                              retries, f"{name} cycle")
                if not 0 < f["tail_end"] < vdd:
                    raise ExtractionError(f"thresholds: the tail node at {f['tail_end']:.4g} V after a cycle")
                tail[cm] = f["tail_end"]
            control.append(f"alter vts dc = {tail[cm]:.10g}")
            ngs.command("\n".join(control))
            state.update(name=name, cm=cm, alters=control)
            if name == ref:
                # the first reference starts at zero (its comparator is not the offsets deck's:
                # a sample's draw follows the netlist's order), the next with the first's flip
                x[name], _, slope[cm], flip[cm] = _search(
                    trial, 0.0, flip=next(iter(flip.values()), 0.0), first_step=4 if flip else 16)
            else:
                start = x[ref] - shift[MIRROR[name]] if name in MIRROR else x[ref]
                x[name], _, _, _ = _search(trial, start, slope[cm], flip[cm])
            shift[name] = x[name] - x[ref]
    return {"x": x, "shift": shift, "trials": trials, "retries": retries, "states": states,
            "tail": tail}
