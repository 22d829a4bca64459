"""The benches' figure scripts (benches/*_figures.py), their generated deck, and the power deck's
wiring. Known answers tight enough to catch a factor of 2 or a swapped sign; unequal values in
both orders where a worst is picked; missing or garbled input must fail."""
import importlib.util
import math
import re
import subprocess
import sys

import pytest

from conftest import L, ROOT, carry_truth, edge_record

sys.path.insert(0, str(ROOT / "benches"))
import conversions  # noqa: E402
import convert_bench  # noqa: E402


def module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


convert = module("convert_figures")
sine = module("sine_figures")
agree = module("agree_figures")
LSB = conversions.LSB


def conversion_lines(codes, cms, t0=1e-6):
    """sample, code and decision lines for conversions 1..N, conversion n ending at t0 + 2n us."""
    lines = []
    for n, (code, cm) in enumerate(zip(codes, cms), 1):
        t_valid = t0 + 2e-6 * n
        lines.append(f"sample {n} {t_valid - 1.4e-6}")
        lines.append(f"code {n} {t_valid} {code}")
        for j in range(10):
            lines.append(f"decision {10 * (n - 1) + j + 1} {t_valid - 1.3e-6 + 1.25e-7 * j} {cm[j]}")
    return lines


def convert_file(vds, cms_in, codes, cms, refq=None):
    """refq: (charge from Vref, from Vref/2) for each period 1..N-1; default 0.2 and -0.1 pC."""
    lines = [f"input {n} {vd} {c}" for n, (vd, c) in enumerate(zip(vds, cms_in), 1)]
    if refq is None:
        refq = [(0.2e-12, -0.1e-12)] * (len(vds) - 1)
    lines += [f"refq {n} {q} {qh}" for n, (q, qh) in enumerate(refq, 1)]
    return "\n".join(lines + conversion_lines(codes, cms)) + "\n"


FLAT = [0.45] * 10


def ideal(vd, gain=1.0):
    return int(math.floor(gain * vd / LSB + 512))


def test_convert_known_answer():
    """A 3-code error on the first conversion (+0.30 V) is judged against the endpoint line
    through -0.75 and +0.75 V (3); the extreme +0.75 V is judged against the line through
    -0.75 and +0.30 V, which the error tilts: 3 (1.5 / 1.05) = 4.29."""
    vds = [0.30, -0.75, 0.75, -0.20]
    codes = [ideal(v, 0.93) for v in vds]
    codes[0] += 3
    cm_hi = [0.45, 0.70] + [0.50] * 8               # 250 mV swing, highest 0.70 V at 0.475 V cm
    cm_lo = [0.43, 0.60] + [0.47] * 8               # 170 mV swing, at 0.425 V cm
    text = convert_file(vds, [0.475, 0.425, 0.475, 0.425], codes, [cm_hi, cm_lo, cm_hi, cm_lo])
    f = convert.figures(conversions.read(text))
    assert f["fit_error_lsb"] == pytest.approx(3 * 1.5 / 1.05, abs=1.0)
    assert f["cm_swing_mv"] == pytest.approx(250, abs=1e-6)
    assert f["cm_max_v"] == pytest.approx(0.70)
    assert f["endpoint_gain"] == pytest.approx(0.93, abs=0.01)
    assert f["code_1"] == codes[0]


@pytest.mark.parametrize("order", [0, 1])
def test_convert_picks_worst_in_both_orders(order):
    vds = [-0.75, -0.70, -0.20, 0.30, 0.70, 0.75]
    codes = [ideal(v) for v in vds]
    errors = [0, 0, 5, -2, 0, 0] if order == 0 else [0, 0, 2, -5, 0, 0]
    codes = [c + e for c, e in zip(codes, errors)]
    swing = [[0.45] * 9 + [0.45 + d] for d in
             ((0.1, 0.2, 0.05, 0.0, 0.0, 0.0) if order == 0 else (0.0, 0.0, 0.0, 0.05, 0.2, 0.1))]
    text = convert_file(vds, [0.475] * 6, codes, swing)
    f = convert.figures(conversions.read(text))
    assert f["fit_error_lsb"] == pytest.approx(5, abs=1.0)
    assert f["cm_swing_mv"] == pytest.approx(200, abs=1e-6)
    assert f["cm_max_v"] == pytest.approx(0.65)


