import numpy as np
import pytest

from banvern import lock

PERIOD = 1e-9
START = 0.7e-9
ENABLE = 1.0e-9


def pulses(edges, width, stop, step=5e-12, rise=50e-12, vdd=1.8):
    """Sampled trapezoid pulses with 0-to-vdd ramps centred on each edge."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for edge in edges:
        up = np.clip((time - (edge - rise / 2)) / rise, 0, 1)
        down = np.clip((time - (edge + width - rise / 2)) / rise, 0, 1)
        value = np.maximum(value, vdd * (up - down))
    return time, value


def write_wrdata(path, time, *columns):
    table = np.column_stack([x for column in columns for x in (time, column)])
    np.savetxt(path, table)


def profile(delays_ps):
    """P0 edges (one more than the delays) and the P4 edges they launch."""
    launch = START + PERIOD * np.arange(len(delays_ps) + 1)
    return launch, launch[:-1] + np.asarray(delays_ps) * 1e-12


def phases(launch, delays_ps):
    """P1 to P4 edges of equal cells for each launched P0 edge."""
    delays = np.asarray(delays_ps) * 1e-12
    return [launch[:len(delays)] + delays * cell / 4 for cell in range(1, 5)]


def reference_delays():
    # ramp from 600 to 990 ps, a 50 ps bump at cycle 42, then 1003 ps
    delays = [600 + 10 * k for k in range(40)] + [1000, 1020, 1050, 1010, 1010]
    return delays + [1003] * 40


def write_reference(path, p4_extra=(), columns=6):
    delays = reference_delays()
    launch, arrive = profile(delays)
    stop = arrive[-1] + 2e-9
    time, p0 = pulses(launch, 400e-12, stop)
    inner = [pulses(edges, 300e-12, stop)[1] for edges in phases(launch, delays)[:3]]
    _, p4 = pulses(np.concatenate([p4_extra, arrive]), 300e-12, stop)
    _, enable = pulses([ENABLE], 2 * stop, stop)
    traces = [p0, *inner, p4, enable]
    write_wrdata(path / "lock_edges.txt", time, *traces[len(traces) - columns:])


def run_main(args, capsys):
    assert lock.main(args) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_known_answer_end_to_end(tmp_path, monkeypatch, capsys):
    write_reference(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    printed = run_main([], capsys)

    # cycle 43 is the first of the final in-band run; its P4 edge lands at 44.71 ns
    assert int(printed["lock_cycles"]) == 45
    assert float(printed["overshoot_cells"]) == pytest.approx(47 / 250.75, abs=2e-3)
    assert float(printed["phase_error_ps"]) == pytest.approx(3.0, abs=0.05)
    assert float(printed["cell_ps"]) == pytest.approx(250.75, abs=0.05)

    # the PFD opens on the P0 edge at 0.7 ns, whose line delay is the first of the ramp
    assert float(printed["pfd_open_4td_ns"]) == pytest.approx(0.600, abs=1e-3)


def test_edges_before_the_enable_are_not_judged(tmp_path, capsys):
    # a P4 edge from the supply ramp
    write_reference(tmp_path, p4_extra=[0.2e-9])
    printed = run_main(["--dir", str(tmp_path), "--vdd", "1.8"], capsys)
    assert int(printed["lock_cycles"]) == 45


def test_rising_edges_interpolate():
    time, value = pulses([1.0e-9], 400e-12, 2e-9, step=7e-12)
    edges = lock.rising_edges(time, value, 0.9)
    assert edges == pytest.approx([1.0e-9], abs=1e-15)


def test_late_line_gives_the_same_error_size():
    launch, arrive = profile(reference_delays()[:-40] + [997] * 40)
    figures = lock.lock_figures(launch, arrive, ENABLE)
    assert figures["phase_error_ps"] == pytest.approx(3.0, abs=1e-6)
    assert figures["overshoot_cells"] == pytest.approx(53 / 249.25, abs=1e-6)


@pytest.mark.parametrize("bumps", [(30, 60), (60, 30)])
def test_overshoot_takes_the_largest_bump_in_either_order(bumps):
    first, second = bumps
    delays = [700 + 20 * k for k in range(15)] + [1000 + first, 990, 1000 + second, 990]
    launch, arrive = profile(delays + [1000] * 30)
    figures = lock.lock_figures(launch, arrive, ENABLE)
    assert figures["overshoot_cells"] == pytest.approx(60 / 250, abs=1e-9)


def test_no_overshoot_is_zero():
    launch, arrive = profile([600 + 20 * k for k in range(20)] + [1000] * 25)
    figures = lock.lock_figures(launch, arrive, ENABLE)
    assert figures["overshoot_cells"] == 0.0
    assert figures["lock_cycles"] == 22


def test_swapped_phases_raise():
    launch, arrive = profile(reference_delays())
    with pytest.raises(lock.LockError):
        lock.lock_figures(arrive, launch, ENABLE)


def test_never_locked_raises():
    launch, arrive = profile([900] * 60)
    with pytest.raises(lock.LockError, match="not locked"):
        lock.lock_figures(launch, arrive, ENABLE)


def test_short_lock_raises():
    launch, arrive = profile([600 + 10 * k for k in range(40)] + [1000] * 10)
    with pytest.raises(lock.LockError, match="not locked"):
        lock.lock_figures(launch, arrive, ENABLE)


def test_lost_edge_after_the_enable_raises():
    launch, arrive = profile(reference_delays())
    with pytest.raises(lock.LockError, match="lost or added"):
        lock.lock_figures(launch, np.delete(arrive, 50), ENABLE)


def test_enable_before_any_p0_edge_raises():
    launch, arrive = profile(reference_delays())
    with pytest.raises(lock.LockError, match="before the enable"):
        lock.lock_figures(launch, arrive, 0.1e-9)


def test_pfd_open_takes_the_last_p0_edge_before_the_enable():
    delays = [600, 700, 800, 900]
    launch, _ = profile(delays)
    edges = phases(launch, delays)
    assert lock.pfd_open_delay(launch, edges, START + 1.2e-9) == pytest.approx(0.7e-9, abs=1e-15)
    assert lock.pfd_open_delay(launch, edges, START + 0.05e-9) == pytest.approx(0.6e-9, abs=1e-15)


def test_pfd_open_follows_a_line_longer_than_a_period():
    # P4 of the edge before lands 0.3 ns after the P0 edge, which a pairing by time would take
    delays = [1300, 1290, 1280, 1270]
    launch, _ = profile(delays)
    delay = lock.pfd_open_delay(launch, phases(launch, delays), START + 1.1e-9)
    assert delay == pytest.approx(1.29e-9, abs=1e-15)


def test_pfd_open_with_a_missing_phase_raises():
    delays = [600, 700, 800]
    launch, _ = profile(delays)
    edges = phases(launch, delays)
    edges[2] = edges[2][:0]
    with pytest.raises(lock.LockError, match="no P3 edge"):
        lock.pfd_open_delay(launch, edges, ENABLE)
    with pytest.raises(lock.LockError, match="P1 to P4"):
        lock.pfd_open_delay(launch, edges[1:], ENABLE)


def test_phase_error_is_the_mean_over_the_last_cycles():
    # alternating 1001 and 1005 ps at the end; the last cycle alone would read 5 ps
    delays = [600 + 20 * k for k in range(20)] + [1001, 1005] * 15
    launch, arrive = profile(delays)
    figures = lock.lock_figures(launch, arrive, ENABLE)
    assert figures["phase_error_ps"] == pytest.approx(3.0, abs=1e-6)


def test_line_locked_to_two_periods_raises():
    # the P4 edges sit 1 ns after a P0 edge, but each was launched two periods earlier
    count = 40
    launch = START + PERIOD * np.arange(count + 2)
    edges = [launch[:count] + 2 * PERIOD * cell / 4 for cell in range(1, 5)]
    paired = np.full(count, PERIOD)
    with pytest.raises(lock.LockError, match="wrong edge"):
        lock.check_pairing(launch[:count], paired, edges)
    lock.check_pairing(launch[:count - 1], paired[:-1], [launch[:count] + PERIOD * cell / 4
                                                        for cell in range(1, 5)])


def test_missing_inner_phase_column_raises(tmp_path):
    write_reference(tmp_path, columns=5)
    with pytest.raises(lock.LockError, match="columns"):
        lock.main(["--dir", str(tmp_path), "--vdd", "1.8"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(lock.LockError, match="no such file"):
        lock.main(["--dir", str(tmp_path), "--vdd", "1.8"])


def test_garbled_file_raises(tmp_path):
    (tmp_path / "lock_edges.txt").write_text("0 0.1 0 0.2\n1e-12 nan? 1e-12 0.3\n")
    with pytest.raises(lock.LockError):
        lock.main(["--dir", str(tmp_path), "--vdd", "1.8"])


def test_repeated_time_rows_are_dropped(tmp_path):
    rows = "0 0 0 0\n1e-9 0.5 1e-9 0.6\n1e-9 0.5 1e-9 0.6\n2e-9 1.0 2e-9 1.2\n"
    (tmp_path / "lock_edges.txt").write_text(rows)
    time, columns = lock.read_wrdata(tmp_path / "lock_edges.txt")
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(columns[1]) == [0, 0.6, 1.2]


def test_time_going_back_raises(tmp_path):
    rows = "0 0 0 0\n2e-9 0.5 2e-9 0.6\n1e-9 1.0 1e-9 1.2\n"
    (tmp_path / "lock_edges.txt").write_text(rows)
    with pytest.raises(lock.LockError, match="not increasing"):
        lock.read_wrdata(tmp_path / "lock_edges.txt")


def test_missing_enable_column_raises(tmp_path):
    time, p0 = pulses([1e-9], 400e-12, 3e-9)
    write_wrdata(tmp_path / "lock_edges.txt", time, p0, p0)
    with pytest.raises(lock.LockError, match="columns"):
        lock.main(["--dir", str(tmp_path), "--vdd", "1.8"])


def test_missing_supply_raises(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(lock.LockError, match="supply"):
        lock.main(["--dir", str(tmp_path)])
