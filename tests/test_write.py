"""Tests of the write bench measurement."""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import write
from measure.wrdata import TableError, read_table

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
STEP = 10e-12
EDGE = 50e-12
PULSES = ((3e-9, 5e-9), (11e-9, 13e-9))
DATA_CHANGE = 9e-9


def ramp(time, start, low, high):
    """A 50 ps linear edge from low to high starting at start."""
    return low + (high - low) * np.clip((time - start) / EDGE, 0, 1)


def wordline(time, pulses=PULSES):
    values = np.zeros_like(time)
    for rise, fall in pulses:
        values += ramp(time, rise, 0, VDD) - ramp(time, fall, 0, VDD)
    return values


def approach(time, start, initial, final, tau):
    """Node that leaves initial at start and settles exponentially on final."""
    moving = time > start
    values = np.full_like(time, initial)
    values[moving] = final + (initial - final) * np.exp(-(time[moving] - start) / tau)
    return values


def ideal(time, node, first_tau=0.1e-9, second_tau=0.1e-9):
    """Node of a cell that takes both writes, settling with the given time constants."""
    first, second = (rise + EDGE / 2 for rise, _ in PULSES)
    start = 0.0 if node.startswith("qn") else VDD
    wave = approach(time, first, start, VDD - start, first_tau)
    back = approach(time, second, VDD - start, start, second_tau)
    return np.where(time > second, back, wave)


