import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))

import measure as m  # noqa: E402
import model  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KNOWN_BENCH = os.path.join(ROOT, "tests", "cases", "model", "known_tb.sv")


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def two_pole_loop(frequency, unity, pole2):
    s = 2j * math.pi * frequency
    return 2 * math.pi * unity / (s * (1 + s / (2 * math.pi * pole2)))


# LOOP GAIN

def test_unity_frequency_and_fit_known_answer():
    frequency = np.logspace(4, 8, 81)
    gain = two_pole_loop(frequency, 1.0e6, 4.0e6)
    crossover = m.unity_frequency(frequency, gain)

    # |T| = 1 where x^2 (1 + x^2 / 16) = 1 with x in MHz
    expected = math.sqrt(8 * (math.sqrt(1 + 1 / 4) - 1)) * 1e6
    assert crossover == pytest.approx(expected, rel=2e-3)
    unity, pole2 = model.two_pole_fit(crossover, m.phase_margin(frequency, gain))
    assert unity == pytest.approx(1.0e6, rel=5e-3)
    assert pole2 == pytest.approx(4.0e6, rel=2e-2)


def test_unity_frequency_without_crossing_fails():
    frequency = np.logspace(4, 8, 41)
    with pytest.raises(m.MeasurementError):
        m.unity_frequency(frequency, two_pole_loop(frequency, 1.0e9, 1.0e12))
    with pytest.raises(m.MeasurementError):
        m.unity_frequency(frequency, two_pole_loop(frequency, 1.0e3, 1.0e9))


@pytest.mark.parametrize("margin", [0.0, 90.0, 95.0])
def test_two_pole_fit_needs_a_margin_below_90(margin):
    with pytest.raises(m.MeasurementError):
        model.two_pole_fit(1e6, margin)


@pytest.mark.parametrize("alone", [(0.6e6, 0.8e6), (0.8e6, 0.6e6)])
def test_turn_on_recovers_each_pair(alone):
    supply = 3.3
    levels = np.concatenate((np.arange(1.65, 0.19, -0.1), np.arange(1.75, 3.11, 0.1)))
    share_p, share_n = model.pair_shares(levels, supply, 0.8, 1.1, 0.3)
    gbw = alone[0] * share_p + alone[1] * share_n
    fit = model.turn_on(levels, gbw, supply)
    assert fit["GBW_P_MHZ"] == pytest.approx(alone[0] / 1e6, rel=1e-3)
    assert fit["GBW_N_MHZ"] == pytest.approx(alone[1] / 1e6, rel=1e-3)
    assert fit["TURN_ON_N_V"] == pytest.approx(0.8, abs=0.011)
    assert fit["TURN_ON_P_V"] == pytest.approx(1.1, abs=0.011)
    assert fit["TURN_ON_SPAN_V"] == pytest.approx(0.3, abs=0.026)


def test_turn_on_flat_gbw_fails():
    levels = np.arange(0.2, 3.11, 0.1)
    with pytest.raises(m.MeasurementError):
        model.turn_on(levels, np.full(len(levels), -1.0), 3.3)


def test_loop_parameters_from_files(tmp_path):
    supply, frequency = 3.3, np.logspace(4, 8, 81)
    levels = np.arange(0.2, 3.11, 0.1)
    share_p, share_n = model.pair_shares(levels, supply, 0.9, 0.9, 0.2)
    for index, level in enumerate(levels):
        gain = two_pole_loop(frequency, 0.7e6 * share_p[index] + 0.9e6 * share_n[index], 5e6)
        (tmp_path / f"level_{index}.txt").write_text(f"{level}\n")
        write_table(tmp_path / f"loop_{index}.txt", ["frequency", "v(fb)", "v(fb)", "v(out)", "v(out)"],
                    [frequency, np.ones_like(frequency), np.zeros_like(frequency), -gain.real, -gain.imag])
    fit = model.loop_parameters(str(tmp_path), supply)
    assert fit["GBW_P_MHZ"] == pytest.approx(0.7, rel=1e-2)
    assert fit["GBW_N_MHZ"] == pytest.approx(0.9, rel=1e-2)
    assert fit["POLE2_MHZ"] == pytest.approx(5.0, rel=3e-2)


def test_pole2_fit_leaves_out_levels_with_one_pair():
    levels = np.arange(0.2, 3.11, 0.1)
    offset = levels - 1.65
    poles = np.where((levels > 0.75) & (levels < 2.65), 5e6 + 1e6 * offset + 2e6 * offset ** 2, 50e6)
    pairs = {"TURN_ON_N_V": 0.7, "TURN_ON_P_V": 0.6, "TURN_ON_SPAN_V": 0.2}
    fit = model.pole2_fit(levels, poles, 3.3, pairs)
    assert fit["POLE2_MHZ"] == pytest.approx(5.0, rel=1e-6)
    assert fit["POLE2_SLOPE"] == pytest.approx(1.0, rel=1e-6)
    assert fit["POLE2_CURVE"] == pytest.approx(2.0, rel=1e-6)


