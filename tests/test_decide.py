import os

import pytest

import decide
import synthetic
from waveform import WaveError, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
PERIOD = 20e-9
FIRST = 20e-9
EDGE = 100e-12
START = 1e-9
RISE = 0.5e-9
DELAY = START + 0.9 * RISE


def table(vl=0.35, counted=10, slow=None, flip=(), drive=0.06, signs=None, stuck=None, bumps=None):
    """Edge 0 below VL/2, then decisions alternating from above. dout ramps over RISE from
    START after each edge, so it reaches 90% (or 10%) DELAY after the edge. slow maps a decision
    to a longer start, flip lists decisions that go the wrong way, stuck holds dout there.
    bumps maps a decision to (delay, height): the line rises by height that long after its
    edge and is back 0.4 ns later."""
    slow = slow or {}
    signs = signs or [0] + [index % 2 for index in range(1, counted + 1)]
    edges = [FIRST + k * PERIOD for k in range(len(signs))]
    end = edges[-1] + PERIOD

    clock, line, dout = [(0.0, 0.0)], [(0.0, vl / 2 + (drive if signs[0] else -drive))], [(0.0, 0.0)]
    state = 0
    for index, (edge, sign) in enumerate(zip(edges, signs)):
        fall = edge + PERIOD / 2
        clock += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
        level = vl / 2 + (drive if sign else -drive)
        line += [(edge - PERIOD / 2 + 0.5e-9, level), (fall, level)]
        new = sign ^ (index in flip)
        start = edge + slow.get(index, START)
        if stuck is not None and index > stuck:
            continue
        if stuck == index:
            dout += [(start, state * VDD), (start + RISE, VDD / 2)]
            continue
        dout += [(start, state * VDD), (start + RISE, new * VDD)]
        state = new
    for index, (delay, height) in (bumps or {}).items():
        edge = edges[index]
        base = vl / 2 + (drive if signs[index] else -drive)
        line += [(edge + delay - 0.2e-9, base), (edge + delay, base + height), (edge + delay + 0.2e-9, base)]
    line.sort()
    waves = {"v(clk_rx)": clock, "v(line)": line, "v(dout)": dout}
    return synthetic.tabulate(waves, end, {"v(vl)": vl, "v(vdd)": VDD})


def write(columns, path):
    synthetic.write(columns, decide.COLUMNS, path)


def test_clean_run():
    wrong, delay, vl = decide.run(table())
    assert wrong == 0
    assert delay == pytest.approx(DELAY, abs=1e-12)
    assert vl == 0.35


@pytest.mark.parametrize("index", [3, 4])
def test_slowest_decision_sets_the_delay(index):
    wrong, delay, _ = decide.run(table(slow={index: 3e-9}))
    assert wrong == 0
    assert delay == pytest.approx(3e-9 + 0.9 * RISE, abs=1e-12)


def test_falling_delay_is_taken_at_ten_percent():
    _, delay, _ = decide.run(table(slow={4: 3e-9}, counted=10))
    assert delay != pytest.approx(3e-9 + 0.1 * RISE, abs=1e-11)
    assert delay == pytest.approx(3e-9 + 0.9 * RISE, abs=1e-12)


@pytest.mark.parametrize("index", [3, 4])
def test_wrong_decision_of_either_sign(index):
    wrong, delay, _ = decide.run(table(flip={index}))
    assert wrong == 1
    assert delay == pytest.approx(PERIOD / 2, abs=1e-12)


def test_preamble_is_not_counted():
    assert decide.run(table(flip={0}))[0] == 0


def test_undecided_output_is_wrong():
    wrong, delay, _ = decide.run(table(stuck=5))
    assert wrong == 6
    assert delay == pytest.approx(PERIOD / 2, abs=1e-12)


def test_decision_after_the_half_cycle_is_wrong():
    wrong, delay, _ = decide.run(table(slow={6: 11e-9}))
    assert wrong == 1
    assert delay == pytest.approx(PERIOD / 2, abs=1e-12)


@pytest.mark.parametrize("first, second, expected", [
    ((0, 1.2e-9, 0.35), (0, 2.5e-9, 0.6), (0, 2.5e-9, 0.6)),
    ((0, 2.5e-9, 0.6), (0, 1.2e-9, 0.35), (0, 2.5e-9, 0.6)),
    ((1, 3.1e-9, 0.35), (2, 1.4e-9, 0.6), (3, 3.1e-9, 0.35)),
    ((2, 1.4e-9, 0.6), (1, 3.1e-9, 0.35), (3, 3.1e-9, 0.35)),
])
def test_combine_takes_the_worst_in_either_order(first, second, expected):
    assert decide.combine([first, second]) == expected


