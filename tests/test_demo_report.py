# ------------------------------------------------------------------------------
# test_demo_report.py  Tests of the demo's report of the whole-circuit run
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import demo_report  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_figures_read_name_equals_value_only():
    text = "idd_ma = 4.48887\nconversion 1 e0 1.122E-08 idd_ma 3.7\nbad_conversions = 0\nline_distance_lsb = 4.7e-1\n"
    assert demo_report.figures(text) == {"idd_ma": 4.48887, "bad_conversions": 0.0, "line_distance_lsb": 0.47}


def test_verdict_on_both_sides_of_a_limit():
    spec = {"name": "supply_current", "max": 6, "unit": "mA"}
    assert demo_report.verdict(spec, 5.9).endswith(": met")
    assert demo_report.verdict(spec, 6.1).endswith(": missed")
    low = {"name": "line_span", "min": 1.1, "unit": "ns"}
    assert demo_report.verdict(low, 1.0).endswith(": missed")
    assert demo_report.verdict(low, 1.2).endswith(": met")


def test_report_of_a_run(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("idd_ma = 4.5\n")
    (tmp_path / "post.log").write_text(
        "fixed offset 0.5 ns: mean\n"
        "conversion 1: stop 1.5 ns (window edge), result 0x0181, interval 2.0 ns\n"
        "bad_conversions = 0\nline_distance_lsb = 0.47\n")
    monkeypatch.chdir(ROOT)
    assert demo_report.main(str(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "conversion 1: stop 1.5 ns" in out
    assert "supply_current: 4.5 mA against at most 6 mA: met" in out


def test_missing_post_log_or_figure_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    (tmp_path / "run.log").write_text("idd_ma = 4.5\n")
    assert demo_report.main(str(tmp_path)) == 1
    (tmp_path / "post.log").write_text("conversion 1: stop 1.5 ns, result 0x0181\nbad_conversions = 0\n")
    assert demo_report.main(str(tmp_path)) == 1
