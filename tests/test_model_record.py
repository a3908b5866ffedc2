import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_record  # noqa: E402


def test_offsets_repeat_with_the_seed():
    first = model_record.part_offsets(-8.0)
    assert first == model_record.part_offsets(-8.0)
    assert len(first) == model_record.PARTS
    shifted = model_record.part_offsets(2.0)
    assert [b - a for a, b in zip(first, shifted)] == pytest.approx([10.0] * len(first))


def test_offsets_have_the_sigma():
    draws = model_record.part_offsets(0.0, parts=4000, sigma_mv=12.0)
    mean = sum(draws) / len(draws)
    sigma = (sum((d - mean) ** 2 for d in draws) / (len(draws) - 1)) ** 0.5
    assert abs(mean) < 1.0
    assert sigma == pytest.approx(12.0, rel=0.05)


@pytest.mark.parametrize("parts", [
    [(-5.0, 0, 150.0), (20.0, 3, -12.5), (-30.0, 0, 90.0)],
    [(-30.0, 0, 90.0), (20.0, 3, -12.5), (-5.0, 0, 150.0)],
])
def test_summary_takes_the_worst_in_either_order(parts):
    found = model_record.summarize(parts, systematic_mv=-8.0)
    assert found == {"errors": 3, "failing": 1, "margin_mv": -12.5, "worst_offset_mv": pytest.approx(28.0)}


def test_summary_of_nothing_fails():
    with pytest.raises(model_record.model.BenchError):
        model_record.summarize([], systematic_mv=0.0)
