#!/usr/bin/env python3
"""Write benches/kick.sp: the comparator's kick as a code-dependent offset, on forced decision paths.

    python3 benches/gen_kick.py            (rewrites benches/kick.sp)
    python3 benches/gen_kick.py --check    (exits non-zero if the committed deck differs)

The deck runs elmtap_core (samplers, array, the 18 drivers and the clocked comparator on
transistors); its logic ports come from PWL sources through sg13g2_buf_2 cells, following the
decision paths of the codes in CODES (the comparator's outputs are not read: the paths are forced).
The six conversions run as two parts of three (PARTS), each a run of its own: the deck selects its
sources with .if on the parameter part, which signoff sets for each run (the rows' at = {part}).
ngspice's control language has no loops over typed-out paths, hence the generated lines.
"""
import sys
from pathlib import Path

from generated import write_or_check

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/kick.sp"

# Codes near both ends and around mid-range, each end on both sides' shift (the side found lower in
# D9 shifts); the input common mode of each conversion (0.475 V gives the highest decision common
# mode, 0.425 V the lowest).
CODES = [(20, 0.475), (1000, 0.425), (511, 0.425), (512, 0.475), (255, 0.475), (768, 0.425)]
# the conversions of each part, in order: both ends and one side of mid-range, then the other side
# of mid-range and the two D8 codes (two runs of about 3.5 minutes pack the CI's cores better
# than one of 7)
PARTS = [CODES[:3], CODES[3:]]
# where each input sits, in codes: at the centre of the code (D0's residue about 1/2 LSB), or for
# 255 and 768 a quarter code from the D8 threshold (D8's residue about 1/4 LSB)
AT = {20: 20.5, 1000: 1000.5, 511: 511.5, 512: 512.5, 255: 255.75, 768: 768.25}
LSB = 1.8 / 1024
# code per LSB of input and the input (in codes) at zero volts: from the residues at D8 of codes 255
# and 768 in a kick run at tt (2026-12-25, comparator with its kick-cancelling capacitors); at ff_hot
# the gain is 0.7 % higher, and those residues land about 2 LSB farther from the threshold
GAIN = 1.106
MID = 512.2
T_START = 250.0       # ns: 50 ns of track for the operating point, then a hold (bootstrap charges)
TRACK = 250.0         # ns of track a conversion (the converter's 500: the inputs settle in 250)
CYCLE = 125.0         # ns, the 8 MHz clock
PERIOD = TRACK + 62.5 + 10 * CYCLE   # track, then D9..D0; the array returns at D0's clock fall
EDGE = 0.1            # ns, the PWL edge into each sg13g2_buf_2 (as the d_cosim bridges give)
STOP = T_START + max(len(codes) for codes in PARTS) * PERIOD + 20


def bits(code):
    return [(code >> (9 - i)) & 1 for i in range(10)]        # D9 .. D0


def t_clock(n, k):
    """Rise of the comparator clock for decision Dk of conversion n (ns)."""
    return T_START + n * PERIOD + TRACK + 62.5 + (9 - k) * CYCLE


def schedule(codes):
    """{line: [(t_ns, level 0/1)]} for every logic line that moves, conversions CODES in turn."""
    lines = {name: [(0.0, 0)] for name in
             ["sample", "sample_b", "comp_clk", "shift_p", "shift_n"]
             + [f"dn_p{k}" for k in range(7, -1, -1)] + [f"dn_n{k}" for k in range(7, -1, -1)]}
    lines["sample"] = [(0.0, 1), (50.0, 0)]
    lines["sample_b"] = [(0.0, 0), (50.0, 1)]
    for n, (code, _) in enumerate(codes):
        t0 = T_START + n * PERIOD
        lines["sample"] += [(t0, 1), (t0 + TRACK, 0)]
        lines["sample_b"] += [(t0, 0), (t0 + TRACK, 1)]
        d = bits(code)
        for k in range(9, -1, -1):
            tr = t_clock(n, k)
            lines["comp_clk"] += [(tr, 1), (tr + 62.5, 0)]
        tf9 = t_clock(n, 9) + 62.5
        lines["shift_p"] += [(tf9, 1 - d[0])]
        lines["shift_n"] += [(tf9, d[0])]
        for k in range(7, -1, -1):                 # after D(k+1), b[k] on the side found higher
            tf = t_clock(n, k + 1) + 62.5
            dk1 = d[9 - (k + 1)]
            lines[f"dn_p{k}"] += [(tf, dk1)]
            lines[f"dn_n{k}"] += [(tf, 1 - dk1)]
        tret = t_clock(n, 0) + 62.5                 # the return, at D0's clock fall
        for name in ["shift_p", "shift_n"] + [f"dn_{s}{k}" for s in "pn" for k in range(8)]:
            lines[name] += [(tret, 0)]
    return lines


