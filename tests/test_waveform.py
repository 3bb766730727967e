# ---------------------------------------------------------------------------
# test_waveform.py  ngspice data file reading
# ---------------------------------------------------------------------------
import pytest

from pelta.waveform import read_wrdata


def test_columns_pair_with_their_scale(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" 0 1.5 0 -2\n 1e-6 1.25 1e-6 -3\n")
    scale, (first, second) = read_wrdata(path, 2)
    assert list(scale) == [0, 1e-6]
    assert list(first) == [1.5, 1.25] and list(second) == [-2, -3]


@pytest.mark.parametrize("text", [
    "0 1 0\n1 2 1\n",
    "0 1 0 2\n1 x 1 3\n",
    "0 1 0 2\n1 2 1.5 3\n",
    "0 1 0 2\n",
    "0 1 0 2\n1 nan 1 3\n",
    "",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such data file"):
        read_wrdata(tmp_path / "absent.dat", 1)