def test_convert_judges_the_extreme_conversions():
    """An error on the highest input alone: a plain endpoint line would run through it; here it
    is judged against the line through the lowest and the next highest input."""
    vds = [-0.75, -0.70, 0.30, 0.70, 0.75]
    codes = [ideal(v) for v in vds]
    codes[4] += 6
    f = convert.figures(conversions.read(convert_file(vds, [0.475] * 5, codes, [FLAT] * 5)))
    assert f["fit_error_lsb"] == pytest.approx(6, abs=1.0)


def convert_deck_inputs():
    deck = (ROOT / "benches/convert.sp").read_text()
    vds = dict(re.findall(r"^\.param vd(\d+)=(\S+)", deck, flags=re.M))
    cms = dict(re.findall(r"^\.param vd\d+=\S+\s+cm(\d+)=(\S+)", deck, flags=re.M))
    n = sorted(int(k) for k in vds)
    assert n == list(range(1, len(n) + 1)) and len(n) >= 4
    return [float(vds[str(k)]) for k in n], [float(cms[str(k)]) for k in n]


def test_convert_inputs_give_every_upper_bit_both_values():
    vds, _ = convert_deck_inputs()
    for gain in (0.90, 0.93, 0.96):
        codes = [ideal(v, gain) for v in vds]
        for bit in range(2, 10):
            assert {(c >> bit) & 1 for c in codes} == {0, 1}, (gain, bit)


@pytest.mark.parametrize("bit", range(2, 10))
@pytest.mark.parametrize("value", [0, 1])
def test_convert_catches_a_stuck_bit(bit, value):
    """R16: the bench's own inputs, converted by an ideal converter of alpha 0.92 whose bit is
    stuck, must fail the function_corners row (at most 2 LSB)."""
    vds, cms = convert_deck_inputs()
    codes = [ideal(v, 1 / 0.92) for v in vds]
    stuck = [(c | (1 << bit)) if value else (c & ~(1 << bit)) for c in codes]
    assert stuck != codes
    f = convert.figures(conversions.read(convert_file(vds, cms, stuck, [FLAT] * len(vds))))
    assert f["fit_error_lsb"] > 2


def test_convert_deck_inputs_pass_when_nothing_is_stuck():
    vds, cms = convert_deck_inputs()
    for gain in (1 / 0.90, 1 / 0.92, 1 / 0.95):
        codes = [ideal(v, gain) for v in vds]
        f = convert.figures(conversions.read(convert_file(vds, cms, codes, [FLAT] * len(vds))))
        assert f["fit_error_lsb"] < 1.0


def test_convert_runs_combine_as_one():
    """The convert bench's three runs of two give the figures of one run of the six; each run's
    own reference periods (its first) count, and a run with one conversion is refused."""
    vds = [0.31, -0.80, -0.01, 0.80, 0.67, -0.70]
    cms = [0.475, 0.425, 0.425, 0.475, 0.475, 0.425]
    codes = [ideal(v, 1 / 0.92) for v in vds]
    swing = [[0.45 + 0.001 * k * (n + 1) for k in range(10)] for n in range(6)]
    whole = convert.figures(conversions.read(convert_file(vds, cms, codes, swing)))
    runs = [conversions.read(convert_file(vds[i:i + 2], cms[i:i + 2], codes[i:i + 2], swing[i:i + 2]))
            for i in (0, 2, 4)]
    parts = convert.combine(runs)
    for key in ("fit_error_lsb", "cm_swing_mv", "cm_max_v", "endpoint_gain"):
        assert parts[key] == pytest.approx(whole[key])
    assert [parts[f"code_{n}"] for n in range(1, 7)] == codes
    one = conversions.read(convert_file(vds[:1], cms[:1], codes[:1], swing[:1]))
    with pytest.raises(conversions.FigureError):
        convert.combine(runs[:2] + [one])


