"""Flow report reading tests"""

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow  # noqa: E402

DRC_REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories/>
 <cells/>
 <items>
{}
 </items>
</report-database>
"""

ITEM = "  <item><category>'m1.2'</category><cell>refresh_seq</cell><values><value>edge-pair: (0,0;1,0)</value></values></item>"


def write_metrics(tmp_path, metrics):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps(metrics))
    return path


def test_metric_is_read_as_a_count(tmp_path):
    path = write_metrics(tmp_path, {"finish__timing__drv__max_slew": 2})
    assert flow.read_metric(path, "finish__timing__drv__max_slew") == 2


@pytest.mark.parametrize("metrics", [
    {},
    {"finish__timing__drv__max_slew": "ERR"},
    {"finish__timing__drv__max_slew": -1},
    {"finish__timing__drv__max_slew": None},
])
def test_metric_missing_or_not_a_count_fails(tmp_path, metrics):
    path = write_metrics(tmp_path, metrics)
    with pytest.raises(flow.FlowError):
        flow.read_metric(path, "finish__timing__drv__max_slew")


def test_missing_or_truncated_metrics_file_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_metric(tmp_path / "5_2_route.json", "detailedroute__route__drc_errors")
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(flow.FlowError):
        flow.read_metric(path, "detailedroute__route__drc_errors")


@pytest.mark.parametrize("count", [0, 3])
def test_drc_items_are_counted(tmp_path, count):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(DRC_REPORT.format("\n".join([ITEM] * count)))
    assert flow.count_drc_items(path) == count


@pytest.mark.parametrize("text", ["", "<report-database>", "<other><items/></other>", "<report-database/>"])
def test_unreadable_drc_report_fails(tmp_path, text):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.count_drc_items(path)


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.count_drc_items(tmp_path / "6_drc.lyrdb")
