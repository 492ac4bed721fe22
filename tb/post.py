import os
import sys

import numpy as np

import measure as m

SETTLE_TOLERANCE = 1e-3
STEP_GUARD = 50e-9
LOAD_SETTLING = 2e-6
SUPPLY_GUARD = 200e-9
DISABLE_WINDOW = 1.5e-6


def vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise m.MeasurementError("SIGNOFF_VDD is not set to a number") from error


def show(name, value):
    print(f"{name} = {value:.6g}")


# BENCHES

def step(folder):
    data = m.read_table(os.path.join(folder, "step.txt"))
    t, source, out = m.column(data, "time"), m.column(data, "v(src)"), m.column(data, "v(out)")
    rise, fall = m.step_settling(t, source, out, vdd() / 2, SETTLE_TOLERANCE, STEP_GUARD)
    show("t_settle_rise_us", 1e6 * rise)
    show("t_settle_fall_us", 1e6 * fall)


def supply_draw(data, names):
    return [-m.final_mean(data, name) for name in names]


def quiescent(folder):
    data = m.read_table(os.path.join(folder, "quiescent.txt"))
    output, core, logic = supply_draw(data, ("i(vddo)", "i(vdd)", "i(vddd)"))
    show("iq_out_ua", 1e6 * output)
    show("idd_ua", 1e6 * (output + core + logic))


def powerdown(folder):
    data = m.read_table(os.path.join(folder, "powerdown.txt"))
    show("idd_off_ua", 1e6 * sum(supply_draw(data, ("i(vdd)", "i(vddo)", "i(vddd)"))))


def shortcircuit(folder):
    data = m.read_table(os.path.join(folder, "shortcircuit.txt"))
    show("isc_ma", 1e3 * abs(m.final_mean(data, "i(vshort)")))


def offset(folder):
    data = m.read_table(os.path.join(folder, "offset.txt"))
    t = m.column(data, "time")
    error = m.column(data, "v(out)") - m.column(data, "v(in)")
    show("vos_mv", 1e3 * m.mean_over(t, error, t[-1] - 1e-6, t[-1]))


def loop(folder):
    voltage_run = m.read_table(os.path.join(folder, "loop_v.txt"))
    current_run = m.read_table(os.path.join(folder, "loop_i.txt"))
    frequency = np.real(m.column(voltage_run, "frequency"))
    if not np.array_equal(frequency, np.real(m.column(current_run, "frequency"))):
        raise m.MeasurementError("the two loop runs have different frequencies")
    gain = m.tian_loop_gain(m.column(voltage_run, "v(fb)"), m.column(voltage_run, "i(vprobe)"),
                            m.column(current_run, "v(fb)"), m.column(current_run, "i(vprobe)"))
    show("pm_deg", m.phase_margin(frequency, gain))


def gbw(folder):
    levels, sweeps = m.level_sweep(folder)
    unity = [m.unity_frequency(frequency, gain) for frequency, gain in sweeps]
    for level, value in sorted(zip(levels, unity)):
        print(f"unity-gain frequency at IN = {level:.3f} V: {value / 1e6:.4g} MHz")
    show("gbw_spread", max(unity) / min(unity))
    show("gbw_low_mhz", min(unity) / 1e6)


def gain(folder):
    data = m.read_table(os.path.join(folder, "gain.txt"))
    differential = m.column(data, "v(in)") - m.column(data, "v(fb)")
    show("a0_db", m.gain_db(m.column(data, "v(out)")[0] / differential[0]))


def linearity(folder):
    data = m.read_table(os.path.join(folder, "linearity.txt"))
    supply = vdd()
    deviation = m.unity_deviation(m.column(data, "v(in)"), m.column(data, "v(out)"), 0.2, supply - 0.2, supply / 2)
    show("dev_mv", 1e3 * deviation)


def psrr(folder):
    data = m.read_table(os.path.join(folder, "psrr.txt"))
    frequency = np.real(m.column(data, "frequency"))
    show("psrr_1k_db", -m.gain_db(m.at_frequency(frequency, m.column(data, "v(out)"), 1e3)))


def function(folder):
    data = m.read_table(os.path.join(folder, "function.txt"))
    t, enable = m.column(data, "time"), m.column(data, "v(en)")
    logic_half = 0.5 * np.max(enable)
    on = m.first_crossing(t, enable, logic_half, rising=True)
    ready = m.first_crossing(t, m.column(data, "v(ready)"), logic_half, rising=True)
    off = m.first_crossing(t, enable, logic_half, rising=False, after=ready)
    ends = [when for when in m.step_ends(t, m.column(data, "v(src)"), 1e-3, STEP_GUARD) if ready < when < off]
    ends.append(off - STEP_GUARD)
    if len(ends) < 8:
        raise m.MeasurementError(f"{len(ends)} steps of the staircase lie between ready and power-down, not 8")
    error, _ = m.worst_error(t, m.column(data, "v(in)"), m.column(data, "v(out)"), ends)
    show("track_err_mv", 1e3 * error)
    show("ibias_pd_mv", 1e3 * m.value_at(t, m.column(data, "v(ibias)"), on - STEP_GUARD))


