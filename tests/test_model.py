import math

import numpy as np
import pytest

from tamset import model, model_bench
from tamset.measure import MeasurementError
from tamset.model import ModelError

FULL_SCALE = 1.4

# printed by the model bench at tt (signoff sim signoff/tamset.toml model --corner tt)
TYPICAL = {"temp_c": 27.0, "gm1": 1.5539e-3, "a0": 2392.5, "i_slew": 98.17e-6, "c_in": 0.2536e-12,
           "c_out": 0.1072e-12, "c_load": 1.4721e-12, "c_cmfb": 0.3401e-12, "c1": 1.5666e-12,
           "c2": 0.5224e-12, "c_p": 0.0375e-12, "alpha_gamma": 4.694, "r_feedback": 166.9, "r_middle": 166.9}

# bound of the model_agreement_45ns row, % of full scale
BOUND_45NS = 0.04


# settling

def test_linear_step_follows_exponential():
    gm1, beta, c_ltot = 1.5e-3, 0.22, 2e-12
    tau = c_ltot / (beta * gm1)
    time = np.array([0.0, 10e-9, 45e-9, 90e-9])
    # a slewing current far above gm1 times any input keeps the OTA linear
    error = model.settling_error(time, 0.7, gm1, 1.0, beta, c_ltot)
    assert error == pytest.approx(0.7 * np.exp(-time / tau), rel=1e-6)
    assert model.time_constant(c_ltot, beta, gm1) == pytest.approx(6.0606e-9, rel=1e-4)

    # a falling step settles from below, and half the gm1 leaves far more at 45 ns
    assert model.settling_error(time, -0.7, gm1, 1.0, beta, c_ltot) == pytest.approx(-error, rel=1e-9)
    slower = model.settling_error(time, 0.7, gm1 / 2, 1.0, beta, c_ltot)
    assert slower[2] / error[2] == pytest.approx(np.exp(45e-9 / (2 * tau)), rel=1e-6)


def test_slew_limited_step_follows_ramp():
    gm1, beta, c_ltot, i_slew = 1.5e-3, 0.22, 2e-12, 1e-6
    rate = 2 * i_slew / c_ltot
    time = np.array([0.0, 50e-9, 100e-9, 300e-9])
    for law in (model.settling_error, model.settling_error_piecewise):
        error = law(time, 0.7, gm1, i_slew, beta, c_ltot)
        assert error == pytest.approx(0.7 - rate * time, rel=1e-9)

    # past the ramp both laws end in the same exponential, the smooth one a little later
    linear = 2 * i_slew / (beta * gm1)
    ramp_end = (0.7 - linear) / rate
    late = ramp_end + np.array([5, 10]) * c_ltot / (beta * gm1)
    hard = model.settling_error_piecewise(late, 0.7, gm1, i_slew, beta, c_ltot)
    assert hard == pytest.approx(linear * np.exp([-5, -10]), rel=1e-9)
    smooth = model.settling_error(late, 0.7, gm1, i_slew, beta, c_ltot)
    assert 1.0 < smooth[1] / hard[1] < 4.0
    assert smooth[1] / smooth[0] == pytest.approx(np.exp(-5), rel=1e-3)


def test_stage_output_starts_at_zero_and_ends_at_closed_loop_gain():
    parameters = model.Parameters(**TYPICAL)
    output = parameters.output(np.array([0.0, 1e-6]), 0.175)
    assert output[0] == pytest.approx(0.0, abs=1e-12)
    assert output[1] == pytest.approx(parameters.gain * 0.175, rel=1e-12)
    assert parameters.output(np.array([1e-6]), -0.175)[0] == pytest.approx(-parameters.gain * 0.175, rel=1e-12)


# finite gain

def test_gain_error_with_loop_gain_of_1000():
    assert model.closed_loop_gain(1.5e-12, 0.5e-12, 5000, 0.2) == pytest.approx(3.996004, abs=1e-6)
    assert model.closed_loop_gain(1.5e-12, 0.5e-12, 10000, 0.1) == pytest.approx(3.996004, abs=1e-6)
    assert model.closed_loop_gain(1.5e-12, 0.5e-12, 2500, 0.2) == pytest.approx(3.992016, abs=1e-6)


