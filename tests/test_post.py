import math
import os
import subprocess
import sys

import numpy as np
import pytest

TB = os.path.join(os.path.dirname(__file__), "..", "tb")
sys.path.insert(0, TB)

import post  # noqa: E402
from test_measure import exponential_step, probe_runs, two_pole, two_pole_margin, write_table  # noqa: E402


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


@pytest.fixture
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")


def test_step_rise_and_fall_not_swapped(tmp_path, capsys, supply):
    t = np.linspace(0, 24e-6, 240001)
    source = np.interp(t, [0, 8e-6, 8.02e-6, 16e-6, 16.02e-6, 24e-6], [1.15, 1.15, 2.15, 2.15, 1.15, 1.15])
    rise = exponential_step(t, 8.01e-6, 100e-9, 1.15, 2.15)
    out = np.where(t < 16e-6, rise, exponential_step(t, 16.01e-6, 200e-9, 2.15, 1.15))
    write_table(tmp_path / "step.txt", ["time", "v(src)", "v(out)"], [t, source, out])
    post.step(str(tmp_path))
    found = figures(capsys)
    assert found["t_settle_rise_us"] == pytest.approx(0.1 * math.log(1000), rel=0.01)
    assert found["t_settle_fall_us"] == pytest.approx(0.2 * math.log(1000), rel=0.01)


def test_quiescent_signs_and_sum(tmp_path, capsys):
    t = np.linspace(0, 12e-6, 121)
    write_table(tmp_path / "quiescent.txt", ["time", "i(vdd)", "i(vddo)", "i(vddd)"],
                [t, -100e-6 * np.ones_like(t), -60e-6 * np.ones_like(t), -1e-6 * np.ones_like(t)])
    post.quiescent(str(tmp_path))
    found = figures(capsys)
    assert found["iq_out_ua"] == pytest.approx(60.0)
    assert found["idd_ua"] == pytest.approx(161.0)


def test_powerdown_sums_every_supply_at_the_end(tmp_path, capsys):
    t = np.linspace(0, 8e-6, 81)
    start = np.where(t < 1e-6, -150e-6, 0.0)
    write_table(tmp_path / "powerdown.txt", ["time", "i(vdd)", "i(vddo)", "i(vddd)"],
                [t, start - 0.3e-6, start - 0.05e-6, -0.2e-6 * np.ones_like(t)])
    post.powerdown(str(tmp_path))
    assert figures(capsys)["idd_off_ua"] == pytest.approx(0.55)


def test_powerdown_needs_every_supply(tmp_path):
    t = np.linspace(0, 8e-6, 81)
    write_table(tmp_path / "powerdown.txt", ["time", "i(vdd)", "i(vddo)"], [t, -0.3e-6 * np.ones_like(t), -0.1e-6 * np.ones_like(t)])
    with pytest.raises(post.m.MeasurementError):
        post.powerdown(str(tmp_path))


@pytest.mark.parametrize("sign", [1, -1])
def test_shortcircuit_magnitude_at_the_end(tmp_path, capsys, sign):
    t = np.linspace(0, 8e-6, 81)
    current = sign * np.where(t < 5e-6, 30e-3, 15e-3)
    write_table(tmp_path / "shortcircuit.txt", ["time", "i(vshort)"], [t, current])
    post.shortcircuit(str(tmp_path))
    assert figures(capsys)["isc_ma"] == pytest.approx(15.0)


def test_shortcircuit_needs_the_probe(tmp_path):
    t = np.linspace(0, 8e-6, 81)
    write_table(tmp_path / "shortcircuit.txt", ["time", "i(vdd)"], [t, np.zeros_like(t)])
    with pytest.raises(post.m.MeasurementError):
        post.shortcircuit(str(tmp_path))


@pytest.mark.parametrize("offset", [2e-3, -1e-3])
def test_offset_sign(tmp_path, capsys, offset):
    t = np.linspace(0, 10e-6, 101)
    write_table(tmp_path / "offset.txt", ["time", "v(in)", "v(out)"], [t, 1.65 * np.ones_like(t), (1.65 + offset) * np.ones_like(t)])
    post.offset(str(tmp_path))
    assert figures(capsys)["vos_mv"] == pytest.approx(1e3 * offset)


