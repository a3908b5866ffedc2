import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import phase_sweep
from phase_sweep import Call, Corner, Edge, SweepError, Window, passing, read_errors, window

CASES = os.path.join(os.path.dirname(__file__), "cases")
VLS = phase_sweep.VLS

# the earlier half-nanosecond sweep, kept as synthetic cases of the window's walk
HALVES = sorted([step + 0.5 for step in range(20)] + [phase_sweep.FIXED_NS])


def sweep(case, corner):
    results, _ = read_errors(os.path.join(CASES, case), corner, VLS, HALVES)
    return results, window(passing(results, VLS, HALVES))


# coarse window

def test_known_window():
    results, found = sweep("phase_window.csv", "ss_hot")
    assert results[(0.35, 5.5)] == 64 and results[(0.60, 18.5)] == 63
    assert (found.early, found.late) == (6.5, 17.5)
    assert (found.early_fail, found.late_fail) == (5.5, 18.5)
    assert found.margin_early == pytest.approx(3.51)
    assert found.margin_late == pytest.approx(7.49)


def test_lopsided_window_keeps_its_edges_apart():
    _, found = sweep("phase_lopsided.csv", "ff_hot")
    assert found.early < found.fixed < found.late
    assert (found.early, found.late) == (2.5, 12.5)


def test_failure_at_start_bounds_the_late_edge_one_period_on():
    _, found = sweep("phase_fail_start.csv", "tt")
    assert (found.early_fail, found.early) == (3.5, 4.5)
    assert (found.late, found.late_fail) == (19.5, 20.5)


def test_failure_at_end_bounds_the_early_edge_one_period_back():
    _, found = sweep("phase_fail_end.csv", "tt")
    assert (found.early_fail, found.early) == (-0.5, 0.5)
    assert (found.late, found.late_fail) == (15.5, 16.5)


def test_absent_and_garbled_runs_count_as_failures():
    results, found = sweep("phase_holes.csv", "ss_cold")
    assert results[(0.60, 12.5)] is None
    assert results[(0.35, 6.5)] is None
    assert (found.early, found.late) == (7.5, 11.5)


@pytest.mark.parametrize("failing", [0.35, 0.60])
def test_either_vl_failing_fails_the_phase(failing):
    results = {(vl, phase): 0 for vl in VLS for phase in phase_sweep.PHASES_NS}
    results[(failing, 14.51)] = 1
    assert passing(results)[14.51] is False
    assert passing(results)[13.51] is True


def test_failing_fixed_phase_has_no_window():
    passed = {phase: phase != phase_sweep.FIXED_NS for phase in phase_sweep.PHASES_NS}
    assert window(passed) is None


def test_window_without_edge_raises():
    with pytest.raises(SweepError, match="no edge"):
        window({phase: True for phase in phase_sweep.PHASES_NS})


def test_sweep_points_cover_the_period_off_the_edges():
    phase_sweep.check_phases(phase_sweep.PHASES_NS)
    assert len(phase_sweep.PHASES_NS) == 21
    assert all(phase_sweep.off_edges(phase) for phase in phase_sweep.PHASES_NS)


@pytest.mark.parametrize("phases, message", [
    ([0.51 + step for step in range(20)] + [10.01, 10.0], "within 10 ps"),
    ([0.51 + step for step in range(20) if step != 7] + [10.01], "leaves part"),
    ([0.51 + step for step in range(20)], "fixed phase"),
])
def test_bad_sweep_points_raise(phases, message):
    with pytest.raises(SweepError, match=message):
        phase_sweep.check_phases(phases)


# reading the runs

def test_fine_values_are_read_at_their_own_settings():
    phases = [16.51, 17.51, 19.51, 18.51]
    results, netlists = read_errors(os.path.join(CASES, "phase_fine.csv"), "ss_cold", VLS, phases,
                                    phase_sweep.FINE)
    assert results[(0.35, 17.51)] == 32 and results[(0.60, 17.51)] == 0
    assert results[(0.60, 19.51)] == 64 and results[(0.35, 19.51)] == 0
    assert results[(0.35, 18.51)] is None
    assert netlists == {"configured"}


def test_unwrapped_phase_reads_its_run_one_period_on():
    results, _ = read_errors(os.path.join(CASES, "phase_fine.csv"), "ss_cold", VLS, [-0.49, -2.49],
                             phase_sweep.FINE)
    assert results[(0.60, -0.49)] == 64 and results[(0.35, -2.49)] == 32


