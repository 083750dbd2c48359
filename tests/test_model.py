import math

import numpy as np
import pytest

from tamset import model, model_bench
from tamset.measure import MeasurementError
from tamset.model import ModelError

FULL_SCALE = 1.4

# printed by the model bench at tt, OTA on its schematic
TYPICAL = {"temp_c": 27.0, "gm1": 2.663e-3, "a0": 2413.3, "i_slew": 167.51e-6, "c_in": 0.41438e-12,
           "c_out": 0.18138e-12, "c_load": 1.3943e-12, "c_cmfb": 0.34011e-12, "c1": 1.5666e-12,
           "c2": 0.52235e-12, "c_p": 0.062524e-12, "alpha_gamma": 4.6766, "r_feedback": 259.44, "r_middle": 166.86,
           "ota_delay": 0.4639e-9, "c_direct": 0.77093e-12, "c_cmfb_series": 0.21842e-12,
           "tau_cmfb_series": 1.5555e-9, "c_load_series": 0.67694e-12, "tau_load_series": 0.32081e-9}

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


def test_given_time_constant_keeps_the_ramp():
    gm1, beta, c_ltot, i_slew = 1.5e-3, 0.22, 2e-12, 100e-6
    rate = 2 * i_slew / c_ltot
    slower = 1.1 * model.time_constant(c_ltot, beta, gm1)

    # far above the linear range the ramp is 2 I_slew/C_Ltot whatever the time constant
    ramp = np.array([0.0, 10e-9, 20e-9])
    error = model.settling_error(ramp, 8.0, gm1, i_slew, beta, c_ltot, tau=slower)
    assert error == pytest.approx(8.0 - rate * ramp, rel=1e-6)

    # well inside it the error decays with the given time constant
    late = np.array([150e-9, 160e-9])
    tail = model.settling_error(late, 8.0, gm1, i_slew, beta, c_ltot, tau=slower)
    assert tail[1] / tail[0] == pytest.approx(math.exp(-10e-9 / slower), rel=1e-6)
    hard = model.settling_error_piecewise(late, 8.0, gm1, i_slew, beta, c_ltot, tau=slower)
    assert hard[1] / hard[0] == pytest.approx(math.exp(-10e-9 / slower), rel=1e-9)


def test_stage_output_starts_at_zero_and_ends_at_closed_loop_gain():
    parameters = model.Parameters(**TYPICAL)
    output = parameters.output(np.array([0.0, 1e-6]), 0.175)
    assert output[0] == pytest.approx(0.0, abs=1e-12)
    assert output[1] == pytest.approx(parameters.gain * 0.175, rel=1e-12)
    assert parameters.output(np.array([1e-6]), -0.175)[0] == pytest.approx(-parameters.gain * 0.175, rel=1e-12)


# loop time constant

def test_loop_time_constant_without_delay_or_branches_is_single_pole():
    assert model.loop_time_constant(2e-12, [], 0.2, 1.5e-3, 0.0) == pytest.approx(6.6667e-9, rel=1e-6)


def test_delay_speeds_the_loop_by_lambert_w():
    # s C + beta gm1 exp(-s t_d) = 0 gives s t_d = W(-beta gm1 t_d/C), and W(-0.1) = -0.1118326
    tau = model.loop_time_constant(2e-12, [], 0.2, 2.5e-3, 0.4e-9)
    assert tau == pytest.approx(3.576776e-9, rel=1e-6)
    assert tau < model.time_constant(2e-12, 0.2, 2.5e-3) - 0.4e-9


def test_branch_behind_a_resistance_slows_the_loop():
    # (s Ca + beta gm1)(1 + s tau_b) + s Cb = 0 with Ca 2.2 pF, Cb 0.25 pF, tau_b 2.5 ns and a
    # single-pole tau of 4 ns has its slow root at -1/4.50814 ns
    tau = model.loop_time_constant(2.2e-12, [(0.25e-12, 2.5e-9)], 0.25, 2.45e-3, 0.0)
    assert tau == pytest.approx(4.508137e-9, rel=1e-6)

    # a short branch only adds its first-order share, tau_b Cb/C
    short = model.loop_time_constant(2.2e-12, [(0.25e-12, 0.05e-9)], 0.25, 2.45e-3, 0.0)
    assert short - 4e-9 == pytest.approx(0.05e-9 * 0.25 / 2.45, rel=0.05)


def test_typical_loop_time_constant():
    parameters = model.Parameters(**TYPICAL)
    assert parameters.single_pole_tau == pytest.approx(4.3013e-9, rel=1e-3)
    assert parameters.tau == pytest.approx(4.0436e-9, rel=1e-3)


def test_loop_with_too_long_a_delay_fails():
    # beta gm1 t_d/C above 1/e leaves no real root
    with pytest.raises(ModelError):
        model.loop_time_constant(2e-12, [], 0.2, 2.5e-3, 4e-9)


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


# sensitivity of the 45 ns and early figures

def test_halved_gm1_moves_45ns_figure_past_bound():
    parameters = model.Parameters(**TYPICAL)
    at_45 = np.array([model_bench.READ_45])
    nominal = parameters.output(at_45, 0.175)[0]
    moved = parameters.replaced(gm1=TYPICAL["gm1"] / 2).output(at_45, 0.175)[0]
    assert 100 * abs(moved - nominal) / FULL_SCALE > 1.5 * BOUND_45NS


