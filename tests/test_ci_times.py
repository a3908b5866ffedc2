import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import ci_times  # noqa: E402
from ci_times import TimesError  # noqa: E402

START = 1_700_000_000


def written(path, seconds):
    """A file at path whose time is seconds after START."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("x\n")
    os.utime(path, (START + seconds, START + seconds))


def run_folder(root, runs, faults=None, checks=None):
    """A signoff run with each bench's runs as (start, end) pairs in seconds."""
    for bench, spans in runs.items():
        for index, (start, end) in enumerate(spans):
            written(str(root / "spec" / bench / f"tt_{index}" / "run.log.cmd"), start)
            written(str(root / "spec" / bench / f"tt_{index}" / "deck" / "run.log"), end)
    for fault, (start, end) in (faults or {}).items():
        written(str(root / "faults" / fault / "patch.log"), start)
        written(str(root / "faults" / fault / "run" / "spec" / "link" / "run.log"), end)
    report = {"checks": {name: {"seconds": value} for name, value in (checks or {"spec": 90.0}).items()}}
    (root / "report.json").write_text(json.dumps(report))
    return str(root)


def test_known_bench_times(tmp_path):
    run = run_folder(tmp_path / "ellsi", {"offset": [(0, 30), (10, 70)], "link": [(5, 125)]})
    assert ci_times.bench_times(run) == {"offset": [30.0, 60.0], "link": [120.0]}


def test_known_fault_time(tmp_path):
    run = run_folder(tmp_path / "ellsi", {"link": [(0, 10)]}, faults={"pins": (100, 400)})
    assert ci_times.fault_times(run) == {"pins": 300.0}


def test_table_totals(tmp_path):
    run = run_folder(tmp_path / "ellsi", {"offset": [(0, 30), (10, 70)], "link": [(5, 125)]},
                     faults={"pins": (100, 400)}, checks={"spec": 125.0, "faults": 300.0})
    lines = ci_times.table("ellsi", ci_times.bench_times(run), ci_times.fault_times(run),
                           ci_times.check_seconds(run))
    assert lines[0] == "ellsi: spec 125 s, faults 300 s"
    assert "| offset | 2 | 45 (30 to 60) | 1.5 |" in lines
    assert "| link | 1 | 120 (120 to 120) | 2.0 |" in lines
    assert "| fault pins | 1 | 300 (300 to 300) | 5.0 |" in lines
    assert lines[-1] == "| all | 4 | | 8.5 |"


@pytest.mark.parametrize("first, second", [((0, 30), (10, 70)), ((10, 70), (0, 30))])
def test_least_and_most_in_either_order(tmp_path, first, second):
    run = run_folder(tmp_path / "ellsi", {"offset": [first, second]})
    lines = ci_times.table("ellsi", ci_times.bench_times(run), {}, ci_times.check_seconds(run))
    assert "| offset | 2 | 45 (30 to 60) | 1.5 |" in lines


def test_missing_run_fails(tmp_path):
    with pytest.raises(TimesError, match="cannot read"):
        ci_times.bench_times(str(tmp_path / "none"))


def test_empty_run_folder_fails(tmp_path):
    run = run_folder(tmp_path / "ellsi", {"link": [(0, 10)]})
    os.makedirs(os.path.join(run, "spec", "link", "tt_9"))
    with pytest.raises(TimesError, match="holds no file"):
        ci_times.bench_times(run)


def test_bench_without_runs_fails(tmp_path):
    run = run_folder(tmp_path / "ellsi", {"link": [(0, 10)]})
    os.makedirs(os.path.join(run, "spec", "offset"))
    with pytest.raises(TimesError, match="no run of offset"):
        ci_times.bench_times(run)


def test_garbled_report_fails(tmp_path):
    run = run_folder(tmp_path / "ellsi", {"link": [(0, 10)]})
    with open(os.path.join(run, "report.json"), "w") as handle:
        handle.write('{"checks": {"spec": {"status": "pass"}}}')
    with pytest.raises(TimesError, match="no seconds"):
        ci_times.check_seconds(run)


def test_report_without_spec_check_fails(tmp_path):
    run = run_folder(tmp_path / "ellsi", {"link": [(0, 10)]}, checks={"faults": 3.0})
    with pytest.raises(TimesError, match="no spec check"):
        ci_times.table("ellsi", ci_times.bench_times(run), {}, ci_times.check_seconds(run))


def test_main_prints_each_configuration(tmp_path, capsys):
    first = run_folder(tmp_path / "ellsi", {"link": [(0, 10)]})
    second = run_folder(tmp_path / "ellsi_core", {"decide": [(0, 4)]})
    ci_times.main([first, second])
    printed = capsys.readouterr().out
    assert "ellsi: spec 90 s" in printed and "| decide | 1 | 4 (4 to 4) | 0.1 |" in printed
