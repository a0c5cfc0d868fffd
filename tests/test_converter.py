import os
import subprocess
import threading
import time

import pytest

from banvern import converter, intervals

VDD = 1.8


def conversion_line(number, time_s, code, ovf):
    bits = [VDD if code >> k & 1 else 0.0 for k in range(converter.CODE_BITS)]
    levels = [VDD if ovf else 0.0] + bits
    return f"conversion {number} {time_s} " + " ".join(f"{v:.4f}" for v in levels)


def test_code_bits_decode_in_order():
    text = "\n".join([conversion_line(1, 2e-7, 1, 0), conversion_line(2, 3e-7, 2048, 1)])
    assert converter.parse_conversions(text, VDD) == [(200.0, 1, 0), (300.0, 2048, 1)]


def test_garbled_line_fails():
    with pytest.raises(converter.RunError):
        converter.parse_conversions("conversion 1 2e-7 1.8 0", VDD)


def test_unmeasured_bit_fails():
    line = conversion_line(1, 2e-7, 5, 0).rsplit(" ", 1)[0] + " -1"
    with pytest.raises(converter.RunError):
        converter.parse_conversions(line, VDD)


def test_interval_errors_after_reference():
    # 64 LSB per ns: a code 64 above the reference for 3 ns is exact, 66 is 2 LSB high
    errs = intervals.errors(100, [164, 166], [3.0, 3.0])
    assert errs == pytest.approx([0.0, 2.0])
    errs = intervals.errors(100, [36], [1.0])
    assert errs == pytest.approx([0.0])


def test_worst_keeps_magnitude_in_both_orders():
    assert intervals.worst([0.5, -2.5, 1.0]) == 2.5
    assert intervals.worst([-2.5, 0.5]) == intervals.worst([0.5, -2.5])


def test_count_mismatch_fails():
    with pytest.raises(ValueError):
        intervals.errors(0, [1, 2], [1.0])
    with pytest.raises(ValueError):
        intervals.worst([])


def test_schedule_alternates_parity_and_keeps_gap():
    starts, stops = converter.schedule([2.0, 5.0, 3.0], 10, gap_ns=12.0, parities=[0, 1, 0])
    edges = [round(s - converter.CLOCK_PHASE_NS) for s in starts]
    assert [e % 2 for e in edges] == [0, 1, 0]
    assert all(b - a >= 12.0 for a, b in zip(stops, starts[1:]))
    assert stops == pytest.approx([s + t for s, t in zip(starts, [2.0, 5.0, 3.0])])


def test_overlapping_pulses_refused():
    with pytest.raises(ValueError):
        converter.pulse_train([1.0, 1.5], 2.0, VDD)


def test_lost_conversion_line_is_not_a_code():
    text = "\n".join([conversion_line(1, 2e-7, 9, 0), "conversion 2: no VALID"])
    assert converter.parse_conversions(text, VDD) == [(200.0, 9, 0)]


def test_slots_are_exclusive_and_freed(tmp_path, monkeypatch):
    monkeypatch.setattr(converter, "SLOT_FOLDER", str(tmp_path))
    monkeypatch.setattr(converter, "slot_count", lambda: 2)
    first = converter.acquire_slot()
    second = converter.acquire_slot()
    assert first.name != second.name
    first.close()
    third = converter.acquire_slot()
    assert third.name == first.name
    second.close()
    third.close()


def test_a_heavier_waiting_run_takes_the_free_slot_first(tmp_path, monkeypatch):
    monkeypatch.setattr(converter, "SLOT_FOLDER", str(tmp_path))
    monkeypatch.setattr(converter, "slot_count", lambda: 1)
    held = converter.acquire_slot()
    order = []

    def wait(weight):
        slot = converter.acquire_slot(weight)
        order.append(weight)
        time.sleep(0.2)
        slot.close()

    light = threading.Thread(target=wait, args=(30.0,))
    light.start()
    time.sleep(0.3)
    heavy = threading.Thread(target=wait, args=(200.0,))
    heavy.start()
    time.sleep(0.3)
    held.close()
    light.join(20)
    heavy.join(20)
    assert order == [200.0, 30.0]
    assert os.listdir(tmp_path / "waiting") == []


def test_a_ticket_of_a_gone_process_is_not_waited_for(tmp_path, monkeypatch):
    monkeypatch.setattr(converter, "SLOT_FOLDER", str(tmp_path))
    monkeypatch.setattr(converter, "slot_count", lambda: 1)
    waiting = tmp_path / "waiting"
    waiting.mkdir()
    gone = subprocess.Popen(["true"])
    gone.wait()
    (waiting / f"{gone.pid}-1-1").write_text("500.0\n")
    slot = converter.acquire_slot(10.0)
    slot.close()
    assert os.listdir(waiting) == []