def test_loop_from_probe_files(tmp_path, capsys):
    frequency = np.logspace(1, 8, 141)
    runs = probe_runs(frequency, two_pole(frequency, 1e4, 100, 3e6), 1e12 * np.ones_like(frequency), np.ones_like(frequency))
    for name, node, current in (("loop_v.txt", runs[0], runs[1]), ("loop_i.txt", runs[2], runs[3])):
        write_table(tmp_path / name, ["frequency", "v(fb)", "v(fb)", "i(vprobe)", "i(vprobe)"],
                    [frequency, node.real, node.imag, current.real, current.imag])
    post.loop(str(tmp_path))
    assert figures(capsys)["pm_deg"] == pytest.approx(two_pole_margin(1e4, 100, 3e6), abs=0.5)


def test_gain_differential(tmp_path, capsys):
    frequency = np.array([1e-3, 1e-2])
    write_table(tmp_path / "gain.txt", ["frequency", "v(in)", "v(in)", "v(fb)", "v(fb)", "v(out)", "v(out)"],
                [frequency, [1, 1], [0, 0], [0.9999, 0.9999], [0, 0], [0.9999, 0.9999], [0, 0]])
    post.gain(str(tmp_path))
    assert figures(capsys)["a0_db"] == pytest.approx(20 * math.log10(0.9999 / 1e-4), abs=1e-3)


def test_linearity_uses_supply(tmp_path, capsys, supply):
    vin = np.linspace(0.1, 3.2, 311)
    vout = vin + np.where(vin > 3.0, 5e-3, 0.0)
    write_table(tmp_path / "linearity.txt", ["v(in)", "v(out)"], [vin, vout])
    post.linearity(str(tmp_path))
    assert figures(capsys)["dev_mv"] == pytest.approx(5.0)


def function_run(error_at, error):
    t = np.linspace(0, 70e-6, 70001)
    enable = np.where((t > 2e-6) & (t < 62e-6), 1.2, 0.0)
    ready = np.where((t > 27e-6) & (t < 62e-6), 1.2, 0.0)
    edges = 30e-6 + 4e-6 * np.arange(1, 8)
    source = 0.2 + 0.4 * np.searchsorted(edges, t)
    offset = np.where(np.abs(t - error_at) < 0.5e-6, error, 1e-3)
    return ["time", "v(en)", "v(ready)", "v(src)", "v(in)", "v(out)", "v(ibias)"], \
        [t, enable, ready, source, source, source + offset, np.where(t < 2e-6, 0.02, 0.9)]


# The worst step first, in the middle and last, above and below IN
@pytest.mark.parametrize("error_at, error", [(33.9e-6, -7e-3), (49.9e-6, 7e-3), (61.9e-6, -7e-3)])
def test_function_worst_step(tmp_path, capsys, supply, error_at, error):
    names, columns = function_run(error_at, error)
    write_table(tmp_path / "function.txt", names, columns)
    post.function(str(tmp_path))
    found = figures(capsys)
    assert found["track_err_mv"] == pytest.approx(7.0)
    assert found["ibias_pd_mv"] == pytest.approx(20.0)


def test_function_ignores_steps_before_ready_and_after_power_down(tmp_path, capsys, supply):
    names, columns = function_run(49.9e-6, 1e-3)
    t = columns[0]
    outside = (t < 20e-6) | (t > 64e-6)
    columns[3] = np.where(outside, 0.1, columns[3])
    columns[4] = columns[3]
    columns[5] = columns[3] + np.where(np.abs(t - 19.9e-6) < 0.5e-6, 50e-3, 1e-3) \
        + np.where(np.abs(t - 63.9e-6) < 0.5e-6, 50e-3, 0.0)
    write_table(tmp_path / "function.txt", names, columns)
    post.function(str(tmp_path))
    assert figures(capsys)["track_err_mv"] == pytest.approx(1.0)


def test_function_needs_eight_steps_after_ready(tmp_path, supply):
    names, columns = function_run(49.9e-6, 7e-3)
    columns[2] = np.where((columns[0] > 35e-6) & (columns[0] < 62e-6), 1.2, 0.0)
    write_table(tmp_path / "function.txt", names, columns)
    with pytest.raises(post.m.MeasurementError, match="steps"):
        post.function(str(tmp_path))


def test_function_needs_every_vector(tmp_path, supply):
    names, columns = function_run(49.9e-6, 7e-3)
    write_table(tmp_path / "function.txt", names[:-1], columns[:-1])
    with pytest.raises(post.m.MeasurementError, match="v\\(ibias\\)"):
        post.function(str(tmp_path))