def pwl(events):
    pts = []
    level = events[0][1]
    pts.append(f"0 {{{level}*vdd}}")
    for t, v in events[1:]:
        if v == level:
            continue
        pts.append(f"{t:.1f}n {{{level}*vdd}} {t + EDGE:.1f}n {{{v}*vdd}}")
        level = v
    return "pwl(" + " ".join(pts) + ")"


def inputs(codes, tag):
    """PWL of vinp and vinn: each conversion's input set at the previous return; the parameters
    named with TAG (ngspice takes .param lines under .if from every branch)."""
    p, n = [], []
    for i, (code, cm) in enumerate(codes):
        t = 0.0 if i == 0 else T_START + i * PERIOD - 60.0
        if i:
            p.append(f"{t:.1f}n {{{tag}vp{i - 1}}}")
            n.append(f"{t:.1f}n {{{tag}vn{i - 1}}}")
            t += 20.0
        p.append(f"{t:.1f}n {{{tag}vp{i}}}")
        n.append(f"{t:.1f}n {{{tag}vn{i}}}")
    params = []
    for i, (code, cm) in enumerate(codes):
        vd = (AT[code] - MID) / GAIN * LSB
        params.append(f".param {tag}vp{i}={cm + vd / 2:.6f} {tag}vn{i}={cm - vd / 2:.6f}")
    return params, "pwl(" + " ".join(p) + ")", "pwl(" + " ".join(n) + ")"


HEAD = """Elmtap kick: the comparator's kick as a code-dependent offset, forced decision paths
* Generated by benches/gen_kick.py; do not edit (rerun it).
* elmtap_core on transistors (both samplers, the array, the 18 drivers and the clocked comparator);
* its logic ports come from PWL sources through sg13g2_buf_2 cells with the logic's edge timing
* (the flags change at the comparator clock's fall, as from the logic's falling-edge registers),
* following the decision paths of three codes a run (the sources under .if on part, which signoff
* sets): part 1 codes {part1} (input common mode {cm1} V),
* part 2 codes {part2} ({cm2} V). The comparator's outputs are loaded by the
* logic's sg13g2_buf_1 input cells and not read: the paths are forced.
* Inputs (gain {gain} code/LSB): at the centre of codes 20, 1000, 511, 512 (D0 within about 1/2 LSB
* of its threshold) and a quarter code from the D8 threshold for 255 and 768 (the codes where the
* DNL collects the comparator's errors); 250 ns of track a conversion.
* For each decision, with t_c the clock's 50 % rise and t_s the instant the comparator's latch
* splits (|lp - ln| = 20 mV):
*   offset = [(topp - topn)(t_s) - (topp - topn)(t_c - 0.3 ns)] / (alpha * 1.758 mV)
* the top plates' differential at the split less the same just before the clock rises (the kick
* absent), in input LSB; alpha is each conversion's own, from its level shift (the shifted side's
* top step over vref - vrefh). Every decision is printed with its residue (the same difference
* before the clock, in input LSB). The offset decides a decision only near its threshold; far from
* it the comparator's own response to its input (which grows with the residue and never changes its
* sign) dominates the difference, so kick_lsb is the largest |offset| over the decisions whose
* |residue| is at most 1 LSB (row: at most 0.1), decisions_judged how many those were. Also prints
* the extremes of both top plates and LSB nodes over the conversions (top_min_v, top_max_v,
* lsb_min_v, lsb_max_v) and the highest common mode at a split (dcm_max_v).
* Sources: inputs through 1 kOhm, vref and vrefh through 50 Ohm.
.include $ROOT/spice/elmtap_core.sp
.include $ROOT/trim/trim_code.sp
* The switched-capacitor nodes have no DC path in hold but off devices: 1 TOhm to ground each.
.option rshunt=1e12
"""


