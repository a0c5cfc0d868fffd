import math

import pytest

from model import noise, paths, sim

VDD = 1.8


def sigmoid(offset_ps, decision_ps, scale_ps=1.0):
    """A sampler output whose logit is a straight line through zero at the decision."""
    return VDD / (1 + math.exp(-(offset_ps - decision_ps) / scale_ps))


# sampler decisions

def test_decision_found_from_a_logistic_output():
    probes = [(x, sigmoid(x, -4.6)) for x in (-11.0, -7.0, -3.0, 1.0)]
    assert paths.decision_point(probes, VDD) == pytest.approx(-4.6, abs=1e-6)


def test_decision_does_not_depend_on_probe_order():
    probes = [(x, sigmoid(x, 2.3, 2.0)) for x in (-5.0, -1.0, 3.0, 7.0)]
    assert paths.decision_point(probes[::-1], VDD) == pytest.approx(2.3, abs=1e-6)
    assert paths.decision_point(probes, VDD) == pytest.approx(2.3, abs=1e-6)


def test_decision_extrapolates_from_two_probes_on_one_side():
    probes = [(-11.0, 0.0), (-7.0, 0.0), (-3.0, sigmoid(-3.0, -1.0)), (1.0, sigmoid(1.0, -1.0))]
    assert paths.decision_point(probes, VDD) == pytest.approx(-1.0, abs=1e-6)


def test_decision_needs_two_probes_near_it():
    with pytest.raises(sim.SimError):
        paths.decision_point([(-11.0, 0.0), (-7.0, 0.0), (-3.0, 0.9), (1.0, VDD)], VDD)


def test_decision_refuses_an_output_that_falls():
    probes = [(x, VDD - sigmoid(x, -4.0)) for x in (-7.0, -3.0, 1.0)]
    with pytest.raises(sim.SimError):
        paths.decision_point(probes, VDD)


def test_rough_decision_from_a_probe_near_it_or_a_bracket():
    # a probe 1 ps before the decision reads a logit of -1
    assert paths.rough_decision([(-22.0, 0.0), (-8.0, sigmoid(-8.0, -7.0)), (6.0, VDD)], VDD) == pytest.approx(-7.0)
    assert paths.rough_decision([(6.0, VDD), (-8.0, 0.0), (-22.0, 0.0)], VDD) == pytest.approx(-1.0)
    with pytest.raises(sim.SimError):
        paths.rough_decision([(-22.0, 0.0), (-8.0, 0.0), (6.0, 0.0)], VDD)


def test_probe_shift_is_the_mean_of_measured_less_requested():
    # requested -24, -12, 0 and 12 ps; each cycle's edge came 10 ps later than the first cycle's
    probes = [(-14.0, 0.0), (-2.0, 1.7), (10.0, VDD), (21.0, VDD)]
    assert paths.probe_shift(probes, -24.0, 12.0) == pytest.approx(9.75)
    with pytest.raises(sim.SimError):
        paths.probe_shift([], -24.0, 12.0)


def test_probe_lines_read_and_garbled_ones_fail():
    log = "probe 2 0 1.0e-9 1.004e-9 0.5\nprobe 2 1 2.0e-9 2.001e-9 1.7\n"
    probes = paths.read_probes(log, VDD)
    assert probes[2] == [(pytest.approx(-4.0), 0.5), (pytest.approx(-1.0), 1.7)]
    with pytest.raises(sim.SimError):
        paths.read_probes("probe 2 0 1.0e-9 1.004e-9\n", VDD)
    with pytest.raises(sim.SimError):
        paths.read_probes("probe 2 0 -1 1.004e-9 0.5\n", VDD)


# selector and replica paths

def test_path_offset_sign():
    # STOP_F - START_F is 2 ps longer than E - STOP (in use it is about two cell delays shorter)
    assert paths.path_offset(stop=1000.0, edge=1625.0, stop_f=2530.0, start_f=1903.0) == pytest.approx(2.0)
    assert paths.path_offset(stop=1000.0, edge=1625.0, stop_f=2526.0, start_f=1903.0) == pytest.approx(-2.0)


def test_stops_cycle_through_every_phase_in_mid_slot():
    stops, slot = paths.path_stops([550.0, 800.0, 1050.0, 1300.0])
    assert slot == pytest.approx(250.0)
    assert [phase for _, phase in stops] == [3, 0, 1, 2]
    assert stops[0][0] == pytest.approx(1675.0)
    assert stops[1][0] - stops[0][0] == pytest.approx(2250.0)


def test_stops_refuse_edges_out_of_order():
    with pytest.raises(sim.SimError):
        paths.path_stops([800.0, 550.0, 1050.0, 1300.0])
    with pytest.raises(sim.SimError):
        paths.path_stops([550.0, 800.0, 1050.0])


def test_event_with_a_second_stop_f_is_flagged():
    good = (3, 1000.0, 1625.0, 2030.0, 3300.0, 1905.0)
    assert paths.check_event(good, 1250.0, 250.0) is False
    assert paths.check_event((3, 1000.0, 1625.0, 2030.0, 2100.0, 1905.0), 1250.0, 250.0) is True
    with pytest.raises(sim.SimError):
        paths.check_event((3, 1000.0, 1625.0, -1e12, -1e12, 1905.0), 1250.0, 250.0)
    with pytest.raises(sim.SimError):
        paths.check_event((3, 1000.0, 1125.0, 2030.0, 3300.0, 1905.0), 1250.0, 250.0)


