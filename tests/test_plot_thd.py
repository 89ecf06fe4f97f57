import pytest

import measure
import plot_thd


def test_printed_value_reads_its_line(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("fast_thd_dbc = -90.5\nthd_dbc = -97.25\n")
    assert plot_thd.printed_value(str(log), "thd_dbc") == pytest.approx(-97.25)
    assert plot_thd.printed_value(str(log), "fast_thd_dbc") == pytest.approx(-90.5)


def test_printed_value_missing_or_garbled_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("thd_dbc = nothing\n")
    with pytest.raises(measure.MeasureError):
        plot_thd.printed_value(str(log), "thd_dbc")
    with pytest.raises(measure.MeasureError):
        plot_thd.printed_value(str(log), "wake_error_pct")
    with pytest.raises(measure.MeasureError):
        plot_thd.printed_value(str(tmp_path / "absent.log"), "thd_dbc")
