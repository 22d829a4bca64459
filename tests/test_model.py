"""The converter model (model/): known answers of its equations, and a bench that fails when its
block simulations fail or give nothing."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT))
from model import bench  # noqa: E402
from model import converter as cv  # noqa: E402
from model import extract  # noqa: E402
from model import spice  # noqa: E402


def test_ideal_converter_sndr_and_dnl():
    """An ideal 10-bit converter at -1 dBFS of its own full scale: 6.02 * 10 + 1.76 - 1 =
    60.96 dB; its DNL is zero (alpha = 1: the ramp's step divides the LSB exactly)."""
    for alpha in (1.0, 0.92):
        p = cv.ideal(alpha)
        s, fs = cv.sndr(p, np.random.default_rng(1))
        assert s == pytest.approx(60.96, abs=0.3)
        assert fs == pytest.approx(512 * alpha * cv.LSB_NOMINAL, rel=1e-6)
    dnl, inl, offset, gain = cv.static(cv.ideal(1.0), per_lsb=256)
    assert np.max(np.abs(dnl)) < 1e-9 and np.max(np.abs(inl)) < 1e-9
    assert gain == pytest.approx(1.0) and abs(offset) < cv.LSB_NOMINAL / 256


def test_ideal_codes_follow_the_bit_map():
    p = cv.ideal(1.0)
    vd = np.array([-0.9 + 1e-6, -1e-4, 1e-4, 0.3, 0.9 - 1e-6])
    assert list(cv.convert_diff(p, vd, noise=False)) == [0, 511, 512, 682, 1023]


@pytest.mark.parametrize("side", [0, 1])
def test_b7_weight_error_gives_its_dnl(side):
    """A relative error e on one side's b7 (128 LSB) moves every transition decided after that
    b7 moved by 128 e: with e = 0.2 % the codes 768 and 256 (the D8 codes) are 1 + 0.256 LSB
    wide, less the endpoint line's share (under 1e-3)."""
    p = cv.ideal(1.0)
    W = p.W.copy()
    W[side, 0, side] *= 1.002
    q = p.copy(W=W)
    dnl, inl, _, _ = cv.static(q, per_lsb=256)
    want = 0.256
    assert np.max(np.abs(dnl)) == pytest.approx(want, abs=0.005)
    worst = set(np.argsort(-np.abs(dnl))[:2] + 1)
    assert worst == ({768, 256} if side == 0 else {767, 255})
    t = cv.transitions(q)
    widths = np.diff(t) / ((t[-1] - t[0]) / 1022) - 1
    assert np.max(np.abs(widths)) == pytest.approx(want, abs=1e-3)


def test_vrefh_error_widens_the_d8_codes():
    """vrefh = (vref/2)(1 + e): codes 767/768 and 255/256 take widths 1 +- 255 e (R22)."""
    e = 0.002
    dnl, _, _, _ = cv.static(cv.ideal(1.0).copy(vrefh_err=e), per_lsb=256)
    assert np.max(np.abs(dnl)) == pytest.approx(255 * e, abs=0.02)


def test_doubled_noise_is_caught():
    """Comparator noise of 0.4 mV keeps an alpha = 0.92 converter above the 56 dB row; doubled,
    it falls below; both as the sum of quantisation and noise power says (within 0.5 dB)."""
    p = cv.ideal(0.92)
    lsb = 0.92 * cv.LSB_NOMINAL
    signal = (512 * lsb * 10 ** (-1 / 20)) ** 2 / 2
    got = {}
    for sigma in (0.4e-3, 0.8e-3):
        s, _ = cv.sndr(p.copy(noise=np.array([sigma, sigma])), np.random.default_rng(7))
        want = 10 * math.log10(signal / (lsb ** 2 / 12 + sigma ** 2))
        assert s == pytest.approx(want, abs=0.5)
        got[sigma] = s
    assert got[0.4e-3] >= 56 > got[0.8e-3]


def test_trim_finds_the_bridge_code():
    """A bridge off by the LSB sub-array's gain that code 5 mends (beta: one code step about
    0.11 LSB of carry, as the bank): the search picks 5 from code 8's weights."""
    p = cv.ideal(1.0)
    beta = np.tile([0.0035, 0.007, 0.014, 0.028], (2, 1))
    g5 = 1 / (1 + np.dot(beta[0], [1, 0, 1, 0]) - np.dot(beta[0], [0, 0, 0, 1]))
    W = p.W.copy()
    W[:, cv.LSB_INDEX, :] /= g5
    q = p.copy(W=W, beta=beta, code0=8, code=8)
    code, errors = cv.trim(q)
    assert code == 5 and errors[5] < 0.01 and errors[8] > 0.1


def widths(p):
    """Every code's width (index = code), in LSB of the endpoint line, noiseless."""
    t = cv.transitions(p)
    return np.concatenate([[np.nan], np.diff(t) / ((t[-1] - t[0]) / 1022), [np.nan]])


def test_d8_shift_moves_the_d8_codes():
    """A threshold shift x on the state 'shifted side all at vref' (F_ref at both common modes,
    every other state's shift zero) moves D8's threshold by x after D9 = 0 (P shifted) and,
    mirrored, by -x after D9 = 1: x = -0.4 LSB gives codes 255/256 widths 0.6/1.4 and 767/768
    1.4/0.6 (the closed-loop pattern: 255 and 768 narrow); rho = 0.5 halves N's."""
    x = -0.4 * cv.LSB_NOMINAL
    only = {(1, 1, 0): 0.0, (1, 0, 1): 0.0, (0, 1, 1): 0.0}
    p = cv.ideal(1.0).copy(shift=cv.Shift(ref=(x, x), phi=only))
    w = widths(p)
    assert w[255] == pytest.approx(0.6, abs=0.003) and w[256] == pytest.approx(1.4, abs=0.003)
    assert w[767] == pytest.approx(1.4, abs=0.003) and w[768] == pytest.approx(0.6, abs=0.003)
    # after D8 has moved b7 (codes 257..510 and 513..766) no decision has the shifted side's b7
    # and b6 at vref: those codes keep their widths (but for the endpoint line's share)
    assert np.max(np.abs(w[257:511] - 1)) < 0.003 and np.max(np.abs(w[513:767] - 1)) < 0.003
    # the other sign swaps them; half of N's mirror halves N's
    w = widths(p.copy(shift=cv.Shift(ref=(-x, -x), phi=only)))
    assert w[255] == pytest.approx(1.4, abs=0.003) and w[768] == pytest.approx(1.4, abs=0.003)
    w = widths(p.copy(shift=cv.Shift(ref=(x, x), phi=only, rho=0.5)))
    assert w[255] == pytest.approx(0.6, abs=0.003) and w[767] == pytest.approx(1.2, abs=0.003)
    # the shift follows the common mode: x at 0.66 V (D8's), zero at 0.45 V
    w = widths(p.copy(shift=cv.Shift(ref=(0.0, x), phi=only)))
    assert w[255] < 0.75 and w[767] > 1.25


def test_ground_shift_moves_the_carry_codes():
    """A ground amplitude y (P's; N's is -y) with b7 and b6 grounded, every vref part and other
    shape zero: after D9 = 0, D8 = 0, D7 = 0 (N's b7 and b6 grounded) every decision shifts by -y,
    the carry decision D6 of code 64 included, but D7's own (transition 128, only b7 grounded):
    code 127 widens by y; mirrored, P's b7 and b6 grounded shift transitions 897..1023 by +y and
    code 896 widens by the same. No other code moves."""
    y = 0.3 * cv.LSB_NOMINAL
    only = {(1, 1, 0): 0.0, (1, 0, 1): 0.0, (0, 1, 1): 0.0}
    p = cv.ideal(1.0).copy(shift=cv.Shift(gnd=y, phi=only))
    w = widths(p)
    # N grounded (after D9 = 0): N's part is -rho * gnd = -y: T(1)..T(127) down by y, T(128) not
    assert w[127] == pytest.approx(1.3, abs=0.003)
    assert w[896] == pytest.approx(1.3, abs=0.003)
    others = np.delete(np.abs(w[1:1023] - 1), [126, 895])
    assert np.max(others) < 0.003


def test_shift_of_a_state_and_its_mirror():
    """The shift of one decision from the amplitudes and the shape; the mirrored states give -rho
    times the same."""
    sh = cv.Shift(ref=(-2e-3, -1e-3), phi={(1, 1, 0): 0.8, (1, 0, 1): 0.6, (0, 1, 1): 0.2},
                  gnd=-1.5e-3, h0=0.9, rho=1.1)
    one, zero = np.ones(1, bool), np.zeros(1, bool)

    def s(ref_p=(0, 0, 0), ref_n=(0, 0, 0), gnd_p=(0, 0, 0), gnd_n=(0, 0, 0), cm=0.45):
        b = lambda t: [one if v else zero for v in t]
        return float(sh([b(ref_p), b(ref_n)], [b(gnd_p), b(gnd_n)], np.array([cm]))[0])
    assert s() == 0
    assert s(ref_p=(1, 1, 1), cm=0.66) == pytest.approx(-1e-3)
    assert s(ref_p=(1, 1, 1)) == pytest.approx(-2e-3)
    assert s(ref_p=(1, 1, 1), cm=0.555) == pytest.approx(-1.5e-3)
    assert s(ref_p=(1, 1, 1), cm=0.8) == pytest.approx(-1e-3)          # held beyond
    assert s(ref_n=(1, 1, 1), cm=0.66) == pytest.approx(+1.1e-3)
    assert s(ref_p=(1, 0, 1)) == pytest.approx(-2e-3 * 0.6)
    assert s(ref_p=(1, 0, 0), cm=0.66) == pytest.approx(-1e-3 * 0.6 * 0.8)
    assert s(ref_p=(0, 1, 1)) == pytest.approx(-2e-3 * 0.2)
    assert s(ref_p=(0, 0, 1)) == 0
    assert s(gnd_p=(1, 1, 1)) == pytest.approx(-1.5e-3)
    assert s(gnd_n=(1, 1, 1)) == pytest.approx(1.1 * 1.5e-3)
    assert s(gnd_n=(1, 1, 0), cm=0.66) == pytest.approx(1.1 * 1.5e-3 * 0.9 * 0.5)
    assert s(gnd_n=(0, 1, 1)) == pytest.approx(1.1 * 1.5e-3 * 0.2)
    assert s(ref_p=(1, 1, 0), gnd_n=(1, 1, 0)) == pytest.approx(-2e-3 * 0.8 + 1.1 * 1.5e-3 * 0.9)


def threshold_shifts(**given):
    """A set of measured shifts (V) for bench.shift_tables, every state named."""
    sh = {"p66": -1.3e-3, "n66": 1.25e-3, "p45": -2.1e-3, "p45_b5": -1.85e-3, "p45_b6": -1.25e-3,
          "p45_b7": -0.38e-3, "n45_g76": 1.53e-3, "end_lo": -0.44e-3}
    sh.update(given)
    return sh


def measured_states(sh):
    """Each measured state's shift as converter.Shift computes it from the tables."""
    one, zero = np.ones(1, bool), np.zeros(1, bool)

    def s(ref_p, ref_n, gnd_n, cm):
        b = lambda t: [one if v else zero for v in t]
        return float(sh([b(ref_p), b(ref_n)], [b((0, 0, 0)), b(gnd_n)], np.array([cm]))[0])
    o, a = (0, 0, 0), (1, 1, 1)
    return {"p66": s(a, o, o, 0.66), "n66": s(o, a, o, 0.66), "p45": s(a, o, o, 0.45),
            "p45_b5": s((1, 1, 0), o, o, 0.45), "p45_b6": s((1, 0, 1), o, o, 0.45),
            "p45_b7": s((0, 1, 1), o, o, 0.45), "n45_g76": s(o, o, (1, 1, 0), 0.45),
            "end_lo": s(a, o, a, 0.45)}


def test_shift_tables_give_back_every_measured_state():
    """The amplitudes and shape built from the threshold runs give back each run's own state,
    the mirror and the low end included; with every shift under the floor (the kick gone at its
    cause) no ratio blows up; a partial state far larger than the whole fails."""
    sh = threshold_shifts()
    got = measured_states(bench.shift_tables(sh))
    for name, value in sh.items():
        assert got[name] == pytest.approx(value, abs=1e-9), name
    # the mirror of the low end: N all at vref, P all grounded
    one, zero = np.ones(1, bool), np.zeros(1, bool)
    tables = bench.shift_tables(sh)
    hi = tables([[zero] * 3, [one] * 3], [[one] * 3, [zero] * 3], np.array([0.45]))[0]
    rho = 1.25 / 1.3                         # N's part is -rho times P's, at either level
    assert hi == pytest.approx(-rho * sh["p45"] - (sh["end_lo"] - sh["p45"]) / rho)
    small = {k: v / 40 for k, v in sh.items()}
    small["p45"] = 1e-6                                  # a near-zero denominator
    tables = bench.shift_tables(small)
    assert all(abs(v) < cv.FLOOR for v in measured_states(tables).values())
    assert tables.phi[(1, 1, 0)] == 1 and np.all(tables.q(np.array([0.5, 0.66])) == 1)
    with pytest.raises(spice.ExtractionError, match="does not hold"):
        bench.shift_tables(dict(small, p45_b6=-1e-3))


def comparator(th, flip, slope=-11.8):
    """A trial function: the readout falls with the input through zero at th - flip / slope and
    the decision flips where it crosses FLIP (the latch's offset), at th."""
    calls = []

    def trial(x):
        calls.append(x)
        r = slope * (x - th) + flip
        return r < flip, r
    return trial, calls


def test_threshold_search_brackets_a_known_threshold():
    """Comparators whose decision flips at a known input, their readout's zero up to 15 mV of
    latch offset away (1.3 mV of input, as in a mismatch sample): the search ends with a bracket
    16 uV wide about the flip, from either side, and returns the slope and the flip; given the
    flip, a state's search takes a few trials."""
    h = extract.HALF_BRACKET
    for x0, th, flip in ((0.0, 123.4e-6, 0.0), (0.0, -1.3e-3, -90e-6), (2e-3, 0.5e-3, 3e-4),
                         (0.0, -3.54e-3, 15e-3), (0.0, -0.54e-3, 1.5e-3), (0.0, 2.2e-3, -12e-3)):
        trial, calls = comparator(th, flip)
        got, n, slope, found = extract._search(trial, x0)
        assert abs(got - th) <= h and n == len(calls) <= extract.MAX_TRIALS
        assert slope == pytest.approx(-11.8) and found == pytest.approx(flip, abs=11.8 * h)
        above = [x for x in calls if x > th]
        below = [x for x in calls if x <= th]
        assert min(above) - max(below) <= 2 * h * (1 + 1e-6)
        # a state at the same common mode: known slope and flip, 2 mV from the reference
        trial, calls = comparator(th - 2e-3, flip + 2e-4)
        got, n, _, _ = extract._search(trial, th, slope, found)
        assert abs(got - (th - 2e-3)) <= h and n <= 5


def test_threshold_search_fails_without_a_threshold():
    """A comparator that always decides high, or one whose decisions go against the input, or
    one whose readout rises with the input: the search fails, it never returns a threshold."""
    with pytest.raises(spice.ExtractionError, match="no threshold"):
        extract._search(lambda x: (True, -10.0 * (x + 1.0)), 0.0)
    with pytest.raises(spice.ExtractionError, match="no threshold|against"):
        extract._search(lambda x: (x < 0.5e-3, -10.0 * (x - 0.5e-3)), 0.0)
    with pytest.raises(spice.ExtractionError, match="does not fall"):
        extract._search(lambda x: (x > 1e-3, 10.0 * (x - 1e-3)), 0.0)


def test_a_failed_run_is_run_again_and_counted():
    """A group that stops ('timestep too small') is run as the next group of the list; the retry
    is noted; when every one fails, the first failure is raised."""
    class Session:
        def __init__(self, fails):
            self.fails, self.sent = fails, []

        def command(self, control, want):
            self.sent.append(control)
            if len(self.sent) <= self.fails:
                raise spice.ExtractionError(f"run {len(self.sent)} stopped")
            return {"x": 1.0}
    retries = []
    ngs = Session(1)
    assert extract._attempts(ngs, [["a"], ["b"], ["c"]], ["x"], retries, "t") == {"x": 1.0}
    assert ngs.sent == ["a", "b"] and retries == [("t", "run 1 stopped")]
    ngs, retries = Session(3), []
    with pytest.raises(spice.ExtractionError, match="run 1 stopped"):
        extract._attempts(ngs, [["a"], ["b"], ["c"]], ["x"], retries, "t")
    assert ngs.sent == ["a", "b", "c"] and retries == []


def test_a_trial_without_a_decision_fails():
    """A trial that stopped before lp and ln were 0.6 vdd apart, or ran to its end, or whose latch
    took over before the clock: no decision, the extraction fails."""
    good = {"trial_d": -0.75, "trial_t": 3.2e-9, "trial_split": 2.8e-9, "trial_r": 1e-4}
    assert extract.decision(good, 1.2, "x") == (False, 1e-4)
    assert extract.decision(dict(good, trial_d=0.75), 1.2, "x")[0]
    for bad in ({"trial_d": 0.3}, {"trial_t": extract.T_STOP * 1e-9}, {"trial_split": 0.1e-9},
                {"trial_split": 4e-9}):
        with pytest.raises(spice.ExtractionError):
            extract.decision(dict(good, **bad), 1.2, "x")


def test_session_figures_and_failures(tmp_path):
    """The pipe-mode session: a group's figures come back; a group that leaves a figure
    unprinted, prints it garbled, or makes ngspice report an error fails."""
    env = fake_run(tmp_path, ".param vdd=1.2\n")
    run = spice.Run(env)
    with spice.Session(run, "s", "v1 a 0 1\nr1 a 0 1k") as ngs:
        f = ngs.command("op\nlet x = v(a)*2\necho wanted = $&x", ["wanted"])
        assert f["wanted"] == 2
        f = ngs.command("alter v1 dc = 0.25\nop\necho wanted = $&v(a)", ["wanted"])
        assert f["wanted"] == 0.25
        with pytest.raises(spice.ExtractionError, match="no figure"):
            ngs.command("echo other = 1", ["wanted"])
        with pytest.raises(spice.ExtractionError, match="no figure"):
            ngs.command("echo wanted = 1.2.3", ["wanted"])
        with pytest.raises(spice.ExtractionError, match="ngspice failed"):
            ngs.command("echo wanted = $&nosuchvector", ["wanted"])
    assert "wanted = 2" in (tmp_path / "s.log").read_text()


def fake_run(tmp_path, header_text):
    (tmp_path / "header.spice").write_text(header_text)
    (tmp_path / "cells.spice").write_text(".subckt none a b\nr1 a b 1k\n.ends none\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27", SIGNOFF_VREF="0.9", SIGNOFF_CORNER="tt")
    env.pop("SIGNOFF_SEED", None)
    return env


def run_bench(env):
    return subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


def test_bench_fails_without_its_header(tmp_path):
    env = fake_run(tmp_path, "")
    env.pop("SIGNOFF_HEADER")
    done = run_bench(env)
    assert done.returncode != 0 and "sndr_db" not in done.stdout


def test_bench_fails_on_a_garbled_parameter_run(tmp_path):
    """A header ngspice cannot read: the first extraction fails, the bench prints no figure."""
    done = run_bench(fake_run(tmp_path, ".include /nonexistent/models.lib\n.param vdd=1.2\n"))
    assert done.returncode != 0 and "sndr_db" not in done.stdout
    assert "ngspice failed" in done.stderr


def test_a_missing_figure_fails(tmp_path):
    """A deck that runs but does not print the figure asked for."""
    env = fake_run(tmp_path, ".param vdd=1.2\n")
    run = spice.Run(env)
    with pytest.raises(spice.ExtractionError, match="no figure"):
        spice.simulate(run, "empty", "v1 a 0 1\nr1 a 0 1k", "op\necho other = 1", ["wanted"])
    values = spice.simulate(run, "full", "v1 a 0 1\nr1 a 0 1k", "op\necho wanted = 2", ["wanted"])
    assert values["wanted"] == 2


def test_agree_code_diff(tmp_path):
    """agree_figures' comparison: the largest |model - transistor| over the run's inputs."""
    sys.path.insert(0, str(ROOT / "benches"))
    import conversions
    import importlib.util
    spec = importlib.util.spec_from_file_location("agree_figures", ROOT / "benches/agree_figures.py")
    agree = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(agree)
    from test_benches import FLAT, conversion_lines
    lines = [f"input {n} 0.1 0.45 {4 + n}" for n in range(1, 5)]
    data = conversions.read("\n".join(lines + conversion_lines([10, 20, 30, 40], [FLAT] * 4)))
    out = agree.compare(data, {5: 10, 6: 22, 7: 29, 8: 40})
    assert out["code_diff_lsb"] == 2 and out["model_code_6"] == 22
    with pytest.raises(conversions.FigureError):
        agree.compare(data, {5: 10, 6: 22, 7: 29})
