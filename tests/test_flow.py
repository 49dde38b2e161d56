import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("run_flow", Path(__file__).resolve().parents[1] / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_flow)
FlowError = run_flow.FlowError


def check(side, slack_s):
    return {"type": "check", "path_type": side, "slack": slack_s}


def output_path(endpoint, edge, register, driver_in, driver_out):
    return {
        "type": "output_delay",
        "path_type": "max",
        "endpoint": endpoint,
        "source_clock_path": [
            {"instance": "", "pin": "clk", "arrival": edge},
            {"instance": "clkbuf", "pin": "clkbuf/X", "arrival": (edge + register) / 2},
            {"instance": "reg", "pin": "reg/CLK", "arrival": register},
        ],
        "source_path": [
            {"instance": "reg", "pin": "reg/Q", "arrival": register + 0.5e-9},
            {"instance": "out", "pin": "out/A", "arrival": driver_in},
            {"instance": "out", "pin": "out/X", "arrival": driver_out},
            {"instance": "", "pin": endpoint, "arrival": driver_out},
        ],
    }


def test_make_variables_reads_print_lines():
    text = "CORNERS: slow fast\nSLOW_LIB_FILES: /kit/ss.lib\nmake: noise\n"
    assert run_flow.make_variables(text, ["CORNERS", "SLOW_LIB_FILES"]) == {
        "CORNERS": ["slow", "fast"], "SLOW_LIB_FILES": ["/kit/ss.lib"]}


def test_make_variables_refuses_an_empty_value():
    with pytest.raises(FlowError, match="FAST_LIB_FILES"):
        run_flow.make_variables("CORNERS: slow fast\nFAST_LIB_FILES: \n", ["CORNERS", "FAST_LIB_FILES"])


def test_violations_add_drc_errors_and_antenna_nets():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2,
               "detailedroute__route__drc_errors__iter:0": 40}
    assert run_flow.route_violations(metrics) == 5


def test_violations_need_the_drc_count():
    with pytest.raises(FlowError, match="drc_errors"):
        run_flow.route_violations({"detailedroute__antenna__violating__nets": 0})


def test_violations_refuse_a_word():
    metrics = {"detailedroute__route__drc_errors": "N/A", "detailedroute__antenna__violating__nets": 0}
    with pytest.raises(FlowError, match="not a number"):
        run_flow.route_violations(metrics)


def test_worst_slacks_pick_the_least_of_each_side_in_ns():
    report = {"checks": [check("max", 4.02e-9), check("min", 6.1e-10), check("max", 2.96e-8), check("min", 7.0e-10)]}
    assert run_flow.worst_slacks(report) == pytest.approx((4.02, 0.61))
    report["checks"].reverse()
    assert run_flow.worst_slacks(report) == pytest.approx((4.02, 0.61))


def test_worst_slacks_keep_a_negative_slack():
    report = {"checks": [check("max", -1.5e-10), check("min", 2.0e-10)]}
    assert run_flow.worst_slacks(report) == pytest.approx((-0.15, 0.2))


def test_worst_slacks_need_hold():
    with pytest.raises(FlowError, match="no min path"):
        run_flow.worst_slacks({"checks": [check("max", 4e-9)]})


def test_worst_slacks_refuse_an_empty_report():
    with pytest.raises(FlowError, match="no timing path"):
        run_flow.worst_slacks({"checks": []})


def test_output_times_split_the_latest_output():
    early = output_path("tap[0]", 25e-9, 25.5e-9, 26.3e-9, 26.9e-9)
    late = output_path("cal", 25e-9, 25.6e-9, 26.8e-9, 27.3e-9)
    for order in ([early, late], [late, early]):
        tree, output = run_flow.output_times({"checks": order})
        assert tree == pytest.approx(0.6)
        assert output == pytest.approx(1.2)


def test_output_times_need_the_driver_input():
    path = output_path("cal", 25e-9, 25.6e-9, 26.8e-9, 27.3e-9)
    del path["source_path"][1]
    with pytest.raises(FlowError, match="no driver input"):
        run_flow.output_times({"checks": [path]})


