import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import sinc3_flow as flow  # noqa: E402

# three markers as the detailed router writes them
REPORT = """violation type: Short
\tsrcs: net:_1465_ net:VDD
\tbbox = (145.3400, 105.6950) - (145.5400, 105.9850) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:clknet_0_clk net:_1467_
\tbbox = (131.4200, 101.5400) - (131.6200, 101.7400) on Layer Metal2
violation type: Cut Short
\tsrcs: net:_0885_ net:_0985_
\tbbox = (236.5400, 107.7950) - (236.7400, 108.0850) on Layer Via1
"""

LOG = """[INFO DRT-0199]   Number of violations = 531.
[INFO DRT-0199]   Number of violations = {count}.
[INFO DRT-0198] Complete detail routing.
"""

SLACK = """corner slow
worst slack max {setup}
worst slack min {hold}
cells 1688 area 24147.8
die 279.71 279.71
"""


def write(tmp_path, report, count):
    (tmp_path / "drc.rpt").write_text(report)
    (tmp_path / "route.log").write_text(LOG.format(count=count))
    return tmp_path / "drc.rpt", tmp_path / "route.log"


def test_known_report(tmp_path):
    assert flow.drc_violations(*write(tmp_path, REPORT, 3)) == 3


def test_clean_route_leaves_report_empty(tmp_path):
    assert flow.drc_violations(*write(tmp_path, "", 0)) == 0


def test_report_must_agree_with_log(tmp_path):
    with pytest.raises(ValueError):
        flow.drc_violations(*write(tmp_path, "", 3))


def test_missing_report(tmp_path):
    _, log = write(tmp_path, "", 0)
    with pytest.raises(FileNotFoundError):
        flow.drc_violations(tmp_path / "none.rpt", log)


def test_log_without_count(tmp_path):
    report, log = write(tmp_path, "", 0)
    log.write_text("[ERROR DRT-0001] stopped\n")
    with pytest.raises(ValueError):
        flow.drc_violations(report, log)


@pytest.mark.parametrize("report", [
    "Number of violations = 0\n",
    REPORT.replace("violation type", "violation kind", 1),
    REPORT.rsplit("\tbbox", 1)[0],
])
def test_garbled_report(tmp_path, report):
    with pytest.raises(ValueError):
        flow.drc_violations(*write(tmp_path, report, 3))


@pytest.mark.parametrize("setup, hold", [
    ("230.262", "0.288"),
    ("-1.500", "0.288"),
    ("0.040", "-0.020"),
])
def test_worst_slack(setup, hold):
    found = flow.worst_slack(SLACK.format(setup=setup, hold=hold))
    assert found == pytest.approx((float(setup), float(hold)))


@pytest.mark.parametrize("text", [
    "worst slack max 230.262\n",
    SLACK.format(setup="INF", hold="0.288"),
    SLACK.format(setup="1.0", hold="0.288") + "worst slack min 0.5\n",
])
def test_garbled_slack(text):
    with pytest.raises(ValueError):
        flow.worst_slack(text)


def test_size():
    cells, area, die = flow.size(SLACK.format(setup="1", hold="1"))
    assert cells == 1688
    assert area == pytest.approx(24147.8)
    assert die == pytest.approx(279.71 ** 2)


def test_size_missing():
    with pytest.raises(ValueError):
        flow.size("worst slack max 1.0\n")
