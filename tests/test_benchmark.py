# ----------------------------------------------------------------------------
# test_benchmark.py  report reading and targets of the build benchmark
# ----------------------------------------------------------------------------

import json

import pytest

from onager.benchmark import ReportError, judge, read_report, signoff_seconds

CELLS = ["mirror_a", "mirror_b", "pair_c"]


def write_report(tmp_path, drc=CELLS, lvs=CELLS, drc_seconds=9.0, lvs_seconds=3.0):
    checks = {"lock": {"status": "pass", "seconds": 0.1, "items": []}}
    for name, cells, seconds in (("drc", drc, drc_seconds), ("lvs", lvs, lvs_seconds)):
        if cells is not None:
            checks[name] = {"status": "pass", "seconds": seconds,
                            "items": [{"name": cell, "status": "pass", "text": "no violation"} for cell in cells]}
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"version": "1.6c", "verdict": "PASS", "checks": checks}))
    return path


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def test_each_cell_gets_an_even_share_of_both_checks(tmp_path):
    checks = read_report(write_report(tmp_path))
    assert checks["drc"].items == tuple(CELLS)
    assert signoff_seconds(checks, "pair_c") == pytest.approx(9.0 / 3 + 3.0 / 3)


def test_missing_report(tmp_path):
    with pytest.raises(ReportError, match=r"^no report .*primitives_sg13g2/report.json$"):
        read_report(tmp_path / "primitives_sg13g2" / "report.json")


@pytest.mark.parametrize("text", ["{\"checks\": {\"drc\": ", "", "not json"])
def test_garbled_report(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(ReportError, match=r"is not JSON"):
        read_report(path)


@pytest.mark.parametrize("report", [
    [],
    {"verdict": "PASS"},
    {"checks": {"drc": {"seconds": "9.0", "items": []}}},
    {"checks": {"lvs": {"seconds": 4.4, "items": ["mirror_a"]}}},
    {"checks": {"lvs": {"seconds": True, "items": []}}},
])
def test_report_of_another_shape(tmp_path, report):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(ReportError, match=r"has no table of checks|without its seconds and named items"):
        read_report(path)


def test_report_without_the_cells_item(tmp_path):
    checks = read_report(write_report(tmp_path, lvs=["mirror_a", "pair_c"]))
    assert signoff_seconds(checks, "mirror_a") == pytest.approx(3.0 + 1.5)
    with pytest.raises(ReportError, match=r"^report has no lvs item for mirror_b$"):
        signoff_seconds(checks, "mirror_b")


def test_report_without_a_check(tmp_path):
    checks = read_report(write_report(tmp_path, drc=None))
    with pytest.raises(ReportError, match=r"^report has no drc check$"):
        signoff_seconds(checks, "mirror_a")


def test_report_that_gives_no_time(tmp_path):
    checks = read_report(write_report(tmp_path, drc_seconds=0.0, lvs_seconds=0.0))
    with pytest.raises(ReportError, match=r"no time"):
        signoff_seconds(checks, "mirror_a")


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

def test_cell_within_both_targets():
    ratio, misses = judge(0.0099, 199.9, 1.0)
    assert ratio == pytest.approx(0.0099)
    assert misses == []


def test_cell_just_over_the_time_target():
    ratio, misses = judge(0.0101, 120.0, 1.0)
    assert ratio == pytest.approx(0.0101)
    assert misses == ["over 1%"]


def test_cell_just_over_the_memory_target():
    assert judge(0.001, 200.1, 1.0)[1] == ["over 200 MB"]


def test_cell_over_both_targets():
    assert judge(0.5, 250.0, 4.0)[1] == ["over 1%", "over 200 MB"]
