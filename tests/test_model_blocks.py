import os

import pytest

from model import arbiter, edges, line, sim, vernier
from model.sim import SimError

CASES = os.path.join(os.path.dirname(__file__), "cases")


# logs

def test_control_errors_skip_polled_measures():
    log = ("Error: measure  t3  when(WHEN) : out of interval\nchain 1 2\n"
           "Error: no function as sgn with that arity.\n")
    assert sim.control_errors(log) == ["Error: no function as sgn with that arity."]
    assert sim.control_errors("Error: measure  t4  when(WHEN) : out of interval\n") == []


# edges

def test_rising_and_falling_crossings_interpolate():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.4, 1.6, 1.0, 0.2]
    assert edges.crossings(times, values, 0.9) == pytest.approx([1.0 + 0.5 / 1.2])
    assert edges.crossings(times, values, 0.9, rising=False) == pytest.approx([3.0 + 0.1 / 0.8])


def test_crossings_refuse_garbled_waveforms():
    with pytest.raises(SimError):
        edges.crossings([0.0, 1.0], [0.0], 0.9)
    with pytest.raises(SimError):
        edges.crossings([0.0, 0.0, 1.0], [0.0, 1.0, 2.0], 0.9)
    with pytest.raises(SimError):
        edges.crossings([0.0, 1.0], [0.0, float("nan")], 0.9)


def test_follow_takes_the_first_edge_after_the_one_before():
    lists = [[1.0, 11.0], [3.5, 13.5], [6.0, 16.0]]
    assert edges.follow(lists, 0.5) == [1.0, 3.5, 6.0]
    assert edges.follow(lists, 1.5) == [11.0, 13.5, 16.0]
    with pytest.raises(SimError):
        edges.follow(lists, 12.0)


def test_zero_crossing_in_either_order():
    xs, ys = [-20, -10, 0, 10, 20], [-4.0, -2.0, -1.0, 1.0, 3.0]
    assert edges.zero_crossing(xs, ys) == pytest.approx(5.0)
    assert edges.zero_crossing(xs[::-1], ys[::-1]) == pytest.approx(5.0)
    assert edges.zero_crossing([0, 10], [3.0, -1.0]) == pytest.approx(7.5)


def test_zero_crossing_needs_exactly_one_sign_change():
    with pytest.raises(SimError):
        edges.zero_crossing([0, 1, 2], [1.0, 2.0, 3.0])
    with pytest.raises(SimError):
        edges.zero_crossing([0, 1, 2], [-1.0, 1.0, -1.0])
    with pytest.raises(SimError):
        edges.zero_crossing([0], [0.0])


def test_integral_of_a_ramp_between_points():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 2.0, 3.0]
    assert edges.integral(times, values, 0.5, 2.5) == pytest.approx((2.5 ** 2 - 0.5 ** 2) / 2)
    with pytest.raises(SimError):
        edges.integral(times, values, 2.0, 4.0)


def test_wrdata_table_is_read_and_garbled_rows_fail():
    table = edges.read_table(os.path.join(CASES, "model_table.txt"))
    assert edges.column(table, "V(A)") == [0.0, 0.9, 1.8]
    assert edges.crossings(edges.column(table, "time"), edges.column(table, "v(b)"), 0.45,
                           rising=False) == pytest.approx([1.5e-10])
    with pytest.raises(SimError):
        edges.read_table(os.path.join(CASES, "model_table_garbled.txt"))
    with pytest.raises(SimError):
        edges.read_table(os.path.join(CASES, "no_such_table.txt"))
    with pytest.raises(SimError):
        edges.column(table, "v(c)")


# Vernier

def test_stage_gains_from_lags():
    # lag 350 at injection, then 16 ps gained a stage, except 12 ps at stage 2 of lap 1
    lags = [350, 334, 322, 306, 290, 274, 258, 242, 226]
    slow = [1000.0 * k for k in range(9)]
    fast = [s + lag for s, lag in zip(slow, lags)]
    gains = vernier.stage_gains(slow, fast)
    assert gains == [[16, 12, 16, 16], [16, 16, 16, 16]]


def test_stage_gains_sign_follows_the_fast_edge():
    slow = [0.0, 250.0, 500.0, 750.0, 1000.0]
    fast = [300.0, 540.0, 780.0, 1020.0, 1260.0]
    assert vernier.stage_gains(slow, fast) == [[10.0, 10.0, 10.0, 10.0]]
    assert vernier.stage_gains(fast, slow) == [[-10.0, -10.0, -10.0, -10.0]]


def test_stage_gains_refuse_broken_laps():
    with pytest.raises(SimError):
        vernier.stage_gains([0.0, 1.0, 2.0], [0.0, 1.0, 2.0])
    with pytest.raises(SimError):
        vernier.stage_gains([0.0] * 9, [0.0] * 8)


def test_cell_delays_average_the_later_laps():
    steps = [300, 250, 250, 250, 340, 260, 240, 250, 320, 240, 260, 250]
    times = [0.0]
    for step in steps:
        times.append(times[-1] + step)
    assert vernier.cell_delays(times, first_lap=2) == pytest.approx([330, 250, 250, 250])
    assert vernier.cell_delays(times, first_lap=1) == pytest.approx([320, 250, 250, 250])
    with pytest.raises(SimError):
        vernier.cell_delays(times[:5], first_lap=2)