def test_convert_bench_parts_are_the_decks_pairs():
    """benches/convert_bench.py sets the deck's part, and the deck's part p converts its inputs
    2p - 1 and 2p; no run starts at either end of the range (from the cold start at +0.80 V the
    transient stopped)."""
    deck = (ROOT / "benches/convert.sp").read_text()
    assert re.search(r"(?m)^\.param vda=\{part==1 \? vd1 : part==2 \? vd3 : vd5\}", deck)
    assert re.search(r"(?m)^\.param vdb=\{part==1 \? vd2 : part==2 \? vd4 : vd6\}", deck)
    vds, _ = convert_deck_inputs()
    assert all(abs(vds[2 * p]) < 0.75 for p in range(3))
    for part in convert_bench.PARTS:
        text = convert_bench.parts.deck_text("convert", {"part": part})
        assert re.findall(r"(?m)^\.param part=\d+$", text) == [f".param part={part}"]
        assert ".include $ROOT/benches/converter_harness.sp" not in text


def test_convert_cm_max_only_from_the_high_common_mode():
    vds = [0.30, -0.75, 0.75, -0.20]
    codes = [ideal(v) for v in vds]
    cms = [[0.45] * 9 + [0.60], [0.45] * 9 + [0.90], [0.45] * 9 + [0.62], [0.45] * 10]
    f = convert.figures(conversions.read(convert_file(vds, [0.475, 0.425, 0.475, 0.425], codes, cms)))
    assert f["cm_max_v"] == pytest.approx(0.62)


def test_convert_refuses_a_converter_that_does_not_convert():
    vds = [0.30, -0.75, 0.75, -0.20]
    text = convert_file(vds, [0.45] * 4, [512] * 4, [FLAT] * 4)
    with pytest.raises(conversions.FigureError, match="does not convert"):
        convert.figures(conversions.read(text))


@pytest.mark.parametrize("damage", ["drop_code", "drop_decision", "garble", "empty"])
def test_convert_refuses_incomplete_or_garbled(damage):
    vds = [0.30, -0.75, 0.75, -0.20]
    text = convert_file(vds, [0.45] * 4, [ideal(v) for v in vds], [FLAT] * 4)
    lines = text.splitlines()
    if damage == "drop_code":
        lines = [l for l in lines if not l.startswith("code 2 ")]
    elif damage == "drop_decision":
        lines = [l for l in lines if not l.startswith("decision 17 ")]
    elif damage == "garble":
        lines[5] = "code 1 2e-6 five-hundred"
    else:
        lines = []
    with pytest.raises(conversions.FigureError):
        convert.figures(conversions.read("\n".join(lines)))


