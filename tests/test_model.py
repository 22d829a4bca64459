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
from model import converter as cv  # noqa: E402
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
