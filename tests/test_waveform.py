import pytest

from waveform import WaveError, crossings, integral, largest_move, read_table, value_at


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


def test_largest_move_keeps_its_sign_and_is_read_from_the_edge():
    time = [0, 1, 2, 3, 4, 5, 6]
    values = [1, 1, 3, 1, 1, -2, 1]
    # after edge 1 the window (1, 2] holds 3, a move of +2 from the value 1 at the edge
    assert largest_move(time, values, [1], 1) == pytest.approx(2)
    # after edge 4 the window (4, 6] holds -2 and 1: the move is -3, the larger
    assert largest_move(time, values, [4], 2) == pytest.approx(-3)
    # edge 1.5 sits on the way up at 2, and the window (1.5, 2.5] holds 3, one above it
    assert largest_move(time, values, [1.5], 1) == pytest.approx(1)


def test_largest_move_takes_the_larger_in_either_order():
    time = [0, 1, 2, 3, 4, 5, 6]
    values = [1, 1, 3, 1, 1, -2, 1]
    assert largest_move(time, values, [1, 4], 1.5) == pytest.approx(-3)
    assert largest_move(time, values, [4, 1], 1.5) == pytest.approx(-3)


def test_largest_move_leaves_out_the_edge_itself_and_has_none_without_samples():
    time = [0, 1, 2, 3]
    values = [0, 5, 0, 0]
    # the window opens just after the edge: the sample at t = 1 is the edge's own value
    assert largest_move(time, values, [1], 0.5) is None
    assert largest_move(time, values, [1], 1) == pytest.approx(-5)
    assert largest_move(time, values, [], 1) is None