def test_runs_at_another_step_raise():
    with pytest.raises(SweepError, match="not run at max_step=50p"):
        read_errors(os.path.join(CASES, "phase_coarse_step.csv"), "ss_cold", VLS, [16.51], phase_sweep.FINE)


def test_missing_file_fails_every_point(tmp_path):
    results, _ = read_errors(tmp_path / "values.csv", "tt", VLS, phase_sweep.PHASES_NS)
    assert len(results) == len(VLS) * len(phase_sweep.PHASES_NS)
    assert all(errors is None for errors in results.values())
    assert window(passing(results)) is None


@pytest.mark.parametrize("case, message", [
    ("phase_no_column.csv", "no row, where and value"),
    ("phase_garbled_where.csv", "unreadable point"),
    ("phase_fine_garbled.csv", "unreadable point"),
])
def test_garbled_file_raises(case, message):
    with pytest.raises(SweepError, match=message):
        read_errors(os.path.join(CASES, case), "ss_cold", VLS, [16.51, 10.01])


def test_wrong_corner_raises():
    with pytest.raises(SweepError, match="expected tt"):
        read_errors(os.path.join(CASES, "phase_window.csv"), "tt", VLS, HALVES)


def test_call_without_values_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(phase_sweep.subprocess, "run", lambda *args, **kwargs: type("Done", (), {"returncode": 2}))
    runner = phase_sweep.Runner(str(tmp_path))
    with pytest.raises(SweepError, match="no values.csv"):
        runner.errors("locate", "ss_cold", "locate_1", [16.51], phase_sweep.FINE, "abc1234")
    assert not os.path.exists(tmp_path / "ss_cold" / "locate_1.cmd")


def test_samples_are_read_from_each_run():
    counts = phase_sweep.read_samples(os.path.join(CASES, "phase_samples"), [2.41, 17.21], 4)
    assert counts[2.41] == [0, 0, 0, 0]
    # the nan and the absent fourth sample count as runs without a figure
    assert counts[17.21] == [0, 3, None, None]


def test_sample_beyond_the_count_raises():
    with pytest.raises(SweepError, match="outside the 3"):
        phase_sweep.read_samples(os.path.join(CASES, "phase_samples"), [2.41], 3)


# locating the edges

class FakeRunner(phase_sweep.Runner):
    """Answers each call from a known pass/fail function of stage, VL and phase."""

    def __init__(self, errors_at):
        super().__init__("unused")
        self.errors_at = errors_at

    def errors(self, stage, corner, name, phases, setting, commit, vls=VLS):
        self.calls.append(Call(stage, corner, name, len(phases) * len(vls), commit, False))
        return {(vl, phase): self.errors_at(stage, vl, phase) for vl in vls for phase in phases}, set()


def truth(early, late):
    """Errors outside (early, late), with the phase wrapped about the fixed one as the sweep unwraps it."""
    def errors_at(stage, vl, phase):
        return 0 if early < phase < late else 17
    return errors_at


def located(bracket_early, bracket_late, errors_at, bisect_limit=phase_sweep.BISECT_LIMIT):
    found = Window(bracket_early[1], bracket_late[0], bracket_early[0], bracket_late[1], phase_sweep.FIXED_NS)
    corner = Corner("ss_cold", {}, found, phase_sweep.edges_of(found))
    runner = FakeRunner(errors_at)
    phase_sweep.locate(runner, corner, "abc1234", bisect_limit)
    return {edge.side: edge for edge in corner.edges}, runner, corner


def test_bisection_locates_each_edge_to_a_tenth():
    edges, runner, _ = located((1.51, 2.51), (16.51, 17.51), truth(2.37, 17.27))
    assert (edges["early"].failing, edges["early"].passing) == (2.31, 2.41)
    assert (edges["late"].passing, edges["late"].failing) == (17.21, 17.31)
    assert all(edge.state == "located" and edge.moves == 0 for edge in edges.values())
    # one check round of four points, then at most four bisection rounds of two
    assert runner.runs("locate") <= 2 * (4 + 4 * 2)


@pytest.mark.parametrize("late", [16.52, 16.95, 17.05, 17.5])
def test_bisection_brackets_the_true_edge(late):
    edges, _, _ = located((1.51, 2.51), (16.51, 17.51), truth(2.37, late))
    edge = edges["late"]
    assert edge.state == "located"
    assert edge.passing < late < edge.failing
    assert edge.failing - edge.passing == pytest.approx(0.1)