def sources(codes, tag):
    """The input and logic-line sources of one part's conversions (their parameters apart)."""
    _, vinp, vinn = inputs(codes, tag)
    out = [f"Vinp vinp_s 0 {vinp}", f"Vinn vinn_s 0 {vinn}"]
    for name, ev in schedule(codes).items():
        out.append(f"Va_{name} a_{name} 0 {pwl(ev)}")
    return out


def judge(codes):
    """Control lines: each decision's offset and residue, conversions CODES in turn."""
    out = []
    for n, (code, cm) in enumerate(codes):
        d = bits(code)
        side = "p" if d[0] == 0 else "n"         # D9 = 0: P lower, P shifts
        out += [f"* conversion {n + 1}: code {code}, common mode {cm} V, {'P' if side == 'p' else 'N'} shifts",
                "let s0 = -1e3", "let s1 = -1e3",
                f"meas tran s0 find v(xk.top{side}) at={t_clock(n, 9) - 1:.1f}n",
                f"meas tran s1 find v(xk.top{side}) at={t_clock(n, 8) - 1:.1f}n",
                f"meas tran h1 find v(vref) at={t_clock(n, 8) - 1:.1f}n",
                f"meas tran h2 find v(vrefh) at={t_clock(n, 8) - 1:.1f}n",
                "let alpha = (s1 - s0)/(h1 - h2)",
                "if (alpha < 0.8) | (alpha > 1)", "  let ok = 0",
                f"  echo conversion {n + 1}: level shift not seen", "end",
                "let lsbt = alpha*1.8/1024"]
        for k in range(9, -1, -1):
            tr = t_clock(n, k)
            out += ["let tc = -1", "let ts = -1", "let r0 = 1e3", "let r1 = 1e3", "let c1 = 1e3",
                    f"meas tran tc when v(comp_clk)=half rise=1 from={tr - 2:.1f}n to={tr + 5:.1f}n",
                    f"meas tran ts when dl=thr rise=1 from={tr:.1f}n to={tr + 40:.1f}n",
                    "if (tc < 0) | (ts < tc)", "  let ok = 0",
                    f"  echo code {code} D{k}: no clock edge or no split", "else",
                    "  let tb = tc - 0.3e-9",
                    "  meas tran r0 find vt at=$&tb",
                    "  meas tran r1 find vt at=$&ts",
                    "  meas tran c1 find vc at=$&ts",
                    "  if (abs(r0) > 2) | (abs(r1) > 2) | (c1 > 2)", "    let ok = 0", "  end",
                    "  let off = (r1 - r0)/lsbt",
                    "  let res = r0/lsbt",
                    "  let dt = (ts - tc)*1e9",
                    f"  echo code {code} D{k}: offset $&off LSB at a residue of $&res LSB, split $&dt ns "
                    "after the clock, common mode $&c1 V",
                    "  if abs(res) <= 1",
                    "    let nj = nj + 1",
                    "    if abs(off) > kick", "      let kick = abs(off)", "    end",
                    "  end",
                    "  if c1 > dcm", "    let dcm = c1", "  end",
                    "end"]
    return out


