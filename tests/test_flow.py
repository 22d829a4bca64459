"""flow/slack.py, which reads the flow's timing reports: known answers, a borrowing latch counted
by the borrow it has left, and missing or garbled reports refused."""
import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("slack", ROOT / "flow/slack.py")
slack = importlib.util.module_from_spec(spec)
spec.loader.exec_module(slack)

FLOP = """Startpoint: _184_ (rising edge-triggered flip-flop clocked by clk')
Endpoint: comp_clk (output port clocked by clk)
          67.50   data required time
         -65.02   data arrival time
-----------------------------------------------------------------------
                          2.48   slack (MET)
"""
LATCH = """Startpoint: comp_p (input port clocked by clk)
Endpoint: _212_ (positive level-sensitive latch clocked by clk)
   9.68   10.94   time borrowed from endpoint
                          0.00   slack (MET)

Time Borrowing Information
--------------------------------------------
max time borrow                        61.99
--------------------------------------------
actual time borrow                      9.68
"""
VIOLATED = """Startpoint: _195_ (rising edge-triggered flip-flop clocked by clk')
Endpoint: _151_ (rising clock gating-check end-point clocked by clk)
                         -0.12   slack (VIOLATED)
"""


def test_flop_and_latch_margins():
    assert slack.path_margins(FLOP + LATCH) == pytest.approx([2.48, 52.31])


def test_violation_is_negative():
    assert slack.path_margins(FLOP + VIOLATED) == pytest.approx([2.48, -0.12])


def test_worst_over_corners(tmp_path, capsys):
    for kind in ("setup", "hold"):
        (tmp_path / f"{kind}_slow.rpt").write_text(FLOP + LATCH)
        (tmp_path / f"{kind}_fast.rpt").write_text(FLOP + VIOLATED)
    slack.main(tmp_path)
    out = capsys.readouterr().out
    assert "setup_slack_slow_ns = 2.480" in out
    assert "hold_slack_ns = -0.120" in out


def test_refuses_garbled_or_missing(tmp_path):
    with pytest.raises(ValueError):
        slack.path_margins("no paths here\n")
    with pytest.raises(ValueError):
        slack.path_margins("Startpoint: x\nEndpoint: y\n  slack (MET)\n")
    with pytest.raises(ValueError):
        slack.path_margins(LATCH.replace("actual time borrow", "borrowed"))
    with pytest.raises(OSError):
        slack.main(tmp_path)