def test_stimulus_that_does_not_alternate_fails():
    with pytest.raises(WaveError, match="follows one of the same sign"):
        decide.run(table(signs=[0, 1, 0, 0, 1, 0, 1, 0, 1, 0, 1]))


def test_too_few_decisions_fail():
    with pytest.raises(WaveError, match="fewer than 4"):
        decide.run(table(counted=6))


def test_small_input_fails():
    with pytest.raises(WaveError, match="from VL/2"):
        decide.run(table(drive=0.02))


def test_missing_preamble_fails():
    with pytest.raises(WaveError, match="preamble"):
        decide.run(table(signs=[1] + [index % 2 == 0 for index in range(1, 11)]))


@pytest.mark.parametrize("slow_first, worst_vl", [(True, 0.35), (False, 0.60)])
def test_main_reports_the_longer_run(tmp_path, capsys, slow_first, worst_vl):
    write(table(vl=0.35, slow={5: 2e-9} if slow_first else None), tmp_path / "decide.txt")
    write(table(vl=0.6, slow=None if slow_first else {6: 2.6e-9}), tmp_path / "decide_vl060.txt")
    decide.main(str(tmp_path))
    printed = capsys.readouterr()
    expected = (2e-9 if slow_first else 2.6e-9) + 0.9 * RISE
    assert printed.out == f"wrong = 0\ndelay_ns = {expected * 1e9:.3f}\nkick_mv = 0.00\n"
    assert f"VL {worst_vl:.2f} V" in printed.err


def test_flat_line_has_no_kick():
    assert decide.kick(table()) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("height", [0.006, 0.012])
def test_kick_is_the_rise_after_the_edge(height):
    assert decide.kick(table(bumps={4: (1e-9, height)})) == pytest.approx(height, abs=1e-6)


def test_largest_kick_is_taken_in_either_order():
    assert decide.kick(table(bumps={3: (1e-9, 0.02), 6: (1e-9, 0.008)})) == pytest.approx(0.02, abs=1e-6)
    assert decide.kick(table(bumps={3: (1e-9, 0.008), 6: (1e-9, 0.02)})) == pytest.approx(0.02, abs=1e-6)


def test_rise_after_the_window_is_not_a_kick():
    assert decide.kick(table(bumps={4: (4e-9, 0.02)})) == pytest.approx(0.0, abs=1e-9)


def test_dip_is_not_a_kick():
    assert decide.kick(table(bumps={4: (1e-9, -0.02)})) == pytest.approx(0.0, abs=1e-9)


def test_no_clock_edge_fails():
    flat = table()
    flat["v(clk_rx)"] = [0.0] * len(flat["time"])
    with pytest.raises(WaveError, match="no rising clk_rx edge"):
        decide.kick(flat)


@pytest.mark.parametrize("first, second", [(0.015, 0.004), (0.004, 0.015)])
def test_main_reports_the_larger_kick(tmp_path, capsys, first, second):
    write(table(vl=0.35, bumps={5: (1e-9, first)}), tmp_path / "decide.txt")
    write(table(vl=0.6, bumps={6: (1.5e-9, second)}), tmp_path / "decide_vl060.txt")
    decide.main(str(tmp_path))
    assert "kick_mv = 15.00\n" in capsys.readouterr().out


def test_main_adds_wrong_decisions_of_both_runs(tmp_path, capsys):
    write(table(vl=0.35, flip={2}), tmp_path / "decide.txt")
    write(table(vl=0.6, flip={5, 8}), tmp_path / "decide_vl060.txt")
    decide.main(str(tmp_path))
    assert capsys.readouterr().out.startswith("wrong = 3\n")


def test_second_run_at_the_corner_vl_fails(tmp_path):
    write(table(vl=0.35), tmp_path / "decide.txt")
    write(table(vl=0.35), tmp_path / "decide_vl060.txt")
    with pytest.raises(WaveError, match="second run has VL 0.350"):
        decide.main(str(tmp_path))


def test_missing_second_file_fails(tmp_path):
    write(table(vl=0.35), tmp_path / "decide.txt")
    with pytest.raises(WaveError, match="cannot read"):
        decide.main(str(tmp_path))


@pytest.mark.parametrize("case, message", [
    ("decide_garbled.txt", "not a number"),
    ("decide_short_row.txt", "fields"),
    ("decide_no_column.txt", "no column"),
])
def test_garbled_file_fails(case, message):
    with pytest.raises(WaveError, match=message):
        read_table(os.path.join(CASES, case), decide.COLUMNS)
