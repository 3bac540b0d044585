import json

import pytest

from plumwell import flowreport

SDC = """create_clock -name CLK -period 7.0000 -waveform {0.0000 4.5000} [get_ports {CLK}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def make_run(root, route=3, setup=-0.25, hold=0.125, printed=None, sdc=SDC):
    logs, reports, results = (root / folder / flowreport.STAGE for folder in ("logs", "reports", "results"))
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": route}))
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}))
    (reports / "5_route_drc.rpt").write_text("")
    shown = setup if printed is None else printed
    (reports / "6_finish.rpt").write_text(f"finish report_worst_slack\n---\nworst slack max {shown:.2f}\n")
    (results / "6_final.sdc").write_text(sdc)
    return root


def test_known_run(tmp_path):
    values = flowreport.figures(make_run(tmp_path))
    assert values == {"route_violations": 3, "setup_slack_ns": -0.25, "hold_slack_ns": 0.125}


def test_setup_and_hold_keep_their_sign_and_place(tmp_path):
    values = flowreport.figures(make_run(tmp_path, setup=0.5, hold=-1.0))
    assert values["setup_slack_ns"] == 0.5
    assert values["hold_slack_ns"] == -1.0


def test_missing_route_figure_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "logs" / flowreport.STAGE / "5_2_route.json").write_text(json.dumps({"other": 0}))
    with pytest.raises(flowreport.FlowReportError):
        flowreport.figures(run)


def test_missing_report_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "logs" / flowreport.STAGE / "6_report.json").unlink()
    with pytest.raises(flowreport.FlowReportError):
        flowreport.figures(run)


def test_garbled_metrics_fail(tmp_path):
    run = make_run(tmp_path)
    (run / "logs" / flowreport.STAGE / "6_report.json").write_text("{ not json")
    with pytest.raises(flowreport.FlowReportError):
        flowreport.figures(run)


def test_report_that_disagrees_fails(tmp_path):
    with pytest.raises(flowreport.FlowReportError):
        flowreport.figures(make_run(tmp_path, setup=-0.25, printed=0.25))


def test_run_without_derate_fails(tmp_path):
    with pytest.raises(flowreport.FlowReportError):
        flowreport.figures(make_run(tmp_path, sdc=SDC.replace("set_timing_derate -late 1.0500\n", "")))


def test_run_that_lost_the_high_phase_fails(tmp_path):
    with pytest.raises(flowreport.FlowReportError):
        flowreport.figures(make_run(tmp_path, sdc=SDC.replace(" -waveform {0.0000 4.5000}", "")))


def test_command_line_prints_the_figures(tmp_path, capsys):
    assert flowreport.main([str(make_run(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 3", "setup_slack_ns = -0.2500", "hold_slack_ns = 0.1250"]


def test_command_line_fails_on_an_empty_folder(tmp_path):
    assert flowreport.main([str(tmp_path)]) == 1
