import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_plots
from datasheet_plots import PlotError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ENERGY = os.path.join(CASES, "datasheet_energy")
OFFSET = os.path.join(CASES, "datasheet_offset")


def copy(case, tmp_path):
    target = tmp_path / os.path.basename(case)
    if os.path.isdir(case):
        shutil.copytree(case, target)
    else:
        shutil.copy(case, target)
    return target


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# energy against VL

def test_energy_points_at_tt():
    points = datasheet_plots.energy_points(ENERGY)
    assert points == [(0.3, 400.5, 3), (0.35, 420.25, 0), (0.4, 450.0, 0), (0.5, 500.75, 0), (0.6, 560.0, 0)]


def test_energy_bench_error_row_counts(tmp_path):
    run = copy(ENERGY, tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("errors_typical,tt vl=0.3,3.0", "energy_errors,tt vl=0.3,3.0"))
    assert datasheet_plots.energy_points(str(run))[0] == (0.3, 400.5, 3)
    values.write_text(values.read_text().replace("energy_errors,tt vl=0.3,3.0", "energy_errors,tt vl=0.3,2.0"))
    with pytest.raises(PlotError, match="disagree"):
        datasheet_plots.energy_points(str(run))


def test_other_corners_are_left_out():
    assert all(errors == 0 for vl, _, errors in datasheet_plots.energy_points(ENERGY) if vl == 0.35)


@pytest.mark.parametrize("points", [
    [(0.30, 400.0, 3), (0.35, 420.0, 0), (0.40, 450.0, 0)],
    [(0.40, 450.0, 0), (0.35, 420.0, 0), (0.30, 400.0, 3)],
])
def test_lowest_clean_vl_in_either_order(points):
    assert datasheet_plots.lowest_clean_vl(points) == 0.35


def test_errors_above_a_clean_vl_move_it_up():
    points = [(0.30, 400.0, 0), (0.35, 420.0, 0), (0.50, 480.0, 1), (0.60, 560.0, 0)]
    assert datasheet_plots.lowest_clean_vl(points) == 0.60


def test_no_clean_vl():
    assert datasheet_plots.lowest_clean_vl([(0.30, 400.0, 0), (0.60, 560.0, 2)]) is None


def test_missing_energy_run_fails(tmp_path):
    with pytest.raises(PlotError, match="cannot read"):
        datasheet_plots.energy_points(str(tmp_path))


@pytest.mark.parametrize("old, new, message", [
    ("tt vl=0.4,450.0", "tt vl=0.4,abc", "not a number"),
    ("tt vl=0.4,450.0", "tt vl=0.4,nan", "no figure"),
    ("tt vl=0.5,0.0,bits,schematic\nerrors,tt vl=0.6", "tt vl=0.5,1.0,bits,schematic\nerrors,tt vl=0.6",
     "disagree"),
    ("errors,tt vl=0.35,0.0", "errors,tt vl=0.35,0.5", "not a count"),
    ("tt vl=0.4,450.0,fJ,schematic", "tt vl=0.4,450.0,fJ", "number of fields"),
    ("energy_per_bit,tt vl=0.6", "energy_per_bit,tt vl0.6", "unreadable point"),
    ("row,where,value", "row,place,value", "no row, where and value"),
])
def test_garbled_energy_run_fails(tmp_path, old, new, message):
    run = copy(ENERGY, tmp_path)
    rewrite(run / "spec" / "values.csv", old, new)
    with pytest.raises(PlotError, match=message):
        datasheet_plots.energy_points(str(run))


def test_energy_without_error_count_fails(tmp_path):
    run = copy(ENERGY, tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not (line.startswith("errors") and "vl=0.5," in line)))
    with pytest.raises(PlotError, match="no error count at VL 0.5 V"):
        datasheet_plots.energy_points(str(run))


def test_run_without_energy_fails(tmp_path):
    run = copy(OFFSET, tmp_path)
    with pytest.raises(PlotError, match="no energy_per_bit"):
        datasheet_plots.energy_points(str(run))


# offset

def test_offset_samples_in_sample_order():
    corner, samples = datasheet_plots.offset_samples(OFFSET)
    assert corner == "tt"
    assert samples == [1.0, -15.0, -5.0, -9.0]


def test_known_mean_and_sigma():
    mean, sigma = datasheet_plots.mean_and_sigma([1.0, -15.0, -5.0, -9.0])
    assert mean == pytest.approx(-7.0, abs=1e-9)
    assert sigma == pytest.approx((136 / 3) ** 0.5, abs=1e-9)


def test_one_sample_gives_no_sigma():
    with pytest.raises(PlotError, match="no sigma"):
        datasheet_plots.mean_and_sigma([3.0])


def test_missing_offset_run_fails(tmp_path):
    with pytest.raises(PlotError, match="cannot read"):
        datasheet_plots.offset_samples(str(tmp_path))


def test_missing_sample_fails(tmp_path):
    run = copy(OFFSET, tmp_path)
    shutil.rmtree(run / "spec" / "offset" / "tt_sample_3")
    with pytest.raises(PlotError, match="holds 3 samples at tt, values.csv counts 4"):
        datasheet_plots.offset_samples(str(run))


def test_missing_sample_log_fails(tmp_path):
    run = copy(OFFSET, tmp_path)
    os.remove(run / "spec" / "offset" / "tt_sample_2" / "post.log")
    with pytest.raises(PlotError, match="cannot read"):
        datasheet_plots.offset_samples(str(run))


@pytest.mark.parametrize("text, message", [
    ("offset_mv = abc\n", "not a number"),
    ("offset: dout never changed on the ramp up\n", "0 times"),
    ("offset_mv = 1.0\noffset_mv = 2.0\n", "2 times"),
])
def test_garbled_sample_fails(tmp_path, text, message):
    run = copy(OFFSET, tmp_path)
    (run / "spec" / "offset" / "tt_sample_4" / "post.log").write_text(text)
    with pytest.raises(PlotError, match=message):
        datasheet_plots.offset_samples(str(run))


def test_run_without_offset_row_fails(tmp_path):
    run = copy(ENERGY, tmp_path)
    with pytest.raises(PlotError, match="0 offset_sigma rows"):
        datasheet_plots.offset_samples(str(run))


def test_unreadable_sample_count_fails(tmp_path):
    run = copy(OFFSET, tmp_path)
    rewrite(run / "spec" / "values.csv", "sigma of 4 samples", "sigma of four samples")
    with pytest.raises(PlotError, match="unreadable offset_sigma point"):
        datasheet_plots.offset_samples(str(run))


# every input is read before a plot is written

def test_bad_input_writes_no_plot(tmp_path):
    with pytest.raises(PlotError):
        datasheet_plots.main(["--energy", ENERGY, "--offset", str(tmp_path / "none"),
                              "--out", str(tmp_path / "plots"), "--source", "make datasheet-plots at 0000000"])
    assert not (tmp_path / "plots").exists()
