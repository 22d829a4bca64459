"""The synthesised SAR logic (gate level, sg13g2_stdcell) in Icarus against an ideal SAR.

tests/tb_sar_logic.sv drives the netlist and decides each comparison from the array's charge
balance; the expected code here comes from the input alone: an ideal 10-bit converter gives
floor(x + 512), clamped to 0..1023, for an input of x LSB. The trim code that a conversion uses
must be the one present at its track, even when the pins change in the middle of it (R8), and
the first valid must come one whole conversion after the first track begins (R5).
"""
import re
import subprocess

import pytest

from conftest import ROOT, STDCELL, known_misses

CASES = ROOT / "tests/cases/logic_codes.txt"


def ideal_code(x_lsb):
    return min(1023, max(0, int((x_lsb + 512) // 1)))


def read_cases():
    cases = []
    for line in CASES.read_text().splitlines():
        if line.strip():
            x, t_track, t_mid = line.split()
            cases.append((float(x), int(t_track), int(t_mid)))
    return cases


def parse_bench(text):
    """The bench's report: conversions (code, trim) and its named counts. Fails on anything else."""
    conversions, counts = [], {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("VCD") or "$finish called" in line:
            continue
        m = re.fullmatch(r"conversion (\d+) code (\d+) trim (\d+)", line)
        if m:
            conversions.append((int(m.group(2)), int(m.group(3))))
            continue
        m = re.fullmatch(r"(track_to_valid_edges|trim_outside_track|unknown_outputs|reset_bad) (-?\d+)",
                         line)
        if m:
            counts[m.group(1)] = int(m.group(2))
            continue
        if line.startswith("reset ") or line == "done":
            counts.setdefault("lines_" + line.split()[0], 0)
            counts["lines_" + line.split()[0]] += 1
            continue
        raise ValueError(f"unexpected line from the logic bench: {line!r}")
    if counts.get("lines_done") != 1:
        raise ValueError("the logic bench did not finish")
    return conversions, counts


@pytest.fixture(scope="module", params=[30, 90], ids=["release_low_half", "release_high_half"])
def bench(request, built_logic, tmp_path_factory):
    vvp = tmp_path_factory.mktemp("logic") / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "tests/tb_sar_logic.sv"),
                    str(built_logic / "sar_logic.v"),
                    str(built_logic / "sg13g2_stdcell_nospecify.v"),
                    str(STDCELL / "verilog/sg13g2_udp.v")], check=True)
    run = subprocess.run(["vvp", "-n", str(vvp), f"+cases={CASES}",
                          f"+release_ns={request.param}"],
                         capture_output=True, text=True, timeout=300, check=True)
    return parse_bench(run.stdout)


def test_ideal_code_known_answers():
    assert ideal_code(100.5) == 612       # R1's example: +100.5 LSB reads 612
    assert ideal_code(-0.5) == 511
    assert ideal_code(0.5) == 512
    assert ideal_code(-600.0) == 0
    assert ideal_code(600.0) == 1023


def test_parse_bench_rejects_garbled_output():
    with pytest.raises(ValueError):
        parse_bench("conversion 0 code 612 trim 8\nconversion one code\ndone\n")
    with pytest.raises(ValueError):
        parse_bench("conversion 0 code 612 trim 8\n")          # no 'done': cut short


@pytest.mark.parametrize("index", range(len(read_cases())))
def test_code_and_trim(bench, index, request):
    miss = known_misses().get(request.node.name)
    if miss:
        request.applymarker(pytest.mark.xfail(reason=miss, strict=False))
    conversions, _ = bench
    x, t_track, _ = read_cases()[index]
    assert len(conversions) == len(read_cases())
    code, trim = conversions[index]
    assert code == ideal_code(x)
    assert trim == t_track


def test_first_valid_after_whole_conversion(bench):
    assert bench[1]["track_to_valid_edges"] == 15


def test_trim_changes_only_while_tracking(bench):
    assert bench[1]["trim_outside_track"] == 0


def test_reset_is_hold_state_without_unknowns(bench):
    assert bench[1]["reset_bad"] == 0
    assert bench[1]["unknown_outputs"] == 0


def test_reset_check_catches_flops_left_unreset(built_logic, tmp_path):
    """The same bench on a copy of the netlist whose flops never see the internal reset must
    report unknown outputs: the reset test can fail."""
    netlist = (built_logic / "sar_logic.v").read_text()
    assert ".RESET_B(rst_q)" in netlist
    broken = tmp_path / "sar_logic_unreset.v"
    broken.write_text(netlist.replace(".RESET_B(rst_q)", ".RESET_B(1'b1)"))
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "tests/tb_sar_logic.sv"),
                    str(broken), str(built_logic / "sg13g2_stdcell_nospecify.v"),
                    str(STDCELL / "verilog/sg13g2_udp.v")], check=True)
    run = subprocess.run(["vvp", "-n", str(vvp), f"+cases={CASES}"],
                         capture_output=True, text=True, timeout=300, check=True)
    unknown = re.search(r"^unknown_outputs (\d+)$", run.stdout, flags=re.M)
    assert unknown and int(unknown.group(1)) > 0


def storage_fed_by(netlist, net):
    """Storage cells (flops and latches) whose D input is `net` itself or the output of a gate
    that reads `net` directly: the elements that sample it."""
    cells = re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\((.*?)\);", netlist, flags=re.M | re.S)
    gate_outs = set()
    for kind, pins in cells:
        conns = dict(re.findall(r"\.(\w+)\(([^()]*)\)", pins))
        if not kind.startswith(("sg13g2_df", "sg13g2_dl", "sg13g2_sdf")) and \
                net in (v.strip() for k, v in conns.items() if k not in ("X", "Y", "Q")):
            gate_outs.update(conns.get(o, "").strip() for o in ("X", "Y"))
    gate_outs.discard("")
    return [kind for kind, pins in cells
            if kind.startswith(("sg13g2_df", "sg13g2_dl", "sg13g2_sdf"))
            and dict(re.findall(r"\.(\w+)\(([^()]*)\)", pins)).get("D", "").strip()
            in gate_outs | {net}]


def test_one_storage_element_a_decision(built_logic):
    """R20: each of the ten decisions is sampled by one storage element, which drives both
    plates of its pair; two elements sampling one comparator output could resolve apart."""
    netlist = (built_logic / "sar_logic.v").read_text()
    assert len(storage_fed_by(netlist, "comp_p")) == 10


def test_storage_count_sees_a_pair_of_flops():
    """The count on a small netlist in which one decision is sampled twice (Q and its
    complement each from its own flop): two, not one."""
    netlist = """
  sg13g2_inv_1 _1_ (
    .A(comp_p),
    .Y(n1)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(c), .D(comp_p), .Q(dn_p), .RESET_B(r)
  );
  sg13g2_dfrbpq_1 _3_ (
    .CLK(c), .D(n1), .Q(dn_n), .RESET_B(r)
  );
  sg13g2_dfrbpq_1 _4_ (
    .CLK(c), .D(other), .Q(q), .RESET_B(r)
  );
"""
    assert len(storage_fed_by(netlist, "comp_p")) == 2