def test_passing_end_that_fails_at_the_fine_step_moves_inward():
    edges, _, _ = located((1.51, 2.51), (16.51, 17.51), truth(2.37, 16.27))
    edge = edges["late"]
    assert edge.moves == 1
    assert (edge.passing, edge.failing) == (16.21, 16.31)


def test_failing_end_that_passes_at_the_fine_step_moves_outward():
    edges, _, _ = located((1.51, 2.51), (16.51, 17.51), truth(1.05, 18.05))
    assert edges["late"].moves == 1 and edges["early"].moves == 1
    assert (edges["late"].passing, edges["late"].failing) == (18.01, 18.11)
    assert (edges["early"].failing, edges["early"].passing) == (1.01, 1.11)


def test_widening_is_bounded():
    edge = phase_sweep.Edge("late", 16.51, 17.51)
    for _ in range(4):
        phase_sweep.settle(edge, {point: False for point in phase_sweep.wanted(edge)}, widen_limit=2)
    assert edge.state == "unresolved" and "passing end" in edge.note
    assert edge.moves == 2


def test_widening_stops_at_the_fixed_phase():
    edges, runner, _ = located((1.51, 2.51), (16.51, 17.51), truth(2.37, 9.9))
    edge = edges["late"]
    assert edge.state == "unresolved" and "passing end" in edge.note
    assert edge.passing == phase_sweep.FIXED_NS
    assert edges["early"].state == "located"


def test_stray_coarse_errors_widen_to_the_true_edge():
    edges, runner, _ = located((6.51, 7.51), (16.51, 17.51), truth(1.05, 17.27))
    edge = edges["early"]
    assert edge.state == "located" and edge.moves == 6
    assert (edge.failing, edge.passing) == (1.01, 1.11)
    # the six points beyond 6.51 go in one round: a check, a walk and four bisection rounds
    assert len(runner.calls) == 6
    assert (edge.failing, edge.passing) == (1.01, 1.11)


def test_passing_end_stops_at_the_fixed_phase():
    edge = Edge("late", 10.51, 11.51)
    phase_sweep.settle(edge, {10.51: False, 11.51: False})
    assert (edge.passing, edge.failing) == (phase_sweep.FIXED_NS, 10.51)
    phase_sweep.settle(edge, {phase_sweep.FIXED_NS: False})
    assert edge.state == "unresolved"


def test_bisection_is_bounded():
    edges, _, _ = located((1.51, 2.51), (16.51, 17.51), truth(2.37, 17.27), bisect_limit=1)
    edge = edges["late"]
    assert edge.state == "unresolved" and edge.steps == 1
    assert (edge.passing, edge.failing) == (17.01, 17.51)


def test_either_vl_failing_moves_the_edge():
    def errors_at(stage, vl, phase):
        return 0 if 2.37 < phase < (17.27 if vl == 0.35 else 17.07) else 5
    edges, _, _ = located((1.51, 2.51), (16.51, 17.51), errors_at)
    assert (edges["late"].passing, edges["late"].failing) == (17.01, 17.11)

    def swapped(stage, vl, phase):
        return errors_at(stage, 0.60 if vl == 0.35 else 0.35, phase)
    edges, _, _ = located((1.51, 2.51), (16.51, 17.51), swapped)
    assert (edges["late"].passing, edges["late"].failing) == (17.01, 17.11)


def test_early_edge_across_the_period_is_run_wrapped():
    edges, runner, corner = located((-0.49, 0.51), (16.51, 17.51), truth(0.22, 17.27))
    assert (edges["early"].failing, edges["early"].passing) == (0.21, 0.31)
    assert ("locate", -0.49, {0.35: 17, 0.60: 17}) in corner.fine


# confirmation

def confirmed_corner(at_confirm):
    def errors_at(stage, vl, phase):
        if stage == "confirm":
            return at_confirm(phase)
        return 0 if 2.37 < phase < 17.27 else 9
    edges, runner, corner = located((1.51, 2.51), (16.51, 17.51), errors_at)
    phase_sweep.confirm_edges(runner, corner, "abc1234")
    return corner, runner


def test_confirmation_that_agrees():
    corner, runner = confirmed_corner(lambda phase: 0 if 2.37 < phase < 17.27 else 9)
    assert all(phase_sweep.agreed(edge) for edge in corner.edges)
    assert runner.runs("confirm") == 4 * len(VLS)
    assert phase_sweep.shortfalls([corner]) == []