def test_sequence_leaves_out_load_settling(tmp_path, capsys, supply):
    t = np.linspace(0, 16e-6, 16001)
    drive = np.where((t > 6e-6) & (t < 10e-6), 3.3, 0.0)
    out = 1.65 + np.where(drive > 0, 0.5, 0.0) + np.where((t > 10e-6) & (t < 11e-6), 0.3, 0.0)
    out = out + np.where(t > 14e-6, 0.02, 0.0)
    supply_current = np.where(np.abs(t - 3e-6) < 0.1e-6, -30e-6, -5e-6)
    supply = np.clip(t / 1e-6, 0, 1) * 3.3
    ready = np.where((t > 0.5e-6) & (t < 0.6e-6), 0.4, np.where(t > 8e-6, 1.2, 0.0))
    write_table(tmp_path / "sequence.txt", ["time", "v(out)", "v(mid)", "i(vddo)", "v(xdut.xcore.drv)", "v(vdd)", "v(ready)",
                                            "v(vdd_floor)"],
                [t, out, supply / 2, supply_current, drive, supply, ready, 3.135 * np.ones_like(t)])
    post.sequence(str(tmp_path))
    found = figures(capsys)
    assert found["out_excursion_off_mv"] == pytest.approx(20.0)
    assert found["vddo_peak_off_ua"] == pytest.approx(30.0)
    assert found["ready_unpowered_mv"] == pytest.approx(400.0)


def brown_out(t, ready_low_at):
    supply = np.interp(t, [0, 1e-6, 13e-6, 17e-6, 28e-6], [0, 3.3, 3.3, 1.8, 1.8])
    drive = np.where((t > 4e-6) & (t < ready_low_at), 3.3, 0.0)
    ready = np.where((t > 12e-6) & (t < ready_low_at), 1.2, 0.0)
    return supply, drive, ready


@pytest.mark.parametrize("ready_low_at, expected", [(14e-6, 0.0), (17e-6, 1200.0)])
def test_sequence_ready_against_the_floor(tmp_path, capsys, supply, ready_low_at, expected):
    t = np.linspace(0, 28e-6, 28001)
    vdd, drive, ready = brown_out(t, ready_low_at)
    write_table(tmp_path / "sequence.txt", ["time", "v(out)", "v(mid)", "i(vddo)", "v(xdut.xcore.drv)", "v(vdd)", "v(ready)",
                                            "v(vdd_floor)"],
                [t, vdd / 2, vdd / 2, -5e-6 * np.ones_like(t), drive, vdd, ready, 2.0 * np.ones_like(t)])
    post.sequence(str(tmp_path))
    assert figures(capsys)["ready_unpowered_mv"] == pytest.approx(expected)


def test_sequence_needs_the_floor(tmp_path, supply):
    t = np.linspace(0, 28e-6, 2801)
    vdd, drive, ready = brown_out(t, 14e-6)
    write_table(tmp_path / "sequence.txt", ["time", "v(out)", "v(mid)", "i(vddo)", "v(xdut.xcore.drv)", "v(vdd)", "v(ready)"],
                [t, vdd / 2, vdd / 2, -5e-6 * np.ones_like(t), drive, vdd, ready])
    with pytest.raises(post.m.MeasurementError):
        post.sequence(str(tmp_path))


