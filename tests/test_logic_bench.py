import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))

from logic_bench import BenchError, read_failures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_known_count():
    assert read_failures(case("logic_bench_output.txt")) == 3


def test_zero_is_read_as_zero():
    assert read_failures("good link  expected err 0  seen err 0  ok\nfailures = 0\n") == 0


@pytest.mark.parametrize("name", ["logic_no_count.txt", "logic_garbled_count.txt",
                                  "logic_two_counts.txt"])
def test_unreadable_output_fails(name):
    with pytest.raises(BenchError):
        read_failures(case(name))


def test_empty_output_fails():
    with pytest.raises(BenchError):
        read_failures("")
