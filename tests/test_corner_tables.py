import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import corner_tables  # noqa: E402

CONFIG = """include = "signoff/locked.toml"
[[spec]]
name = "count_margin"
figure = "divider_ladder.count_margin"
min = 1
"""
LOCKED = """[[spec]]
name = "span"
figure = "delay_line.span_ps"
min = 275
unit = "ps"

[[spec]]
name = "offset"
figure = "settle.offset_ps"
max = 40
unit = "ps"
"""


def config(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "locked.toml").write_text(LOCKED)
    path = tmp_path / "signoff" / "own.toml"
    path.write_text(CONFIG)
    return path


def values(tmp_path, name, rows):
    path = tmp_path / name
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},,schematic\n" for r, w, v in rows))
    return path


def test_limits_from_both_files(tmp_path):
    limits = corner_tables.limits_of(config(tmp_path))
    assert limits["span"] == {"min": 275, "max": None, "unit": "ps", "bench": "delay_line"}
    assert limits["offset"]["max"] == 40
    assert limits["count_margin"]["min"] == 1


def test_margin_sign_for_both_bounds():
    assert corner_tables.margin({"min": 275, "max": None}, 300.0) == pytest.approx(25.0)
    assert corner_tables.margin({"min": 275, "max": None}, 250.0) == pytest.approx(-25.0)
    assert corner_tables.margin({"min": None, "max": 40}, 10.0) == pytest.approx(30.0)
    assert corner_tables.margin({"min": None, "max": 40}, 50.0) == pytest.approx(-10.0)
    # both bounds: the nearer one decides, in either order of distance
    assert corner_tables.margin({"min": 0, "max": 10}, 2.0) == pytest.approx(2.0)
    assert corner_tables.margin({"min": 0, "max": 10}, 9.0) == pytest.approx(1.0)


def test_wire_rows_move_and_missing(tmp_path):
    limits = corner_tables.limits_of(config(tmp_path))
    base = corner_tables.values_of(values(tmp_path, "base.csv", [("span", "ff temp=-40", 302.6),
                                                                 ("offset", "tt", 10.0)]))
    run = corner_tables.values_of(values(tmp_path, "run.csv", [("span", "ff temp=-40", 270.0),
                                                               ("offset", "ss", 45.0)]))
    rows = {(row[0], row[1]): row for row in corner_tables.wire_rows(base, run, limits)}

    span = rows["span", "ff temp=-40"]
    assert span[3:8] == ["302.6", "270", "27.6", "-5", "-32.6"]
    assert span[8] == "missed"
    assert rows["offset", "tt"][4] == "no value" and rows["offset", "tt"][7] == "no value"
    assert rows["offset", "ss"][3] == "no value" and rows["offset", "ss"][6] == "-5"


def test_crossing_rows(tmp_path):
    limits = corner_tables.limits_of(config(tmp_path))
    cold = corner_tables.values_of(values(tmp_path, "cold.csv", [("count_margin", "ss temp=-40", 1.5)]))
    hot = corner_tables.values_of(values(tmp_path, "hot.csv", [("count_margin", "ff temp=125", 0.9)]))
    rows = corner_tables.crossing_rows({"ss cold": cold, "ff hot": hot}, limits)
    assert rows[0][0] == "ss cold" and rows[0][-1] == "met" and rows[0][5] == "0.5"
    assert rows[1][0] == "ff hot" and rows[1][-1] == "missed" and rows[1][5] == "-0.1"


def test_unknown_row_fails(tmp_path):
    limits = corner_tables.limits_of(config(tmp_path))
    run = corner_tables.values_of(values(tmp_path, "run.csv", [("nothing", "tt", 1.0)]))
    with pytest.raises(corner_tables.TableError, match="nothing"):
        corner_tables.wire_rows({}, run, limits)


def test_garbled_and_missing_values_fail(tmp_path):
    with pytest.raises(corner_tables.TableError, match="missing"):
        corner_tables.values_of(tmp_path / "absent.csv")
    with pytest.raises(corner_tables.TableError, match="reads 'abc'"):
        corner_tables.values_of(values(tmp_path, "bad.csv", [("span", "tt", "abc")]))
    (tmp_path / "cols.csv").write_text("a,b\n1,2\n")
    with pytest.raises(corner_tables.TableError, match="columns"):
        corner_tables.values_of(tmp_path / "cols.csv")
    with pytest.raises(corner_tables.TableError, match="nan"):
        corner_tables.values_of(values(tmp_path, "nan.csv", [("span", "tt", "nan")]))


def project(tmp_path, decks):
    source = tmp_path / "source"
    (source / "benches").mkdir(parents=True)
    for name, text in decks.items():
        (source / "benches" / name).write_text(text)
    subprocess.run(["git", "init", "-q"], cwd=source, check=True)
    subprocess.run(["git", "add", "."], cwd=source, check=True)
    return source


