"""Tests of the hold bench measurement."""

from pathlib import Path

import numpy as np
import pytest

from measure import leakage

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.32
BITS = 4
TIME = np.array([0, 1e-12, 5e-12, 2e-11, 1e-10, 5e-10, 2e-9, 6e-9, 1e-8, 1.7e-8, 2.6e-8,
                 3.1e-8, 3.4e-8, 4e-8, 4.6e-8, 5.1e-8, 5.3e-8, 5.9e-8, 6e-8])


def node_names(block, cells=BITS, separator="."):
    return [f"v(xcolumn{block}.xtile0.xr0c{cell}{separator}{node})"
            for cell in range(cells) for node in ("q1", "q2", "qn1", "qn2")]


def held(name):
    """Final voltage of a node of a cell that kept its data."""
    stored = leakage.BLOCKS[int(name[len("v(xcolumn")])]
    high = name.endswith("q1)") or name.endswith("q2)")
    return VDD if high == bool(stored) else 0.0


def make_table(path, currents=None, nodes=None, drop=(), separator=".", cells=BITS):
    """Write a hold table with settled currents in A and held storage nodes.

    Blocks 0 and 1 store 0 and draw 64 nA each, blocks 2 and 3 store 1 and draw 32 nA each,
    and the shared periphery draws 100 nA. currents maps a current column to a function of
    time; nodes maps node names to final voltages.
    """
    columns = {"vdd": np.full_like(TIME, VDD), "v(vddp)": np.full_like(TIME, 0.01)}
    defaults = {"column0": 64e-9, "column1": 64e-9, "column2": 32e-9, "column3": 32e-9, "shared": 100e-9}
    for name, value in defaults.items():
        function = (currents or {}).get(name)
        columns[name] = function(TIME) if function else np.full_like(TIME, value)
    for block in leakage.BLOCKS:
        for name in node_names(block, cells, separator):
            final = (nodes or {}).get(name, held(name))
            columns[name] = final(TIME) if callable(final) else np.full_like(TIME, final)
    for name in drop:
        del columns[name]
    names = ["time"] + list(columns)
    rows = np.column_stack([TIME] + [columns[name] for name in names[1:]])
    lines = [" ".join(names)] + [" ".join(f"{value:.7e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(capsys):
    out = capsys.readouterr().out
    pairs = (line.split(" = ") for line in out.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


def test_macro_per_bit_with_every_bit_at_the_worse_value(tmp_path, capsys):
    assert leakage.main(["--bits", str(BITS), str(make_table(tmp_path / "hold.txt"))]) == 0
    result = figures(capsys)
    # 4 blocks of 4 bits: the zero pair draws 128 nA over 8 bits, the one pair 64 nA
    assert result["zero_na"] == pytest.approx(16.0, rel=1e-4)
    assert result["one_na"] == pytest.approx(8.0, rel=1e-4)
    assert result["shared_na"] == pytest.approx(100.0, rel=1e-4)
    assert result["mixed_na"] == pytest.approx((100 + 128 + 64) / 16, rel=1e-4)
    assert result["leak_na"] == pytest.approx((100 + 2 * 128) / 16, rel=1e-4)


def test_worse_value_in_both_orders(tmp_path, capsys):
    swapped = {
        "column0": lambda time: np.full_like(time, 32e-9),
        "column1": lambda time: np.full_like(time, 32e-9),
        "column2": lambda time: np.full_like(time, 64e-9),
        "column3": lambda time: np.full_like(time, 64e-9),
    }
    assert leakage.main(["--bits", str(BITS), str(make_table(tmp_path / "hold.txt", currents=swapped))]) == 0
    result = figures(capsys)
    assert result["one_na"] == pytest.approx(16.0, rel=1e-4)
    assert result["leak_na"] == pytest.approx((100 + 2 * 128) / 16, rel=1e-4)


def test_shared_periphery_counts_once_over_all_bits(tmp_path, capsys):
    heavy = {"shared": lambda time: np.full_like(time, 900e-9)}
    assert leakage.main(["--bits", str(BITS), str(make_table(tmp_path / "hold.txt", currents=heavy))]) == 0
    result = figures(capsys)
    assert result["leak_na"] == pytest.approx((900 + 256) / 16, rel=1e-4)
    assert result["zero_na"] == pytest.approx(16.0, rel=1e-4)


def test_each_block_of_a_pair_counts(tmp_path, capsys):
    uneven = {"column1": lambda time: np.full_like(time, 160e-9)}
    assert leakage.main(["--bits", str(BITS), str(make_table(tmp_path / "hold.txt", currents=uneven))]) == 0
    result = figures(capsys)
    assert result["zero_na"] == pytest.approx((64 + 160) / 8, rel=1e-4)
    assert result["leak_na"] == pytest.approx((100 + 2 * 224) / 16, rel=1e-4)


def test_start_transient_is_left_out(tmp_path):
    spike = {"column0": lambda time: 64e-9 + 5e-6 * np.exp(-time / 1e-9)}
    table = leakage.read_table(make_table(tmp_path / "hold.txt", currents=spike))
    assert leakage.window_mean(table, "column0") == pytest.approx(64e-9, rel=1e-3)


def test_average_weights_uneven_steps(tmp_path):
    table = leakage.read_table(make_table(tmp_path / "hold.txt"))
    table["column0"] = np.full_like(TIME, 30e-9)
    assert leakage.window_mean(table, "column0") == pytest.approx(30e-9, rel=1e-9)

    # A slow slope is averaged over the samples of the second half, 31 to 60 ns
    table["column0"] = 30e-9 * (1 + 0.05 * (TIME - 3e-8) / 3e-8)
    expected = 30e-9 * (1 + 0.05 * (4.55e-8 - 3e-8) / 3e-8)
    assert leakage.window_mean(table, "column0") == pytest.approx(expected, rel=1e-9)


def test_extracted_node_names_are_read(tmp_path, capsys):
    path = make_table(tmp_path / "hold.txt", separator="_")
    assert leakage.main(["--bits", str(BITS), str(path)]) == 0
    assert figures(capsys)["leak_na"] == pytest.approx((100 + 2 * 128) / 16, rel=1e-4)


@pytest.mark.parametrize("level", [0.5 * VDD, 0.15 * VDD, 0.8 * VDD])
def test_node_away_from_the_rails_fails(tmp_path, level):
    name = node_names(2)[5]
    with pytest.raises(SystemExit) as stop:
        leakage.main(["--bits", str(BITS), str(make_table(tmp_path / "hold.txt", nodes={name: level}))])
    assert stop.value.code != 0


def test_node_is_judged_where_it_ends(tmp_path):
    name = node_names(3)[0]
    drifting = make_table(tmp_path / "drift.txt", nodes={name: lambda time: np.where(time < 5e-8, VDD, 0.5 * VDD)})
    with pytest.raises(SystemExit) as stop:
        leakage.main(["--bits", str(BITS), str(drifting)])
    assert stop.value.code != 0

    recovering = make_table(tmp_path / "recover.txt", nodes={name: lambda time: np.where(time < 1e-9, 0.5 * VDD, VDD)})
    assert leakage.main(["--bits", str(BITS), str(recovering)]) == 0


def test_node_on_the_wrong_rail_fails(tmp_path):
    name = node_names(0)[0]
    with pytest.raises(SystemExit) as stop:
        leakage.main(["--bits", str(BITS), str(make_table(tmp_path / "hold.txt", nodes={name: VDD}))])
    assert stop.value.code != 0


def test_node_within_band_passes(tmp_path):
    name = node_names(1)[2]
    path = make_table(tmp_path / "hold.txt", nodes={name: 0.95 * VDD})
    assert leakage.main(["--bits", str(BITS), str(path)]) == 0


def test_missing_storage_nodes_fail(tmp_path):
    path = make_table(tmp_path / "hold.txt", drop=[node_names(2)[3]])
    with pytest.raises(SystemExit) as stop:
        leakage.main(["--bits", str(BITS), str(path)])
    assert stop.value.code != 0


def test_bit_count_must_match_the_table(tmp_path):
    with pytest.raises(SystemExit) as stop:
        leakage.main(["--bits", str(2 * BITS), str(make_table(tmp_path / "hold.txt"))])
    assert stop.value.code != 0


def test_current_of_the_wrong_sign_fails(tmp_path):
    negative = {"column0": lambda time: np.full_like(time, -64e-9)}
    with pytest.raises(SystemExit) as stop:
        leakage.main(["--bits", str(BITS), str(make_table(tmp_path / "hold.txt", currents=negative))])
    assert stop.value.code != 0


def test_unsettled_current_fails(tmp_path):
    rising = {"shared": lambda time: 100e-9 * (1 + time / 1e-8)}
    with pytest.raises(SystemExit) as stop:
        leakage.main(["--bits", str(BITS), str(make_table(tmp_path / "hold.txt", currents=rising))])
    assert stop.value.code != 0


def test_missing_current_column_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        leakage.main(["--bits", str(BITS), str(make_table(tmp_path / "hold.txt", drop=["column3"]))])
    assert stop.value.code != 0


@pytest.mark.parametrize(
    "name, message",
    [
        ("hold_garbled.txt", "could not convert"),
        ("hold_header_only.txt", "no data rows"),
    ],
)
def test_broken_tables_fail(name, message, capsys):
    with pytest.raises(SystemExit) as stop:
        leakage.main(["--bits", "1", str(CASES / name)])
    assert stop.value.code != 0
    assert message in capsys.readouterr().err


def test_missing_table_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        leakage.main(["--bits", str(BITS), str(tmp_path / "absent.txt")])
    assert stop.value.code != 0


def test_bit_count_is_required(tmp_path):
    with pytest.raises(SystemExit) as stop:
        leakage.main([str(make_table(tmp_path / "hold.txt"))])
    assert stop.value.code != 0