@pytest.mark.parametrize("at_confirm", [
    lambda phase: 0 if 2.37 < phase < 17.17 else 9,
    lambda phase: 0 if 2.37 < phase < 17.37 else 9,
])
def test_confirmation_that_disagrees_is_reported(at_confirm, tmp_path):
    corner, runner = confirmed_corner(at_confirm)
    sides = {edge.side: phase_sweep.agreed(edge) for edge in corner.edges}
    assert sides == {"early": True, "late": False}
    assert phase_sweep.shortfalls([corner]) == [("ss_cold", "a confirmation at 25 ps was not run or disagreed")]
    path = tmp_path / "phase_sweep.md"
    phase_sweep.write_table(path, [corner], runner, "make phase-sweep", "extracted", 12)
    text = path.read_text()
    assert "early agreed, late disagreed" in text
    assert "The target fails: ss_cold, a confirmation" in text


# margins

@pytest.mark.parametrize("early, late, short", [
    (2.37, 17.27, None),
    (7.37, 17.27, "early"),
    (2.37, 12.87, "late"),
])
def test_margin_under_three_nanoseconds_fails_either_side(early, late, short):
    bracket_early = (round(early - 0.86, 2), round(early + 0.14, 2))
    bracket_late = (round(late - 0.76, 2), round(late + 0.24, 2))

    def errors_at(stage, vl, phase):
        return 0 if early < phase < late else 9
    _, runner, corner = located(bracket_early, bracket_late, errors_at)
    phase_sweep.confirm_edges(runner, corner, "abc1234")
    found = phase_sweep.shortfalls([corner])
    if short is None:
        assert found == []
    else:
        assert len(found) == 1 and "under 3 ns" in found[0][1]
        margin_early, margin_late = phase_sweep.margins(corner)
        assert (margin_early < 3) == (short == "early") and (margin_late < 3) == (short == "late")


# mismatch samples

def test_sampled_edge_steps_inward():
    assert phase_sweep.sampled_edge(17.21, 1, []) == (None, 17.21)
    assert phase_sweep.sampled_edge(17.21, 1, [2]) == (None, 17.11)
    assert phase_sweep.sampled_edge(17.21, 1, [2, 1, 0]) == (17.01, None)
    assert phase_sweep.sampled_edge(2.41, -1, [1, 0]) == (2.51, None)
    assert phase_sweep.sampled_edge(2.41, -1, [0]) == (2.41, None)


def test_sampled_edge_gives_up_after_its_steps():
    assert phase_sweep.sampled_edge(17.21, 1, [1] * phase_sweep.INWARD_LIMIT) == (None, 16.91)
    assert phase_sweep.sampled_edge(17.21, 1, [1] * (phase_sweep.INWARD_LIMIT + 1)) == (None, None)


class SampleRunner(FakeRunner):
    """Writes each sampled call's post.log files, failing samples outside (early, late)."""

    def __init__(self, folder, failing):
        super().__init__(truth(2.37, 17.27))
        self.out, self.failing = folder, failing

    def run(self, stage, corner, name, phases, vls, setting, samples=None, commit=""):
        folder = os.path.join(self.out, corner, name)
        for phase in phases:
            for sample in range(1, samples + 1):
                run = os.path.join(folder, "spec", "link", f"tt_clk_rx_phase_{phase:g}n_vl_0.35_sample_{sample}")
                os.makedirs(run)
                with open(os.path.join(run, "post.log"), "w") as handle:
                    handle.write(f"errors = {self.failing(phase, sample)}\n")
        self.calls.append(Call(stage, corner, folder, len(phases) * (1 + samples), commit, False))
        return folder


@pytest.mark.parametrize("slow_sample", [1, 4])
def test_sampled_window_steps_inward_where_a_sample_fails(tmp_path, slow_sample):
    edges, _, corner = located((1.51, 2.51), (16.51, 17.51), truth(2.37, 17.27))
    corner.name = "tt"

    def failing(phase, sample):
        return 2 if sample == slow_sample and phase > 17.05 else 0
    runner = SampleRunner(str(tmp_path), failing)
    sampled = phase_sweep.sample_edges(runner, corner, "abc1234", 4)
    assert sampled["early"] == (2.41, [(2.41, 0)])
    assert sampled["late"] == (17.01, [(17.21, 1), (17.11, 1), (17.01, 0)])
    # each call makes one plain run beside the samples at each point
    assert runner.runs("samples") == 2 * 5 + 5 + 5
    assert phase_sweep.shortfalls([], sampled, "tt") == []