def test_feedback_factor_and_load_of_the_plan():
    beta = model.feedback_factor(1.68e-12, 0.56e-12, 0.27e-12, 0.0)
    assert beta == pytest.approx(0.2231, abs=1e-4)
    load = model.load_capacitance(1.12e-12, 0.22e-12, 0.1e-12, 1.68e-12, 0.56e-12, 0.27e-12, 0.0)
    assert load == pytest.approx(1.875e-12, rel=1e-3)


# mismatch

def test_gain_spread_follows_unit_sigma():
    sigma = model.unit_sigma(4.7e-3, 15.66, 15.66)
    assert sigma == pytest.approx(3.0013e-4, rel=1e-4)
    gains = model.gain_spread(1000, sigma, seed=7)
    # each side: 3 sigma sqrt(1/3 + 1); the differential gain averages two sides
    assert gains.std() == pytest.approx(3 * sigma * math.sqrt(4 / 3) / math.sqrt(2), rel=0.1)
    assert gains.mean() == pytest.approx(4.0, abs=1e-4)
    assert np.array_equal(gains, model.gain_spread(1000, sigma, seed=7))
    assert np.all(model.gain_spread(10, 0.0) == 4.0)
    assert np.all(model.gain_spread(10, 0.0, ratio=2.999, a0=5000, beta=0.2) == pytest.approx(3.999 / 1.001))


# noise

def test_noise_at_two_temperatures():
    hot = model.sampled_noise(125.0, 0.223, 0.5866e-12, 2.548e-12, 5.0)
    cold = model.sampled_noise(-40.0, 0.223, 0.5866e-12, 2.548e-12, 5.0)
    assert math.sqrt(hot) == pytest.approx(425.19e-6, rel=1e-4)
    assert math.sqrt(cold) == pytest.approx(325.37e-6, rel=1e-4)
    assert hot / cold == pytest.approx(398.15 / 233.15, rel=1e-9)


def test_alpha_gamma_from_output_noise_current():
    temp_c, gm1 = 27.0, 1.55e-3
    density = math.sqrt(2 * 4 * model.BOLTZMANN * 300.15 * 4.7 * gm1)
    assert model.alpha_gamma(density, gm1, temp_c) == pytest.approx(4.7, rel=1e-9)
    assert model.alpha_gamma(density * math.sqrt(2), gm1, temp_c) == pytest.approx(9.4, rel=1e-9)


# sensitivity of the 45 ns figure

def test_halved_gm1_or_slewing_current_moves_45ns_figure_past_bound():
    parameters = model.Parameters(**TYPICAL)
    at_45 = np.array([45e-9])
    nominal = parameters.output(at_45, 0.175)[0]
    for change in ({"gm1": TYPICAL["gm1"] / 2}, {"i_slew": TYPICAL["i_slew"] / 2}):
        moved = parameters.replaced(**change).output(at_45, 0.175)[0]
        assert 100 * abs(moved - nominal) / FULL_SCALE > 1.5 * BOUND_45NS


# inputs that must fail

@pytest.mark.parametrize("name, value", [("gm1", None), ("c2", "abc"), ("a0", math.nan), ("c1", -1.5e-12),
                                         ("i_slew", 0.0), ("c_p", -1e-15)])
def test_missing_or_garbled_parameter_fails(name, value):
    values = dict(TYPICAL)
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(ModelError):
        model.Parameters.from_mapping(values)


def test_garbled_arguments_fail():
    with pytest.raises(ModelError):
        model.settling_error(np.array([-1e-9]), 0.7, 1e-3, 1e-4, 0.2, 2e-12)
    with pytest.raises(ModelError):
        model.closed_loop_gain(1.5e-12, 0.5e-12, 2000, 1.2)
    with pytest.raises(ModelError):
        model.gain_spread(10.5, 3e-4)
    with pytest.raises(ModelError):
        model.sampled_noise(-300.0, 0.22, 0.5e-12, 2e-12, 4.0)


# the bench's reading of the settling record

