import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tamset import measure

CASES = Path(__file__).parent / "cases"


# settling

def step_record(tau, edges, levels, stop=400e-9, points=40001):
    time = np.linspace(0.0, stop, points)
    signal = np.full_like(time, levels[0])
    for edge, start, final in zip(edges, levels[:-1], levels[1:]):
        after = time >= edge
        signal[after] = final + (start - final) * np.exp(-(time[after] - edge) / tau)
    return time, signal


def test_settling_error_of_known_time_constant():
    tau = 5e-9
    time, signal = step_record(tau, [10e-9], [0.0, 0.7])
    error = measure.settling_error_pct(time, signal, 10e-9, 20e-9, 0.7)
    assert error == pytest.approx(100 * np.exp(-4), rel=1e-3)

    # a factor of 2 in tau either way moves the error by more than 7 times
    assert 100 * np.exp(-2) / error > 7 and error / (100 * np.exp(-8)) > 7


def test_settling_error_of_falling_step_and_right_edge():
    tau = 5e-9
    time, signal = step_record(tau, [10e-9, 200e-9], [0.7, -0.7, 0.3])
    error = measure.settling_error_pct(time, signal, 10e-9, 25e-9, -0.7)
    assert error == pytest.approx(100 * np.exp(-5) * 1.4 / 0.7, rel=1e-3)

    # read from the second edge, the first edge's tail must not leak in
    late = measure.settling_error_pct(time, signal, 200e-9, 25e-9, 0.3)
    assert late == pytest.approx(100 * np.exp(-5) * 1.0 / 0.3, rel=1e-3)
    assert measure.crossings(time, signal, 0.0, rising=False)[0] == pytest.approx(
        10e-9 + tau * np.log(2), rel=1e-3)


def test_settling_error_outside_record_fails():
    time, signal = step_record(5e-9, [10e-9], [0.0, 0.7])
    with pytest.raises(measure.MeasurementError):
        measure.settling_error_pct(time, signal, 390e-9, 20e-9, 0.7)


# sfdr

def tone_record(harmonics, samples=128, signal_bin=13):
    n = np.arange(samples)
    record = 0.7 * np.sin(2 * np.pi * signal_bin * n / samples + 0.3)
    for order, level_db in harmonics.items():
        record += 0.7 * 10 ** (level_db / 20) * np.sin(2 * np.pi * order * signal_bin * n / samples)
    return record


def test_sfdr_reads_planted_third_harmonic():
    record = tone_record({3: -66.0})
    assert measure.sfdr_db(record, 13) == pytest.approx(66.0, abs=0.5)
    assert measure.worst_spur_bin(record, 13) == 39


@pytest.mark.parametrize("second, third, worst, expected_bin", [
    (-70.0, -62.0, 62.0, 39),
    (-62.0, -70.0, 62.0, 26),
])
def test_sfdr_finds_worst_of_unequal_spurs(second, third, worst, expected_bin):
    record = tone_record({2: second, 3: third})
    assert measure.sfdr_db(record, 13) == pytest.approx(worst, abs=0.5)
    assert measure.worst_spur_bin(record, 13) == expected_bin


def test_sfdr_finds_folded_harmonic():
    # bin 61: the third harmonic folds to 128 - 183 % 128 = 73 -> bin 55
    record = tone_record({3: -64.0}, signal_bin=61)
    assert measure.sfdr_db(record, 61) == pytest.approx(64.0, abs=0.5)
    assert measure.worst_spur_bin(record, 61) == 55


def test_sfdr_rejects_short_record():
    with pytest.raises(measure.MeasurementError):
        measure.sfdr_db([0.1, 0.2, 0.3], 1)


# noise

def test_ktc_from_ngspice_noise_at_two_temperatures(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "rc_noise.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "rc_noise.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    for temp_c, name in ((-40, "rc_noise_m40.dat"), (125, "rc_noise_125.dat")):
        table = measure.read_table(tmp_path / name, ["frequency", "onoise_spectrum"])
        power = measure.integrate_noise(table["frequency"], table["onoise_spectrum"])
        assert power == pytest.approx(measure.ktc(temp_c, 1e-12), rel=0.02)


def test_two_phase_combination_matches_hand_equation():
    temp_c, beta, c2, c_ltot = 125.0, 0.223, 0.56e-12, 1.88e-12
    kt = measure.BOLTZMANN * (temp_c + measure.CELSIUS_TO_KELVIN)
    total = measure.sampled_output_noise(kt / (beta * c2), 4 * kt / (beta * c_ltot))
    assert total == pytest.approx(measure.hand_output_noise(temp_c, beta, c2, c_ltot, 4.0))
    with pytest.raises(measure.MeasurementError):
        measure.sampled_output_noise(-1e-9, 1e-9)


# offset and files

def test_offset_referral_sign_and_scale():
    assert measure.input_referred_offset(-0.0123, 3.98) == pytest.approx(-0.0123 / 3.98)
    with pytest.raises(measure.MeasurementError):
        measure.input_referred_offset(0.01, 0.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="no such result file"):
        measure.read_table(tmp_path / "absent.dat")


@pytest.mark.parametrize("name", ["garbled_line.dat", "not_a_number.dat"])
def test_garbled_file_fails(name):
    with pytest.raises(measure.MeasurementError, match=":3:"):
        measure.read_table(CASES / name)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text(" time v(a)\n 0 1\n 1 2\n")
    with pytest.raises(measure.MeasurementError, match="no column"):
        measure.read_table(path, ["v(b)"])


# supply current

def test_period_mean_cancels_ringing_between_points():
    period = 200e-9
    time = np.linspace(0.0, 4 * period, 401)
    level = np.where(time < 2 * period, 2e-4, 4e-4)
    ringing = level + 3e-4 * (-1) ** np.arange(time.size)
    means = measure.period_mean(time, ringing, period, [0.5 * period, 3.5 * period])
    assert means == pytest.approx([2e-4, 4e-4], rel=1e-9)


def test_period_mean_outside_record_fails():
    time = np.linspace(0.0, 400e-9, 101)
    with pytest.raises(measure.MeasurementError):
        measure.period_mean(time, np.ones_like(time), 200e-9, [450e-9])