# arbiter

def test_flip_point_between_the_last_fire_and_the_first_miss():
    points = [(0.0, 1.8), (5.0, 0.0), (2.5, 0.0), (1.25, 1.8), (1.875, 0.0)]
    assert arbiter.flip_point(points, 0.9) == pytest.approx(1.5625)
    assert arbiter.flip_point(points[::-1], 0.9) == pytest.approx(1.5625)
    negative = [(-lead, 1.8 - level) for lead, level in points]
    assert arbiter.flip_point(negative, 0.9) == pytest.approx(-1.5625)


def test_flip_point_refuses_a_window_without_both_outcomes_or_out_of_order():
    with pytest.raises(SimError):
        arbiter.flip_point([(0.0, 1.8), (5.0, 1.8)], 0.9)
    with pytest.raises(SimError):
        arbiter.flip_point([(0.0, 0.0), (5.0, 1.8)], 0.9)


def test_arbiter_events_parse_and_garbled_lines_fail():
    log = "arbiter_event 1 0.5 1.79\nother\narbiter_event 2 -5 0.001\n"
    assert arbiter.events(log) == {1: [(0.5, 1.79)], 2: [(-5.0, 0.001)]}
    with pytest.raises(SimError):
        arbiter.events("arbiter_event 1 0.5\n")
    with pytest.raises(SimError):
        arbiter.events("arbiter_event 1 x 1.8\n")


# line

def chain(edge_ns, vctrl, p0_ps, span_ps):
    edge = edge_ns * 1e-9
    times = [edge + (p0_ps + span_ps * k / 4) * 1e-12 for k in range(5)]
    return (edge, vctrl, times)


def test_delay_slope_compares_chains_of_one_divider_phase():
    # the final VCTRL's two chains differ by 2 ps; the far chain shares the first one's phase
    chains = [chain(1.025, 1.024, 500, 988.0), chain(1.025, 1.0205, 500, 998.0),
              chain(1.025, 1.02, 500, 1000.0), chain(2.025, 1.02, 500, 1002.0)]
    assert line.delay_slope(chains, 1.02) == pytest.approx((988.0 - 1000.0) / 0.004 / 4)
    # a far chain a clock edge later pairs with the final's other phase
    later = [chain(2.025, 1.024, 500, 990.0)] + chains[2:]
    assert line.delay_slope(later, 1.02) == pytest.approx((990.0 - 1002.0) / 0.004 / 4)
    with pytest.raises(SimError):
        line.delay_slope(chains[1:], 1.02)


def test_final_chains_are_the_last_two_at_the_final_vctrl():
    chains = [chain(1.025, 1.02, 500, 999.0), chain(1.025, 1.021, 500, 998.0),
              chain(2.025, 1.021, 500, 997.0), chain(1.025, 1.025, 500, 985.0)]
    assert line.final_chains(chains, 1.021) == chains[1:3]


def test_first_point_lies_above_the_lock_expected_at_the_supply():
    assert line.first_point(1.8) == pytest.approx(1.025)
    assert line.first_point(1.62) == pytest.approx(1.0565)
    assert line.first_point(1.98) == pytest.approx(0.9935)


def test_phases_average_two_chains_from_their_clock_edges():
    first = (1e-9, 1.02, [1.5e-9, 1.75e-9, 2.0e-9, 2.25e-9, 2.5e-9])
    second = (2e-9, 1.02, [2.5e-9, 2.752e-9, 3.002e-9, 3.252e-9, 3.502e-9])
    assert line.phases([first, second]) == pytest.approx([500, 751, 1001, 1251, 1501])
    with pytest.raises(SimError):
        line.phases([first])
    backwards = (2e-9, 1.02, [2.5e-9, 2.4e-9, 3.0e-9, 3.25e-9, 3.5e-9])
    with pytest.raises(SimError):
        line.phases([first, backwards])


def test_servo_log_lines_parse_and_garbled_lines_fail():
    log = "servo_step 1.0 1.06E-09 995.0\nchain 1E-09 1.0 1 2 3 4 5\nservo_step 1.08 8.4E-10 995.0\n"
    assert line.servo_steps(log) == [(1.0, pytest.approx(1060.0), 995.0), (1.08, pytest.approx(840.0), 995.0)]
    assert line.chains(log) == [(1e-9, 1.0, [1.0, 2.0, 3.0, 4.0, 5.0])]
    with pytest.raises(SimError):
        line.servo_steps("servo_step 1.0 1e-9\nservo_step 1.1 1e-9 995\n")
    assert line.servo_steps("servo_step 1.0 1e-9 995\n") == [(1.0, pytest.approx(1000.0), 995.0)]
    with pytest.raises(SimError):
        line.servo_steps("chain 1E-09 1.0 1 2 3 4 5\n")
    with pytest.raises(SimError):
        line.chains("chain 1E-09 1.0 1 2 3 4\n")
