"""The flow bench's readers (benches/flow.py): route log, route DRC report, timing reports,
metrics and run time, each against a known answer, and each missing or garbled input failing.

The cases in tests/cases/flow_* are the flow's own outputs of a design run of flow/run.tcl
(alaquad_ctrl, sky130hd), cut short: flow_route_good.log is 5_2_route.log from its last three
routing iterations on (paths shortened to PROJECT/); flow_drc_good.rpt holds two markers of each
type from a route stopped after one iteration (the real run's report is empty); the STA reports
are sta_slow.rpt and sta_fast.rpt with their paths cut to the first; flow_metrics_good.json
holds the finish__design__ keys of 6_report.json. The other cases are edited copies: the
antenna log's last count and antenna check changed to 4 markers and 3 nets / 5 pins, a marker
count with a letter O, a bbox with a stray number, a marker cut off, check_setup's findings of an
earlier SDC (asynchronous inputs without an input delay), the slack that OpenSTA gives where no
path is constrained (about 1e39), a section or a line removed.
"""
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)


def test_route_log_takes_the_last_count():
    # earlier iterations say 92 and 16: the last, 0, is the routed block's
    assert flow.read_route_log(CASES / "flow_route_good.log") == {
        "markers": 0, "antenna_nets": 0, "antenna_pins": 0}


def test_route_log_last_antenna_check_nets_and_pins():
    # the check before (0 / 0) is not the last; nets and pins are not swapped
    assert flow.read_route_log(CASES / "flow_route_antenna.log") == {
        "markers": 4, "antenna_nets": 3, "antenna_pins": 5}


@pytest.mark.parametrize("name", ["flow_route_unfinished.log", "flow_route_no_antenna.log",
                                  "flow_route_garbled.log", "flow_route_nokit.log"])
def test_route_log_bad_fails(name):
    with pytest.raises(flow.BenchError):
        flow.read_route_log(CASES / name)


def test_drc_report_counts_markers(tmp_path):
    assert flow.read_drc_report(CASES / "flow_drc_good.rpt") == 4
    empty = tmp_path / "5_route_drc.rpt"
    empty.write_text("")
    assert flow.read_drc_report(empty) == 0


@pytest.mark.parametrize("name", ["flow_drc_cut.rpt", "flow_drc_garbled.rpt", "flow_drc_nokit.rpt"])
def test_drc_report_bad_fails(name):
    with pytest.raises(flow.BenchError):
        flow.read_drc_report(CASES / name)


def test_sta_reports_known_slacks():
    assert flow.read_sta_report(CASES / "flow_sta_slow_good.rpt", "slow") == {
        "setup_ns": 0.8388, "hold_ns": 0.3474}
    assert flow.read_sta_report(CASES / "flow_sta_fast_good.rpt", "fast") == {
        "setup_ns": 4.3960, "hold_ns": 0.1327}


def test_sta_report_of_the_other_corner_fails():
    with pytest.raises(flow.BenchError):
        flow.read_sta_report(CASES / "flow_sta_slow_good.rpt", "fast")
    with pytest.raises(flow.BenchError):
        flow.read_sta_report(CASES / "flow_sta_fast_good.rpt", "slow")


@pytest.mark.parametrize("name", ["flow_sta_no_slack.rpt", "flow_sta_no_hold.rpt",
                                  "flow_sta_garbled.rpt", "flow_sta_unconstrained.rpt",
                                  "flow_sta_no_path.rpt", "flow_sta_nokit.rpt"])
def test_sta_report_bad_fails(name):
    with pytest.raises(flow.BenchError):
        flow.read_sta_report(CASES / name, "slow")


def test_sta_report_negative_slack_reads(tmp_path):
    p = tmp_path / "sta_fast.rpt"
    p.write_text((CASES / "flow_sta_fast_good.rpt").read_text().replace("hold_ns 0.1327", "hold_ns -0.0420"))
    assert flow.read_sta_report(p, "fast")["hold_ns"] == -0.042


def test_metrics_known():
    m = flow.read_metrics(CASES / "flow_metrics_good.json")
    assert m["cells"] == 1786 - 455 and m["taps"] == 455
    assert m["cell_area_um2"] == pytest.approx(14366.3 - 569.296)
    assert m["core_area_um2"] == pytest.approx(34628.2) and m["die_area_um2"] == pytest.approx(36050.6)


@pytest.mark.parametrize("name", ["flow_metrics_no_core.json", "flow_drc_good.rpt", "flow_metrics_nokit.json"])
def test_metrics_bad_fails(name):
    with pytest.raises(flow.BenchError):
        flow.read_metrics(CASES / name)


def test_run_time():
    assert flow.read_run_time(CASES / "flow_run_time_good.rpt") == {"flow_s": 339.1, "sta_s": 2.4}
    with pytest.raises(flow.BenchError):
        flow.read_run_time(CASES / "flow_run_time_garbled.rpt")


def build_tree(tmp_path, route="flow_route_good.log", drc=None, slow="flow_sta_slow_good.rpt"):
    logs = tmp_path / "logs" / flow.STAGE
    reports = tmp_path / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / route, logs / "5_2_route.log")
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    else:
        (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "flow_metrics_good.json", logs / "6_report.json")
    shutil.copy(CASES / slow, tmp_path / "sta_slow.rpt")
    shutil.copy(CASES / "flow_sta_fast_good.rpt", tmp_path / "sta_fast.rpt")
    shutil.copy(CASES / "flow_run_time_good.rpt", tmp_path / "run_time.rpt")
    return tmp_path


def test_build_figures_and_printed_lines(tmp_path):
    fig = flow.read_build(build_tree(tmp_path, "flow_route_antenna.log", "flow_drc_good.rpt"))
    # markers plus antenna nets (not pins), slow to ss and fast to ff
    assert fig["violations"] == 4 + 3
    assert (fig["setup_ss_ns"], fig["hold_ss_ns"]) == (0.8388, 0.3474)
    assert (fig["setup_ff_ns"], fig["hold_ff_ns"]) == (4.3960, 0.1327)
    lines = flow.report(fig)
    printed = [l for l in lines if "=" in l]
    assert printed == ["violations = 7", "setup_ss_ns = 0.8388", "hold_ss_ns = 0.3474",
                       "setup_ff_ns = 4.3960", "hold_ff_ns = 0.1327"]


def test_build_markers_disagreeing_fail(tmp_path):
    # the report holds 4 markers, the route log's last count is 0
    with pytest.raises(flow.BenchError):
        flow.read_build(build_tree(tmp_path, "flow_route_good.log", "flow_drc_good.rpt"))


def test_build_missing_report_fails(tmp_path):
    tree = build_tree(tmp_path)
    (tree / "sta_fast.rpt").unlink()
    with pytest.raises(flow.BenchError):
        flow.read_build(tree)


def test_build_unconstrained_fails(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.read_build(build_tree(tmp_path, slow="flow_sta_unconstrained.rpt"))
