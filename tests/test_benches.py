import pytest

from banvern import converter, deadtime, power, ripple, stops, transfer


def test_monotonic_steps_both_orders():
    assert transfer.nonmonotonic_steps([10, 12, 11, 13]) == 1
    assert transfer.nonmonotonic_steps([13, 11, 12, 10]) == 2
    assert transfer.nonmonotonic_steps([1, 1, 2]) == 0


def test_missing_coarse_codes():
    assert transfer.missing_coarse_codes([16, 20, 48, 50]) == 1
    assert transfer.missing_coarse_codes([50, 48, 20, 16]) == 1
    assert transfer.missing_coarse_codes([0, 15, 16, 31, 32]) == 0
    with pytest.raises(ValueError):
        transfer.missing_coarse_codes([])


def test_sweep_has_two_points_per_slot():
    points = transfer.sweep_intervals()
    slots = [int((t - transfer.BASE_NS) / 0.25) for t in points]
    assert all(slots.count(s) == 2 for s in range(8))


def test_fine_sweep_steps_through_one_slot():
    points = transfer.fine_intervals()
    slots = {int((t - transfer.BASE_NS) / 0.25) for t in points}
    steps = [b - a for a, b in zip(points, points[1:])]
    assert len(points) == 16 and len(slots) == 1
    assert all(0 < step <= 0.016 for step in steps)


def test_ripple_shifts_signed_from_quiet_code():
    assert ripple.shifts(100, [101, 99, 103]) == [1, -1, 3]
    with pytest.raises(ValueError):
        ripple.shifts(100, [])


def test_ripple_supply_swings_20mv():
    text = ripple.ripple_supply(1.8, 10.0, 40.0)
    levels = [float(tok) for tok in text[text.index("(") + 1:-1].split()[1::2]]
    assert max(levels) - min(levels) == pytest.approx(0.020)
    assert levels[0] == pytest.approx(1.8)


def test_power_from_charge():
    # 1 mA for 100 ns is 100 pC; at 1.8 V that is 1.8 mW
    assert power.average_power_mw(100e-12, 1.8, 100.0) == pytest.approx(1.8)
    assert power.average_power_mw(100e-12, 1.8, 50.0) == pytest.approx(3.6)
    with pytest.raises(ValueError):
        power.average_power_mw(-1e-12, 1.8, 100.0)
    with pytest.raises(ValueError):
        power.average_power_mw(1e-12, 1.8, 0.0)


def test_dead_time_is_the_gap_from_which_all_pass():
    assert deadtime.dead_time([4, 6, 8, 10], [False, True, False, True]) == 10
    assert deadtime.dead_time([10, 8, 6, 4], [True, False, True, False]) == 10
    assert deadtime.dead_time([4, 6, 8], [True, True, True]) == 4
    with pytest.raises(ValueError):
        deadtime.dead_time([4, 6], [True, False])
    with pytest.raises(ValueError):
        deadtime.dead_time([4], [True, False])


def test_assign_conversions_to_stops():
    found = converter.assign([(20.0, 5, 0), (60.0, 7, 0)], [10.0, 30.0, 50.0])
    assert found == {0: (5, 0), 2: (7, 0)}
    # the first VALID comes after the second STOP, within the latency of its own
    found = converter.assign([(23.0, 5, 0), (27.5, 7, 1)], [10.0, 19.0])
    assert found == {0: (5, 0), 1: (7, 1)}
    with pytest.raises(converter.RunError):
        converter.assign([(5.0, 1, 0)], [10.0])
    with pytest.raises(converter.RunError):
        converter.assign([(14.0, 1, 0)], [10.0])


def test_environment_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(converter.RunError):
        converter.environment()


def test_power_meters_leaf_instances_only():
    level = "\n".join([
        ".subckt tdc_mid VDDA VSSA A B",
        "xc VDDA VSSA A b tdc_dcell",
        "xm VDDA VSSA A B tdc_line",
        "xd VDDD VSSD A",
        "+ B tdc_logic vlogic=1.8",
        "cw A VSSA 10f",
        ".ends",
    ])
    text, metered = power.meter_level(level, {"tdc_mid", "tdc_line"})
    lines = text.splitlines()
    assert metered == [("xc", "tdc_dcell")]
    assert lines[1:3] == ["vsup_xc VDDA sup_xc 0", "xc sup_xc VSSA A b tdc_dcell"]
    assert "xm VDDA VSSA A B tdc_line" in lines
    with pytest.raises(ValueError):
        power.meter_level(".subckt tdc_mid VDDA VSSA\nx1 VDDA\n.ends\n", set())