def test_event_lines_read_and_garbled_ones_fail():
    events = paths.read_events("event 0 3 1e-9 1.625e-9 2.03e-9 -1 1.905e-9\n")
    assert events[0][0] == 3 and events[0][2] == pytest.approx(1625.0)
    with pytest.raises(sim.SimError):
        paths.read_events("event 0 3 1e-9 1.625e-9 2.03e-9\n")


def test_gate_deck_times_the_gate_from_the_stop_source():
    text = paths.gate_deck({"vdd": VDD, "header": "header.spice", "netlist": "cells.spice"})
    assert "xgate vdda 0 start stop vdda stopg tdc_gate" in text
    assert "rstop bsrc stop 50" in text
    assert "when v(bsrc)=0.9 rise=1" in text and "when v(stopg)=0.9 rise=1" in text
    # a failed measure stops the run rather than printing a delay
    assert text.index("quit 1") < text.index('echo "gate_ps')


# jitter from noise and slope

def test_ramp_jitter_is_charge_error_over_current():
    # 100 nA rms over 200 ps is 2e-17 C; on 50 uA that is 0.4 ps
    assert noise.ramp_jitter(100e-9, 200e-12, 50e-6) == pytest.approx(0.4e-12)


def test_switch_noise_is_jitter_times_slope():
    # 0.4 ps on a 4 mV/ps ramp is 1.6 mV
    assert noise.ramp_voltage(100e-9, 200e-12, 50e-6, 4e9) == pytest.approx(1.6e-3)


def test_ramp_jitter_refuses_nonsense():
    with pytest.raises(sim.SimError):
        noise.ramp_jitter(100e-9, 0.0, 50e-6)
    with pytest.raises(sim.SimError):
        noise.ramp_jitter(100e-9, 200e-12, 0.0)


def test_band_top_of_a_ramp():
    assert noise.band_top(200e-12) == pytest.approx(2.5e9)
    with pytest.raises(sim.SimError):
        noise.band_top(-1.0)


def test_delay_slope_both_orders():
    # 740 ps/V: 7.4 ps less delay for 20 mV more VCTRL
    assert noise.delay_slope(257.4e-12, 242.6e-12, 0.01) == pytest.approx(-740e-12)
    assert noise.delay_slope(242.6e-12, 257.4e-12, 0.01) == pytest.approx(740e-12)
    with pytest.raises(sim.SimError):
        noise.delay_slope(1.0, 2.0, 0.0)


def test_device_totals_add_in_power_and_skip_parts():
    contributions = {
        "": 5.0,
        "m.xtline.xmps.msky130_fd_pr__pfet_01v8_lvt": 3.0,
        "m.xtline.xmps.msky130_fd_pr__pfet_01v8_lvt.id": 2.9,
        "m.xtline.xmnd.msky130_fd_pr__nfet_01v8": 4.0,
        "m.xbline.xmnb.msky130_fd_pr__nfet_01v8": 7.0,
    }
    assert noise.device_totals(contributions, "m.xtline.") == pytest.approx(5.0)
    assert noise.device_totals(contributions, "m.xbline.") == pytest.approx(7.0)
    with pytest.raises(sim.SimError):
        noise.device_totals(contributions, "m.xtfast.")


def test_noise_lines_read_and_garbled_ones_fail():
    text = ("inoise_total = 1.0\nonoise_total = 2.0e-7\n"
            "onoise_total.m.xtline.xmps.msky130_fd_pr__pfet_01v8_lvt = 1.5e-7\n"
            "onoise_total_r.xbias.xr1.x0.rbody = 3.0e-9\n")
    found = noise.read_noise(text)
    assert found[""] == 2.0e-7
    assert found["r.xbias.xr1.x0.rbody"] == 3.0e-9
    with pytest.raises(sim.SimError):
        noise.read_noise("onoise_total = 2.0e-7\nonoise_total.m.x = garbled\n")
    with pytest.raises(sim.SimError):
        noise.read_noise("inoise_total = 1.0\n")


def test_timing_lines_give_delay_ramp_and_slope():
    line = "timing line lo 1.0e-10 3.5e-10 3.2e-10 0.90 0.94\n"
    line += "timing line hi 1.0e-10 3.4e-10 3.1e-10 0.91 0.95\n"
    cells = "".join(line.replace("timing line", f"timing {kind}") for kind in noise.CELLS)
    found = noise.read_timing(cells)
    delay, ramp, threshold, slope = found["slow"]["lo"]
    assert delay == pytest.approx(250e-12)
    assert ramp == pytest.approx(220e-12)
    assert threshold == pytest.approx(0.94)
    # 40 mV in the 10 ps before the threshold
    assert slope == pytest.approx(4e9)
    with pytest.raises(sim.SimError):
        noise.read_timing(cells.replace("0.90 0.94", "-1 0.94"))
    with pytest.raises(sim.SimError):
        noise.read_timing(line)
