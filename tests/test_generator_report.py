import json

import pytest

from wuvote.studies.generator_report import ReportError, drawn_checks, main, row, table

RECORD = {"cell": "nokit_cell", "devices": 2, "fingers": 2, "sites": 5,
          "stages": [{"stage": "inverter", "status": "OPTIMAL", "cp_sat": ["OPTIMAL", "OPTIMAL"]}],
          "attempts": [{}, {}], "z3": {"rounds": 10, "stopped": "proven", "work": 1234567},
          "cpu_seconds": 4.25, "landings": {"Y": [480, 960], "A": [480]}, "trunk_nm": 1345}


def report(drc="pass", lvs="pass", cell="nokit_cell"):
    return {"checks": {"drc": {"items": [{"name": cell, "status": drc}]},
                       "lvs": {"items": [{"name": cell, "status": lvs}, {"name": f"{cell}/port_order", "status": "pass"}]}}}


def test_row():
    assert row(RECORD, {"drc": "pass", "lvs": "fail"}) == (
        "| nokit_cell | 2 | 2 | 5 | inverter OPTIMAL (2 solves) | 2 | 10, proven, 1,234,567 | 4.2 | A 1, Y 2 | 1.345 "
        "| pass | fail |")


def test_checks_of_one_cell():
    assert drawn_checks(report("fail", "pass"), "nokit_cell") == {"drc": "fail", "lvs": "pass"}


@pytest.mark.parametrize("broken, message", [
    ({"checks": {"lvs": {"items": []}}}, "no drc check"),
    (report(cell="other_cell"), "0 items for nokit_cell"),
])
def test_missing_checks_fail(broken, message):
    with pytest.raises(ReportError, match=message):
        drawn_checks(broken, "nokit_cell")


def test_table(tmp_path):
    (tmp_path / "nokit_cell.json").write_text(json.dumps(RECORD))
    (tmp_path / "report.json").write_text(json.dumps(report()))
    text = table([(tmp_path, tmp_path / "report.json", ["nokit_cell"])])
    assert text.splitlines()[2].startswith("| nokit_cell | 2 | 2 | 5 |")


@pytest.mark.parametrize("content, message", [(None, "does not exist"), ("{not json", "is not JSON")])
def test_missing_or_garbled_record_fails(tmp_path, content, message):
    (tmp_path / "report.json").write_text(json.dumps(report()))
    if content is not None:
        (tmp_path / "nokit_cell.json").write_text(content)
    with pytest.raises(ReportError, match=message):
        table([(tmp_path, tmp_path / "report.json", ["nokit_cell"])])


def test_failed_cell_row(tmp_path):
    record = {"cell": "nokit_flop", "status": "FAILED", "devices": 26, "fingers": 26, "cpu_seconds": 61.0,
              "attempts": [{"sites": 23, "z3": "UNROUTABLE", "z3_work": 100, "z3_core": ["master"],
                            "cp_sat": [["OPTIMAL"], ["OPTIMAL", "OPTIMAL"]]},
                           {"sites": 24, "z3": "UNROUTABLE", "z3_work": 200, "z3_core": ["slave", "master"],
                            "cp_sat": [["OPTIMAL"], ["FEASIBLE"]]}]}
    (tmp_path / "nokit_flop.json").write_text(json.dumps(record))
    (tmp_path / "report.json").write_text(json.dumps(report()))
    text = table([(tmp_path, tmp_path / "report.json", ["nokit_flop"])])
    assert text.splitlines()[2] == ("| nokit_flop | 26 | 26 | 23 to 24, none routed | CP-SAT FEASIBLE, OPTIMAL; "
                                    "unsat core: master, slave | 2 | UNROUTABLE, 300 | 61.0 | | | not drawn | not drawn |")


@pytest.mark.parametrize("field", ["trunk_nm", "z3", "stages"])
def test_record_missing_a_field_fails(tmp_path, field):
    record = {key: value for key, value in RECORD.items() if key != field}
    (tmp_path / "nokit_cell.json").write_text(json.dumps(record))
    (tmp_path / "report.json").write_text(json.dumps(report()))
    with pytest.raises(ReportError, match=f"lacks a field.*{field}"):
        table([(tmp_path, tmp_path / "report.json", ["nokit_cell"])])


def test_command_reads_the_build_it_is_given(tmp_path):
    for place, report_name in (("place", "wuvote"), ("probes/place", "probes")):
        (tmp_path / place).mkdir(parents=True)
        (tmp_path / place / "nokit_cell.json").write_text(json.dumps(RECORD))
        (tmp_path / "signoff" / report_name).mkdir(parents=True)
        (tmp_path / "signoff" / report_name / "report.json").write_text(json.dumps(report()))
    out = tmp_path / "table.md"
    assert main(["--cells", "nokit_cell", "--probes", "nokit_cell", "--build", str(tmp_path), "--out", str(out)]) == 0
    assert [line.split(" | ")[0] for line in out.read_text().splitlines()[2:]] == ["| nokit_cell"] * 2
    assert main(["--cells", "nokit_cell", "--probes", "nokit_cell", "--build", str(tmp_path / "none"),
                 "--out", str(out)]) == 1


def test_failed_cell_row_at_one_width(tmp_path):
    record = {"cell": "nokit_flop", "status": "FAILED", "devices": 26, "fingers": 26, "cpu_seconds": 10.5,
              "attempts": [{"sites": 23, "z3": "UNROUTABLE", "z3_work": 100, "z3_core": ["master"],
                            "cp_sat": [["OPTIMAL"]]}]}
    (tmp_path / "nokit_flop.json").write_text(json.dumps(record))
    (tmp_path / "report.json").write_text(json.dumps(report()))
    line = table([(tmp_path, tmp_path / "report.json", ["nokit_flop"])]).splitlines()[2]
    assert line.startswith("| nokit_flop | 26 | 26 | 23, none routed | every stage OPTIMAL; unsat core: master | 1 |")
