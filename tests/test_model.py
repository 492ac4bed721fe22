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


def sweep_levels(supply):
    """Input levels in the order of the gbw deck: from VDD/2 outwards in 0.1 V, each half ending 0.2 V from
    its rail, VDD/2 twice."""
    count = math.floor((supply / 2 - 0.2) / 0.1 + 1e-6)
    levels = []
    for side in (-1, 1):
        levels += [supply / 2 + side * 0.1 * k for k in range(count)] + [supply / 2 + side * (supply / 2 - 0.2)]
    return np.array(levels)


# Two sets of handovers with the sides swapped, the second with a dip at the lower handover
LAWS = [
    {"GBW_LOW_MHZ": 1.2, "GBW_MID_MHZ": 1.5, "GBW_HIGH_MHZ": 1.0, "BUMP_LOW_MHZ": 0.2, "BUMP_HIGH_MHZ": 0.1,
     "SWITCH_LOW_V": 0.9, "SWITCH_HIGH_V": 1.1, "SWITCH_SPAN_V": 0.6,
     "END_DROP_LOW_PCT": 20.0, "END_DROP_HIGH_PCT": 10.0, "END_SPAN_V": 0.15},
    {"GBW_LOW_MHZ": 1.0, "GBW_MID_MHZ": 1.5, "GBW_HIGH_MHZ": 1.2, "BUMP_LOW_MHZ": -0.1, "BUMP_HIGH_MHZ": 0.2,
     "SWITCH_LOW_V": 1.1, "SWITCH_HIGH_V": 0.9, "SWITCH_SPAN_V": 0.6,
     "END_DROP_LOW_PCT": 10.0, "END_DROP_HIGH_PCT": 20.0, "END_SPAN_V": 0.15},
]


def test_gbw_law_known_values():
    law = LAWS[0]
    levels = [0.2, 0.275, 0.5, 0.75, 0.9, 1.65, 2.2, 2.35, 3.1]

    # Low plateau with the whole and half the end drop, halfway up the lower ramp, lower centre with its
    # bump, middle, upper centre, halfway down the upper ramp, high plateau at the end.
    expected = [0.96, 1.08, 1.2, 1.275 + 0.1, 1.35 + 0.2, 1.5, 1.25 + 0.1, 1.125 + 0.05, 0.9]
    assert model.gbw_law(levels, 3.3, law) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("law", LAWS)
@pytest.mark.parametrize("order", ["sweep", "reversed"])
def test_handovers_recover_the_law(law, order):
    supply = 3.3
    levels = sweep_levels(supply)
    if order == "reversed":
        levels = levels[::-1]
    fit = model.handovers(levels, 1e6 * model.gbw_law(levels, supply, law), supply)
    for name in model.GBW_TERMS:
        assert fit[name] == pytest.approx(law[name], abs=1e-3), name
    for name in ("SWITCH_LOW_V", "SWITCH_HIGH_V"):
        assert fit[name] == pytest.approx(law[name], abs=0.006), name
    assert fit["SWITCH_SPAN_V"] == pytest.approx(law["SWITCH_SPAN_V"], abs=0.026)
    assert fit["END_SPAN_V"] == pytest.approx(0.15, abs=1e-9)
    assert fit["END_DROP_LOW_PCT"] == pytest.approx(law["END_DROP_LOW_PCT"], abs=0.1)
    assert fit["END_DROP_HIGH_PCT"] == pytest.approx(law["END_DROP_HIGH_PCT"], abs=0.1)


def test_handovers_at_low_supply():
    supply = 2.7
    law = dict(LAWS[0], SWITCH_LOW_V=0.8, SWITCH_HIGH_V=0.9, SWITCH_SPAN_V=0.4)
    levels = sweep_levels(supply)
    fit = model.handovers(levels, 1e6 * model.gbw_law(levels, supply, law), supply)
    assert fit["GBW_MID_MHZ"] == pytest.approx(1.5, abs=1e-3)
    assert fit["SWITCH_HIGH_V"] == pytest.approx(0.9, abs=0.006)


def test_handovers_negative_gbw_fails():
    levels = sweep_levels(3.3)
    with pytest.raises(m.MeasurementError):
        model.handovers(levels, np.full(len(levels), -1.0e6), 3.3)


def test_handovers_short_sweep_fails():
    levels = np.array([0.2, 0.35, 0.45, 1.65, 2.85, 2.95, 3.1])
    with pytest.raises(m.MeasurementError):
        model.handovers(levels, np.full(len(levels), 1.0e6), 3.3)


@pytest.mark.parametrize("order", [1, -1])
def test_handovers_repeated_level_must_agree(order):
    levels = sweep_levels(3.3)[::order]
    gbw = 1e6 * model.gbw_law(levels, 3.3, LAWS[0])
    gbw[np.nonzero(np.isclose(levels, 1.65))[0][1]] *= 1.1
    with pytest.raises(m.MeasurementError):
        model.handovers(levels, gbw, 3.3)