def test_pole2_fit_needs_both_pairs_on():
    levels = np.arange(0.2, 3.11, 0.1)
    pairs = {"TURN_ON_N_V": 1.5, "TURN_ON_P_V": 1.5, "TURN_ON_SPAN_V": 0.2}
    with pytest.raises(m.MeasurementError):
        model.pole2_fit(levels, np.full(len(levels), 5e6), 3.3, pairs)


def test_loop_parameters_garbled_level_fails(tmp_path):
    (tmp_path / "level_0.txt").write_text("1.65 V\n")
    with pytest.raises(m.MeasurementError):
        model.loop_parameters(str(tmp_path), 3.3)


def test_loop_parameters_too_few_levels_fails(tmp_path):
    with pytest.raises(m.MeasurementError):
        model.loop_parameters(str(tmp_path), 3.3)


# LARGE STEPS

@pytest.mark.parametrize("rate", [2e6, -5e6])
def test_ramp_rate_sign_and_size(rate):
    t = np.linspace(0, 2e-6, 2001)
    v = np.clip(1.0 + rate * (t - 0.5e-6) * (t > 0.5e-6), 0.0, 2.0)
    assert model.ramp_rate(t, v, 0.4e-6, 1.9e-6) == pytest.approx(rate, rel=1e-3)


def slew_file(path, rise, fall, supply=3.3, low=0.05, high=3.2):
    t = np.arange(0, 21e-6, 2e-9)
    source = np.interp(t, [0, 5e-6, 5.02e-6, 9e-6, 9.02e-6, 13e-6, 13.02e-6, 17e-6, 17.02e-6, 21e-6],
                       [supply / 2 - 1, supply / 2 - 1, supply / 2 + 1, supply / 2 + 1, supply / 2 - 1,
                        supply / 2 - 1, 0, 0, supply, supply])
    out = np.full_like(t, supply / 2 - 1)
    for index in range(1, len(t)):
        step = np.clip(np.clip(source[index], low, high) - out[index - 1], -fall * 2e-9, rise * 2e-9)
        out[index] = out[index - 1] + step
    enable = np.where(t > 0.2e-6, 1.2, 0.0)
    bias = np.where(t > 1.2e-6, 1.2, 0.0)
    write_table(path, ["time", "v(src)", "v(out)", "v(en_bias)", "v(bias_ok)"], [t, source, out, enable, bias])


@pytest.mark.parametrize("rates", [(2e6, 5e6), (5e6, 2e6)])
def test_slew_parameters_not_swapped(tmp_path, rates):
    slew_file(tmp_path / "slew.txt", *rates)
    found = model.slew_parameters(str(tmp_path), 3.3, 1.2)
    assert found["SLEW_RISE_V_US"] == pytest.approx(rates[0] / 1e6, rel=1e-2)
    assert found["SLEW_FALL_V_US"] == pytest.approx(rates[1] / 1e6, rel=1e-2)
    assert found["SWING_LOW_V"] == pytest.approx(0.05, abs=1e-3)
    assert found["SWING_HIGH_V"] == pytest.approx(0.1, abs=1e-3)
    assert found["T_BIAS_US"] == pytest.approx(1.0, abs=5e-3)


def test_supply_parameters_signs(tmp_path):
    t = np.linspace(0, 12e-6, 121)
    write_table(tmp_path / "quiescent.txt", ["time", "i(vdd)", "i(vddo)", "i(vddd)"],
                [t, np.full_like(t, -90e-6), np.full_like(t, -60e-6), np.full_like(t, -1e-6)])
    write_table(tmp_path / "powerdown.txt", ["time", "i(vdd)", "i(vddo)", "i(vddd)"],
                [t, np.full_like(t, -0.2e-6), np.full_like(t, -0.1e-6), np.full_like(t, -0.05e-6)])
    found = model.supply_parameters(str(tmp_path))
    assert found["IDD_ON_UA"] == pytest.approx(151.0)
    assert found["IDD_OFF_UA"] == pytest.approx(0.35)


def test_supply_parameters_need_powerdown(tmp_path):
    t = np.linspace(0, 12e-6, 121)
    write_table(tmp_path / "quiescent.txt", ["time", "i(vdd)", "i(vddo)", "i(vddd)"], [t, t, t, t])
    with pytest.raises(m.MeasurementError):
        model.supply_parameters(str(tmp_path))


# SETTLING

@pytest.mark.parametrize("constants", [(100e-9, 150e-9), (150e-9, 100e-9)])
def test_step_settling_each_edge(constants):
    supply, t = 3.3, np.arange(0, 24e-6, 1e-9)
    low, high = supply / 2 - 0.5, supply / 2 + 0.5
    source = np.where((t >= 8e-6) & (t < 16e-6), high, low)
    out = np.where(t < 8e-6, low,
                   np.where(t < 16e-6, high - np.exp(-(t - 8e-6) / constants[0]),
                            low + (high - low) * np.exp(-(t - 16e-6) / constants[1])))
    rise, fall = model.step_settling(t, source, out, supply)
    assert rise == pytest.approx(constants[0] * math.log(1e3), abs=2e-9)
    assert fall == pytest.approx(constants[1] * math.log(1e3), abs=2e-9)


