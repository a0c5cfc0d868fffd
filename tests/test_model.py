import math

import numpy as np
import pytest

from model import budget, density, precision
from model.transfer import LSB_PS, Converter, ModelError


def ideal_params(**changes):
    params = {
        "line": {"phase_ps": [300.0, 550.0, 800.0, 1050.0, 1300.0]},
        "paths": {"decision_ps": [0.0] * 4, "path_ps": [-500.0] * 4},
        "vernier": {"gain_ps": [[LSB_PS] * 4 for _ in range(4)], "arbiter_offset_ps": [0.0] * 4},
    }
    for key, value in changes.items():
        block, name = key.split("__")
        params[block][name] = value
    return params


QUIET = {"line_cell_ps": 0.0, "replica_cell_ps": 0.0, "slow_cell_ps": 0.0, "fast_cell_ps": 0.0,
         "vctrl_mv": 0.0, "dtd_dv_line_ps_per_v": 0.0, "dtd_dv_replica_ps_per_v": 0.0,
         "dtd_dv_slow_ps_per_v": 0.0, "dtd_dv_fast_ps_per_v": 0.0}


def test_ideal_converter_follows_the_interval():
    converter = Converter(ideal_params())
    intervals = np.linspace(1000, 64000, 5001)
    error = converter.codes(intervals) - intervals / LSB_PS
    # P0 at 300 ps puts the offset at -19.2 LSB, and a code rounds down within one LSB
    assert error.min() > -19.2 - 1.01 and error.max() < -19.2 + 0.01


def test_stop_delay_reads_as_a_later_stop():
    intervals = np.arange(3000.0, 3500.0, 7.0)
    delayed = Converter(ideal_params(paths__stop_delay_ps=132.0))
    assert np.array_equal(delayed.codes(intervals), Converter(ideal_params()).codes(intervals + 132.0))


def test_code_steps_by_one_across_a_slot_boundary():
    converter = Converter(ideal_params())
    codes = converter.codes(np.arange(2990.0, 3110.0, 1.0))
    assert set(np.diff(codes)) <= {0, 1}


def test_fine_code_saturates_at_both_ends():
    converter = Converter(ideal_params())
    assert list(converter.fine([-50.0, 1.0, 16.0, 240.0, 400.0])) == [1, 1, 2, 16, 16]


def test_ideal_density_is_flat():
    dnl, inl, _ = density.measure(Converter(ideal_params()), seed=1, count=1 << 20)
    assert abs(dnl).max() < 0.05 and abs(inl).max() < 0.05


def test_long_line_cell_widens_its_boundary_code():
    # cell 1 (P1 to P2) 10 ps long, cell 2 10 ps short. An f = 16 code spans its own slot and the
    # two that the replica stands for, so only the codes after P3 (slots 3, 0, 1) and after P2
    # (slots 2, 3, 0) move.
    converter = Converter(ideal_params(line__phase_ps=[300.0, 550.0, 810.0, 1050.0, 1300.0]))
    widths = {s: width for s, width, _, _ in budget.boundary_terms(converter)}
    assert widths == pytest.approx({0: LSB_PS, 1: LSB_PS, 2: LSB_PS - 10.0, 3: LSB_PS + 10.0})
    dnl, _, _ = density.measure(converter, seed=1)
    assert dnl.max() == pytest.approx(10.0 / LSB_PS, abs=0.05)
    assert dnl.min() == pytest.approx(-10.0 / LSB_PS, abs=0.05)


def test_budget_terms_add_up_to_the_width():
    converter = Converter(ideal_params(
        line__phase_ps=[300.0, 553.0, 801.0, 1046.0, 1304.0],
        paths__decision_ps=[1.0, -2.0, 0.5, 0.0], paths__path_ps=[-497.0, -503.0, -499.0, -495.0],
        vernier__arbiter_offset_ps=[0.3, -0.7, 1.1, 0.0]))
    for _, width, terms, _ in budget.boundary_terms(converter):
        assert sum(terms.values()) == pytest.approx(width)
    rows = budget.boundary_terms(converter)
    # the period is 4 ps long, and only spans through slot 3 lose it
    assert rows[0][2]["spe"] == pytest.approx(3.0)
    assert rows[1][2]["spe"] == pytest.approx(3.0 - 4.0)
    terms = rows[0][2]
    assert terms["u"] == pytest.approx(500 + np.mean([-497, -503, -499, -495]) - np.mean([1, -2, 0.5, 0]))


def test_positive_common_offset_widens_the_f16_code():
    wide = Converter(ideal_params(paths__path_ps=[-495.0] * 4))
    narrow = Converter(ideal_params(paths__path_ps=[-505.0] * 4))
    assert budget.widest_boundary(wide, QUIET)[1] == pytest.approx(LSB_PS + 5)
    assert budget.widest_boundary(narrow, QUIET)[1] == pytest.approx(LSB_PS - 5)


def test_quiet_precision_is_the_quantization():
    ssp, sigma = precision.single_shot(Converter(ideal_params()), QUIET, 60000.0, seed=2)
    assert ssp == pytest.approx(1 / math.sqrt(12), abs=0.01)
    assert sigma == 0