def test_run_weight_is_the_first_transient_length():
    assert converter.run_weight("* deck\ntran 5p 124.440n 0 20p\ntran 1p 3n\n") == pytest.approx(124.44)
    assert converter.run_weight("  tran 1p 40n 0 5p") == 40.0
    assert converter.run_weight("* no transient\nop\n") == 0.0


def test_slot_count_is_bounded_by_cores_and_memory():
    count = converter.slot_count()
    assert 1 <= count <= (os.cpu_count() or 1)


def test_fold_takes_each_run_against_its_own_reference():
    # 64 LSB a ns after the 2 ns reference: run one exact at 5 ns, run two 1 LSB high at 4 ns
    runs = [[(0.0, 100, 0), (1.0, 292, 0)], [(0.0, 101, 0), (1.0, 230, 0)]]
    points, errs = intervals.fold([(5.0,), (4.0,)], runs, 2.0)
    assert points == [(4.0, 230), (5.0, 292)]
    assert errs == pytest.approx([0.0, 1.0])


def test_runs_pack_longest_first_within_the_limit():
    intervals_ns = [3.73, 11.27, 18.94, 26.62, 35.18, 43.85, 52.46, 63.42]
    groups = converter.pack_runs(intervals_ns, 6, max_ns=120.0)
    assert groups == [[63.42, 11.27], [52.46, 26.62], [43.85, 35.18], [18.94, 3.73]]
    assert all(converter.run_end_ns(group, 6) <= 120.0 for group in groups)
    assert sorted(sum(groups, [])) == sorted(intervals_ns)
    assert converter.pack_runs(intervals_ns[::-1], 6, max_ns=120.0) == groups
    assert converter.pack_runs([3.73, 150.0], 6, max_ns=120.0) == [[150.0], [3.73]]


def test_run_end_counts_reference_gaps_parity_and_tail():
    # even run: START at 6.5 ns, reference STOP 8.5 ns, next START on the first odd edge 6 ns on
    # (15.5 ns), STOP 18.5 ns, 15 ns tail: 33.5 ns; the odd run starts one edge later
    starts, stops = converter.run_plan([3.0], 6, 0)
    assert starts == pytest.approx([6.5, 15.5])
    assert stops[-1] + converter.TAIL_NS == pytest.approx(33.5)
    starts, stops = converter.run_plan([3.0], 6, 1)
    assert starts == pytest.approx([7.5, 16.5])
    assert converter.run_end_ns([3.0], 6) == pytest.approx(34.5)


def test_strided_runs_take_the_fewest_runs_that_fit():
    points = [3.0 + 0.125 * k for k in range(16)]
    groups = converter.strided_runs(points, 6, max_ns=120.0)
    assert all(converter.run_end_ns(group, 6) <= 120.0 for group in groups)
    fewer = [points[k::len(groups) - 1] for k in range(len(groups) - 1)]
    assert any(converter.run_end_ns(group, 6) > 120.0 for group in fewer)
    assert groups[0] == points[::len(groups)]
    assert converter.strided_runs([130.0, 3.0], 6, max_ns=120.0) == [[130.0], [3.0]]


def test_dense_schedule_starts_on_the_first_edge_6_ns_after_stop():
    starts, stops = converter.schedule([2.0, 4.3], 6)
    assert starts == pytest.approx([6.5, 14.5])
    starts, stops = converter.schedule([2.0, 4.3], 6, parities=[0, 1])
    assert starts == pytest.approx([6.5, 15.5])


def test_intervals_convert_gives_each_run_its_reference_and_pairs(monkeypatch):
    def fake_runs(env, title, name, groups, vc, first_edge, reference_ns=2.0, allow_missing=False):
        return [[(0.0, 102, 0)] + [(1.0, 102 + round(64 * (t - 2.0)), 0) for t in group] for group in groups]

    monkeypatch.setattr(converter, "split_runs", fake_runs)
    runs = intervals.convert({}, 1.0, 7)
    assert sorted(interval for _, pairs in runs for interval, _ in pairs) == sorted(intervals.INTERVALS_NS)
    for reference, pairs in runs:
        assert reference == 102
        assert all(code == 102 + round(64 * (t - 2.0)) for t, code in pairs)
    assert dict(runs[0][1])[63.42] == 102 + round(64 * 61.42)


def test_intervals_convert_refuses_an_overflow(monkeypatch):
    monkeypatch.setattr(converter, "split_runs",
                        lambda *args, **kwargs: [[(0.0, 102, 0), (1.0, 4095, 1)] for _ in args[3]])
    with pytest.raises(converter.RunError):
        intervals.convert({}, 1.0, 7)
