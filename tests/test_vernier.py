import math

import pytest

from banvern import vernier

HIGH, LOW = 1.8, 0.0


def record(path, rows):
    path.write_text("".join(" ".join(str(x) for x in row) + "\n" for row in rows))
    return path


def ideal_rows(tres, offset=0.0, step=6.0, top=270.0):
    """Records of an ideal Vernier: f = ceil((delta + offset) / tres), clipped to 1..16."""
    rows = []
    delta = 0.0
    while delta <= top:
        f = min(16, max(1, math.ceil((delta + offset) / tres)))
        lap, stage = divmod(f - 1, 4)
        stage += 1
        lapb = (lap + 1) % 4 if stage >= 2 else lap
        bits = lambda n: (HIGH if n & 1 else LOW, HIGH if n & 2 else LOW)
        carry = HIGH if f == 16 and delta + offset > 16 * tres else LOW
        rows.append((delta, stage, *bits(lap), *bits(lapb), carry))
        delta += step
    return rows


def test_fine_code_reads_the_stable_lap_copy():
    assert vernier.fine_code(1, 2, 2, 0) == 9
    assert vernier.fine_code(4, 2, 3, 0) == 12
    assert vernier.fine_code(4, 3, 0, 0) == 16
    assert vernier.fine_code(2, 0, 1, 1) == 16
    # a late stage-3 decision after LAPA has stepped (3 to 0) still reads lap 2 from LAPB
    assert vernier.fine_code(3, 0, 3, 0) == 11


def test_known_resolution(tmp_path):
    rows = vernier.read_steps(record(tmp_path / "steps.txt", ideal_rows(16.0)))
    assert vernier.fit_resolution(rows) == pytest.approx(16.0, abs=0.5)
    assert vernier.largest_decided(rows) == pytest.approx(240.0)
    assert vernier.backsteps(rows) == 0


def test_resolution_not_halved(tmp_path):
    rows = vernier.read_steps(record(tmp_path / "steps.txt", ideal_rows(8.0)))
    assert vernier.fit_resolution(rows) == pytest.approx(8.0, abs=0.4)


def test_backsteps_counted_in_either_order():
    assert vernier.backsteps([(0, 1), (6, 3), (12, 2)]) == 1
    assert vernier.backsteps([(12, 2), (6, 3), (0, 1)]) == 1


def test_garbled_record_fails(tmp_path):
    with pytest.raises(ValueError):
        vernier.read_steps(record(tmp_path / "steps.txt", [(0, 1, 0, 0)] * 5))


def test_unmeasured_lap_fails(tmp_path):
    rows = ideal_rows(16.0)
    rows[3] = rows[3][:2] + (-1,) + rows[3][3:]
    with pytest.raises(ValueError):
        vernier.read_steps(record(tmp_path / "steps.txt", rows))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        vernier.read_steps(tmp_path / "absent.txt")


def test_all_saturated_fails():
    with pytest.raises(ValueError):
        vernier.fit_resolution([(d, 16) for d in range(0, 60, 6)])


def test_stage15_threshold(tmp_path):
    rows = vernier.read_steps(record(tmp_path / "steps.txt", ideal_rows(16.0)))
    # f = 15 from delta = 224 on, so the step lies between 222 and 228
    assert vernier.threshold(rows, 15) == pytest.approx(225.0)
    assert vernier.threshold([(0, 13), (6, 15), (12, 14), (18, 15)], 15) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        vernier.threshold([(0, 1), (6, 2)], 15)


def lap_rows(gains, delta=290.0, head=85.0, cell=250.0):
    """Edge records of one four-lap conversion whose fast edge gains gains[L][n] at each stage."""
    slow, fast = 2000.0, 2000.0 + delta
    rows = [(0, 4, slow * 1e-12, fast * 1e-12)]
    for lap, row in enumerate(gains, 1):
        for stage, gain in enumerate(row, 1):
            step = cell + (head if stage == 1 else 0.0)
            slow += step
            fast += step - gain
            rows.append((lap, stage, slow * 1e-12, fast * 1e-12))
    return rows


def test_known_stage_gains(tmp_path):
    known = [[12.0, 12.5, 13.0, 13.5]] + [[16.0, 16.5, 16.0, 15.5]] * 3
    gains = vernier.stage_gains(*vernier.read_laps(record(tmp_path / "laps.txt", lap_rows(known))))
    assert gains == [pytest.approx(row, abs=1e-6) for row in known]
    assert vernier.first_lap_offset(gains) == pytest.approx(4.0)


def test_missing_lap_fails(tmp_path):
    rows = lap_rows([[16.0] * 4] * 4)
    with pytest.raises(ValueError):
        vernier.read_laps(record(tmp_path / "laps.txt", rows[:-4]))
    with pytest.raises(ValueError):
        vernier.read_laps(record(tmp_path / "laps.txt", rows[:5] + rows[6:]))
    with pytest.raises(OSError):
        vernier.read_laps(tmp_path / "absent.txt")


def test_unmeasured_or_garbled_edge_fails(tmp_path):
    rows = lap_rows([[16.0] * 4] * 4)
    unmeasured = rows[:7] + [rows[7][:3] + (-1,)] + rows[8:]
    with pytest.raises(ValueError):
        vernier.read_laps(record(tmp_path / "laps.txt", unmeasured))
    with pytest.raises(ValueError):
        vernier.read_laps(record(tmp_path / "laps.txt", [row[:3] for row in rows]))
    # an edge taken from the wrong lap puts the slow loop out of order
    swapped = rows[:3] + [rows[3][:2] + (rows[2][2] - 1e-12, rows[3][3])] + rows[4:]
    with pytest.raises(ValueError):
        vernier.read_laps(record(tmp_path / "laps.txt", swapped))