@pytest.mark.parametrize("model_times", [(1.1, 1.0), (1.0, 0.8)])
def test_settle_error_is_the_worse_edge(model_times):
    error = model.settle_error_pct(model_times, (1.0, 1.0))
    assert error == pytest.approx(max(abs(x - 1.0) for x in model_times) * 100)


def test_settle_error_needs_transistor_times():
    with pytest.raises(m.MeasurementError):
        model.settle_error_pct((1.0, 1.0), (0.0, 1.0))


# DECKS AND PARAMETERS

def test_compose_replaces_the_schematic_core():
    text = model.compose("tb/step.sp", "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "spice/ishp_core.spice" not in text
    assert "$ROOT" not in text


def test_compose_fails_without_the_core(tmp_path):
    with pytest.raises(m.MeasurementError):
        model.compose("tb/supplies.inc", "/run/header.spice", "/run/cells.spice")


def test_parameter_file_lists_overrides():
    text = model.parameter_file({"SLEW_RISE_V_US": 2.5, "GBW_P_MHZ": 0.75})
    assert text == "    .GBW_P_MHZ(0.75),\n    .SLEW_RISE_V_US(2.5)\n"


# THE MODEL ITSELF, ON KNOWN PARAMETERS

def simulate_known(tmp_path, simulator):
    if shutil.which("iverilog" if simulator == "icarus" else "verilator") is None:
        pytest.fail(f"{simulator} is not installed")
    sources = [KNOWN_BENCH, os.path.join(ROOT, "model", "ishpinbuffer.sv")]
    if simulator == "icarus":
        subprocess.run(["iverilog", "-g2012", "-o", "known.vvp"] + sources, cwd=tmp_path, check=True)
        subprocess.run(["vvp", "-n", "known.vvp"], cwd=tmp_path, check=True, capture_output=True)
    else:
        subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "--Mdir", "obj", "--top-module", "known_tb",
                        "-o", "known"] + sources, cwd=tmp_path, check=True, capture_output=True)
        subprocess.run([str(tmp_path / "obj" / "known")], cwd=tmp_path, check=True, capture_output=True)
    return m.read_table(str(tmp_path / "known.txt"))


@pytest.fixture(scope="module", params=["icarus", "verilator"])
def known(request, tmp_path_factory):
    return simulate_known(tmp_path_factory.mktemp(request.param), request.param)


def time_constant(t, v, start, step):
    """Time after start at which v has covered 1 - 1/e of a small step."""
    base = m.value_at(t, v, start)
    return m.first_crossing(t, v, base + step * (1 - math.exp(-1)), step > 0, after=start) - start


def test_model_bias_and_release(known):
    t = m.column(known, "time")
    assert m.first_crossing(t, m.column(known, "bias_ok"), 0.5, rising=True) == pytest.approx(2e-6, abs=3e-9)
    assert m.value_at(t, m.column(known, "vout"), 0.3e-6) == pytest.approx(1.65 * (1 - math.exp(-1)), rel=1e-2)


def test_model_slew_each_direction(known):
    t, out = m.column(known, "time"), m.column(known, "vout")
    assert model.ramp_rate(t, out, 5e-6, 9e-6) == pytest.approx(2e6, rel=2e-2)

    # Falling towards 0.65 V, where GBW is lowest, the last 0.6 V are no longer slew-limited.
    early = m.first_crossing(t, out, 2.25, rising=False, after=10e-6)
    late = m.first_crossing(t, out, 1.45, rising=False, after=10e-6)
    assert 0.8 / (late - early) == pytest.approx(4e6, rel=1e-2)


@pytest.mark.parametrize("start, gbw", [(15e-6, 1e6), (25e-6, 2e6), (35e-6, 3e6)])
def test_model_bandwidth_follows_the_input(known, start, gbw):
    t, out = m.column(known, "time"), m.column(known, "vout")
    assert time_constant(t, out, start, 0.01) == pytest.approx(1 / (2 * math.pi * gbw), rel=3e-2)


def test_model_clamps_and_high_impedance(known):
    t, out = m.column(known, "time"), m.column(known, "vout")
    assert m.value_at(t, out, 44.9e-6) == pytest.approx(0.1, abs=1e-6)
    assert m.value_at(t, out, 49.9e-6) == pytest.approx(3.1, abs=1e-6)
    assert m.value_at(t, out, 50.3e-6) == pytest.approx(1.65 + 1.45 * math.exp(-1), rel=1e-2)


def test_model_supply_current(known):
    t, idd = m.column(known, "time"), m.column(known, "idd")
    assert m.value_at(t, idd, 0.5e-6) == pytest.approx(1e-6)
    assert m.value_at(t, idd, 9.9e-6) == pytest.approx(100e-6 + 1.0 / 10e3, rel=1e-3)
    assert m.value_at(t, idd, 14.9e-6) == pytest.approx(100e-6, rel=1e-3)
    assert m.value_at(t, idd, 56.9e-6) == pytest.approx(1e-6)
