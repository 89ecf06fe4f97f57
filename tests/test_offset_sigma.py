import math

import pytest

import offset_sigma


def write_run(folder, name, values):
    run = folder / name
    run.mkdir()
    lines = ["Circuit: offset\n"] + [f"vos_mv = {value:.6e}\n" for value in values] + ["Note: done\n"]
    (run / "run.log").write_text("".join(lines))


def test_known_sigma(tmp_path, capsys):
    write_run(tmp_path, "tt_sample_1", [1.0, 2.0, -1.0, 0.0])
    write_run(tmp_path, "tt_sample_2", [3.0, 2.0, 1.0, 0.0])
    assert offset_sigma.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    # fast at mid-supply: 1 and 3, mean 2, sigma sqrt(2)
    assert f"| fast, mid-supply | 2 | 2.000 | {math.sqrt(2):.3f} | 1.000 | 3.000 |" in out
    assert "| low power, mid-supply | 2 | 0.000 | 1.414 | -1.000 | 1.000 |" in out


def test_statistics_doubles_with_spread():
    narrow = offset_sigma.statistics([-1.0, 1.0, -1.0, 1.0])[1]
    wide = offset_sigma.statistics([-2.0, 2.0, -2.0, 2.0])[1]
    assert wide == pytest.approx(2 * narrow)


def test_extremes_in_both_orders():
    assert offset_sigma.statistics([5.0, -3.0])[2:] == (-3.0, 5.0)
    assert offset_sigma.statistics([-3.0, 5.0])[2:] == (-3.0, 5.0)


def test_short_run_fails(tmp_path):
    write_run(tmp_path, "tt_sample_1", [1.0, 2.0, 3.0])
    write_run(tmp_path, "tt_sample_2", [1.0, 2.0, 3.0, 4.0])
    assert offset_sigma.main([str(tmp_path)]) == 1


def test_garbled_value_fails(tmp_path):
    run = tmp_path / "tt_sample_1"
    run.mkdir()
    (run / "run.log").write_text("vos_mv = 1.0\nvos_mv = x\nvos_mv = 1.0\nvos_mv = 1.0\n")
    assert offset_sigma.main([str(tmp_path)]) == 1


def test_empty_folder_fails(tmp_path):
    assert offset_sigma.main([str(tmp_path)]) == 1
