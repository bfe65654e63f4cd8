import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import figures  # noqa: E402

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "flow_known"


@pytest.fixture
def work(tmp_path):
    target = tmp_path / "flow"
    shutil.copytree(KNOWN, target)
    return target


def test_known_reports():
    result = figures.figures(KNOWN)
    assert result["violations"] == 4
    assert result["setup_slack_ns"] == pytest.approx(0.0623)
    assert result["hold_slack_ns"] == pytest.approx(0.3289)
    assert result["ready_slack_ns"] == pytest.approx(0.0623)
    assert result["ready_slack_tt_ns"] == pytest.approx(0.0898)
    assert result["ready_slack_ff_hot_ns"] == pytest.approx(0.0763)


def test_final_report_disagreeing_fails():
    with pytest.raises(figures.ReportError, match="ff_hot: the flow's final setup slack"):
        figures.figures(CASES / "flow_known_disagree")


def test_missing_ready_section_fails():
    with pytest.raises(figures.ReportError, match="tt.rpt"):
        figures.figures(CASES / "flow_known_missing")


def final_report(work, corner):
    return work / "logs/sky130hd/binas_sar" / figures.VARIANTS[corner] / "6_report.json"


def set_final(work, corner, key, value):
    path = final_report(work, corner)
    metrics = json.loads(path.read_text())
    metrics[key] = value
    path.write_text(json.dumps(metrics))


@pytest.mark.parametrize("gap, fails", [(0.0009, False), (0.0015, True), (-0.0015, True)])
def test_final_hold_within_tolerance(work, gap, fails):
    set_final(work, "tt", "finish__timing__hold__ws", 0.5012 + gap)
    if fails:
        with pytest.raises(figures.ReportError, match="tt: the flow's final hold slack"):
            figures.figures(work)
    else:
        figures.figures(work)


def test_missing_final_report_fails(work):
    final_report(work, "ss_cold").unlink()
    with pytest.raises(figures.ReportError, match="6_report.json is missing"):
        figures.figures(work)


def test_final_report_without_hold_fails(work):
    path = final_report(work, "ff_hot")
    metrics = json.loads(path.read_text())
    del metrics["finish__timing__hold__ws"]
    path.write_text(json.dumps(metrics))
    with pytest.raises(figures.ReportError, match="finish__timing__hold__ws"):
        figures.figures(work)


@pytest.mark.parametrize("slow, typical, fast, worst", [(-0.3, 0.1, 0.2, -0.3), (0.2, -0.3, 0.1, -0.3),
                                                        (0.1, 0.2, -0.3, -0.3)])
def test_worst_ready_slack_in_any_corner(work, slow, typical, fast, worst):
    set_line(work / "ss_cold.rpt", "ready_slack", f"ready_slack {slow}")
    set_line(work / "tt.rpt", "ready_slack", f"ready_slack {typical}")
    set_line(work / "ff_hot.rpt", "ready_slack", f"ready_slack {fast}")
    assert figures.figures(work)["ready_slack_ns"] == pytest.approx(worst)


def set_line(path, start, line):
    lines = [line if old.startswith(start) else old for old in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("slow, fast, worst", [(-0.25, 0.1, -0.25), (0.1, -0.25, -0.25)])
def test_worst_setup_in_either_corner(work, slow, fast, worst):
    set_line(work / "ss_cold.rpt", "worst slack max", f"worst slack max {slow}")
    set_line(work / "ff_hot.rpt", "worst slack max", f"worst slack max {fast}")
    set_final(work, "ss_cold", "finish__timing__setup__ws", slow)
    set_final(work, "ff_hot", "finish__timing__setup__ws", fast)
    assert figures.figures(work)["setup_slack_ns"] == pytest.approx(worst)


@pytest.mark.parametrize("slow, fast, worst", [(-0.02, 0.5, -0.02), (0.5, -0.02, -0.02)])
def test_worst_hold_in_either_corner(work, slow, fast, worst):
    set_line(work / "ss_cold.rpt", "worst slack min", f"worst slack min {slow}")
    set_line(work / "ff_hot.rpt", "worst slack min", f"worst slack min {fast}")
    set_final(work, "ss_cold", "finish__timing__hold__ws", slow)
    set_final(work, "ff_hot", "finish__timing__hold__ws", fast)
    assert figures.figures(work)["hold_slack_ns"] == pytest.approx(worst)


@pytest.mark.parametrize("slow, fast, total", [(3, 0, 6), (0, 3, 6)])
def test_worst_unrouted_in_either_corner(work, slow, fast, total):
    set_line(work / "ss_cold.rpt", "unrouted_nets", f"unrouted_nets {slow}")
    set_line(work / "ff_hot.rpt", "unrouted_nets", f"unrouted_nets {fast}")
    assert figures.figures(work)["violations"] == total


def test_missing_corner_fails(work):
    (work / "ff_hot.rpt").unlink()
    with pytest.raises(figures.ReportError):
        figures.figures(work)


def test_missing_slack_line_fails(work):
    text = (work / "ss_cold.rpt").read_text().replace("worst slack min 0.8134\n", "")
    (work / "ss_cold.rpt").write_text(text)
    with pytest.raises(figures.ReportError):
        figures.figures(work)


def test_garbled_slack_fails(work):
    set_line(work / "ff_hot.rpt", "worst slack max", "worst slack max 0.07.63")
    with pytest.raises(figures.ReportError):
        figures.figures(work)


def test_repeated_slack_fails(work):
    path = work / "ss_cold.rpt"
    path.write_text(path.read_text() + "worst slack max 0.5\n")
    with pytest.raises(figures.ReportError):
        figures.figures(work)


def test_truncated_metrics_fail(work):
    path = work / figures.ROUTE_METRICS
    path.write_text(path.read_text()[:40])
    with pytest.raises(figures.ReportError):
        figures.figures(work)


def test_missing_drc_count_fails(work):
    path = work / figures.ROUTE_METRICS
    path.write_text('{"detailedroute__antenna__violating__nets": 0}\n')
    with pytest.raises(figures.ReportError):
        figures.figures(work)
