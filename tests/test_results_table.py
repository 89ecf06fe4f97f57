import pytest

import results_table


MAX_ROW = {"name": "wake_fast", "max": 3.0, "unit": "us"}
MIN_ROW = {"name": "ugb_fast", "min": 2.0, "unit": "MHz"}
BAND_ROW = {"name": "offset", "min": -8.0, "max": 8.0, "unit": "mV"}


def test_margin_signs():
    assert results_table.margin(MAX_ROW, 1.0) == pytest.approx(2.0)
    assert results_table.margin(MAX_ROW, 4.0) == pytest.approx(-1.0)
    assert results_table.margin(MIN_ROW, 2.5) == pytest.approx(0.5)
    assert results_table.margin(MIN_ROW, 1.5) == pytest.approx(-0.5)
    assert results_table.margin(BAND_ROW, -7.0) == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    entries = [("tt", 1.0, "schematic"), ("slow_cold", 2.5, "schematic")][::order]
    assert results_table.worst(MAX_ROW, entries)[0] == "slow_cold"
    assert results_table.worst(MIN_ROW, entries)[0] == "tt"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_band(order):
    entries = [("tt sample 1", -6.0, "schematic"), ("tt sample 2", 3.0, "schematic")][::order]
    assert results_table.worst(BAND_ROW, entries)[1] == -6.0


def test_table_marks_missed_and_open():
    values = {"wake_fast": [("tt fast_mode=1", 1.0, "schematic"), ("slow_cold fast_mode=1", 3.5, "schematic")]}
    text = results_table.table([MAX_ROW, MIN_ROW], values, {"tsuba:spec:wake_fast"})
    lines = text.splitlines()
    assert "| wake_fast | <= 3 | us | 1 | 3.5 | -0.5 | slow_cold fast_mode=1 | missed, open | schematic |" in lines
    assert "| ugb_fast | >= 2 | MHz | | | | | not measured | |" in lines


def test_table_margin_and_open_row_of_another_configuration():
    values = {"ugb_fast": [("tt fast_mode=1", 2.25, "extracted"), ("slow_cold fast_mode=1", 2.1, "extracted")]}
    lines = results_table.table([MIN_ROW], values, {"tsuba_core:spec:ugb_fast"}).splitlines()
    assert "| ugb_fast | >= 2 | MHz | 2.25 | 2.1 | 0.1 | slow_cold fast_mode=1 | met | extracted |" in lines


def test_values_of_two_runs_are_joined(tmp_path):
    first = tmp_path / "first.csv"
    first.write_text("row,where,value,unit,netlist\nwake_fast,tt fast_mode=1,1.0,us,extracted\n")
    second = tmp_path / "second.csv"
    second.write_text("row,where,value,unit,netlist\nwake_fast,slow_cold fast_mode=1,2.0,us,extracted\n")
    values = results_table.load_values([str(first), str(second)])
    assert [entry[1] for entry in values["wake_fast"]] == [1.0, 2.0]


def test_missing_values_fail(tmp_path):
    with pytest.raises(OSError):
        results_table.load_values([str(tmp_path / "values.csv")])


def test_readme_without_section_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nwake_fast,tt fast_mode=1,1.0,us,schematic\n")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "wake_fast"\nmax = 3.0\n')
    pending = tmp_path / "pending"
    pending.write_text("")
    readme = tmp_path / "README.md"
    readme.write_text("# x\n")
    argv = ["--values", str(values), "--config", str(limits), "--pending", str(pending), "--readme", str(readme)]
    assert results_table.main(argv) == 1


def write_config(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_row_sources_model_extracted_and_signoff_label(tmp_path):
    limits = write_config(
        tmp_path,
        "limits.toml",
        '[[spec]]\nname = "wake_fast"\nfigure = "wake.settle_us"\nmax = 3.0\n'
        '[[spec]]\nname = "model_wake"\nfigure = "model.wake_error_pct"\nmax = 15.0\n',
    )
    drawn = write_config(
        tmp_path,
        "drawn.toml",
        f'include = "{limits}"\n[[cell]]\nname = "core"\nlayout = "core.gds"\n'
        '[[bench]]\nname = "model"\ncommand = "python3 model.py"\n',
    )
    sources = results_table.row_sources([drawn])
    assert sources["wake_fast"] == ("extracted", f"signoff run {drawn}")
    assert sources["model_wake"] == ("model", f"signoff run {drawn}")
    plain = write_config(tmp_path, "plain.toml", f'include = "{limits}"\n')
    assert results_table.row_sources([plain])["wake_fast"] == (None, f"signoff run {plain}")


def test_table_writes_source_and_run():
    values = {"wake_fast": [("tt fast_mode=1", 1.0, "schematic")]}
    sources = {"wake_fast": ("extracted", "signoff run signoff/tsuba.toml"), "ugb_fast": (None, "signoff run x.toml")}
    lines = results_table.table([MAX_ROW, MIN_ROW], values, set(), sources).splitlines()
    assert "| wake_fast | <= 3 | us | 1 | 1 | 2 | tt fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |" in lines
    assert "| ugb_fast | >= 2 | MHz | | | | | not measured | , signoff run x.toml |" in lines


def test_included_rows_are_loaded(tmp_path):
    limits = write_config(tmp_path, "limits.toml", '[[spec]]\nname = "wake_fast"\nfigure = "wake.settle_us"\nmax = 3.0\n')
    top = write_config(tmp_path, "top.toml", f'include = "{limits}"\n[[spec]]\nname = "own"\nfigure = "wake.dip_mv"\nmax = 50.0\n')
    assert [row["name"] for row in results_table.load_rows([top])] == ["wake_fast", "own"]
