# ----------------------------------------------------------------
# test_waves.py
# Crossing finder and table reader
# ----------------------------------------------------------------
import numpy as np
import pytest

from conftest import write_table
from rangegate.waves import WaveError, crossings, read_table


def test_crossing_times_and_directions():
    time = np.array([0, 1, 2, 3, 4.0])
    value = np.array([0, 1, 1, 0, 0.0])
    assert crossings(time, value, 0.5, "rise") == pytest.approx([0.5])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([2.5])
    assert crossings(time, value, 0.25, "fall") == pytest.approx([2.75])


def test_bad_edge_name():
    with pytest.raises(WaveError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_table_round_trip(tmp_path):
    path = tmp_path / "wave.dat"
    write_table(path, ["time", "v(out)"], [np.array([0, 1e-9, 2e-9]), np.array([0, 0.6, 1.2])])
    table = read_table(path)
    assert table["v(out)"][2] == pytest.approx(1.2)


def test_missing_file(tmp_path):
    with pytest.raises(WaveError, match="no such"):
        read_table(tmp_path / "absent.dat")


@pytest.mark.parametrize("text, message", [
    ("0 1\n1 2\n2 3\n", "header"),
    ("time v(a)\n0 1\n1\n2 3\n", "fields"),
    ("time v(a)\n0 1\n1 x\n2 3\n", "not a number"),
    ("time v(a)\n0 1\n2 2\n1 3\n", "backwards"),
    ("time v(a)\n0 1\n", "fewer"),
])
def test_garbled_tables(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(WaveError, match=message):
        read_table(path)
