# Controller flow report reading

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import controller_flow  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "controller_flow"
REPORTS = ["6_corner_slack.rpt", "6_report.json", "5_2_route.json", "5_route_drc.rpt", "6_drc.lyrdb"]

# KLayout DRC database with one violation
# It is written at test time, because a layout report is never committed.
LAYOUT_DATABASE = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>controller</top-cell>
 <categories>
  <category>
   <name>m1.2</name>
   <description>m1.2 : min. m1 spacing : 0.14um</description>
  </category>
 </categories>
 <cells>
  <cell>
   <name>controller</name>
  </cell>
 </cells>
 <items>
  <item>
   <category>'m1.2'</category>
   <cell>controller</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (41.28,30.81;41.28,30.95)|(41.37,30.95;41.37,30.81)</value>
   </values>
  </item>
 </items>
</report-database>
"""


def copy_case(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in REPORTS:
        if name.endswith(".lyrdb"):
            (folder / name).write_text(LAYOUT_DATABASE)
        else:
            shutil.copy(CASE / name, folder / name)
    return folder


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def slack_lines(values):
    return "\n".join(f"{corner} {check} {value}" for (corner, check), value in values) + "\n"


def test_known_reports(tmp_path):
    print("reading the sample reports")
    folder = copy_case(tmp_path)
    figures = controller_flow.read_figures(folder, folder)
    assert figures["setup_slack_ns"] == pytest.approx(12.3456, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(-0.042, abs=1e-6)
    assert figures["slacks"]["slow", "hold"] == pytest.approx(0.8123, abs=1e-6)
    assert figures["slacks"]["fast", "setup"] == pytest.approx(20.5, abs=1e-6)
    assert figures["violations"] == {"route": 3, "antenna": 2, "layout": 1, "electrical": 3}
    assert figures["violation_count"] == 9


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_corner_in_both_orders(order, worse):
    print(f"worst slack with {worse} worse, {order[0]} listed first")
    values = []
    for corner in order:
        setup, hold = (3.25, -0.125) if corner == worse else (7.5, 0.25)
        values += [((corner, "setup"), setup), ((corner, "hold"), hold)]
    slacks = controller_flow.corner_slacks(slack_lines(values), "slack.rpt")
    assert controller_flow.worst(slacks, "setup") == 3.25
    assert controller_flow.worst(slacks, "hold") == -0.125


def test_route_records_counted():
    print("counting router DRC records")
    text = (CASE / "5_route_drc.rpt").read_text()
    assert controller_flow.route_violations(text, "drc.rpt") == 3
    assert controller_flow.route_violations("", "drc.rpt") == 0


@pytest.mark.parametrize("name", REPORTS)
def test_missing_report_fails(tmp_path, name):
    print(f"reading without {name}")
    folder = copy_case(tmp_path)
    (folder / name).unlink()
    with pytest.raises(controller_flow.ReportError, match=name.replace(".", r"\.")):
        controller_flow.read_figures(folder, folder)


GARBLED = {
    "slack_not_a_number": ("6_corner_slack.rpt", "fast hold -0.0420", "fast hold nan-ish"),
    "slack_line_unknown": ("6_corner_slack.rpt", "slow hold 0.8123", "slow hold 0.8123 ns"),
    "corner_missing": ("6_corner_slack.rpt", "fast setup 20.5000\n", ""),
    "corner_untimed": ("6_corner_slack.rpt", "fast setup 20.5000", "fast setup 1e+30"),
    "corner_twice": ("6_corner_slack.rpt", "fast setup 20.5000", "slow setup 20.5000"),
    "worst_disagrees": ("6_report.json", '"finish__timing__setup__ws": 12.3456', '"finish__timing__setup__ws": 24.6912'),
    "json_cut": ("6_report.json", '"finish__timing__drv__hold_violation_count": 1\n}', '"finish__timing__drv'),
    "metric_missing": ("5_2_route.json", '"detailedroute__antenna__violating__nets": 2,', ""),
    "metric_text": ("5_2_route.json", '"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": "3"'),
    "metric_fraction": ("6_report.json", '"finish__timing__drv__max_fanout": 2', '"finish__timing__drv__max_fanout": 1.5'),
    "route_count_disagrees": ("5_2_route.json", '"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 2'),
    "route_report_unknown": ("5_route_drc.rpt", "violation type: Short", "Short"),
    "layout_database_cut": ("6_drc.lyrdb", "</report-database>", ""),
    "layout_items_missing": ("6_drc.lyrdb", " <items>", " <things>"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_report_fails(tmp_path, case):
    name, old, new = GARBLED[case]
    print(f"reading with {name} garbled: {case}")
    folder = copy_case(tmp_path)
    replace(folder / name, old, new)
    with pytest.raises(controller_flow.ReportError):
        controller_flow.read_figures(folder, folder)


def run_main(monkeypatch, capsys, work):
    monkeypatch.setattr(controller_flow, "WORK", work)
    monkeypatch.setattr(sys, "argv", ["controller_flow.py", "--reports-only"])
    capsys.readouterr()
    status = controller_flow.main()
    return status, capsys.readouterr()


def test_figures_printed(tmp_path, monkeypatch, capsys):
    print("printing the figures of the sample reports")
    part = Path("sky130hd") / "controller" / "base"
    copy_case(tmp_path / "reports" / part)
    copy_case(tmp_path / "logs" / part)
    status, output = run_main(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert output.out.splitlines() == ["setup_slack_ns = 12.3456", "hold_slack_ns = -0.0420", "violations = 9"]
    assert "CPU time" in output.err


def test_no_reports_is_no_figure(tmp_path, monkeypatch, capsys):
    print("reading an empty build")
    status, output = run_main(monkeypatch, capsys, tmp_path)
    assert status != 0
    assert output.out == ""
    assert "cannot be read" in output.err