def test_halved_slewing_current_shows_at_early_read_only():
    parameters = model.Parameters(**TYPICAL)
    reads = np.array([model_bench.READ_20, model_bench.READ_45])
    nominal = parameters.output(reads, 0.175)
    slow = parameters.replaced(i_slew=TYPICAL["i_slew"] / 2).output(reads, 0.175)
    moved = 100 * np.abs(slow - nominal) / FULL_SCALE
    assert model_bench.READ_20 == pytest.approx(20e-9)
    assert moved[0] > 0.3
    assert moved[1] < 0.01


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

def settling_record(path, vid=0.175, tau=6e-9, vdd=1.8, clock_lead=4e-9):
    time = np.arange(12500) * 0.1e-9
    edge = time[11000]
    # phases as 1 ns ramps, p2 through half the supply exactly at the edge
    p2 = vdd * np.clip((time - edge) / 1e-9 + 0.5, 0.0, 1.0)
    p1e = vdd * np.clip((edge - 3e-9 - time) / 1e-9 + 0.5, 0.0, 1.0)
    clk = vdd * np.clip((edge - clock_lead - time) / 0.2e-9 + 0.5, 0.0, 1.0)
    vod = np.where(time > edge, 4 * vid * (1 - np.exp(-(time - edge) / tau)), 0.0)
    inputs = np.full_like(time, vid)
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(time, vod, inputs, p1e, p2, clk))
    path.write_text("time vod vid p1e p2 clk\n" + rows + "\n")


def test_bench_reads_transistor_step(tmp_path):
    settling_record(tmp_path / "settle.dat")
    vid, output = model_bench.transistor_step(tmp_path, 1.8)
    assert vid == pytest.approx(0.175)
    expected = 0.7 * (1 - np.exp(-np.array([0.0, 20e-9, 45e-9, 90e-9]) / 6e-9))
    assert output == pytest.approx(expected, abs=1e-6)
    assert output[1] == pytest.approx(0.67503, abs=1e-5)


def test_bench_fails_when_p2_misses_the_fine_grid(tmp_path):
    settling_record(tmp_path / "settle.dat", clock_lead=12e-9)
    with pytest.raises(MeasurementError):
        model_bench.transistor_step(tmp_path, 1.8)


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
    grid = deck.index("vgrid grid 0 pulse(0 1 {5.5*clock_period + 2n} 10p 10p 15p 50p 160)")
    assert grid < deck.index("\n.control")


# the bench's split of the output loads

def branch_admittance(direct, series, tau, frequency):
    w = 2 * math.pi * frequency
    admittance = 1j * w * direct + 1j * w * series / (1 + 1j * w * tau)
    return w, admittance.imag / w, admittance.real


def test_series_branch_recovers_a_known_load():
    low, high = (branch_admittance(0.1e-12, 0.25e-12, 2.5e-9, f) for f in (10e6, 40e6))
    direct, series, tau = model_bench.series_branch(low, high)
    assert (direct, series, tau) == pytest.approx((0.1e-12, 0.25e-12, 2.5e-9), rel=1e-9)


def test_series_branch_takes_a_flat_load_whole():
    # equal G/w^2 at both frequencies: the whole load behind one resistance, tau = G/(w^2 C)
    w_low, w_high = 2 * math.pi * 10e6, 2 * math.pi * 40e6
    direct, series, tau = model_bench.series_branch((w_low, 1e-12, 1e-22 * w_low ** 2),
                                                    (w_high, 1e-12, 1e-22 * w_high ** 2))
    assert (direct, series, tau) == pytest.approx((0.0, 1e-12, 0.1e-9), rel=1e-9)


def test_series_branch_fails_on_falling_conductance():
    w_low, w_high = 2 * math.pi * 10e6, 2 * math.pi * 40e6
    with pytest.raises(MeasurementError):
        model_bench.series_branch((w_low, 1e-12, 2e-6), (w_high, 1e-12, 1e-6))


def test_bench_output_loads_of_known_groups(tmp_path):
    rows = []
    for frequency in (10e6, 20e6, 30e6, 40e6):
        _, switch_c, switch_g = branch_admittance(0.26e-12, 1e-18, 1e-15, frequency)
        _, cmfb_c, cmfb_g = branch_admittance(0.1e-12, 0.25e-12, 2.5e-9, frequency)
        _, load_c, load_g = branch_admittance(0.4e-12, 0.7e-12, 0.3e-9, frequency)
        rows.append(f"{frequency:.6e} {switch_c:.12e} {switch_g:.12e} {cmfb_c:.12e} {cmfb_g:.12e} {load_c:.12e} {load_g:.12e}")
    names = "frequency switch_c switch_g cmfb_c cmfb_g load_c load_g"
    (tmp_path / "loads.dat").write_text(names + "\n" + "\n".join(rows) + "\n")
    loads = model_bench.output_loads(tmp_path)
    assert loads["c_direct"] == pytest.approx(0.76e-12, rel=1e-6)
    assert (loads["c_cmfb_series"], loads["tau_cmfb_series"]) == pytest.approx((0.25e-12, 2.5e-9), rel=1e-6)
    assert (loads["c_load_series"], loads["tau_load_series"]) == pytest.approx((0.7e-12, 0.3e-9), rel=1e-6)
    (tmp_path / "loads.dat").write_text(names + "\n" + rows[0] + "\n")
    with pytest.raises(MeasurementError):
        model_bench.output_loads(tmp_path)
