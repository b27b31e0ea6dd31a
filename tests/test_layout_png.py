# Layout picture script

import klayout.db as db

from lna import layout_png


def test_missing_gds_fails(tmp_path, capsys):
    status = layout_png.main(["absent", "--layout-dir", str(tmp_path), "--out-dir", str(tmp_path)])
    message = capsys.readouterr().err
    print(message.strip())
    assert status == 1
    assert "absent.gds is missing" in message
    assert not (tmp_path / "layout_absent.png").exists()


def test_tiny_gds_renders(tmp_path, capsys):
    # Draw a 4 x 2 um cell with poly under metal1
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tiny")
    cell.shapes(layout.layer(66, 20)).insert(db.DBox(0, 0, 4, 1))
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0.5, 4, 2))
    layout.write(str(tmp_path / "tiny.gds"))

    status = layout_png.main(["tiny", "--layout-dir", str(tmp_path), "--out-dir", str(tmp_path)])
    output = capsys.readouterr().out
    print(output.strip())
    picture = tmp_path / "layout_tiny.png"
    assert status == 0
    assert "tiny 4.00 x 2.00 um, 8.0 um2" in output
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < 150_000
