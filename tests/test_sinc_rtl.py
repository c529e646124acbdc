import pytest

from measure import MeasureError, sinc_rtl

FINISH = "tb/ovedsm_sinc3_tb.sv:204: $finish called at 22982688560 (1ps)\n"
GOOD = "failures = 3\nchecked = 1100\nunknown = 26\n" + FINISH


def test_counts_of_a_finished_run():
    assert sinc_rtl.figures(GOOD, "", 0) == {"failures": 3, "checked": 1100, "unknown": 26}


def test_word_reports_ahead_of_the_counts_are_passed_over():
    text = "word at clock 3071: data 25109979, reference 12573316\n" + GOOD
    assert sinc_rtl.figures(text, "", 0)["failures"] == 3


def test_garbled_count_fails():
    with pytest.raises(MeasureError, match="not a count"):
        sinc_rtl.figures(GOOD.replace("checked = 1100", "checked = 1l00"), "", 0)


def test_unknown_count_fails():
    with pytest.raises(MeasureError, match="not a count"):
        sinc_rtl.figures(GOOD.replace("failures = 3", "failures = x"), "", 0)


def test_missing_count_fails():
    with pytest.raises(MeasureError, match="no unknown"):
        sinc_rtl.figures(GOOD.replace("unknown = 26\n", ""), "", 0)


def test_count_printed_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        sinc_rtl.figures("failures = 0\n" + GOOD, "", 0)


def test_nothing_checked_fails():
    with pytest.raises(MeasureError, match="no words"):
        sinc_rtl.figures(GOOD.replace("checked = 1100", "checked = 0"), "", 0)


def test_run_without_finish_fails():
    with pytest.raises(MeasureError, match="before its"):
        sinc_rtl.figures(GOOD.replace(FINISH, ""), "", 0)


def test_fatal_run_fails_with_its_reason():
    stderr = "ovedsm_sinc3_tb: 283648 clocks passed with only 0 words checked\n"
    with pytest.raises(MeasureError, match="exited with 1: .*0 words checked"):
        sinc_rtl.figures("FATAL: tb/ovedsm_sinc3_tb.sv:100:\n", stderr, 1)


def test_missing_source_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sinc_rtl, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert sinc_rtl.main() == 1
    assert "rtl/ovedsm_sinc3.sv is missing" in capsys.readouterr().err


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert sinc_rtl.main() == 1
    assert "iverilog is not installed" in capsys.readouterr().err


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    for name in sinc_rtl.SOURCES:
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("module broken (\n")
    monkeypatch.setattr(sinc_rtl, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert sinc_rtl.main() == 1
    assert "iverilog failed" in capsys.readouterr().err