def test_jitter_adds_in_quadrature():
    noisy = dict(QUIET, line_cell_ps=50.0)
    converter = Converter(ideal_params())
    ssp, sigma = precision.single_shot(converter, noisy, 60000.0, seed=2)
    expected = math.sqrt(1 / 12 + (sigma / LSB_PS) ** 2)
    assert ssp == pytest.approx(expected, rel=0.05)
    assert 50.0 <= sigma <= 100.0


def test_vctrl_noise_enters_through_the_sensitivities():
    noisy = dict(QUIET, vctrl_mv=1.0, dtd_dv_slow_ps_per_v=-400.0, dtd_dv_fast_ps_per_v=-300.0)
    # 16 stages of -100 ps/V against 1 mV is 1.6 ps, with no line or replica term
    assert precision.jitter_ps(noisy, 0, 16) == pytest.approx(1.6)
    assert precision.jitter_ps(noisy, 0, 1) == pytest.approx(0.1)


@pytest.mark.parametrize("changes", [
    {"line__phase_ps": [300.0, 550.0, 540.0, 1050.0, 1300.0]},
    {"line__phase_ps": [300.0, 550.0, 800.0, 1050.0]},
    {"paths__path_ps": [-500.0, -500.0, float("nan"), -500.0]},
    {"vernier__gain_ps": [[LSB_PS] * 4 for _ in range(3)]},
    {"vernier__arbiter_offset_ps": [0.0, 0.0, 0.0]},
])
def test_garbled_parameters_fail(changes):
    with pytest.raises(ModelError):
        Converter(ideal_params(**changes))


def test_missing_block_fails():
    params = ideal_params()
    del params["paths"]
    with pytest.raises(KeyError):
        Converter(params)


def test_density_drops_the_cut_end_codes():
    hits = [3, 10, 10, 10, 10, 2]
    dnl, inl = density.dnl_inl(hits)
    assert list(dnl) == [0, 0, 0, 0]
    with pytest.raises(ModelError):
        density.dnl_inl([5, 5])


def test_vernier_without_gain_gives_coarse_steps():
    # both loops on one bias: no stage gains, every STOP reads f = 1, codes 16 LSB wide
    converter = Converter(ideal_params(vernier__gain_ps=[[0.0] * 4 for _ in range(4)]))
    ssp, _ = precision.single_shot(converter, QUIET, 60000.0, seed=2, window_lsb=64)
    assert ssp == pytest.approx(16 / math.sqrt(12), rel=0.05)


def test_agreement_takes_each_run_against_its_own_reference():
    from model import agreement
    params = ideal_params()
    reference = agreement.model_codes(params, [2.0])[0]
    codes = agreement.model_codes(params, [3.73, 63.42])
    runs = [(100, [(3.73, codes[0] - reference + 100)]), (97, [(63.42, codes[1] - reference + 99)])]
    assert agreement.gaps_lsb(params, 2.0, runs) == [0, -2]
    with pytest.raises(ValueError):
        agreement.gaps_lsb(params, 2.0, [])


def test_summary_gives_nominal_and_sample_spreads():
    from model import summary
    corners = summary.collect("tests/cases/model/spec/model")
    assert corners["tt_1v80_27C"]["nominal"]["base"] == 20.0
    text = summary.table(corners)
    assert "| tt_1v80_27C | nominal | 1.50 | 1.20 | 0.80 | 15.30 | +20.0 | +0.5 |" in text
    # samples in either order give the same range and sigma
    assert "| tt_1v80_27C | 2 samples | 0.90 to 3.10 | 0.70 to 2.50 | 0.60 to 1.00 | 14.60 to 16.00 | +20.0, sigma 14.1 | +0.0, sigma 2.8 |" in text


def test_summary_fails_on_a_missing_term():
    from model import summary
    with pytest.raises(ValueError):
        summary.collect("tests/cases/model_garbled/spec/model")
    with pytest.raises(ValueError):
        summary.collect("tests/cases/no_such_folder")


def test_tagged_rows_read_numbers_and_fail_on_garbled_lines():
    from model import sim
    log = "noise\nevent 0 3 1e-9 2e-9\nevent 1 0 3e-9 4e-9\n"
    assert sim.tagged_rows(log, "event", 4, whole=(0, 1)) == [[0, 3, 1e-9, 2e-9], [1, 0, 3e-9, 4e-9]]
    for bad in ("event 0 3 1e-9\n", "event 0 3 1e-9 x\n", "event 0 2.5 1e-9 2e-9\n"):
        with pytest.raises(sim.SimError):
            sim.tagged_rows(bad, "event", 4, whole=(0, 1))


def test_summary_lists_a_sample_that_gave_no_figures():
    from model import summary
    corners = summary.collect("tests/cases/model_failed/spec/model")
    assert corners["tt_1v80_27C"]["failed"] == [
        ("tt_1v80_27C_sample_3", "xv.s1 has no edge in lap 1 after 472 ps: the loop stopped, so this sample does not convert")]
    assert "tt_1v80_27C_sample_3 gave no figures: xv.s1 has no edge" in summary.table(corners)
