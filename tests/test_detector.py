"""Tests of the VDDP detector bench measurement."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import detector
from measure.wrdata import TableError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
RAMP = 64e-6


def bench_table(rises, falls):
    """VDDP ramped up and down over RAMP each, every output switching at its given VDDP."""
    time = np.linspace(0, 2 * RAMP, 20001)
    vddp = np.where(time < RAMP, VDD * time / RAMP, VDD * (2 - time / RAMP))
    table = {"_scale": time, "time": time, "v(vddp)": vddp}
    for index in range(detector.INSTANCES):
        rise = rises[index % len(rises)]
        fall = falls[index % len(falls)]
        on = np.where(time < RAMP, vddp > rise, vddp > fall)
        table[f"v(ok{index})"] = np.where(on, VDD, 0.0)
    return table


def test_known_trip_points():
    figures = detector.judge(bench_table([0.9], [0.6]), VDD)
    assert figures["trip_rise_max"] == pytest.approx(0.75, abs=1e-3)
    assert figures["trip_fall_max"] == pytest.approx(0.5, abs=1e-3)
    assert figures["hysteresis_min"] == pytest.approx(0.25, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_instance_is_picked_in_either_order(order):
    rises = [0.90, 0.84][::order]
    falls = [0.60, 0.72][::order]
    figures = detector.judge(bench_table(rises, falls), VDD)
    assert figures["trip_rise_max"] == pytest.approx(0.75, abs=1e-3)
    assert figures["trip_rise_min"] == pytest.approx(0.70, abs=1e-3)
    assert figures["trip_fall_max"] == pytest.approx(0.60, abs=1e-3)
    assert figures["hysteresis_min"] == pytest.approx(0.10, abs=1e-3)


def test_detector_that_never_trips_fails():
    table = bench_table([0.9], [0.6])
    table["v(ok7)"] = np.zeros_like(table["v(ok7)"])
    with pytest.raises(TableError, match="detector 7"):
        detector.judge(table, VDD)


def test_missing_column_fails():
    table = bench_table([0.9], [0.6])
    del table["v(ok39)"]
    with pytest.raises(KeyError):
        detector.judge(table, VDD)


def test_garbled_table_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "detector_garbled.txt", tmp_path / "detector.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit) as stop:
        detector.main()
    assert stop.value.code != 0
    assert "could not convert" in capsys.readouterr().err


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit) as stop:
        detector.main()
    assert stop.value.code != 0
