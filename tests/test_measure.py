import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))

import measure as m  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" " + "  ".join(f"{value:.12e}" for value in row) + "\n")


# READING

@pytest.mark.parametrize("name", ["garbled.txt", "ragged.txt", "header_only.txt", "not_finite.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(m.MeasurementError):
        m.read_table(os.path.join(CASES, name))


def test_missing_table_fails(tmp_path):
    with pytest.raises(m.MeasurementError):
        m.read_table(str(tmp_path / "absent.txt"))


def test_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    write_table(path, ["frequency", "v(out)", "v(out)"], [[1.0, 10.0], [0.5, 0.25], [-0.5, 0.75]])
    data = m.read_table(str(path))
    assert data["v(out)"][0] == pytest.approx(0.5 - 0.5j)
    assert data["v(out)"][1] == pytest.approx(0.25 + 0.75j)


def test_missing_vector_fails():
    with pytest.raises(m.MeasurementError):
        m.column({"time": np.zeros(3)}, "v(out)")


# TIME DOMAIN

def exponential_step(t, start, tau, low, high):
    return np.where(t < start, low, high + (low - high) * np.exp(-np.clip(t - start, 0, None) / tau))


def test_settle_time_known_answer():
    t = np.linspace(0, 4e-6, 40001)
    rising = exponential_step(t, 1e-6, 100e-9, 1.15, 2.15)
    assert m.settle_time(t, rising, 1e-6, 4e-6, 1e-3) == pytest.approx(100e-9 * math.log(1000), rel=0.01)


def test_settle_time_each_edge_its_own():
    t = np.linspace(0, 8e-6, 80001)
    rise = exponential_step(t, 1e-6, 100e-9, 1.15, 2.15)
    both = np.where(t < 4e-6, rise, exponential_step(t, 4e-6, 300e-9, 2.15, 1.15))
    assert m.settle_time(t, both, 1e-6, 4e-6 - 50e-9, 1e-3) == pytest.approx(100e-9 * math.log(1000), rel=0.01)
    assert m.settle_time(t, both, 4e-6, 8e-6, 1e-3) == pytest.approx(300e-9 * math.log(1000), rel=0.01)


def test_settle_time_counts_ringing():
    t = np.linspace(0, 4e-6, 40001)
    tail = 0.01 * np.exp(-(t - 1e-6) / 400e-9) * np.cos(2 * np.pi * 5e6 * (t - 1e-6))
    signal = np.where(t < 1e-6, 0.0, 1.0 + tail)
    assert 0.8e-6 < m.settle_time(t, signal, 1e-6, 4e-6, 1e-3) < 400e-9 * math.log(10) + 10e-9


def test_settle_time_unsettled_fails():
    t = np.linspace(0, 1e-6, 1001)
    ramp = t * 1e6
    with pytest.raises(m.MeasurementError):
        m.settle_time(t, ramp, 0, 1e-6, 1e-3, final=2.0)


def test_settle_time_empty_window_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(m.MeasurementError):
        m.settle_time(t, np.ones(11), 0.51e-6, 0.52e-6, 1e-3)


def test_first_crossing_directions():
    t = np.linspace(0, 4, 401)
    triangle = np.where(t < 2, t, 4 - t)
    assert m.first_crossing(t, triangle, 0.5, rising=True) == pytest.approx(0.5)
    assert m.first_crossing(t, triangle, 0.5, rising=False) == pytest.approx(3.5)
    assert m.first_crossing(t, triangle, 1.5, rising=True, after=1.0) == pytest.approx(1.5)
    with pytest.raises(m.MeasurementError):
        m.first_crossing(t, triangle, 2.5, rising=True)


def test_mean_over_ramp():
    t = np.linspace(0, 10, 11)
    assert m.mean_over(t, 2 * t, 2.5, 7.5) == pytest.approx(10.0)
    with pytest.raises(m.MeasurementError):
        m.mean_over(t, t, 5, 11)


def test_step_ends_of_staircase():
    t = np.linspace(0, 9.9e-6, 9901)
    stairs = 0.2 + 0.4 * np.floor(t / 2e-6)
    ends = m.step_ends(t, stairs, 1e-3, 50e-9)
    assert ends == pytest.approx([2e-6 - 50e-9, 4e-6 - 50e-9, 6e-6 - 50e-9, 8e-6 - 50e-9], abs=2e-9)


@pytest.mark.parametrize("order", [(1e-3, 5e-3), (5e-3, 1e-3)])
def test_worst_error_either_order(order):
    t = np.linspace(0, 2, 201)
    reference = np.zeros_like(t)
    signal = np.where(t < 1, order[0], -order[1])
    error, when = m.worst_error(t, reference, signal, [0.5, 1.5])
    assert error == pytest.approx(max(order))
    assert when == (0.5 if order[0] > order[1] else 1.5)


# DC

def test_unity_deviation_known_answer():
    vin = np.linspace(0.1, 3.2, 311)
    vout = vin + 0.5e-3 + 4e-3 * ((vin - 1.65) / 1.45) ** 2
    assert m.unity_deviation(vin, vout, 0.2, 3.1, 1.65) == pytest.approx(4e-3, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_unity_deviation_either_sign(sign):
    vin = np.linspace(0.1, 3.2, 311)
    vout = vin + sign * np.where(vin < 1.0, 6e-3, 0.0) - sign * np.where(vin > 2.5, 2e-3, 0.0)
    assert m.unity_deviation(vin, vout, 0.2, 3.1, 1.65) == pytest.approx(6e-3)


def test_unity_deviation_short_sweep_fails():
    vin = np.linspace(0.5, 3.2, 100)
    with pytest.raises(m.MeasurementError):
        m.unity_deviation(vin, vin, 0.2, 3.1, 1.65)


# LOOP GAIN

def probe_runs(frequency, forward, input_impedance, output_impedance):
    """Tian's two probe runs for an amplifier V_out = forward * V_fb - Z_out * I, V_fb = Z_in * I_in."""
    a, zi, zo = forward, input_impedance, output_impedance
    voltage_run_current = 1 / (a * zi - zo - zi)
    voltage_run_node = zi * voltage_run_current
    current_run_node = zi * zo / (zo + zi * (1 - a))
    current_run_current = -current_run_node * (1 - a) / zo
    return voltage_run_node, voltage_run_current, current_run_node, current_run_current


def two_pole(frequency, dc_gain, first_pole, second_pole):
    s = 2j * np.pi * frequency
    return -dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def test_tian_matches_loaded_loop_gain():
    frequency = np.logspace(0, 8, 401)
    forward = two_pole(frequency, 1e4, 100, 3e6)
    zi = 1 / (2j * np.pi * frequency * 1e-12)
    zo = 2e3 * np.ones_like(frequency)
    expected = -forward * zi / (zi + zo)
    assert np.allclose(m.tian_loop_gain(*probe_runs(frequency, forward, zi, zo)), expected, rtol=1e-9)


def two_pole_margin(dc_gain, first_pole, second_pole):
    low, high = first_pole, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = dc_gain / (math.hypot(1, middle / first_pole) * math.hypot(1, middle / second_pole))
        low, high = (middle, high) if value > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first_pole) + math.atan(low / second_pole))


@pytest.mark.parametrize("second_pole", [1e6, 3e6])
def test_phase_margin_two_poles(second_pole):
    frequency = np.logspace(0, 9, 2001)
    gain = -two_pole(frequency, 1e4, 100, second_pole)
    assert m.phase_margin(frequency, gain) == pytest.approx(two_pole_margin(1e4, 100, second_pole), abs=0.2)


def test_phase_margin_three_poles_below_zero():
    frequency = np.logspace(0, 9, 2001)
    s = 2j * np.pi * frequency
    gain = 1e4 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 1e5)) ** 2)
    assert m.phase_margin(frequency, gain) < 0


def test_phase_margin_without_crossing_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(m.MeasurementError):
        m.phase_margin(frequency, 10 * np.ones_like(frequency, dtype=complex))
    with pytest.raises(m.MeasurementError):
        m.phase_margin(frequency, 0.5 * np.ones_like(frequency, dtype=complex))


def test_gain_db_and_frequency_lookup():
    assert m.gain_db(-1e3) == pytest.approx(60.0)
    frequency = np.logspace(1, 5, 41)
    assert m.at_frequency(frequency, frequency * 2, 1e3) == pytest.approx(2e3)
    with pytest.raises(m.MeasurementError):
        m.at_frequency(frequency, frequency, 1.5e3)
    with pytest.raises(m.MeasurementError):
        m.gain_db(0.0)