def deck():
    def listed(codes):
        return ", ".join(str(c) for c, _ in codes)
    def cms(codes):
        return ", ".join(f"{m}" for _, m in codes)
    out = [HEAD.format(part1=listed(PARTS[0]), cm1=cms(PARTS[0]), part2=listed(PARTS[1]),
                       cm2=cms(PARTS[1]), gain=GAIN).rstrip("\n")]
    out += ["Vdd vdd 0 {vdd}",
            "Vref vref_s 0 {vref}", "Rref vref_s vref 50",
            "Vrefh vrefh_s 0 {vref/2}", "Rrefh vrefh_s vrefh 50",
            "Rinp vinp_s vinp 1k", "Rinn vinn_s vinn 1k",
            "* inputs and logic lines (PWL into sg13g2_buf_2, pins X A VDD VSS), for each part"]
    for i, codes in enumerate(PARTS):
        out += inputs(codes, f"p{i + 1}")[0]
    for i, codes in enumerate(PARTS):
        out.append(f".if (part == {i + 1})" if i == 0 else f".elseif (part == {i + 1})")
        out += sources(codes, f"p{i + 1}")
    out.append(".endif")
    for name in schedule(PARTS[0]):
        out.append(f"xb_{name} {name} a_{name} vdd 0 sg13g2_buf_2")
    out.append("* trim lines: the committed code, held")
    for k in range(3, -1, -1):
        bit = f"(floor(trim_code/{2 ** k})-2*floor(trim_code/{2 ** (k + 1)}))"
        out.append(f"Va_trim{k} a_trim{k} 0 {{vdd*{bit}}}")
        out.append(f"xb_trim{k} trim{k} a_trim{k} vdd 0 sg13g2_buf_2")
        out.append(f"Va_trim_b{k} a_trim_b{k} 0 {{vdd*(1-{bit})}}")
        out.append(f"xb_trim_b{k} trim_b{k} a_trim_b{k} vdd 0 sg13g2_buf_2")
    dn = " ".join([f"dn_p{k}" for k in range(7, -1, -1)] + [f"dn_n{k}" for k in range(7, -1, -1)])
    out += ["xk vinp vinn vref vrefh sample sample_b comp_clk shift_p shift_n",
            f"+ {dn}",
            "+ trim3 trim2 trim1 trim0 trim_b3 trim_b2 trim_b1 trim_b0 comp_p comp_n vdd 0 elmtap_core",
            "* the logic's input cells on the decision lines",
            "xbcp comp_p_l comp_p vdd 0 sg13g2_buf_1",
            "xbcn comp_n_l comp_n vdd 0 sg13g2_buf_1",
            ".save vref vrefh comp_clk xk.topp xk.topn xk.lsbp xk.lsbn xk.xcmp.lp xk.xcmp.ln",
            f".tran 1n {STOP:.0f}n",
            ".csparam vdd={vdd} vref={vref} part={part}",
            ".control",
            "run",
            "let half = vdd/2",
            "let vt = v(xk.topp) - v(xk.topn)",
            "let vc = (v(xk.topp) + v(xk.topn))/2",
            "let dl = abs(v(xk.xcmp.lp) - v(xk.xcmp.ln))",
            "let thr = 0.02",
            "let ok = 1",
            "let kick = 0",
            "let dcm = 0",
            "let nj = 0"]
    for i, codes in enumerate(PARTS):
        out.append(f"if part = {i + 1}" if i == 0 else "else")
        out += ["  " + line for line in judge(codes)]
    out.append("end")
    t_from = T_START
    out += [f"meas tran tpmin min v(xk.topp) from={t_from:.0f}n",
            f"meas tran tnmin min v(xk.topn) from={t_from:.0f}n",
            f"meas tran tpmax max v(xk.topp) from={t_from:.0f}n",
            f"meas tran tnmax max v(xk.topn) from={t_from:.0f}n",
            f"meas tran lpmin min v(xk.lsbp) from={t_from:.0f}n",
            f"meas tran lnmin min v(xk.lsbn) from={t_from:.0f}n",
            f"meas tran lpmax max v(xk.lsbp) from={t_from:.0f}n",
            f"meas tran lnmax max v(xk.lsbn) from={t_from:.0f}n",
            "if ok = 1",
            "  echo kick_lsb = $&kick",
            "  echo decisions_judged = $&nj",
            "  echo dcm_max_v = $&dcm",
            "  let x = tpmin", "  if tnmin < x", "    let x = tnmin", "  end",
            "  echo top_min_v = $&x",
            "  let x = tpmax", "  if tnmax > x", "    let x = tnmax", "  end",
            "  echo top_max_v = $&x",
            "  let x = lpmin", "  if lnmin < x", "    let x = lnmin", "  end",
            "  echo lsb_min_v = $&x",
            "  let x = lpmax", "  if lnmax > x", "    let x = lnmax", "  end",
            "  echo lsb_max_v = $&x",
            "else",
            "  echo a decision or a level shift was not measured: no figures",
            "end",
            ".endc",
            ".end"]
    return "\n".join(out) + "\n"


def main(argv):
    write_or_check(DECK, deck(), argv)


if __name__ == "__main__":
    main(sys.argv)
