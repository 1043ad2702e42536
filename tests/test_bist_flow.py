import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "bist_corner_slack.rpt"

spec = importlib.util.spec_from_file_location("bist_flow", ROOT / "benches" / "bist_flow.py")
bist_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bist_flow)

STAGE = "sky130hd/march_bist/base"
ROUTE_METRICS = {"detailedroute__route__drc_errors": 0,
                 "detailedroute__antenna__violating__nets": 0}
FINAL_SDC = "create_clock -name clk -period 20.0 [get_ports {clk}]\n" \
            "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"


def section(check, slack):
    header = "max_delay/setup" if check == "setup" else "min_delay/hold"
    status = "MET" if slack >= 0 else "VIOLATED"
    return (f"{header} group clk\n\n"
            "Endpoint                                 Delay     Delay     Slack\n"
            "------------------------------------------------------------------\n"
            f"state[1]$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)   10.0000    9.0000"
            f"   {slack:.4f} ({status})\n\n")


def report(slacks):
    text = ""
    for corner, (setup, hold) in slacks.items():
        text += f"corner {corner}\n" + section("setup", setup) + section("hold", hold)
    return text


def flow_folder(root, corner_report, metrics=ROUTE_METRICS, sdc=FINAL_SDC):
    for name in ("reports", "results", "logs"):
        (root / name / STAGE).mkdir(parents=True)
    if corner_report is not None:
        (root / "reports" / STAGE / "6_corner_slack.rpt").write_text(corner_report)
    if metrics is not None:
        (root / "logs" / STAGE / "5_2_route.json").write_text(json.dumps(metrics))
    if sdc is not None:
        (root / "results" / STAGE / "6_final.sdc").write_text(sdc)
    return root


# known answer
def test_case_report():
    slacks = bist_flow.corner_slacks(CASE.read_text())
    assert slacks == {"slow": {"setup": 1.2345, "hold": 0.5620},
                      "fast": {"setup": 13.0036, "hold": 0.2217}}
    assert bist_flow.worst_slacks(CASE.read_text()) == {"setup": 1.2345, "hold": 0.2217}


def test_case_folder(tmp_path):
    folder = flow_folder(tmp_path, CASE.read_text())
    assert bist_flow.read_figures(folder) == (1.2345, 0.2217, 0)


# worst of the two corners, in both orders
@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((0.8, 2.5), (3.1, 0.15), 0.8, 0.15),
    ((3.1, 0.15), (0.8, 2.5), 0.8, 0.15),
    ((-0.42, 0.3), (5.0, -0.01), -0.42, -0.01),
    ((5.0, -0.01), (-0.42, 0.3), -0.42, -0.01),
])
def test_worst_corner(slow, fast, setup, hold):
    for order in (("slow", "fast"), ("fast", "slow")):
        slacks = {"slow": slow, "fast": fast}
        text = report({corner: slacks[corner] for corner in order})
        assert bist_flow.worst_slacks(text) == {"setup": setup, "hold": hold}


def test_worst_group_within_a_corner():
    text = ("corner slow\n" + section("setup", 4.0) + section("setup", 1.5) + section("hold", 0.3)
            + "corner fast\n" + section("setup", 9.0) + section("hold", 0.7) + section("hold", 0.2))
    assert bist_flow.worst_slacks(text) == {"setup": 1.5, "hold": 0.2}


def test_violations_add_up():
    metrics = {"detailedroute__route__drc_errors": 3,
               "detailedroute__antenna__violating__nets": 2}
    assert bist_flow.route_violations(metrics) == 5


# reports that must fail
def test_missing_corner():
    with pytest.raises(bist_flow.FlowError, match="corner fast"):
        bist_flow.worst_slacks(report({"slow": (1.0, 0.2)}))


def test_missing_hold():
    text = "corner slow\n" + section("setup", 1.0) + "corner fast\n" + section("setup", 2.0)
    with pytest.raises(bist_flow.FlowError, match="no hold slack"):
        bist_flow.worst_slacks(text)


def test_no_paths():
    text = "corner slow\nNo paths found.\ncorner fast\nNo paths found.\n"
    with pytest.raises(bist_flow.FlowError):
        bist_flow.worst_slacks(text)


def test_garbled_slack():
    text = CASE.read_text().replace("1.2345 (MET)", "1.2x45 (MET)")
    with pytest.raises(bist_flow.FlowError, match="cannot be read"):
        bist_flow.worst_slacks(text)


def test_slack_outside_a_group():
    text = "corner slow\nstate[1]/D   10.0   9.0   1.0 (MET)\n" + CASE.read_text()
    with pytest.raises(bist_flow.FlowError):
        bist_flow.worst_slacks(text)


def test_row_without_status():
    text = CASE.read_text().replace("1.2345 (MET)", "1.2345 (MT)")
    with pytest.raises(bist_flow.FlowError, match="cannot be read"):
        bist_flow.worst_slacks(text)


def test_corner_twice():
    with pytest.raises(bist_flow.FlowError, match="twice"):
        bist_flow.worst_slacks(CASE.read_text() + "\n" + CASE.read_text())


@pytest.mark.parametrize("metrics", [
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0},
])
def test_bad_route_metrics(metrics):
    with pytest.raises(bist_flow.FlowError, match="route metric"):
        bist_flow.route_violations(metrics)


@pytest.mark.parametrize("missing", ["corner_report", "metrics", "sdc"])
def test_missing_file(tmp_path, missing):
    files = {"corner_report": CASE.read_text(), "metrics": ROUTE_METRICS, "sdc": FINAL_SDC}
    files[missing] = None
    folder = flow_folder(tmp_path, **files)
    with pytest.raises(bist_flow.FlowError, match="missing"):
        bist_flow.read_figures(folder)


def test_empty_report(tmp_path):
    folder = flow_folder(tmp_path, "\n")
    with pytest.raises(bist_flow.FlowError, match="empty"):
        bist_flow.read_figures(folder)


def test_garbled_metrics(tmp_path):
    folder = flow_folder(tmp_path, CASE.read_text())
    (folder / "logs" / STAGE / "5_2_route.json").write_text("{\"detailedroute__route")
    with pytest.raises(bist_flow.FlowError, match="cannot be read"):
        bist_flow.read_figures(folder)


@pytest.mark.parametrize("sdc", [
    "create_clock -name clk -period 20.0 [get_ports {clk}]\n",
    FINAL_SDC.replace("1.0500", "1.0000"),
])
def test_derate_lost(tmp_path, sdc):
    folder = flow_folder(tmp_path, CASE.read_text(), sdc=sdc)
    with pytest.raises(bist_flow.FlowError, match="set_timing_derate"):
        bist_flow.read_figures(folder)


# the command exits non-zero and prints no figure when a report is missing
def test_main_fails_without_reports(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bist_flow, "run_flow", lambda folder: None)
    with pytest.raises(SystemExit) as stopped:
        bist_flow.main()
    assert stopped.value.code != 0
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "missing" in captured.err


def test_main_prints_three_figures(tmp_path, monkeypatch, capsys):
    flow_folder(tmp_path, CASE.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bist_flow, "run_flow", lambda folder: None)
    bist_flow.main()
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 1.2345", "hold_slack_ns = 0.2217", "violations = 0"]