def test_convert_script_fails_on_missing_file(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches/convert_figures.py"),
                          str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert run.returncode != 0 and "fit_error_lsb" not in run.stdout


def sine_file(amp, freq, phase, t_off, codes_fn, conversions_=4):
    lines = [f"sine {amp} {freq} {phase} {t_off}"]
    out = []
    for line in conversion_lines([0] * conversions_, [FLAT] * conversions_):
        w = line.split()
        if w[0] == "code":
            n = int(w[1])
            t_s = 1e-6 + 2e-6 * n - 1.4e-6
            x = amp * math.sin(2 * math.pi * freq * (t_s + t_off) + phase) / LSB
            line = f"code {n} {w[2]} {codes_fn(n, x)}"
        out.append(line)
    return "\n".join(lines + out) + "\n"


def test_sine_known_answer():
    """Eight samples of a slow sine, exact codes but a 4-code error on sample 3: the line's
    residual there is 4 (1 - h), h = 1/n + (x3 - mean)^2 / sum (x - mean)^2 (the leverage)."""
    amp, freq = 0.592, 20e3
    xs = [amp * math.sin(2 * math.pi * freq * (1e-6 + 2e-6 * n - 1.4e-6)) / LSB for n in range(1, 9)]
    text = sine_file(amp, freq, 0.0, 0.0, lambda n, x: round(x) + 512 + (4 if n == 3 else 0), 8)
    f = sine.figures(conversions.read(text))
    mean = sum(xs) / 8
    h = 1 / 8 + (xs[2] - mean) ** 2 / sum((x - mean) ** 2 for x in xs)
    assert f["fit_error_lsb"] == pytest.approx(4 * (1 - h), abs=0.6)
    assert f["fit_gain"] == pytest.approx(1.0, abs=0.02)


def test_sine_exact_line_fits_within_rounding():
    text = sine_file(0.592, 237e3, -0.23, 8e-6, lambda n, x: int(round(x + 512)))
    assert sine.figures(conversions.read(text))["fit_error_lsb"] < 1.0


def test_sine_swapped_sign_is_not_a_converter():
    text = sine_file(0.592, 237e3, -0.23, 0.0, lambda n, x: int(round(-x + 512)))
    with pytest.raises(conversions.FigureError, match="does not convert"):
        sine.figures(conversions.read(text))


def test_sine_refuses_missing_sine_line():
    text = sine_file(0.592, 237e3, -0.23, 0.0, lambda n, x: int(round(x + 512)))
    text = "\n".join(l for l in text.splitlines() if not l.startswith("sine"))
    with pytest.raises(conversions.FigureError, match="no sine"):
        sine.figures(conversions.read(text))


def test_agree_codes_by_input_number():
    lines = [f"input {n} 0.1 0.45 {4 + n}" for n in range(1, 5)]
    text = "\n".join(lines + conversion_lines([10, 20, 30, 40], [FLAT] * 4))
    f = agree.figures(conversions.read(text))
    assert f == {"code_5": 10, "code_6": 20, "code_7": 30, "code_8": 40}


def test_agree_refuses_repeated_input_number():
    lines = [f"input {n} 0.1 0.45 5" for n in range(1, 5)]
    text = "\n".join(lines + conversion_lines([10, 20, 30, 40], [FLAT] * 4))
    with pytest.raises(conversions.FigureError):
        agree.figures(conversions.read(text))


def test_sine_runs_combine_as_one():
    """A part's two runs of two (the second's source 4 us ahead) fit as the four samples of one
    run: the ideal values follow each run's own time offset."""
    amp, freq, phase = 0.592, 237e3, -0.23
    codes = lambda n, x: int(round(1.1 * x + 512)) + (3 if n == 2 else 0)
    whole = sine.figures(conversions.read(sine_file(amp, freq, phase, 0.0, codes, 4)))
    halves = [conversions.read(sine_file(amp, freq, phase, 0.0, codes, 2)),
              conversions.read(sine_file(amp, freq, phase, 4e-6,
                                         lambda n, x: codes(n + 2, x), 2))]
    both = sine.combine(halves)
    assert both["fit_error_lsb"] == pytest.approx(whole["fit_error_lsb"])
    assert [both[f"code_{k}"] for k in range(1, 5)] == [whole[f"code_{k}"] for k in range(1, 5)]


def test_agree_runs_combine():
    """A part's two runs: every input's codes, the largest difference over both, and an input
    number in both runs refused."""
    def run(ks, codes):
        lines = [f"input {n} 0.1 0.45 {k}" for n, k in enumerate(ks, 1)]
        return conversions.read("\n".join(lines + conversion_lines(codes, [FLAT] * len(ks))))
    model = {1: 10, 2: 20, 3: 31, 4: 40}
    f = agree.combine([run([1, 2], [10, 20]), run([3, 4], [30, 42])], model)
    assert f["code_diff_lsb"] == 2 and f["code_3"] == 30 and f["model_code_4"] == 40
    with pytest.raises(conversions.FigureError):
        agree.combine([run([1, 2], [10, 20]), run([2, 3], [20, 30])], model)


def test_sampler_stress_deck_is_what_its_generator_writes():
    subprocess.run([sys.executable, str(ROOT / "benches/gen_sampler_stress.py"), "--check"],
                   check=True)


def test_sampler_stress_deck_covers_every_device():
    deck = (ROOT / "benches/sampler_stress.sp").read_text()
    sampler = (ROOT / "spice/sampler.sp").read_text()
    body = sampler.split(".subckt sampler", 1)[1].split(".ends", 1)[0]
    devices = {l.split()[0].lower() for l in body.splitlines()
               if l.split() and l.split()[0][0] in "xX" and "sg13_" in l}
    assert devices and devices == set(re.findall(r"^\* (x\w+)$", deck, flags=re.M))


def instance_lines(text, names):
    """Instance statements (continuations joined) whose name is in names, supplies dropped."""
    joined = re.sub(r"\n\+", " ", text)
    out = {}
    for line in joined.splitlines():
        words = line.split()
        if words and (words[0] in names or words[0].startswith("xbuf_")):
            out[words[0]] = words[1:-3] + words[-1:]     # drop the 'vdd vss'/'vddl 0' pair
    return out


def test_power_deck_wires_elmtap_as_the_top_does():
    top = (ROOT / "spice/elmtap.sp").read_text()
    power = (ROOT / "benches/power.sp").read_text()
    a = instance_lines(top, {"xlogic", "xcore"})
    b = instance_lines(power, {"xlogic", "xcore"})
    assert {"xlogic", "xcore"} <= set(a) and len(a) == 2 + 29   # 29 output buffers
    assert a == b


edges = importlib.import_module("edges")     # the module the figures scripts import
carry = module("carry_figures")
thresholds = module("thresholds_figures")
def test_carry_known_answer():
    """Widths 0.8, 1.25, 1.1, 0.95 LSB: carry error 0.25 (code 64); shifts -0.3 .. +0.2: kick 0.3;
    every bracket 0.02 L; LSB_conv 1.6 mV. Conversion 1 (a cold start at e(63/64) reading code
    65) is left out; counted in conversions."""
    text = edge_record(carry_truth(), first=(-0.7136 - 0.5 * L, 65))
    f = carry.figures(edges.read(text))
    assert f["width_63_lsb"] == pytest.approx(0.8, abs=1e-6)
    assert f["width_64_lsb"] == pytest.approx(1.25, abs=1e-6)
    assert f["width_959_lsb"] == pytest.approx(1.1, abs=1e-6)
    assert f["width_960_lsb"] == pytest.approx(0.95, abs=1e-6)
    assert f["carry_error_lsb"] == pytest.approx(0.25, abs=1e-6)
    assert f["lsb_conv_mv"] == pytest.approx(1.6, abs=1e-6)
    assert f["shift_63_64_lsb"] == pytest.approx(-0.3, abs=1e-6)
    assert f["shift_959_960_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert f["shift_62_63_lsb"] == pytest.approx(0.05, abs=1e-6)
    assert f["kick_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert f["edge_bracket_lsb"] == pytest.approx(0.02, abs=1e-6)
    assert f["edge_63_64_v"] == pytest.approx(-0.7136, abs=1e-9)
    assert f["conversions"] == 13


@pytest.mark.parametrize("order", [1, -1])
def test_carry_picks_worst_in_both_orders(order):
    """The worst width on either side and of either sign, the records in either order."""
    f = carry.figures(edges.read(edge_record(carry_truth(w63=1.02, w64=0.98, w959=0.6, w960=1.1),
                                             order=order)))
    assert f["carry_error_lsb"] == pytest.approx(0.4, abs=1e-6)
    f = carry.figures(edges.read(edge_record(carry_truth(w63=1.45, w64=0.98, w959=0.9, w960=1.1,
                                                         s64=0.1, s960=-0.35), order=order)))
    assert f["carry_error_lsb"] == pytest.approx(0.45, abs=1e-6)
    assert f["kick_lsb"] == pytest.approx(0.35, abs=1e-6)


def thresholds_truth(w255=0.45, w256=1.66, w767=1.59, w768=0.48):
    e256 = -0.4085
    e768 = e256 + 512 * L
    return {255: (e256 - w255 * L, 0.1), 256: (e256, -0.55), 257: (e256 + w256 * L, 0.1),
            767: (e768 - w767 * L, -0.1), 768: (e768, 0.5), 769: (e768 + w768 * L, -0.1)}


@pytest.mark.parametrize("order", [1, -1])
def test_thresholds_known_answer(order):
    """Widths 0.45, 1.66, 1.59, 0.48: D8's width error 0.66 (code 256); kick 0.55 (D8 at 255/256)."""
    f = thresholds.figures(edges.read(edge_record(thresholds_truth(), order=order)))
    assert [f[f"width_{c}_lsb"] for c in (255, 256, 767, 768)] == pytest.approx(
        [0.45, 1.66, 1.59, 0.48], abs=1e-6)
    assert f["d8_width_error_lsb"] == pytest.approx(0.66, abs=1e-6)
    assert f["kick_lsb"] == pytest.approx(0.55, abs=1e-6)
    f = thresholds.figures(edges.read(edge_record(thresholds_truth(w256=1.2, w767=1.7), order=order)))
    assert f["d8_width_error_lsb"] == pytest.approx(0.7, abs=1e-6)


def test_edge_decisions_and_paths():
    """T's lowest set bit is the decision between T-1 and T; the path is T's bits above it."""
    assert [edges.decision(T) for T in (63, 64, 65, 256, 512, 960)] == [0, 6, 0, 8, 9, 6]
    assert edges.on_path(62, 63) and edges.on_path(63, 63) and not edges.on_path(64, 63)
    assert edges.on_path(0, 64) and edges.on_path(127, 64) and not edges.on_path(128, 64)
    assert edges.on_path(896, 960) and not edges.on_path(895, 960)
    assert all(edges.on_path(c, 512) for c in (0, 511, 512, 1023))


BAD_RECORDS = {
    "garbled number": lambda t: t.replace("conversion = ( 3 ", "conversion = ( 3 x"),
    "short line": lambda t: re.sub(r"(?m)^(conversion = \( 4 .*) \S+ \)$", r"\1 )", t),
    "no finished line": lambda t: re.sub(r"(?m)^finished.*$", "", t),
    "a conversion missing": lambda t: re.sub(r"(?m)^conversion = \( 5 .*$", "", t),
    "conversion twice": lambda t: t + re.search(r"(?m)^conversion = \( 5 .*$", t)[0] + "\n",
    "no edges line": lambda t: re.sub(r"(?m)^edges.*$", "", t),
    "other edges": lambda t: t.replace("edges = ( 63", "edges = ( 62"),
    "code not an integer": lambda t: re.sub(r"(?m)^(conversion = \( 6 \S+ \S+ \S+ \d+) ", r"\1.5 ", t),
    "stray line": lambda t: t + "conversion 9: vd -713 mV\n",
}


@pytest.mark.parametrize("case", BAD_RECORDS)
def test_edge_record_garbled_fails(case):
    text = edge_record(carry_truth())
    bad = BAD_RECORDS[case](text)
    assert bad != text
    with pytest.raises(edges.EdgeError):
        carry.figures(edges.read(bad))


def test_edge_unbracketed_fails():
    """An edge with no conversion on one side, or bracketed wider than 0.05 LSB, gives no figure."""
    with pytest.raises(edges.EdgeError, match="not bracketed"):
        carry.figures(edges.read(edge_record(carry_truth(), drop=(13,))))
    truth = carry_truth()
    wide = edge_record(truth, extra=[])
    e = truth[64][0]
    wide = wide.replace(f"{e + 0.01 * L:.10e} {e + 0.01 * L:.10e}", f"{e + 0.05 * L:.10e} {e + 0.05 * L:.10e}")
    with pytest.raises(edges.EdgeError, match="undecided"):
        carry.figures(edges.read(wide))


def test_edge_not_monotonic_fails():
    """A higher input that gives a lower code: no figure."""
    e = carry_truth()[64][0]
    text = edge_record(carry_truth(), extra=[(e + 0.5 * L, 63)])
    with pytest.raises(edges.EdgeError, match="not monotonic"):
        carry.figures(edges.read(text))


def test_edge_first_conversion_left_out():
    """Conversion 1 (cold start) reading a code that contradicts the others changes nothing."""
    e = carry_truth()[64][0]
    a = carry.figures(edges.read(edge_record(carry_truth())))
    b = carry.figures(edges.read(edge_record(carry_truth(), first=(e + 0.005 * L, 62))))
    assert a["carry_error_lsb"] == b["carry_error_lsb"] and a["kick_lsb"] == b["kick_lsb"]


def test_edge_figures_script_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/carry_figures.py"),
                           str(tmp_path / "edges.txt")], capture_output=True, text=True)
    assert done.returncode != 0 and "carry_error_lsb" not in done.stdout
    (tmp_path / "edges.txt").write_text(edge_record(thresholds_truth()))
    done = subprocess.run([sys.executable, str(ROOT / "benches/thresholds_figures.py"),
                           str(tmp_path / "edges.txt")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert re.search(r"(?m)^d8_width_error_lsb = 0\.66", done.stdout)


def test_edge_decks_search_their_figures_edges():
    """Each deck's three parts list its figures script's edges between them, two each, and the
    control block is the shared one. A part's second edge is found from its first's readings (an
    edge of the same decision's path, one code away) or from its mirror (1024 - T)."""
    for deck, figures in (("carry", carry), ("thresholds", thresholds)):
        text = (ROOT / f"benches/{deck}.sp").read_text()
        parts = re.findall(r"(?m)^if cpart = 1\n  compose edges values (.*)\nelse\n  if cpart = 2\n"
                           r"    compose edges values (.*)\n  else\n    compose edges values (.*)\n"
                           r"  end\nend$", text)
        assert len(parts) == 1 and len(re.findall(r"(?m)^\s*compose edges", text)) == 3
        lists = [list(map(int, part.split())) for part in parts[0]]
        assert sorted(sum(lists, [])) == sorted(figures.EDGES) and all(len(l) == 2 for l in lists)
        for first, second in lists:
            assert abs(second - first) == 1 or second == 1024 - first
        assert re.search(r"(?m)^\.csparam ncap=\d+ vddv=\{vdd\} cpart=\{part\}$", text)
        assert re.search(r"(?m)^\.param part=1$", text)
        assert ".include $ROOT/benches/edges.ctl" in text
        assert ".include $ROOT/benches/converter_harness.sp" in text
        # the transient reaches the last conversion's stop, 2.5 + 2 (ncap - 1) us
        ncap = int(re.search(r"(?m)^\.csparam ncap=(\d+) ", text)[1])
        end = float(re.search(r"(?m)^\.tran \S+ ([\d.]+)u$", text)[1])
        assert 2.5 + 2 * (ncap - 1) < end < 2.5 + 2 * ncap


def test_edge_records_of_parts_merge():
    """The parts' records give the figures of one record of all six edges; each part's first
    conversion (cold start) is left out, and an edge searched in two parts is refused."""
    truth = carry_truth()
    whole = carry.figures(edges.read(edge_record(truth)))
    half1 = edge_record({T: truth[T] for T in (63, 64, 65)}, first=(truth[64][0] + 0.005 * L, 62))
    half2 = edge_record({T: truth[T] for T in (959, 960, 961)}, first=(truth[960][0] - 0.005 * L, 961))
    merged = carry.figures(edges.merge([edges.read(half1), edges.read(half2)]))
    for key in ("carry_error_lsb", "kick_lsb", "lsb_conv_mv", "width_64_lsb", "width_959_lsb"):
        assert merged[key] == pytest.approx(whole[key], abs=1e-9)
    assert merged["conversions"] == 14
    with pytest.raises(edges.EdgeError, match="twice"):
        edges.merge([edges.read(half1), edges.read(half1)])


def test_edge_figures_script_reads_two_records(tmp_path):
    truth = thresholds_truth()
    for part, codes in ((1, (255, 256, 257)), (2, (767, 768, 769))):
        (tmp_path / f"part{part}.txt").write_text(edge_record({T: truth[T] for T in codes}))
    done = subprocess.run([sys.executable, str(ROOT / "benches/thresholds_figures.py"),
                           str(tmp_path / "part1.txt"), str(tmp_path / "part2.txt")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert re.search(r"(?m)^d8_width_error_lsb = 0\.66", done.stdout)
    done = subprocess.run([sys.executable, str(ROOT / "benches/thresholds_figures.py"),
                           str(tmp_path / "part1.txt")], capture_output=True, text=True)
    assert done.returncode != 0 and "d8_width_error_lsb" not in done.stdout


def test_sampler_droop_deck_is_what_its_generator_writes():
    subprocess.run([sys.executable, str(ROOT / "benches/gen_sampler_droop.py"), "--check"],
                   check=True)


def test_sampler_droop_deck_prints_nothing_on_a_failed_measure():
    """Every measure starts from a sentinel that the deck checks before it prints any figure."""
    deck = (ROOT / "benches/sampler_droop.sp").read_text()
    control = deck.split(".control", 1)[1]
    names = re.findall(r"^meas tran (\w+) ", control, flags=re.M)
    assert len(names) == 6 * 6
    for name in names:
        assert re.search(rf"^let {name} = 1e3$", control, flags=re.M), name
        assert f"(abs({name}) > 100)" in control, name
        assert control.index(f"let {name} = 1e3") < control.index(f"meas tran {name} ")
    printed = control.split("if ok > 0", 1)
    assert len(printed) == 2 and "echo droop_" not in printed[0]
    assert "echo droop_lsb" in printed[1].split("else", 1)[0]


def cell_drivers(deck):
    """{output node: (cell, input node)} for the deck's sg13g2 cell instances."""
    out = {}
    for line in deck.splitlines():
        words = line.split()
        if len(words) == 6 and words[5].startswith("sg13g2_"):
            out[words[1]] = (words[5], words[2])
    return out


def follows_logic_order(drivers, sample, sample_b):
    """sample is a buffer of a register node q, sample_b a buffer of an inverter of q."""
    cell_s, q = drivers[sample]
    cell_b, qb = drivers[sample_b]
    cell_i, q_again = drivers[qb]
    return (cell_s.startswith("sg13g2_buf") and cell_b.startswith("sg13g2_buf")
            and cell_i.startswith("sg13g2_inv") and q_again == q)


def test_sampler_stress_and_droop_decks_drive_sample_b_from_sample():
    stress = (ROOT / "benches/sampler_stress.sp").read_text()
    assert follows_logic_order(cell_drivers(stress), "sample", "sample_b")
    droop = (ROOT / "benches/sampler_droop.sp").read_text()
    drivers = cell_drivers(droop)
    samplers = [l.split() for l in droop.splitlines() if l.split() and l.split()[-1] == "sampler"]
    assert len(samplers) == 6
    for words in samplers:
        assert follows_logic_order(drivers, words[4], words[5])


def test_convert_reference_currents():
    """Mean currents of Vref and Vref/2 over each 2 us period, both signs kept: charges of 0.2,
    0.4, 0.3 pC and -0.1, +0.05, -0.3 pC give 0.1 .. 0.2 uA and -0.15 .. +0.025 uA."""
    vds = [0.30, -0.75, 0.75, -0.20]
    codes = [ideal(v, 0.93) for v in vds]
    refq = [(0.2e-12, -0.1e-12), (0.4e-12, 0.05e-12), (0.3e-12, -0.3e-12)]
    f = convert.figures(conversions.read(convert_file(vds, [0.475] * 4, codes, [FLAT] * 4, refq)))
    assert f["vref_ua_min"] == pytest.approx(0.1) and f["vref_ua_max"] == pytest.approx(0.2)
    assert f["vrefh_ua_min"] == pytest.approx(-0.15) and f["vrefh_ua_max"] == pytest.approx(0.025)


def test_convert_refuses_a_missing_reference_charge():
    vds = [0.30, -0.75, 0.75, -0.20]
    codes = [ideal(v, 0.93) for v in vds]
    text = convert_file(vds, [0.475] * 4, codes, [FLAT] * 4, [(0.2e-12, -0.1e-12)] * 2)
    with pytest.raises(conversions.FigureError):
        convert.figures(conversions.read(text))


def test_thresholds_missing_code():
    """A code that never appears (D8's threshold moved past the D0 edge below it) is 0 LSB wide:
    255/256 and 254/255 share one bracket."""
    truth = thresholds_truth(w255=0.0, w256=2.46)
    extra = [(truth[255][0] - 0.5 * L, 254)]          # a second reading of D0 on 255's path
    f = thresholds.figures(edges.read(edge_record(truth, extra=extra)))
    assert f["width_255_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert f["width_256_lsb"] == pytest.approx(2.46, abs=1e-6)
    assert f["d8_width_error_lsb"] == pytest.approx(1.46, abs=1e-6)
    assert f["edge_254_255_v"] == f["edge_255_256_v"]
