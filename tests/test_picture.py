import struct

import klayout.db as db
import pytest

from wuvote.studies import picture


def write_gds(path, tops=("wv_probe",)):
    layout = db.Layout()
    layout.dbu = 0.001
    boundary = layout.layer(189, 4)
    metal = layout.layer(8, 0)
    text = layout.layer(8, 25)
    for name in tops:
        cell = layout.create_cell(name)
        cell.shapes(boundary).insert(db.Box(0, 0, 1920, 3780))
        cell.shapes(metal).insert(db.Box(240, 1000, 720, 2000))
        cell.shapes(text).insert(db.Text("A", db.Trans(480, 1500)))
    layout.write(str(path))
    return path


def png_header(path):
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    assert head[12:16] == b"IHDR"
    return struct.unpack(">II", head[16:24])


def test_picture_has_the_cell_aspect(tmp_path):
    gds = write_gds(tmp_path / "wv_probe.gds")
    out = tmp_path / "wv_probe.png"
    picture.draw(gds, out, width_px=400)
    assert png_header(out) == (400, round(400 * 3.78 / 1.92))
    assert [path.name for path in tmp_path.iterdir() if path.suffix == ".png"] == ["wv_probe.png"]


def test_command_line_draws(tmp_path):
    gds = write_gds(tmp_path / "wv_probe.gds")
    out = tmp_path / "sheet" / "wv_probe.png"
    assert picture.main([str(gds), str(out), "--width", "200"]) == 0
    assert png_header(out) == (200, round(200 * 3.78 / 1.92))


def test_missing_gds_fails(tmp_path):
    out = tmp_path / "none.png"
    with pytest.raises(picture.PictureError, match="no such GDS"):
        picture.draw(tmp_path / "none.gds", out)
    assert not out.exists()


def test_text_file_is_not_a_layout(tmp_path):
    gds = tmp_path / "notes.gds"
    gds.write_text("this is not a stream file\n")
    out = tmp_path / "notes.png"
    with pytest.raises(picture.PictureError, match="cannot be read"):
        picture.draw(gds, out)
    assert list(tmp_path.iterdir()) == [gds]


def test_two_top_cells_fail(tmp_path):
    gds = write_gds(tmp_path / "pair.gds", tops=("wv_left", "wv_right"))
    with pytest.raises(picture.PictureError, match="2 top cells"):
        picture.draw(gds, tmp_path / "pair.png")
    assert not (tmp_path / "pair.png").exists()


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    gds = write_gds(tmp_path / "wv_probe.gds")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(picture.PictureError, match="PDK_ROOT"):
        picture.draw(gds, tmp_path / "wv_probe.png")


def test_command_line_reports_one_line(tmp_path, capsys):
    assert picture.main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("picture: ") and error.count("\n") == 1


def test_gds_without_cells_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    db.Layout().write(str(gds))
    with pytest.raises(picture.PictureError, match="0 top cells"):
        picture.draw(gds, tmp_path / "empty.png")
