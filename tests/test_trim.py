"""The trim procedure's logic (benches/trim.py, trim/gen_trim_code.py, trim/carry_sweep.py): the pick
on made-up tables of carry errors, and failure on garbled or incomplete simulation output."""
import importlib.util
import re
import subprocess
import sys

import pytest

from conftest import ROOT, carry_truth, edge_record

CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

WEIGHTS = (CASES / "trim_weights_skewed.log").read_text()
CARRY = (CASES / "trim_carry.log").read_text()
RECORD = (CASES / "trim_carry_edges.txt").read_text()
RECORD_TRUTH = dict(w63=1.084, w64=0.961, w959=0.943, w960=1.096)
COMMAND = (CASES / "trim_command.log").read_text()


def run(script, *args):
    return subprocess.run([sys.executable, str(ROOT / script), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


def test_pick_known_answer():
    """P zero near code 7.5 and N near 6.4: the smallest largest error is code 7 (0.07 LSB),
    where P alone gives 8 and N alone 6."""
    table = trim.read_table(WEIGHTS)
    assert trim.pick(table) == 7
    assert trim.largest(table[7]) == pytest.approx(0.07)
    assert min(trim.CODES, key=lambda c: abs(table[c][0])) == 8
    assert min(trim.CODES, key=lambda c: abs(table[c][1])) == 6


def test_pick_sign_and_tie():
    """Errors of either sign count by size; of two equal largest errors the lower code."""
    table = {c: (1.0, -1.0) for c in trim.CODES}
    table[11] = (-0.2, 0.1)
    table[4] = (0.15, -0.2)
    assert trim.pick(table) == 4
    table[4] = (0.15, -0.25)
    assert trim.pick(table) == 11


def test_pick_needs_all_codes():
    table = {c: (0.5, 0.5) for c in range(15)}
    with pytest.raises(trim.TrimError):
        trim.pick(table)


def test_table_command_line():
    done = run("benches/trim.py", "--table", CASES / "trim_weights_skewed.log")
    assert done.returncode == 0
    assert "chosen code 7" in done.stdout


GARBLED = {
    "code missing": lambda t: re.sub(r"(?m)^trim_table 9 .*\n", "", t),
    "code twice": lambda t: t.replace("trim_table_end", "trim_table 3 0.1 0.1 1\ntrim_table_end"),
    "not a number": lambda t: re.sub(r"(?m)^(trim_table 5) \S+", r"\1 nan", t),
    "read failed": lambda t: re.sub(r"(?m)^(trim_table 12 \S+ \S+) 1$", r"\1 0", t),
    "cut short": lambda t: t.replace("trim_table_end 16", ""),
    "short line": lambda t: re.sub(r"(?m)^(trim_table 2 \S+) \S+ 1$", r"\1 1", t),
    "ngspice error": lambda t: t.replace("trim_table 4", "Error: no such vector v(topp)\ntrim_table 4"),
    "failed measure": lambda t: t.replace("trim_table 4", " meas tran vp find v(topp) at=9n failed!\ntrim_table 4"),
    "timestep": lambda t: t.replace("trim_table 4", "doAnalyses: TRAN:  Timestep too small; time = 1e-08\ntrim_table 4"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_weights_fail(case, tmp_path):
    log = tmp_path / "weights.log"
    text = GARBLED[case](WEIGHTS)
    assert text != WEIGHTS
    log.write_text(text)
    done = run("benches/trim.py", "--table", log)
    assert done.returncode != 0 and "chosen" not in done.stdout


def test_carry_record_case_is_its_generators():
    """tests/cases/trim_carry_edges.txt is what tests/conftest.py's edge_record writes."""
    body = [l for l in RECORD.splitlines() if not l.startswith("#")]
    made = [l for l in edge_record(carry_truth(**RECORD_TRUTH)).splitlines() if not l.startswith("#")]
    assert body == made


def test_carry_reader():
    """The widths and carry_error_lsb come from the record (benches/carry_figures.py); the log
    only has to be free of errors."""
    error, widths = trim.read_carry(CARRY, RECORD)
    assert error == pytest.approx(0.096, abs=1e-6)
    assert widths == {64: pytest.approx(0.961), 959: pytest.approx(0.943), 63: pytest.approx(1.084),
                      960: pytest.approx(1.096)}
    assert trim.sides(widths) == (pytest.approx(0.0135), pytest.approx(0.0285))


@pytest.mark.parametrize("edit_log, edit_record", [
    (lambda t: t + "Error: measure  m_r  :\n", None),
    (lambda t: t + " meas tran m_tk when v(xh.comp_clk)=0.6 rise=1 td=1.1e-06 failed!\n", None),
    (lambda t: t + "doAnalyses: TRAN:  Timestep too small; time = 1e-08\n", None),
    (lambda t: t + "Instance: a.xh.alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 8/0.\n", None),
    (None, lambda t: re.sub(r"(?m)^finished.*$", "", t)),
    (None, lambda t: re.sub(r"(?m)^conversion = \( 13 .*$", "", t)),
    (None, lambda t: t.replace("conversion = ( 4 ", "conversion = ( 4 nan ")),
    (None, lambda t: ""),
])
def test_garbled_carry_fail(edit_log, edit_record):
    log = edit_log(CARRY) if edit_log else CARRY
    record = edit_record(RECORD) if edit_record else RECORD
    assert (log, record) != (CARRY, RECORD)
    with pytest.raises(trim.TrimError):
        trim.read_carry(log, record)


def test_generator_writes_the_code(tmp_path):
    out = tmp_path / "trim_code.sp"
    done = run("trim/gen_trim_code.py", CASES / "trim_command.log", "a test", out)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert text.splitlines()[1].startswith("* Generated by `make trim` (trim/gen_trim_code.py")
    assert re.findall(r"(?m)^\.param trim_code=(\d+)$", text) == ["7"]
    assert trim.committed_code(out) == 7
    assert "carry_error_lsb 0.0960" in text


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("trim procedure complete", ""),
    lambda t: t.replace("chosen_code = 7", "chosen_code = 8"),
    lambda t: t.replace("code_change = -1", "code_change = 0"),
    lambda t: re.sub(r"(?m)^code 3: .*\n", "", t),
    lambda t: t.replace("code 6: P -0.1700", "code 6: P -0.0100"),
    lambda t: t.replace("carry_error_lsb = 0.0960", "carry_error_lsb = none"),
    lambda t: t.replace("carry run at code 7", "carry run at code 8"),
    lambda t: t[: len(t) // 2],
])
def test_generator_refuses_garbled_log(edit, tmp_path):
    log, out = tmp_path / "command.log", tmp_path / "trim_code.sp"
    log.write_text(edit(COMMAND))
    done = run("trim/gen_trim_code.py", log, "a test", out)
    assert done.returncode != 0 and not out.exists()


def test_committed_code_is_the_generators():
    """trim/trim_code.sp says it is generated, and its code is the pick of the table it records."""
    text = (ROOT / "trim/trim_code.sp").read_text()
    assert "Generated by `make trim`" in text
    table = {}
    for code, p, n in re.findall(r"(\d+) ([-+]\d\.\d+)/([-+]\d\.\d+)", text):
        table[int(code)] = (float(p), float(n))
    assert trim.pick(table) == trim.committed_code()


def test_carry_deck_holds_a_code():
    """The confirming run's deck is benches/carry.sp with the converter's harness copied in and
    the code's parameter after the committed one (the last .param wins in ngspice)."""
    held = trim.carry_deck(5)
    deck = (ROOT / "benches/carry.sp").read_text()
    harness = (ROOT / "benches/converter_harness.sp").read_text()
    assert ".include $ROOT/benches/converter_harness.sp" not in held
    assert harness.rstrip("\n") in held
    lines = held.splitlines()
    assert lines[-1] == ".end" and lines[-2] == ".param trim_code=5"
    assert held.index(".include $ROOT/trim/trim_code.sp") < held.index(".param trim_code=5")
    assert [l for l in lines if l.startswith("compose edges")] == \
        [l for l in deck.splitlines() if l.startswith("compose edges")]
    with pytest.raises(ValueError):
        trim.carry_deck(16)


def test_sweep_table(tmp_path):
    """The sweep's table from each code's log; a missing code fails after the table."""
    for code in range(16):
        folder = tmp_path / f"spec/carry/tt_trim_code_{code}.0"
        folder.mkdir(parents=True)
        if code != 13:
            (folder / "run.log").write_text(CARRY)
            (folder / "edges.txt").write_text(RECORD)
    done = run("trim/carry_sweep.py", tmp_path)
    assert done.returncode != 0
    # e_N = (0.961 + 1.096) / 2 - 1 = 0.0285 sits on the rounding: either last digit
    assert len(re.findall(r"\| 0\.961 \| 0\.943 \| 1\.084 \| 1\.096 \| 0\.096 \| \+0\.014 \| \+0\.02[89] \|",
                          done.stdout)) == 15
    assert "| 13 | no figures" in done.stdout
    (tmp_path / "spec/carry/tt_trim_code_13.0/run.log").write_text(CARRY)
    assert run("trim/carry_sweep.py", tmp_path).returncode != 0      # no record yet
    (tmp_path / "spec/carry/tt_trim_code_13.0/edges.txt").write_text(RECORD)
    assert run("trim/carry_sweep.py", tmp_path).returncode == 0