@pytest.mark.parametrize("cut", ["low", "high"])
def test_handovers_need_the_whole_range(cut):
    levels = sweep_levels(3.3)
    levels = levels[levels > 0.25] if cut == "low" else levels[levels < 3.05]
    with pytest.raises(m.MeasurementError):
        model.handovers(levels, 1e6 * model.gbw_law(levels, 3.3, LAWS[0]), 3.3)


def test_loop_parameters_from_files(tmp_path):
    supply, frequency = 3.3, np.logspace(4, 8, 81)
    levels = sweep_levels(supply)
    gbw = model.gbw_law(levels, supply, LAWS[0])
    for index, level in enumerate(levels):
        gain = two_pole_loop(frequency, 1e6 * gbw[index], 5e6)
        (tmp_path / f"level_{index}.txt").write_text(f"{level}\n")
        write_table(tmp_path / f"loop_{index}.txt", ["frequency", "v(fb)", "v(fb)", "v(out)", "v(out)"],
                    [frequency, np.ones_like(frequency), np.zeros_like(frequency), -gain.real, -gain.imag])
    fit = model.loop_parameters(str(tmp_path), supply)
    assert fit["GBW_LOW_MHZ"] == pytest.approx(1.2, rel=1e-2)
    assert fit["GBW_MID_MHZ"] == pytest.approx(1.5, rel=1e-2)
    assert fit["GBW_HIGH_MHZ"] == pytest.approx(1.0, rel=1e-2)
    assert fit["SWITCH_LOW_V"] == pytest.approx(0.9, abs=0.021)
    assert fit["SWITCH_HIGH_V"] == pytest.approx(1.1, abs=0.021)
    assert fit["POLE2_MHZ"] == pytest.approx(5.0, rel=3e-2)


def test_pole2_fit_leaves_out_the_plateaus():
    levels = np.arange(0.2, 3.11, 0.1)
    offset = levels - 1.65
    poles = np.where((levels > 0.85) & (levels < 2.35), 5e6 + 1e6 * offset + 2e6 * offset ** 2, 50e6)
    law = {"SWITCH_LOW_V": 0.9, "SWITCH_HIGH_V": 1.0}
    fit = model.pole2_fit(levels, poles, 3.3, law)
    assert fit["POLE2_MHZ"] == pytest.approx(5.0, rel=1e-6)
    assert fit["POLE2_SLOPE"] == pytest.approx(1.0, rel=1e-6)
    assert fit["POLE2_CURVE"] == pytest.approx(2.0, rel=1e-6)


def test_pole2_fit_needs_levels_between_the_handovers():
    levels = np.arange(0.2, 3.11, 0.1)
    law = {"SWITCH_LOW_V": 1.55, "SWITCH_HIGH_V": 1.55}
    with pytest.raises(m.MeasurementError):
        model.pole2_fit(levels, np.full(len(levels), 5e6), 3.3, law)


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
    text = model.parameter_file({"SLEW_RISE_V_US": 2.5, "GBW_MID_MHZ": 0.75})
    assert text == "    .GBW_MID_MHZ(0.75),\n    .SLEW_RISE_V_US(2.5)\n"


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

    # Falling towards 0.65 V on the low plateau, the last 0.6 V are no longer slew-limited.
    early = m.first_crossing(t, out, 2.25, rising=False, after=10e-6)
    late = m.first_crossing(t, out, 1.45, rising=False, after=10e-6)
    assert 0.8 / (late - early) == pytest.approx(4e6, rel=1e-2)


# Plateaus, handover centres with their bumps, and the range ends with their drops
@pytest.mark.parametrize("start, step, gbw", [(15e-6, 0.01, 1e6), (25e-6, 0.01, 2e6), (35e-6, 0.01, 3e6),
                                              (45e-6, 0.01, 2.5e6), (55e-6, 0.01, 3.5e6),
                                              (65e-6, -0.01, 0.5e6), (75e-6, 0.01, 1.5e6)])
def test_model_bandwidth_follows_the_input(known, start, step, gbw):
    t, out = m.column(known, "time"), m.column(known, "vout")
    assert time_constant(t, out, start, step) == pytest.approx(1 / (2 * math.pi * gbw), rel=3e-2)


def test_model_clamps_and_high_impedance(known):
    t, out = m.column(known, "time"), m.column(known, "vout")
    assert m.value_at(t, out, 84.9e-6) == pytest.approx(0.1, abs=1e-6)
    assert m.value_at(t, out, 89.9e-6) == pytest.approx(3.15, abs=1e-6)
    assert m.value_at(t, out, 90.3e-6) == pytest.approx(1.65 + 1.5 * math.exp(-1), rel=1e-2)


def test_model_supply_current(known):
    t, idd = m.column(known, "time"), m.column(known, "idd")
    assert m.value_at(t, idd, 0.5e-6) == pytest.approx(1e-6)
    assert m.value_at(t, idd, 9.9e-6) == pytest.approx(100e-6 + 1.0 / 10e3, rel=1e-3)
    assert m.value_at(t, idd, 14.9e-6) == pytest.approx(100e-6, rel=1e-3)
    assert m.value_at(t, idd, 96.9e-6) == pytest.approx(1e-6)
