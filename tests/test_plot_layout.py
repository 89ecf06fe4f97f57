import os

import klayout.db as db
import pytest

import plot_layout


def small_gds(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    metal = layout.layer(68, 20)
    top.shapes(metal).insert(db.Box(0, 0, 10000, 5000))
    layout.write(str(path))


def test_picture_of_a_gds(tmp_path):
    gds = tmp_path / "small.gds"
    png = tmp_path / "small.png"
    small_gds(gds)
    assert plot_layout.main([str(gds), str(png), "--width", "200", "--height", "100"]) == 0
    with open(png, "rb") as handle:
        assert handle.read(8) == b"\x89PNG\r\n\x1a\n"


def test_missing_gds_fails(tmp_path):
    with pytest.raises(Exception):
        plot_layout.main([str(tmp_path / "absent.gds"), str(tmp_path / "absent.png")])
    assert not os.path.exists(tmp_path / "absent.png")


def test_document_picture_is_small():
    picture = os.path.join(os.path.dirname(__file__), "..", "doc", "tsuba_core_layout.png")
    assert 0 < os.path.getsize(picture) < 200_000
