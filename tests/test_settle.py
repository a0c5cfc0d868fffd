import numpy as np
import pytest

from banvern import converter, settle

NS = 1e-9
PS = 1e-12


def test_settled_once_two_windows_agree():
    window = 4
    moving = [10.0, 8.0, 6.0, 4.0, 3.0, 2.0, 2.0, 2.0, 2.0, 2.0, 2.0, 2.0, 2.0]
    # cycles 6 to 9 and 10 to 13 both average 2.0 ps; 5 to 8 and 9 to 12 differ by 0.25 ps
    assert settle.settled_cycle(moving, window, still_ps=0.1) == 13
    assert settle.settled_cycle(moving, window, still_ps=0.25) == 12
    assert settle.settled_cycle(moving[:12], window, still_ps=0.1) is None


def test_a_steady_limit_cycle_is_still_and_a_ramp_is_not():
    pattern = [-4.5, -2.2, -1.0, -2.0, -1.0, -2.0, -1.1, -2.0]
    assert settle.settled_cycle(pattern * 4, 16, 0.25) == 32
    ramp = [0.1 * k for k in range(64)]
    assert settle.settled_cycle(ramp, 16, 0.25) is None
    assert settle.settled_cycle(ramp[::-1], 16, 0.25) is None


def test_settle_lines_parse_and_garbled_ones_fail():
    text = "settle_cycle 1 -2.5 1.0231\nsettle_cycle 2 -1.5 1.0232\nsettle_done 2 1.02315\n"
    assert settle.parse_settle(text) == ([-2.5, -1.5], [1.0231, 1.0232], 2, 1.02315)
    with pytest.raises(converter.RunError):
        settle.parse_settle("settle_cycle 1 -2.5 1.0231\n")
    with pytest.raises(converter.RunError):
        settle.parse_settle("settle_cycle 2 -2.5 1.0231\nsettle_done 1 1.0\n")
    with pytest.raises(converter.RunError):
        settle.parse_settle("settle_cycle 1 -2.5x 1.0231\nsettle_done 1 1.0\n")


def test_secant_finds_the_crossing_of_a_line():
    # 4 Td = 3.6 ns - 2.5 ns/V * VC reaches 1 ns at 1.04 V, from either order of the points
    assert settle.secant(1.0, 1.1, 1.1, 0.85, 1.0) == pytest.approx(1.04)
    assert settle.secant(1.1, 0.85, 1.0, 1.1, 1.0) == pytest.approx(1.04)
    with pytest.raises(ValueError):
        settle.secant(1.0, 1.0, 1.1, 1.0, 0.9)


def test_nearest_pair_brackets_the_target_in_any_order():
    points = [(0.95, 1.23), (1.05, 0.92), (1.15, 0.72)]
    for ordered in (points, points[::-1]):
        assert settle.nearest_pair(ordered, 1.0) == ((0.95, 1.23), (1.05, 0.92))
    # no bracket: the two nearest the target
    assert settle.nearest_pair([(1.05, 0.92), (1.15, 0.72), (1.25, 0.6)], 1.0) == ((1.05, 0.92), (1.15, 0.72))
    with pytest.raises(ValueError):
        settle.nearest_pair([(1.0, 1.0)], 1.0)


def test_figure_lines_must_be_single_and_whole():
    assert settle.parse_figure("x\nreplica_4td 9.8e-10\n", "replica_4td") == pytest.approx(9.8e-10)
    with pytest.raises(converter.RunError):
        settle.parse_figure("replica_4td 9.8e-10\nreplica_4td 9.9e-10\n", "replica_4td")
    with pytest.raises(converter.RunError):
        settle.parse_figure("no figure here\n", "replica_4td")
    with pytest.raises(converter.RunError):
        settle.parse_figure("replica_4td 9.8e-10 extra\n", "replica_4td")


def test_replica_point_of_a_line_that_never_fired():
    assert settle.replica_point("Error: measure t0 failed!\n") is None
    assert settle.replica_point("replica_4td 9.8e-10\nreplica_vc 1.1\n") == pytest.approx((1.1, 9.8e-10))
    with pytest.raises(converter.RunError):
        settle.replica_point("replica_4td 9.8e-10\n")


def line(cycles, start_ns=1.8, drift_ps=(), parity_ps=0.0):
    """Rising edges of P0 to P3 for cycles of 1 ns, 250 ps apart, with a drift of P3 by cycle and a
    shift of P2 on odd cycles."""
    phases = [[], [], [], []]
    for k in range(cycles):
        base = (start_ns + k) * NS
        for j in range(4):
            t = base + j * 250 * PS
            if j == 3 and k < len(drift_ps):
                t += drift_ps[k] * PS
            if j == 2 and k % 2:
                t += parity_ps * PS
            phases[j].append(t)
    return [np.array(p) for p in phases]


def test_steady_from_the_cycle_whose_edges_stay_within_1_ps():
    # P3 comes 8, 4, 2, 1.5, 0.5 ps late in the first cycles: steady from cycle 4 (5.8 ns)
    phases = line(10, drift_ps=[8, 4, 2, 1.5, 0.5])
    assert settle.steady_time(phases) == pytest.approx(5.8 * NS)
    early = line(10, drift_ps=[-8, -4, -2, -1.5, -0.5])
    assert settle.steady_time(early) == pytest.approx(5.8 * NS)