def test_output_times_need_the_clock_path():
    path = output_path("cal", 25e-9, 25.6e-9, 26.8e-9, 27.3e-9)
    path["source_clock_path"] = []
    with pytest.raises(FlowError, match="lacks its clock"):
        run_flow.output_times({"checks": [path]})


def test_read_json_refuses_a_garbled_report(tmp_path):
    path = tmp_path / "checks.json"
    path.write_text('{"checks": [ {"slack": 1e-9,')
    with pytest.raises(FlowError, match="not JSON"):
        run_flow.read_json(path)


def test_read_json_refuses_a_missing_report(tmp_path):
    with pytest.raises(FlowError, match="no such report"):
        run_flow.read_json(tmp_path / "outputs.json")


def test_read_json_passes_a_report(tmp_path):
    path = tmp_path / "checks.json"
    path.write_text(json.dumps({"checks": [check("max", 1e-9), check("min", 2e-10)]}))
    assert run_flow.worst_slacks(run_flow.read_json(path)) == pytest.approx((1.0, 0.2))


def test_delay_include_picks_the_corner_by_supply():
    text = run_flow.delay_include({"slow": (0.61, 1.19), "typical": (0.34, 0.56), "fast": (0.2, 0.38)})
    assert ".param ctrl_tree_slow=610p ctrl_output_slow=1190p" in text
    assert ".param ctrl_tree_fast=200p ctrl_output_fast=380p" in text
    assert (".param ctrl_output_delay={(vdd < 1.71 ? ctrl_output_slow : "
            "(vdd < 1.89 ? ctrl_output_typical : ctrl_output_fast))}") in text


def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.setattr(run_flow.shutil, "which", lambda tool: f"/usr/bin/{tool}")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(FlowError, match="FLOW_HOME is not set"):
        run_flow.environment()


def test_flow_home_without_the_platform_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(run_flow.shutil, "which", lambda tool: f"/usr/bin/{tool}")
    (tmp_path / "Makefile").write_text("all:\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(FlowError, match="no ORFS flow"):
        run_flow.environment()


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(run_flow.shutil, "which", lambda tool: None if tool == "sta" else f"/usr/bin/{tool}")
    with pytest.raises(FlowError, match="sta not found"):
        run_flow.environment()


def test_a_failing_step_fails(tmp_path):
    with pytest.raises(FlowError, match="exited with 1"):
        run_flow.run(["sh", "-c", "echo routing failed; exit 1"], tmp_path / "step.log", 10)
    assert "routing failed" in (tmp_path / "step.log").read_text()


def test_a_step_past_its_time_fails(tmp_path):
    with pytest.raises(FlowError, match="timed out"):
        run_flow.run(["sleep", "5"], tmp_path / "step.log", 0.2)


def test_main_exits_non_zero_without_the_flow(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setattr(run_flow.sys, "argv", ["run_flow.py", str(tmp_path / "work")])
    with pytest.raises(SystemExit) as exit_info:
        run_flow.main()
    assert exit_info.value.code == 1
    assert "violations" not in capsys.readouterr().out


def test_derates_read_from_the_routed_sdc():
    sdc = "create_clock -name clk -period 50.0000 [get_ports {clk}]\nset_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert run_flow.derates(sdc) == (0.95, 1.05)


def test_derates_under_five_percent_fail():
    with pytest.raises(FlowError, match="under 5%"):
        run_flow.derates("set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n")


def test_missing_derate_fails():
    with pytest.raises(FlowError, match="0 plain -late"):
        run_flow.derates("set_timing_derate -early 0.9500\n")


def test_timer_warnings_are_found_in_flow_and_sta_logs():
    text = ("read_sdc constraint.sdc\n[WARNING STA-0138] clock arg 'nosuchclock' clock not found.\n"
            "[WARNING DRT-0349] LEF58_ENCLOSURE with no CUTCLASS is not supported.\n"
            "Warning 349: timing.tcl line 9, instance 'cal' not found.\nworst slack 1.0\n")
    assert run_flow.timer_warnings(text) == [
        "[WARNING STA-0138] clock arg 'nosuchclock' clock not found.",
        "Warning 349: timing.tcl line 9, instance 'cal' not found."]


def test_clean_log_has_no_timer_warning():
    assert run_flow.timer_warnings("[INFO GRT-0012] Found 0 antenna violations.\n") == []