def test_power_groups_add_up_to_the_supply():
    groups = {"xdut.xv.xs1": "fine_stage", "xdut.xbias": "bias_follower", "xdut.xdll.xcp": "line_dll"}
    charges = {"xdut.xv.xs1": 5e-12, "xdut.xbias": 1e-12, "xdut.xdll.xcp": 3.95e-12}
    sums, remainder = power.group_split(10e-12, charges, groups)
    assert sums["fine_stage"] == pytest.approx(5e-12)
    assert sums["front_end"] == 0
    assert remainder == pytest.approx(0.05e-12)
    with pytest.raises(ValueError):
        power.group_split(10.5e-12, charges, groups)


def test_power_charge_lines_must_be_measured():
    log = "supply_charge xdut.xs0 2.5e-13\nsupply_charge xdut.xs1 -1e-15\n"
    assert power.parse_charges(log, ["xdut.xs0", "xdut.xs1"]) == {"xdut.xs0": 2.5e-13, "xdut.xs1": -1e-15}
    with pytest.raises(converter.RunError):
        power.parse_charges("supply_charge xdut.xs0\n", ["xdut.xs0"])
    with pytest.raises(converter.RunError):
        power.parse_charges("supply_charge xdut.xs0 1\n", ["xdut.xs0"])
    with pytest.raises(converter.RunError):
        power.parse_charges(log, ["xdut.xs0", "xdut.xs1", "xdut.xs2"])


def test_stops_schedule_and_shift():
    (clean_starts, clean_stops), (starts, stop_edges), stray, second = stops.schedule(6)
    assert clean_starts == [6.5] and clean_stops == pytest.approx([6.5 + 10.37])
    assert clean_starts[0] < stray < starts[0] < stop_edges[1] < second
    assert stop_edges == pytest.approx([stray, starts[0] + 10.37, second])
    # the stray STOP on the interval's STOP phase, START on the first edge of the same parity 24 ns on
    assert (stray - converter.CLOCK_PHASE_NS) % 1 == pytest.approx((clean_stops[0] - converter.CLOCK_PHASE_NS) % 1)
    assert starts[0] - stray == pytest.approx(24.63)
    assert round(starts[0] - clean_starts[0]) % 2 == 0
    assert stops.shift([(25.0, 645, 0)], [(45.0, 646, 0)], starts[0]) == (645, 646, 0)
    assert stops.shift([(25.0, 645, 0)], [(20.0, 1, 0), (45.0, 646, 0), (52.0, 9, 0)], starts[0]) == (645, 646, 2)
    with pytest.raises(converter.RunError):
        stops.shift([], [(45.0, 646, 0)], starts[0])
    with pytest.raises(converter.RunError):
        stops.shift([(25.0, 645, 0)], [(20.0, 646, 0)], starts[0])


def test_ripple_starts_land_on_their_phases_11_ns_apart():
    starts, ripple_on = ripple.run_plan(6, [0, 1, 2, 3])
    quiet_stop = starts[0] + ripple.INTERVAL_NS
    assert ripple_on == pytest.approx(quiet_stop + converter.DEAD_NS)
    assert [round((s - ripple_on) % 10, 6) for s in starts[1:]] == [0, 1, 2, 3]
    assert [b - a for a, b in zip(starts[1:], starts[2:])] == pytest.approx([11.0, 11.0, 11.0])
    assert all((s - converter.CLOCK_PHASE_NS) % 1 == pytest.approx(0) for s in starts)
    assert all(b - a >= ripple.INTERVAL_NS + converter.DEAD_NS for a, b in zip(starts, starts[1:]))
    later, _ = ripple.run_plan(6, [7, 4, 6, 5])
    assert [round((s - ripple_on) % 10, 6) for s in later[1:]] == [4, 5, 6, 7]


def test_dead_time_pairs_start_exactly_gap_after_stop():
    starts, stop_edges = deadtime.chain_plan(6)
    assert len(starts) == len(stop_edges) == 1 + 2 * len(deadtime.GAPS_NS)
    gaps = [starts[k] - stop_edges[k - 1] for k in range(2, len(starts), 2)]
    assert gaps == pytest.approx(sorted(deadtime.GAPS_NS, reverse=True))
    for first in range(1, len(starts), 2):
        assert starts[first] - stop_edges[first - 1] >= converter.DEAD_NS
        assert starts[first] - stop_edges[first - 1] < converter.DEAD_NS + converter.CLOCK_NS
    assert all((s - converter.CLOCK_PHASE_NS) % 1 == pytest.approx(0) for s in starts)


def test_dead_time_verdicts_hold_each_second_conversion_to_the_reference():
    starts, stop_edges = deadtime.chain_plan(6)
    found = {0: (344, 0), 1: (256, 0), 2: (344, 0), 3: (256, 0), 4: (347, 0), 5: (256, 0)}
    assert deadtime.verdicts(found, starts, stop_edges) == [(7.0, True), (5.0, False), (4.0, False)]
    with pytest.raises(converter.RunError):
        deadtime.verdicts({2: (344, 0)}, starts, stop_edges)