def test_alternate_cycles_are_held_to_their_own_parity():
    phases = line(10, drift_ps=[3.0], parity_ps=2.0)
    assert settle.steady_time(phases) == pytest.approx(2.8 * NS)


def test_a_line_still_moving_at_the_end_fails():
    with pytest.raises(ValueError):
        settle.steady_time(line(8, drift_ps=[0, 0, 0, 0, 0, 0, 0, 3]))
    with pytest.raises(ValueError):
        settle.steady_time(line(3))


def test_logic_is_ready_at_the_divq_rise_after_its_first_fall():
    div = [0.2 * NS, 1.18 * NS, 3.18 * NS]
    rises = [1.63 * NS, 3.63 * NS, 5.63 * NS]
    falls = [0.3 * NS, 2.67 * NS, 4.67 * NS]
    # the fall at 0.3 ns belongs to the reset
    assert settle.ready_time(div, (rises, falls)) == pytest.approx(3.63 * NS)
    with pytest.raises(ValueError):
        settle.ready_time(div, (rises, [0.3 * NS]))
    with pytest.raises(ValueError):
        settle.ready_time(div, (rises[:1], falls))


def test_first_start_on_the_clock_edge_after_the_later_of_both_plus_margin():
    # steady 5.06 ns, ready 4.63 ns, 1 ns margin: edges lie at k + 0.5 ns, so 6.5 ns (edge 6)
    assert settle.first_start_edge(5.06 * NS, 4.63 * NS) == 6
    assert settle.first_start_edge(4.63 * NS, 5.06 * NS) == 6
    assert settle.first_start_edge(5.5 * NS, 1.0 * NS) == 6
    assert settle.first_start_edge(5.51 * NS, 1.0 * NS) == 7


def test_cycle_means_average_each_nanosecond():
    time = np.linspace(0, 4e-9, 4001)
    value = np.where(time < 2e-9, 0.8, 0.79)
    means = settle.cycle_means(time, value, 0.0, 4)
    assert means == pytest.approx([0.8, 0.8, 0.79, 0.79], abs=1e-5)
    with pytest.raises(ValueError):
        settle.cycle_means(time, value, 0.0, 5)


def test_bias_steady_once_within_half_a_millivolt_of_its_end():
    # 4 mV settling with a time constant of 1.7 cycles: 4, 2.2, 1.2, 0.69, 0.38 mV, within 0.5 mV from cycle 4
    means = 0.79 + 4e-3 * np.exp(-np.arange(30) * 1.0 / 1.7)
    assert settle.bias_steady_time(means, 0.5) == pytest.approx(4.5e-9)
    rising = 0.79 - 4e-3 * np.exp(-np.arange(30) * 1.0 / 1.7)
    assert settle.bias_steady_time(rising, 0.5) == pytest.approx(4.5e-9)
    with pytest.raises(ValueError):
        settle.bias_steady_time(0.79 + 1e-3 * np.arange(30), 0.5)
    with pytest.raises(ValueError):
        settle.bias_steady_time(means[:5], 0.5)


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(converter.RunError):
        settle.parse_figure("replica_vc -1x\n", "replica_vc")


def shared_env(tmp_path, bench, netlist_text="xm1 d g 0 0 nfet\n"):
    folder = tmp_path / "run" / "spec" / bench / "tt_1v80_27C"
    folder.mkdir(parents=True)
    header, netlist = tmp_path / "header.spice", tmp_path / f"{bench}_cells.spice"
    header.write_text("* tt_1v80_27C\n")
    netlist.write_text(f"* The cells of bench {bench}\n" + netlist_text)
    return {"header": str(header), "netlist": str(netlist), "folder": str(folder), "vdd": 1.8}


def test_the_second_bench_of_a_run_reads_the_first_ones_settled_point(tmp_path, monkeypatch, capsys):
    settled = []

    def settle_here(env):
        settled.append(env["folder"])
        return dict(zip(settle.SHARED_FIGURES, [1.02, 1.021, 40, -1.5, 5e-9, 0.79, 16e-9, 9e-9, 4e-9, 10]))

    monkeypatch.setattr(settle, "settle_here", settle_here)
    first, second = shared_env(tmp_path, "intervals"), shared_env(tmp_path, "transfer")
    assert settle.prepare(first) == (1.021, 10)
    assert settle.prepare(second) == (1.021, 10) and second["vpr"] == 0.79
    assert settled == [first["folder"]]
    printed = capsys.readouterr().out
    assert printed.count("settled_vc = 1.02100") == 2 and f"those of {first['folder']}" in printed
    assert (tmp_path / "run" / settle.SHARED_FOLDER).is_dir()
    # another circuit (a planted fault's copy, an extracted cell) settles on its own
    settle.prepare(shared_env(tmp_path, "power", "xm1 d g 0 0 nfet w=2\n"))
    assert len(settled) == 2


def test_a_bench_whose_settling_failed_leaves_nothing_for_the_next(tmp_path, monkeypatch):
    def fails(env):
        raise converter.RunError("no P0 edge")

    monkeypatch.setattr(settle, "settle_here", fails)
    with pytest.raises(converter.RunError):
        settle.prepare(shared_env(tmp_path, "intervals"))
    with pytest.raises(converter.RunError):
        settle.prepare(shared_env(tmp_path, "transfer"))
