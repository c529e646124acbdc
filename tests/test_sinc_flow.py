import pytest

from measure import MeasureError, sinc_flow
from measure.sinc_flow import read, route_violations, run_flow, worst_slacks

PATH = """Startpoint: integrator1[3]$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: integrator2[7]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: {kind}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.7682    0.7682   clock network delay (propagated)
   0.4129    1.1811 ^ integrator1[3]$_DFF_PN0_/Q (sky130_fd_sc_hd__dfrtp_1)
             1.1811   data arrival time

             0.8240   data required time
            -1.1811   data arrival time
-------------------------------------------------------------
            {slack:7.4f}   slack ({state})


"""


def report(*paths):
    return "".join(PATH.format(kind=kind, slack=slack, state="MET" if slack >= 0 else "VIOLATED")
                   for kind, slack in paths)


# timing reports

def test_worst_slacks_pick_the_lowest_of_each_kind():
    text = report(("max", 56.3482), ("max", -1.25), ("min", 0.4758), ("min", -0.0213))
    assert worst_slacks(text) == (-1.25, -0.0213)


def test_worst_slacks_in_the_other_order():
    text = report(("min", -0.0213), ("max", -1.25), ("min", 0.4758), ("max", 56.3482))
    assert worst_slacks(text) == (-1.25, -0.0213)


def test_worst_slacks_keep_setup_and_hold_apart():
    setup, hold = worst_slacks(report(("max", 2.5), ("min", 0.12)))
    assert (setup, hold) == (2.5, 0.12)


def test_report_without_hold_paths_fails():
    with pytest.raises(MeasureError, match="no min path"):
        worst_slacks(report(("max", 3.0), ("max", 4.0)))


def test_report_with_no_paths_fails():
    with pytest.raises(MeasureError, match="no paths found"):
        worst_slacks("No paths found.\n")


def test_empty_report_fails():
    with pytest.raises(MeasureError, match="no timing path"):
        worst_slacks("")


def test_garbled_slack_fails():
    text = report(("max", 3.0), ("min", 0.2)).replace("0.2000   slack", "0.2x00   slack")
    with pytest.raises(MeasureError, match="path 2 has 1 path types and 0 slacks"):
        worst_slacks(text)


def test_truncated_report_fails():
    text = report(("max", 3.0), ("min", 0.2))
    with pytest.raises(MeasureError, match="path 2"):
        worst_slacks(text[: text.rindex("data arrival time")])


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing report"):
        read(tmp_path / "timing_slow.rpt")


# detailed route

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 227.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 50.
[INFO DRT-0195] Start 3rd guides tiles iteration.
[INFO DRT-0199]   Number of violations = {last}.
"""

DRC_ENTRY = """violation type: Short
	srcs: net12 net40
	bbox = ( 10.2, 4.5 ) - ( 10.4, 4.6 ) on Layer met1
"""


def test_clean_route_counts_zero():
    assert route_violations(ROUTE_LOG.format(last=0), "") == 0


def test_route_count_is_the_last_iteration():
    assert route_violations(ROUTE_LOG.format(last=2), DRC_ENTRY * 2) == 2


def test_route_count_disagreeing_with_the_drc_report_fails():
    with pytest.raises(MeasureError, match="lists 1"):
        route_violations(ROUTE_LOG.format(last=0), DRC_ENTRY)


def test_route_log_without_a_count_fails():
    with pytest.raises(MeasureError, match="no violation count"):
        route_violations("[INFO DRT-0194] Start detail routing.\n", "")


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing report"):
        read(tmp_path / "5_2_route.log")


# flow and tools

def test_failed_flow_fails(tmp_path, monkeypatch):
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "run.sh").write_text("echo placement failed\nexit 2\n")
    monkeypatch.setattr(sinc_flow, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="exited with 2"):
        run_flow(tmp_path)


def test_missing_tool_exits_one(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert sinc_flow.main() == 1
    captured = capsys.readouterr()
    assert "not found" in captured.err
    assert captured.out == ""