def make_table(path, nodes=None, span=20e-9, data=None, pulses=PULSES):
    """Write a wrdata table of two writes: 0 over a stored 1, then 1 over a stored 0.

    nodes maps a node name to a function of time; missing nodes follow the ideal write.
    """
    time = np.arange(0, span + STEP / 2, STEP)
    columns = {
        "vdd": np.full_like(time, VDD),
        "wwl": wordline(time, pulses),
        "d": ramp(time, DATA_CHANGE, 0, VDD) if data is None else data(time),
    }
    for node in write.NODES:
        columns[node] = nodes[node](time) if nodes and node in nodes else ideal(time, node)
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in names[1:]])
    lines = [" ".join(names)] + [" ".join(f"{value:.7e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    return write.summarise(write.measure_writes(read_table(path)))


def test_clean_writes_set_every_node(tmp_path):
    nodes_set, slowest = run(make_table(tmp_path / "clean.txt"))
    assert nodes_set == 4
    assert slowest == pytest.approx(0.1e-9 * math.log(10), rel=0.02)


def test_both_data_are_found(tmp_path):
    records = write.measure_writes(read_table(make_table(tmp_path / "clean.txt")))
    assert [record["bit"] for record in records] == [0, 1]
    assert records[0]["rise"] == pytest.approx(3.025e-9, abs=2e-12)
    assert records[0]["fall"] == pytest.approx(5.025e-9, abs=2e-12)


def test_slowest_node_in_either_write(tmp_path):
    slow = 0.3e-9
    first = make_table(tmp_path / "first.txt", nodes={"qn2": lambda time: ideal(time, "qn2", first_tau=slow)})
    second = make_table(tmp_path / "second.txt", nodes={"q1": lambda time: ideal(time, "q1", second_tau=slow)})
    for path in (first, second):
        nodes_set, slowest = run(path)
        assert nodes_set == 4
        assert slowest == pytest.approx(slow * math.log(10), rel=0.02)


def test_node_short_of_its_band_is_not_set(tmp_path):
    short = make_table(
        tmp_path / "short.txt",
        nodes={"qn1": lambda time: approach(time, 3.025e-9, 0.0, 0.85 * VDD, 0.1e-9)},
    )
    nodes_set, slowest = run(short)
    assert nodes_set == 3
    assert slowest is None

    inside = make_table(
        tmp_path / "inside.txt",
        nodes={"qn1": lambda time: np.where(
            time > 11.025e-9,
            approach(time, 11.025e-9, 0.95 * VDD, 0.0, 0.1e-9),
            approach(time, 3.025e-9, 0.0, 0.95 * VDD, 0.1e-9),
        )},
    )
    assert run(inside)[0] == 4


def test_cell_that_keeps_its_data_sets_nothing(tmp_path):
    stuck = {node: (lambda time, level=(0.0 if node.startswith("qn") else VDD): np.full_like(time, level))
             for node in write.NODES}
    records = write.measure_writes(read_table(make_table(tmp_path / "stuck.txt", nodes=stuck)))
    assert [record["nodes_set"] for record in records] == [0, 4]
    assert write.summarise(records)[0] == 0


def test_worst_write_in_both_orders(tmp_path):
    stays_high = {"q1": lambda time: np.full_like(time, VDD), "q2": lambda time: np.full_like(time, VDD)}
    falls_once = {
        "q1": lambda time: approach(time, 3.025e-9, VDD, 0.0, 0.1e-9),
        "q2": lambda time: approach(time, 3.025e-9, VDD, 0.0, 0.1e-9),
    }
    for name, nodes, counts in (("first", stays_high, [2, 4]), ("second", falls_once, [4, 2])):
        records = write.measure_writes(read_table(make_table(tmp_path / f"{name}.txt", nodes=nodes)))
        assert [record["nodes_set"] for record in records] == counts
        assert write.summarise(records)[0] == 2


def test_check_follows_the_wordline_fall(tmp_path):
    def late(entry):
        return {"qn1": lambda time: np.where(
            time > 11.025e-9,
            approach(time, 11.025e-9, VDD, 0.0, 0.1e-9),
            ramp(time, entry, 0.0, VDD),
        )}

    # Enters its band 5 ns after the rise: before the check at fall + 4 ns
    assert run(make_table(tmp_path / "late.txt", nodes=late(3.025e-9 + 5e-9)))[0] == 4

    # Enters its band 6.5 ns after the rise: after the check
    assert run(make_table(tmp_path / "later.txt", nodes=late(3.025e-9 + 6.5e-9)))[0] == 3


def test_data_is_read_while_the_wordline_is_high(tmp_path):
    records = write.measure_writes(read_table(make_table(
        tmp_path / "early_change.txt",
        data=lambda time: ramp(time, 6e-9, 0, VDD),
    )))
    assert [record["bit"] for record in records] == [0, 1]


def test_main_prints_the_figures(tmp_path, capsys, monkeypatch):
    make_table(tmp_path / "write.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert write.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "nodes_set = 4" in lines
    settle = [line for line in lines if line.startswith("settle_ns = ")]
    assert len(settle) == 1
    assert float(settle[0].split("=")[1]) == pytest.approx(0.2303, rel=0.02)


def test_main_leaves_out_settling_of_an_unset_node(tmp_path, capsys):
    path = make_table(
        tmp_path / "short.txt",
        nodes={"q2": lambda time: np.full_like(time, VDD)},
    )
    assert write.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "nodes_set = 3" in out
    assert "settle_ns =" not in out


@pytest.mark.parametrize(
    "name, message",
    [
        ("write_garbled.txt", "not finite"),
        ("write_short_row.txt", "fields, header has"),
        ("write_header_only.txt", "no data rows"),
    ],
)
def test_broken_tables_fail(name, message, capsys):
    with pytest.raises(SystemExit) as stop:
        write.main([str(CASES / name)])
    assert stop.value.code != 0
    assert message in capsys.readouterr().err


def test_missing_table_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        write.main([str(tmp_path / "absent.txt")])
    assert stop.value.code != 0


def test_missing_directory_setting_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        write.main([])
    assert stop.value.code != 0


def test_missing_node_column_fails(tmp_path):
    path = make_table(tmp_path / "full.txt")
    lines = path.read_text().splitlines()
    drop = lines[0].split().index("qn2")
    trimmed = [" ".join(field for index, field in enumerate(line.split()) if index != drop) for line in lines]
    path.write_text("\n".join(trimmed) + "\n")
    with pytest.raises(SystemExit) as stop:
        write.main([str(path)])
    assert stop.value.code != 0


@pytest.mark.parametrize(
    "options, message",
    [
        ({"pulses": ()}, "never rises"),
        ({"pulses": ((3e-9, 5e-9), (11e-9, 30e-9))}, "ends high"),
        ({"data": lambda time: np.zeros_like(time)}, "both data"),
        ({"data": lambda time: np.full_like(time, VDD / 2)}, "data input"),
        ({"span": 15e-9}, "ends before the check"),
    ],
)
def test_unusable_runs_fail(tmp_path, options, message):
    with pytest.raises(TableError, match=message):
        run(make_table(tmp_path / "bad.txt", **options))
