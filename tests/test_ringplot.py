import pytest

from nemil import ringplot

HEADER = "band,coarse,fine,f_mhz\n"
ROWS = ("0,0,0,590.2\n0,63,127,804.4\n0,0,64,597.9\n0,32,64,709.5\n0,63,64,799.4\n"
        "1,0,64,509.7\n1,32,64,606.5\n1,63,64,683.1\n")


def write(tmp_path, text):
    path = tmp_path / "ring_tuning.csv"
    path.write_text(text)
    return path


def test_reads_every_row(tmp_path):
    table = ringplot.read_tuning(write(tmp_path, HEADER + ROWS))
    assert table.size == 8
    assert table["f_mhz"][1] == pytest.approx(804.4)


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(FileNotFoundError):
        ringplot.read_tuning(tmp_path / "none.csv")


def test_missing_column_is_an_error(tmp_path):
    with pytest.raises(ValueError, match="header"):
        ringplot.read_tuning(write(tmp_path, "band,coarse,f_mhz\n0,0,590\n"))


def test_nan_frequency_is_an_error(tmp_path):
    with pytest.raises(ValueError):
        ringplot.read_tuning(write(tmp_path, HEADER + "0,0,64,nan\n"))


def test_no_mid_fine_rows_is_an_error(tmp_path):
    table = ringplot.read_tuning(write(tmp_path, HEADER + "0,0,0,590.2\n0,63,127,804.4\n"))
    with pytest.raises(ValueError, match="fine"):
        ringplot.plot_tuning(table, tmp_path / "ring.png")


def test_main_writes_png(tmp_path):
    png = tmp_path / "ring.png"
    assert ringplot.main([str(write(tmp_path, HEADER + ROWS)), str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_main_fails_on_bad_table(tmp_path, capsys):
    assert ringplot.main([str(write(tmp_path, "nothing\n")), str(tmp_path / "ring.png")]) == 1
    assert "ringplot:" in capsys.readouterr().err