def wake(folder):
    data = m.read_table(os.path.join(folder, "wake.txt"))
    t, out, enable_pin = m.column(data, "time"), m.column(data, "v(out)"), m.column(data, "v(en)")
    drive, supply_current = m.column(data, "v(xdut.xcore.drv)"), m.column(data, "i(vddo)")
    logic_half, supply = 0.5 * np.max(enable_pin), vdd()
    enable = m.first_crossing(t, enable_pin, logic_half, rising=True)
    release = m.first_crossing(t, drive, supply / 2, rising=True)
    ready = m.first_crossing(t, m.column(data, "v(ready)"), logic_half, rising=True)
    try:
        off = m.first_crossing(t, enable_pin, logic_half, rising=False, after=enable)
    except m.MeasurementError:
        off = None
    settled = enable + m.settle_time(t, out, enable, t[-1] if off is None else off, SETTLE_TOLERANCE)
    held = t < release
    show("t_wake_us", 1e6 * (settled - enable))
    show("ready_margin_us", 1e6 * (ready - settled))
    show("ibias_pd_mv", 1e3 * m.value_at(t, m.column(data, "v(ibias)"), enable - STEP_GUARD))
    show("out_excursion_off_mv", 1e3 * np.max(np.abs(out[held] - out[0])))
    show("vddo_peak_off_ua", 1e6 * np.max(np.abs(supply_current[held])))

    # Runs in which EN falls again also judge the disable. The output devices' own current and the
    # clamps' charge of GP and GN take the first SUPPLY_GUARD after DRV falls.
    if off is not None:
        drop = m.first_crossing(t, drive, supply / 2, rising=False, after=release)
        if t[-1] < drop + DISABLE_WINDOW:
            raise m.MeasurementError("the run ends too soon after the output is disabled")
        after = t >= drop
        show("out_excursion_disable_mv", 1e3 * np.max(np.abs(out[after] - m.value_at(t, out, drop))))
        show("vddo_peak_disable_ua", 1e6 * np.max(np.abs(supply_current[t >= drop + SUPPLY_GUARD])))


def sequence(folder):
    data = m.read_table(os.path.join(folder, "sequence.txt"))
    t, supply = m.column(data, "time"), m.column(data, "v(vdd)")
    released = m.column(data, "v(xdut.xcore.drv)") > supply / 2
    if not released.any():
        raise m.MeasurementError("the output is never released")

    # The load's own settling after the supply ramp and after each release is left out.
    powered = supply > m.column(data, "v(vdd_floor)")
    held = ~released & powered
    events = np.nonzero((released[:-1] & ~released[1:]) | (~powered[:-1] & powered[1:]))[0]
    for index in events:
        held &= (t < t[index]) | (t > t[index] + LOAD_SETTLING)
    if not held.any():
        raise m.MeasurementError("no disabled interval to judge")
    excursion = np.abs(m.column(data, "v(out)") - m.column(data, "v(mid)"))[held]
    show("out_excursion_off_mv", 1e3 * np.max(excursion))
    show("vddo_peak_off_ua", 1e6 * np.max(np.abs(m.column(data, "i(vddo)")[held])))
    show("ready_unpowered_mv", 1e3 * np.max(m.column(data, "v(ready)")[~powered]))


def lvlshift(folder):
    data = m.read_table(os.path.join(folder, "lvlshift.txt"))
    t, source, out = m.column(data, "time"), m.column(data, "v(a)"), m.column(data, "v(y)")
    logic_half, supply_half = 0.5 * np.max(m.column(data, "v(vddd)")), vdd() / 2
    lost = m.first_crossing(t, m.column(data, "v(vddd)"), logic_half, rising=False)
    delays, static = {True: [], False: []}, []
    edges = [(m.first_crossing(t, source, logic_half, rising=True), True)]
    while True:
        when, rising = edges[-1]
        try:
            edges.append((m.first_crossing(t, source, logic_half, rising=not rising, after=when), not rising))
        except m.MeasurementError:
            break

    # Edges that VDDD's own fall could disturb are left out.
    edges = [(when, rising) for when, rising in edges if when < lost - SUPPLY_GUARD]
    for when, rising in edges:
        delays[rising].append(m.first_crossing(t, out, supply_half, rising, after=when) - when)
    for when, _ in edges[1:]:
        static.append(-m.mean_over(t, m.column(data, "i(vdd)"), when - 100e-9, when - 10e-9))
    if not delays[False] or not static:
        raise m.MeasurementError("the input has fewer than two edges")
    show("t_rise_ns", 1e9 * max(delays[True]))
    show("t_fall_ns", 1e9 * max(delays[False]))
    show("i_static_na", 1e9 * max(static))
    show("y_novddd_mv", 1e3 * np.max(out[t > lost + 1e-6]))


BENCHES = {"step": step, "quiescent": quiescent, "powerdown": powerdown, "shortcircuit": shortcircuit,
           "offset": offset, "loop": loop, "gbw": gbw, "gain": gain, "linearity": linearity, "psrr": psrr,
           "wake": wake, "function": function, "sequence": sequence, "lvlshift": lvlshift}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](os.environ.get("SIGNOFF_DIR", "."))
    except m.MeasurementError as error:
        print(f"post {arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