def test_sampled_window_not_found_fails(tmp_path):
    _, _, corner = located((1.51, 2.51), (16.51, 17.51), truth(2.37, 17.27))
    runner = SampleRunner(str(tmp_path), lambda phase, sample: 1 if phase < 5 else 0)
    sampled = phase_sweep.sample_edges(runner, corner, "abc1234", 2)
    assert sampled["early"][0] is None
    assert len(sampled["early"][1]) == phase_sweep.INWARD_LIMIT + 1
    assert phase_sweep.shortfalls([], sampled, "tt") == [("tt", "the sampled window was not found")]


# the table

def test_table_names_its_runs_and_keeps_the_errors_layout(tmp_path):
    corner, runner = confirmed_corner(lambda phase: 0 if 2.37 < phase < 17.27 else 9)
    results, _ = read_errors(os.path.join(CASES, "phase_holes.csv"), "ss_cold", VLS, HALVES)
    corner.coarse = results
    path = tmp_path / "phase_sweep.md"
    phase_sweep.write_table(path, [corner], runner, "make phase-sweep", "extracted layout of ellsi_rx_core", 40)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("Generated by scripts/phase_sweep.py (`make phase-sweep`) from runs at abc1234")
    assert "extracted layout" in lines[0]
    row = next(line for line in lines if line.startswith("| ss_cold | 2.51 to 16.51 |"))
    assert "| 2.41 / 2.31 | 17.21 / 17.31 | 7.60 | 7.20 | early agreed, late agreed | yes |" in row
    assert "| 12.5 | 0 | - |" in lines
    assert "| 6.5 | - | 0 |" in lines
    assert "| confirm | 25 ps | off | 8 | 0 |" in lines


def test_table_reports_a_failing_fixed_phase(tmp_path):
    corner = Corner("ff_hot", {(vl, phase): 64 for vl in VLS for phase in HALVES})
    path = tmp_path / "phase_sweep.md"
    phase_sweep.write_table(path, [corner], FakeRunner(truth(0, 0)), "make phase-sweep", "extracted", 0)
    text = path.read_text()
    assert "| ff_hot | fixed phase fails |" in text
    assert "The target fails: ff_hot, fixed phase fails." in text


def test_run_bound_of_the_whole_sweep():
    bound = phase_sweep.run_bound(phase_sweep.CORNERS, phase_sweep.PHASES_NS, {"locate", "confirm", "samples"})
    assert bound["coarse"] == 4 * 21 * 2
    assert bound["locate"] == 4 * 2 * (2 + phase_sweep.WIDEN_LIMIT + phase_sweep.BISECT_LIMIT) * 2
    assert bound["confirm"] == 4 * 4 * 2
    assert bound["samples"] == 2 * (phase_sweep.INWARD_LIMIT + 1) * 21


def test_fine_run_without_a_figure_leaves_the_edge_undecided():
    def errors_at(stage, vl, phase):
        if phase == 16.51 and vl == 0.60:
            return None
        return 0 if 2.37 < phase < 17.27 else 9
    edges, runner, _ = located((1.51, 2.51), (16.51, 17.51), errors_at)
    assert edges["late"].state == "unresolved" and edges["late"].note == "no figure at 16.51 ns"
    assert edges["late"].moves == 0 and edges["late"].passing == 16.51
    assert edges["early"].state == "located"


def test_sample_without_a_figure_stops_the_edge(tmp_path):
    _, _, corner = located((1.51, 2.51), (16.51, 17.51), truth(2.37, 17.27))
    runner = SampleRunner(str(tmp_path), lambda phase, sample: "nan" if phase > 17 and sample == 2 else 0)
    sampled = phase_sweep.sample_edges(runner, corner, "abc1234", 2)
    assert sampled["late"] == (None, [(17.21, 1)])
    assert sampled["early"] == (2.41, [(2.41, 0)])


def test_reuse_ignores_only_the_job_count():
    command = "signoff sim signoff/ellsi.toml link --corner tt --at vl=0.35,0.60 -j 2 --out build/phase/tt/coarse"
    assert phase_sweep.same_call(command, command.replace("-j 2", "-j 8"))
    assert not phase_sweep.same_call(command, command.replace("--corner tt", "--corner ss_cold"))
    assert not phase_sweep.same_call(command, command.replace("vl=0.35,0.60", "vl=0.35"))