def settling_record(path, vid=0.175, tau=6e-9, vdd=1.8):
    time = np.arange(12500) * 0.1e-9
    edge = time[11000]
    # phases as 1 ns ramps, p2 through half the supply exactly at the edge
    p2 = vdd * np.clip((time - edge) / 1e-9 + 0.5, 0.0, 1.0)
    p1e = vdd * np.clip((edge - 3e-9 - time) / 1e-9 + 0.5, 0.0, 1.0)
    vod = np.where(time > edge, 4 * vid * (1 - np.exp(-(time - edge) / tau)), 0.0)
    inputs = np.full_like(time, vid)
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(time, vod, inputs, p1e, p2))
    path.write_text("time vod vid p1e p2\n" + rows + "\n")


def test_bench_reads_transistor_step(tmp_path):
    settling_record(tmp_path / "settle.dat")
    vid, output = model_bench.transistor_step(tmp_path, 1.8)
    assert vid == pytest.approx(0.175)
    expected = 0.7 * (1 - np.exp(-np.array([0.0, 45e-9, 90e-9]) / 6e-9))
    assert output == pytest.approx(expected, abs=1e-6)


def test_bench_fails_on_short_or_missing_record(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.transistor_step(tmp_path, 1.8)
    settling_record(tmp_path / "settle.dat")
    text = (tmp_path / "settle.dat").read_text().splitlines()
    (tmp_path / "settle.dat").write_text("\n".join(text[:11500]) + "\n")
    with pytest.raises(MeasurementError):
        model_bench.transistor_step(tmp_path, 1.8)


def test_bench_takes_highest_switch_resistance_in_either_order(tmp_path):
    levels = np.linspace(0.55, 1.25, 71)
    rising = np.linspace(100.0, 300.0, 71)
    for middle, feedback in ((rising, rising[::-1]), (rising[::-1], rising)):
        rows = "\n".join(f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(levels, middle, feedback))
        (tmp_path / "switch.dat").write_text("v-sweep r_middle r_feedback\n" + rows + "\n")
        found = model_bench.switch_parameters(tmp_path)
        assert found == {"r_middle": 300.0, "r_feedback": 300.0}
    (tmp_path / "switch.dat").write_text("v-sweep r_middle r_feedback\n" + rows.split("\n", 1)[1] + "\n")
    with pytest.raises(MeasurementError):
        model_bench.switch_parameters(tmp_path)


def test_bench_capacitances_of_known_array(tmp_path):
    names = ["c1p", "c2p", "c1n", "c2n", "tp_total", "tn_total", "switch_tp", "switch_tn",
             "switch_outp", "switch_outn", "cmfb_outp", "cmfb_outn", "load_outp", "load_outn"]
    values = [1.5e-12, 0.5e-12, 1.5e-12, 0.5e-12, 2.03e-12, 2.03e-12, 0.01e-12, 0.01e-12,
              0.3e-12, 0.3e-12, 0.35e-12, 0.35e-12, 1.1e-12, 1.1e-12]
    (tmp_path / "caps.dat").write_text("frequency " + " ".join(names) + "\n1e7 " + " ".join(map(str, values)) + "\n")
    caps = model_bench.capacitances(tmp_path)
    assert caps["c1"] == pytest.approx(1.5e-12) and caps["c2"] == pytest.approx(0.5e-12)
    assert caps["c_p"] == pytest.approx(0.04e-12) and caps["c_load"] == pytest.approx(1.4e-12)
    assert caps["c_cmfb"] == pytest.approx(0.35e-12)
    (tmp_path / "caps.dat").write_text("frequency " + " ".join(names) + "\n1e7 " + " ".join(map(str, values[:-1])) + " x\n")
    with pytest.raises(MeasurementError):
        model_bench.capacitances(tmp_path)


def test_bench_settling_deck_keeps_the_stage_bench():
    deck = model_bench.settle_deck("/corner/header.spice", "/corner/cells.spice")
    assert '.include "/corner/header.spice"' in deck and '.include "/corner/cells.spice"' in deck
    assert len([line for line in deck.splitlines() if line.startswith("tran ")]) == 1
    assert "tran 0.1n 1.25u 0 0.5n" in deck
    assert "$ROOT" not in deck and "wrdata settle.dat" in deck
