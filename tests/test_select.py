import pytest

from banvern import select


def row(stop_ns, delta_ps, error_ps=0.0, extra=False):
    """One record with the next phase edge delta_ps after STOP and a path error of error_ps."""
    stop = stop_ns * 1e3
    start = stop + 800.0
    first = start + delta_ps + error_ps
    second = first + 300.0 if extra else first + 3000.0
    phases = [stop + delta_ps + k * 250.0 for k in range(4)]
    return [v * 1e-12 for v in [stop, first, second, start] + phases]


def write(path, rows):
    path.write_text("".join(" ".join(f"{v:.6e}" for v in r) + "\n" for r in rows))
    return path


def test_path_error_found_in_either_order(tmp_path):
    rows = [row(2, 100, 3.0), row(5, 120, -7.5)]
    assert select.judge(select.read_steps(write(tmp_path / "a.txt", rows))) == (pytest.approx(7.5), 0)
    assert select.judge(select.read_steps(write(tmp_path / "b.txt", rows[::-1]))) == (pytest.approx(7.5), 0)


def test_second_stop_f_edge_counted(tmp_path):
    rows = [row(2, 100), row(5, 120, extra=True)]
    assert select.judge(select.read_steps(write(tmp_path / "a.txt", rows)))[1] == 1


def test_edges_next_to_a_phase_are_not_scored(tmp_path):
    rows = [row(2, 5, 240.0), row(5, 100, 1.0)]
    assert select.judge(select.read_steps(write(tmp_path / "a.txt", rows)))[0] == pytest.approx(1.0)


def test_missing_edge_fails(tmp_path):
    rows = [row(2, 100)]
    rows[0][3] = -1e-12
    with pytest.raises(ValueError):
        select.read_steps(write(tmp_path / "a.txt", rows))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "a.txt").write_text("1 2 3\n")
    with pytest.raises(ValueError):
        select.read_steps(tmp_path / "a.txt")


def test_neighbouring_slot_folds_back(tmp_path):
    # STOP 12 ps before an edge but judged after it: 248 measured against 12 is 14 ps off by a slot
    rows = [row(2, 12, 236.0), row(5, 100, 1.0)]
    assert select.judge(select.read_steps(write(tmp_path / "a.txt", rows)))[0] == pytest.approx(14.0)


def test_offsets_by_next_phase(tmp_path):
    # the third STOP has P3 as its next edge, 20 ps later
    first = row(2, 100, 3.0)
    second = row(5, 120, -1.0)
    third = row(8, 20, 5.0)
    third[4:] = third[5:] + third[4:5]
    rows = select.read_steps(write(tmp_path / "a.txt", [first, second, third]))
    mean, by_phase = select.offsets(rows)
    assert mean == pytest.approx(7.0 / 3)
    assert by_phase[0] == pytest.approx(1.0)
    assert by_phase[3] == pytest.approx(5.0)
    assert by_phase[1] is None and by_phase[2] is None
