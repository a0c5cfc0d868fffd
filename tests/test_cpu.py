import os
import sys

import pytest

from banvern import cpu

CASES = os.path.join(os.path.dirname(__file__), "cases", "cpu")


def write(folder, text, name="run.log"):
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_deck_and_command_logs_make_rows(tmp_path):
    write(tmp_path / "spec" / "intervals" / "tt_1v80_27C",
          "err_max_lsb = 1.2\ncpu_min = 30.50\ncpu_longest_run_min = 9.25\n", "command.log")
    write(tmp_path / "spec" / "cell" / "ss_1v62_m20C", "tu_ps = 49\ncpu_min = 0.400\ncpu_longest_run_min = 0.400\n")
    write(tmp_path / "spec" / "logic" / "logic", "failures = 0\n", "command.log")
    assert cpu.table(str(tmp_path)) == [("cell", "ss_1v62_m20C", (0.4, 0.4)),
                                        ("intervals", "tt_1v80_27C", (30.5, 9.25)),
                                        ("logic", "logic", None)]


def test_fault_copies_are_named_by_their_folder(tmp_path):
    write(tmp_path / "spec" / "bias" / "tt_1v80_27C", "cpu_min = 0.1\ncpu_longest_run_min = 0.1\n")
    write(tmp_path / "faults" / "bias_no_startup" / "spec" / "bias" / "tt_1v80_27C",
          "cpu_min = 0.2\ncpu_longest_run_min = 0.2\n")
    benches = [row[0] for row in cpu.table(str(tmp_path))]
    assert benches == ["bias", "faults/bias_no_startup/bias"]


def test_summary_picks_the_longest_run_in_either_order():
    rows = [("transfer", "ss", (60.0, 14.0)), ("lock", "tt", (2.0, 2.0)), ("intervals", "ff", (50.0, 14.5))]
    for ordered in (rows, rows[::-1]):
        total, longest, where, missing = cpu.summary(ordered)
        assert total == pytest.approx(112.0)
        assert (longest, where, missing) == (14.5, ("intervals", "ff"), [])
    assert cpu.summary(rows + [("logic", "logic", None)])[3] == [("logic", "logic", None)]


def test_garbled_or_half_cpu_lines_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("cpu_min = 1.5\n")
    with pytest.raises(ValueError):
        cpu.read(str(log))
    log.write_text("cpu_min = 1.5x\ncpu_longest_run_min = 1.0\n")
    with pytest.raises(ValueError):
        cpu.read(str(log))
    log.write_text("cpu_min = 1.0\ncpu_longest_run_min = 2.0\n")
    with pytest.raises(ValueError):
        cpu.read(str(log))
    log.write_text("cpu_min = 1.0\ncpu_min = 1.0\ncpu_longest_run_min = 1.0\n")
    with pytest.raises(ValueError):
        cpu.read(str(log))


def test_table_of_a_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        cpu.table(str(tmp_path / "none"))


def test_table_with_a_bench_not_logged_fails(tmp_path, capsys):
    write(tmp_path / "spec" / "bias" / "tt_1v80_27C", "start_ns = 49\n")
    write(tmp_path / "spec" / "cell" / "tt_1v80_27C", "cpu_min = 0.5\ncpu_longest_run_min = 0.5\n")
    with pytest.raises(ValueError):
        cpu.print_table(str(tmp_path))
    assert "not logged" in capsys.readouterr().out


def test_ngspice_cpu_is_read_from_the_nearest_ngspice_above():
    # sh (pid 30) under ngspice (pid 20) under signoff (pid 10): 150 + 50 ticks
    ticks = os.sysconf("SC_CLK_TCK")
    assert cpu.ngspice_cpu_s(30, proc=CASES) == pytest.approx(200 / ticks)
    with pytest.raises((ValueError, OSError)):
        cpu.ngspice_cpu_s(10, proc=CASES)


def test_cpu_lines_are_minutes():
    assert cpu.cpu_lines(90.0) == ["cpu_min = 1.500", "cpu_longest_run_min = 1.500"]
    assert cpu.cpu_lines(120.0, 30.0) == ["cpu_min = 2.000", "cpu_longest_run_min = 0.500"]


def test_a_command_bench_keeps_its_exit_code_and_prints_its_cpu(capfd):
    busy = "import sys\nsum(range(2000000))\nsys.exit(3)"
    assert cpu.run_command([sys.executable, "-c", busy]) == 3
    lines = capfd.readouterr().out.splitlines()
    assert lines[0].startswith("cpu_min = ") and lines[1].startswith("cpu_longest_run_min = ")
    assert float(lines[0].split()[-1]) > 0
