"""Tests of the wrdata table reader."""

import pytest

from measure.wrdata import TableError, read_table, value_at


def write(path, text):
    path.write_text(text)
    return path


def test_reads_columns_and_interpolates(tmp_path):
    table = read_table(write(tmp_path / "t.txt", " time v(a)\n 0 0\n 1e-9 1.0\n 2e-9 3.0\n"), ["v(a)"])
    assert value_at(table, "v(a)", 1.5e-9) == pytest.approx(2.0)
    assert value_at(table, "V(A)", 0.5e-9) == pytest.approx(0.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError):
        read_table(tmp_path / "none.txt")


def test_missing_column_fails(tmp_path):
    with pytest.raises(TableError):
        read_table(write(tmp_path / "t.txt", "time v(a)\n0 0\n1 1\n"), ["v(b)"])


def test_garbled_row_fails(tmp_path):
    with pytest.raises(TableError):
        read_table(write(tmp_path / "t.txt", "time v(a)\n0 0\n1 abc\n"))


def test_short_row_fails(tmp_path):
    with pytest.raises(TableError):
        read_table(write(tmp_path / "t.txt", "time v(a)\n0 0\n1\n"))


def test_header_only_fails(tmp_path):
    with pytest.raises(TableError):
        read_table(write(tmp_path / "t.txt", "time v(a)\n"))


def test_time_outside_the_table_fails(tmp_path):
    table = read_table(write(tmp_path / "t.txt", "time v(a)\n0 0\n1 1\n"))
    with pytest.raises(TableError):
        value_at(table, "v(a)", 2.0)


def test_extracted_cell_nodes_read_as_schematic_names(tmp_path):
    text = "time v(xtile.xr1c1_q1) v(xmacro.xtile.xr3c3_qn2) v(xtile.rbl0)\n0 0 1 1\n1e-9 0.1 1.1 1.2\n"
    table = read_table(write(tmp_path / "t.txt", text), ["v(xtile.xr1c1.q1)", "v(xmacro.xtile.xr3c3.qn2)"])
    assert value_at(table, "v(xtile.xr1c1.q1)", 1e-9) == pytest.approx(0.1)
    assert "v(xtile.rbl0)" in table


def test_schematic_and_extracted_forms_of_one_node_fail(tmp_path):
    with pytest.raises(TableError):
        read_table(write(tmp_path / "t.txt", "time v(xtile.xr1c1.q1) v(xtile.xr1c1_q1)\n0 0 0\n1 1 1\n"))


def test_extracted_name_rewrites_only_cell_nodes():
    from measure.wrdata import extracted_name, schematic_name
    line = ".ic v(xtile.xr0c3.qn1)=0 v(xtile.xr0c3.q1)={vdd} v(xtile.rbl0)=1"
    assert extracted_name(line) == ".ic v(xtile.xr0c3_qn1)=0 v(xtile.xr0c3_q1)={vdd} v(xtile.rbl0)=1"
    assert schematic_name(extracted_name(line)) == line


def test_judge_run_passes_the_table_and_supply(tmp_path, monkeypatch):
    from measure.wrdata import judge_run
    write(tmp_path / "t.txt", "time v(a)\n0 0.2\n1e-9 0.4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert judge_run("t.txt", lambda table, vdd: (value_at(table, "v(a)", 1e-9), vdd)) == (pytest.approx(0.4), 1.2)


def test_judge_run_fails_on_a_missing_table(tmp_path, monkeypatch):
    from measure.wrdata import judge_run
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SystemExit):
        judge_run("none.txt", lambda table, vdd: 0)