def test_cli_fails_on_unknown_bench_and_missing_data(tmp_path):
    script = os.path.join(TB, "post.py")
    assert subprocess.run([sys.executable, script, "nothing"], capture_output=True).returncode == 2
    run = subprocess.run([sys.executable, script, "step"], capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"})
    assert run.returncode == 1 and "cannot read" in run.stderr


@pytest.mark.parametrize("ready_at", [9e-6, 5e-6])
def test_wake_ready_margin_sign(tmp_path, capsys, supply, ready_at):
    t = np.linspace(0, 12e-6, 120001)
    enable = np.where(t > 1e-6, 1.2, 0.0)
    drive = np.where(t > 4e-6, 3.3, 0.0)
    ready = np.where(t > ready_at, 1.2, 0.0)
    out = np.where(t < 4e-6, 1.65 + 0.004 * (t > 2e-6), exponential_step(t, 4e-6, 200e-9, 1.654, 2.15))
    supply_current = np.where(t <= 4e-6, -6e-6, -80e-6)
    write_table(tmp_path / "wake.txt", ["time", "v(en)", "v(ready)", "v(out)", "v(ibias)", "i(vddo)", "v(xdut.xcore.drv)"],
                [t, enable, ready, out, np.where(t < 1.5e-6, 0.015, 0.9), supply_current, drive])
    post.wake(str(tmp_path))
    found = figures(capsys)
    settled = 4e-6 + 200e-9 * math.log(0.496 / 1e-3)
    assert found["t_wake_us"] == pytest.approx(1e6 * (settled - 1e-6), rel=0.01)
    assert found["ready_margin_us"] == pytest.approx(1e6 * (ready_at - settled), rel=0.01)
    assert found["out_excursion_off_mv"] == pytest.approx(4.0)
    assert found["vddo_peak_off_ua"] == pytest.approx(6.0)
    assert found["ibias_pd_mv"] == pytest.approx(15.0)
    assert "out_excursion_disable_mv" not in found


def wake_with_disable(t, kick, spike_at):
    enable = np.where((t > 1e-6) & (t < 12e-6), 1.2, 0.0)
    drive = np.where((t > 4e-6) & (t < 12.01e-6), 3.3, 0.0)
    ready = np.where((t > 9e-6) & (t < 12e-6), 1.2, 0.0)
    out = np.where(t < 4e-6, 0.1, exponential_step(t, 4e-6, 200e-9, 0.1, 0.104))
    out = out + np.where(t > 12.3e-6, kick, 0.0)
    supply_current = np.where((t > 4e-6) & (t < 12.01e-6), -60e-6, -5e-6)
    supply_current = np.where(np.abs(t - spike_at) < 20e-9, -40e-6, supply_current)
    return [t, enable, ready, out, np.where(t < 0.5e-6, 0.015, 0.9), supply_current, drive]


@pytest.mark.parametrize("kick, spike_at, current", [(-0.03, 12.1e-6, 5.0), (0.02, 12.5e-6, 40.0)])
def test_wake_disable_from_drv_falling(tmp_path, capsys, supply, kick, spike_at, current):
    t = np.linspace(0, 14e-6, 140001)
    write_table(tmp_path / "wake.txt", ["time", "v(en)", "v(ready)", "v(out)", "v(ibias)", "i(vddo)", "v(xdut.xcore.drv)"],
                wake_with_disable(t, kick, spike_at))
    post.wake(str(tmp_path))
    found = figures(capsys)
    assert found["out_excursion_disable_mv"] == pytest.approx(1e3 * abs(kick), rel=0.01)
    assert found["vddo_peak_disable_ua"] == pytest.approx(current)
    assert found["out_excursion_off_mv"] == pytest.approx(0.0)
    assert found["ready_margin_us"] > 0


def test_wake_disable_needs_time_after_the_fall(tmp_path, supply):
    t = np.linspace(0, 13e-6, 130001)
    write_table(tmp_path / "wake.txt", ["time", "v(en)", "v(ready)", "v(out)", "v(ibias)", "i(vddo)", "v(xdut.xcore.drv)"],
                wake_with_disable(t, 0.01, 12.5e-6))
    with pytest.raises(post.m.MeasurementError):
        post.wake(str(tmp_path))


@pytest.mark.parametrize("delays", [(2e-9, 5e-9), (6e-9, 1e-9)])
def test_lvlshift_worst_of_each_edge(tmp_path, capsys, supply, delays):
    t = np.linspace(0, 3e-6, 30001)
    edges = [(100e-9, 1), (400e-9, 0), (700e-9, 1), (1.05e-6, 0)]
    source = np.zeros_like(t)
    out = np.zeros_like(t)
    for when, level in edges:
        delay = 60e-9 if when > 1e-6 else (delays[0] if level else delays[1])
        source = np.where(t >= when, 1.2 * level, source)
        out = np.where(t >= when + delay, 3.3 * level, out)
    current = np.where((t > 600e-9) & (t < 700e-9), -150e-9, -40e-9)
    write_table(tmp_path / "lvlshift.txt", ["time", "v(a)", "v(y)", "v(yb)", "v(vddd)", "i(vdd)"],
                [t, source, out, 3.3 - out, np.where(t < 1.05e-6, 1.2, 0.0), current])
    post.lvlshift(str(tmp_path))
    found = figures(capsys)
    assert found["t_rise_ns"] == pytest.approx(1e9 * delays[0], abs=0.2)
    assert found["t_fall_ns"] == pytest.approx(1e9 * delays[1], abs=0.2)
    assert found["i_static_na"] == pytest.approx(150.0, rel=0.01)
    assert found["y_novddd_mv"] == pytest.approx(0.0)