def test_double_wires(tmp_path):
    source = project(tmp_path, {"a.sp": "title\n.param cwire=0.15f\nc1 a 0 {cwire}\n",
                                "b.py": "DECK = '''\\n.param cwire=0.15f\\n'''\n", "c.sp": "title\nr1 a 0 1k\n"})
    changed = corner_tables.double_wires(source, tmp_path / "copy")
    assert sorted(changed) == ["benches/a.sp", "benches/b.py"]
    assert ".param cwire=0.30f" in (tmp_path / "copy/benches/a.sp").read_text()
    assert "0.15f" not in (tmp_path / "copy/benches/b.py").read_text()
    assert (tmp_path / "copy/benches/c.sp").read_text() == "title\nr1 a 0 1k\n"
    assert ".param cwire=0.15f" in (source / "benches/a.sp").read_text()


def test_double_wires_fails_without_a_setting_or_with_one_left(tmp_path):
    source = project(tmp_path, {"c.sp": "title\nr1 a 0 1k\n"})
    with pytest.raises(corner_tables.TableError, match="no deck"):
        corner_tables.double_wires(source, tmp_path / "copy")
    source2 = project(tmp_path / "two", {"a.sp": ".param cwire=0.15f\n", "d.sp": ".param cwire = 0.15f\n"})
    with pytest.raises(corner_tables.TableError, match="d.sp"):
        corner_tables.double_wires(source2, tmp_path / "copy2")


def test_crossings_command_merges_files_of_one_name(tmp_path, capsys):
    limits = config(tmp_path)
    plain = values(tmp_path, "plain.csv", [("span", "ss temp=-40", 290.0)])
    resistors = values(tmp_path, "res.csv", [("count_margin", "ss temp=-40", 1.5)])
    corner_tables.main(["crossings", str(limits), "make crossings at abc", f"cold={plain}", f"cold={resistors}"])
    out = capsys.readouterr().out
    assert "make crossings at abc" in out and "Do not edit by hand" in out
    assert out.count("   * - cold") == 2


def test_wires_command_names_both_runs(tmp_path, capsys):
    limits = config(tmp_path)
    base = values(tmp_path, "base.csv", [("span", "ff temp=-40", 302.6), ("offset", "tt", 10.0)])
    # the run's folder holds a folder for each bench it ran
    (tmp_path / "wires" / "delay_line").mkdir(parents=True)
    run = values(tmp_path / "wires", "run.csv", [("span", "ff temp=-40", 290.0)])
    corner_tables.main(["wires", str(base), str(run), str(limits), "CI at abc", "make wires at def"])
    out = capsys.readouterr().out
    assert "CI at abc (0.15 fF) and make wires at def (0.30 fF)" in out
    assert "     - -12.6" in out
    assert "offset" not in out


def test_bad_command_fails():
    with pytest.raises(corner_tables.TableError):
        corner_tables.main(["wires", "only-one"])
    with pytest.raises(corner_tables.TableError):
        corner_tables.main([])


def test_wire_rows_leave_out_benches_not_run(tmp_path):
    limits = corner_tables.limits_of(config(tmp_path))
    base = corner_tables.values_of(values(tmp_path, "base.csv", [("span", "ff temp=-40", 302.6),
                                                                 ("offset", "tt", 10.0)]))
    run = corner_tables.values_of(values(tmp_path, "run.csv", [("offset", "tt", 12.0)]))
    rows = corner_tables.wire_rows(base, run, limits, {"settle"})
    assert [(row[0], row[1]) for row in rows] == [("offset", "tt")]
    # a bench that ran but gave no figure still shows its row
    rows = corner_tables.wire_rows(base, run, limits, {"settle", "delay_line"})
    assert [(row[0], row[4]) for row in rows] == [("offset", "12"), ("span", "no value")]


def test_crossing_rows_list_a_bench_that_gave_no_figure(tmp_path):
    limits = corner_tables.limits_of(config(tmp_path))
    cold = corner_tables.values_of(values(tmp_path, "cold.csv", [("count_margin", "ss temp=-40", 1.5)]))
    rows = corner_tables.crossing_rows({"ss cold": cold}, limits, {"ss cold": {"divider_ladder", "delay_line"}})
    assert [(row[1], row[-1]) for row in rows] == [("count_margin", "met"), ("span", "not measured")]


def test_merged_runs_take_the_later_figure(tmp_path):
    for name in ("one", "two"):
        (tmp_path / name / "settle").mkdir(parents=True)
    (tmp_path / "two" / "dco").mkdir()
    first = values(tmp_path / "one", "values.csv", [("offset", "tt", 10.0), ("span", "ff", 300.0)])
    second = values(tmp_path / "two", "values.csv", [("offset", "tt", 12.0)])
    found, benches = corner_tables.merged([first, second])
    assert found == {("offset", "tt"): 12.0, ("span", "ff"): 300.0}
    assert benches == {"settle", "dco"}
