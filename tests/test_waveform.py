import pytest

from waveform import WaveError, crossings, integral, read_table, value_at


def write(path, text):
    path.write_text(text)
    return path


def test_repeated_time_keeps_the_later_point(tmp_path):
    table = read_table(write(tmp_path / "t.txt", "time v(a)\n0 0\n1e-9 1\n1e-9 2\n2e-9 3\n"), ["v(a)"])
    assert table["time"] == [0, 1e-9, 2e-9]
    assert table["v(a)"] == [0, 2, 3]


def test_backwards_time_fails(tmp_path):
    with pytest.raises(WaveError, match="backwards"):
        read_table(write(tmp_path / "t.txt", "time v(a)\n0 0\n2e-9 1\n1e-9 2\n"), ["v(a)"])


def test_empty_and_single_point_fail(tmp_path):
    with pytest.raises(WaveError, match="empty"):
        read_table(write(tmp_path / "t.txt", ""), ["v(a)"])
    with pytest.raises(WaveError, match="fewer than two"):
        read_table(write(tmp_path / "u.txt", "time v(a)\n0 0\n"), ["v(a)"])


def test_infinite_value_fails(tmp_path):
    with pytest.raises(WaveError, match="not finite"):
        read_table(write(tmp_path / "t.txt", "time v(a)\n0 0\n1e-9 inf\n"), ["v(a)"])


def test_value_at_interpolates_and_refuses_outside():
    assert value_at([0, 1, 3], [0, 2, 6], 2) == pytest.approx(4)
    with pytest.raises(WaveError):
        value_at([0, 1], [0, 1], 1.5)


def test_crossings_by_direction():
    time = [0, 1, 2, 3, 4]
    values = [0, 2, 0, 2, 0]
    assert crossings(time, values, 1, rising=True) == pytest.approx([0.5, 2.5])
    assert crossings(time, values, 1, rising=False) == pytest.approx([1.5, 3.5])


def test_integral_of_a_ramp():
    assert integral([0, 2], [0, 4], 0, 2) == pytest.approx(4)
    assert integral([0, 2], [0, 4], 1, 2) == pytest.approx(3)
    with pytest.raises(WaveError):
        integral([0, 2], [0, 4], 1, 3)
