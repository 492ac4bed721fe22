import math
import os
import shutil
import subprocess
import sys

import numpy as np

import measure as m

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SETTLE_TOLERANCE = 1e-3
STEP_GUARD = 50e-9
SWITCH_GRID = 0.01
SPANS = np.arange(0.05, 1.0 + 1e-9, 0.05)
RANGE_END = 0.2
GBW_TERMS = ("GBW_LOW_MHZ", "GBW_MID_MHZ", "GBW_HIGH_MHZ", "BUMP_LOW_MHZ", "BUMP_HIGH_MHZ")

# Transistor decks of the model bench, each run once a corner.
DECKS = {
    "step": "tb/step.sp",
    "loop": "tb/gbw.sp",
    "slew": "tb/model_slew.sp",
    "quiescent": "tb/quiescent.sp",
    "powerdown": "tb/powerdown.sp",
}
CORE_SCHEMATIC = ".include $ROOT/spice/ishp_core.spice"
NGSPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""
MODEL_SOURCES = ["tb/model_step_tb.sv", "model/ishpinbuffer.sv"]


# LOOP GAIN OVER THE INPUT RANGE

def two_pole_fit(crossover, margin_deg):
    """Unity-gain frequency and second pole of T = wu / (s (1 + s/wp2)) with this crossover and margin."""
    if not 0 < margin_deg < 90:
        raise m.MeasurementError(f"a phase margin of {margin_deg:g} deg has no two-pole fit")
    pole2 = crossover / math.tan(math.radians(90 - margin_deg))
    return crossover * math.hypot(1, crossover / pole2), pole2


def gbw_shapes(levels, supply, switch_low, switch_high, span):
    """Weights of GBW_LOW, GBW_MID, GBW_HIGH, BUMP_LOW and BUMP_HIGH at each level, in the last axis."""
    upper_centre = supply - switch_high
    lower = np.clip(0.5 + (levels - switch_low) / span, 0.0, 1.0)
    upper = np.clip(0.5 + (levels - upper_centre) / span, 0.0, 1.0)
    lower_bump = np.clip(1.0 - 2.0 * np.abs(levels - switch_low) / span, 0.0, 1.0)
    upper_bump = np.clip(1.0 - 2.0 * np.abs(levels - upper_centre) / span, 0.0, 1.0)
    return np.stack(np.broadcast_arrays(1.0 - lower, lower - upper, upper, lower_bump, upper_bump), axis=-1)


def end_factor(levels, supply, parameters):
    span = parameters["END_SPAN_V"]
    low = np.clip((RANGE_END + span - levels) / span, 0.0, 1.0)
    high = np.clip((levels - supply + RANGE_END + span) / span, 0.0, 1.0)
    return 1.0 - (parameters["END_DROP_LOW_PCT"] * low + parameters["END_DROP_HIGH_PCT"] * high) / 100.0


def gbw_law(levels, supply, parameters):
    """The model's unity-gain frequency in MHz at each input level."""
    levels = np.asarray(levels, dtype=float)
    shapes = gbw_shapes(levels, supply, parameters["SWITCH_LOW_V"], parameters["SWITCH_HIGH_V"],
                        parameters["SWITCH_SPAN_V"])
    return shapes @ np.array([parameters[name] for name in GBW_TERMS]) * end_factor(levels, supply, parameters)


def handovers(levels, gbw, supply):
    """Least-squares fit of the model's GBW law to the unity-gain frequency (Hz) at each input level.

    The handover centres are searched on a 10 mV grid and the span in 50 mV steps, with the two handovers
    apart so that the middle value is one of both pairs. For each, the three plateaus and the two bumps
    follow by linear least squares. The two end levels are left out, because the output device leaves
    saturation there, and the end drops are their shortfall against the law.
    """
    # The sweep starts both halves at VDD/2, so a level may appear twice, and must give the same GBW.
    levels, index = np.unique(np.round(np.asarray(levels, dtype=float), 4), return_inverse=True)
    gbw = np.asarray(gbw, dtype=float)
    mean = np.bincount(index, gbw) / np.bincount(index)
    if np.any(np.abs(gbw - mean[index]) > 1e-3 * np.abs(mean[index])):
        raise m.MeasurementError("a repeated input level gives another GBW")
    gbw = mean / 1e6
    if len(levels) < 12:
        raise m.MeasurementError(f"{len(levels)} input levels, fewer than 12")
    if abs(levels[0] - RANGE_END) > 1e-3 or abs(levels[-1] - supply + RANGE_END) > 1e-3:
        raise m.MeasurementError(f"the levels run from {levels[0]:g} to {levels[-1]:g} V, not over the input range")
    steps = np.diff(levels)
    if abs(steps[0] - steps[-1]) > 1e-3:
        raise m.MeasurementError("the two end steps of the levels differ")
    inner, target = levels[1:-1], gbw[1:-1]

    # Normal equations at every pair of centres, one span at a time
    grid = np.arange(RANGE_END, supply / 2 + 1e-9, SWITCH_GRID)
    best = (np.inf, None)
    for span in SPANS:
        shapes = gbw_shapes(inner, supply, grid[:, None, None], grid[None, :, None], span)
        gram = shapes.swapaxes(-1, -2) @ shapes
        moment = shapes.swapaxes(-1, -2) @ target
        solvable = np.linalg.det(gram) > 1e-9 * np.diagonal(gram, axis1=-2, axis2=-1).prod(-1)
        gram = np.where(solvable[..., None, None], gram, np.eye(len(GBW_TERMS)))
        terms = np.linalg.solve(gram, moment[..., None])
        residual = (((shapes @ terms)[..., 0] - target) ** 2).sum(-1)
        terms = terms[..., 0]
        apart = grid[:, None] + span <= supply - grid[None, :] + 1e-9
        residual = np.where(solvable & apart & (terms[..., :3] > 0).all(-1), residual, np.inf)
        low, high = np.unravel_index(int(np.argmin(residual)), residual.shape)
        if residual[low, high] < best[0]:
            best = (residual[low, high], {"SWITCH_LOW_V": float(grid[low]), "SWITCH_HIGH_V": float(grid[high]),
                                          "SWITCH_SPAN_V": float(span),
                                          **dict(zip(GBW_TERMS, map(float, terms[low, high])))})
    if best[1] is None:
        raise m.MeasurementError("no pair of handovers fits GBW against the input level")

    # End drops
    parameters = dict(best[1], END_SPAN_V=float(steps[0]), END_DROP_LOW_PCT=0.0, END_DROP_HIGH_PCT=0.0)
    plain = gbw_law(levels[[0, -1]], supply, parameters)
    parameters["END_DROP_LOW_PCT"] = 100.0 * (1.0 - gbw[0] / plain[0])
    parameters["END_DROP_HIGH_PCT"] = 100.0 * (1.0 - gbw[-1] / plain[1])
    return parameters


def loop_parameters(folder, supply):
    levels, gbw, poles = [], [], []
    for level, (frequency, gain) in zip(*m.level_sweep(folder)):
        unity, pole2 = two_pole_fit(m.unity_frequency(frequency, gain), m.phase_margin(frequency, gain))
        levels.append(level)
        gbw.append(unity)
        poles.append(pole2)
    parameters = handovers(levels, gbw, supply)
    parameters.update(pole2_fit(levels, poles, supply, parameters))
    return parameters


def pole2_fit(levels, poles, supply, law):
    """Quadratic fit of the output pole against the level, between the two handover centres.

    Towards the rails the phase margin rises by up to 10 deg, which a two-pole fit reads as an output pole
    up to three times higher and a quadratic cannot follow. The model holds the pole beyond the centres.
    """
    low, high = law["SWITCH_LOW_V"], supply - law["SWITCH_HIGH_V"]
    levels, poles = np.asarray(levels), np.asarray(poles)
    inside = (levels >= low - 1e-9) & (levels <= high + 1e-9)
    if np.count_nonzero(inside) < 4:
        raise m.MeasurementError(f"{np.count_nonzero(inside)} levels between the handovers, fewer than 4")
    curve, slope, middle = np.polyfit(levels[inside] - supply / 2, poles[inside] / 1e6, 2)
    return {"POLE2_MHZ": middle, "POLE2_SLOPE": slope, "POLE2_CURVE": curve}


# LARGE STEPS, SWING AND START-UP

def ramp_rate(t, v, start, stop):
    """Mean slope between 20 and 80% of the change of v from start to stop, positive or negative."""
    first, last = m.value_at(t, v, start), m.value_at(t, v, stop)
    rising = last > first
    early = m.first_crossing(t, v, first + 0.2 * (last - first), rising, after=start)
    late = m.first_crossing(t, v, first + 0.8 * (last - first), rising, after=early)
    return 0.6 * (last - first) / (late - early)


def slew_parameters(folder, supply, logic_supply):
    data = m.read_table(os.path.join(folder, "slew.txt"))
    t, out = m.column(data, "time"), m.column(data, "v(out)")
    source = m.column(data, "v(src)")
    up = m.first_crossing(t, source, supply / 2, rising=True)
    down = m.first_crossing(t, source, supply / 2, rising=False, after=up)
    floor = m.first_crossing(t, source, 0.5 * (supply / 2 - 1), rising=False, after=down + STEP_GUARD)
    top = m.first_crossing(t, source, supply / 2, rising=True, after=floor)
    enabled = m.first_crossing(t, m.column(data, "v(en_bias)"), logic_supply / 2, rising=True)
    biased = m.first_crossing(t, m.column(data, "v(bias_ok)"), logic_supply / 2, rising=True, after=enabled)
    return {
        "SLEW_RISE_V_US": 1e-6 * ramp_rate(t, out, up, down - STEP_GUARD),
        "SLEW_FALL_V_US": -1e-6 * ramp_rate(t, out, down, floor - STEP_GUARD),
        "SWING_LOW_V": m.mean_over(t, out, top - 1e-6, top - STEP_GUARD),
        "SWING_HIGH_V": supply - m.mean_over(t, out, t[-1] - 1e-6, t[-1]),
        "T_BIAS_US": 1e6 * (biased - enabled),
    }


def supply_parameters(folder):
    enabled = m.read_table(os.path.join(folder, "quiescent.txt"))
    disabled = m.read_table(os.path.join(folder, "powerdown.txt"))
    names = ("i(vdd)", "i(vddo)", "i(vddd)")
    return {
        "IDD_ON_UA": -1e6 * sum(m.final_mean(enabled, name) for name in names),
        "IDD_OFF_UA": -1e6 * sum(m.final_mean(disabled, name) for name in names),
    }


# STEP SETTLING, TRANSISTORS AND MODEL

def step_settling(t, source, out, supply):
    """1 mV settling times of the rising and the falling step about VDD/2, in seconds."""
    return m.step_settling(t, source, out, supply / 2, SETTLE_TOLERANCE, STEP_GUARD)


def settle_error_pct(model, transistors):
    """Worse of the rising and falling relative error of the model's settling times, in percent."""
    if min(transistors) <= 0:
        raise m.MeasurementError("a transistor settling time is not positive")
    return 100 * max(abs(mine - theirs) / theirs for mine, theirs in zip(model, transistors))


def parameter_file(parameters):
    return ",\n".join(f"    .{name}({value:.6g})" for name, value in sorted(parameters.items())) + "\n"


# RUNS

def compose(deck, header, netlist):
    """A bench deck with signoff's models and cells in place of the schematic core."""
    with open(os.path.join(ROOT, deck)) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if line.strip() != CORE_SCHEMATIC]
    if len(body) != len(lines) - 2:
        raise m.MeasurementError(f"{deck} does not include the schematic core once")
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"
    return text.replace("$ROOT", ROOT)


def run(command, folder, log):
    with open(os.path.join(folder, log), "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise m.MeasurementError(f"{' '.join(command[:2])} failed, see {os.path.join(folder, log)}")
    with open(os.path.join(folder, log)) as handle:
        return handle.read()


def simulate_transistors(folder, header, netlist):
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(NGSPICE_INIT.format(osdi=osdi))
    for name, deck in DECKS.items():
        with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
            handle.write(compose(deck, header, netlist))
        log = run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log")
        for line in log.splitlines():
            if line.lstrip().lower().startswith("error") or "aborted" in line or "too small" in line:
                raise m.MeasurementError(f"ngspice, {name}: {line.strip()}")


def simulate_model(folder, simulator, parameters, supply):
    work = os.path.join(folder, simulator)
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    with open(os.path.join(work, "parameters.svh"), "w") as handle:
        handle.write(parameter_file(parameters))
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    if simulator == "icarus":
        run(["iverilog", "-g2012", f"-DVDD={supply}", f"-I{work}", "-o", "model.vvp"] + sources, work, "build.log")
        run(["vvp", "-n", "model.vvp"], work, "run.log")
    else:
        run(["verilator", "--binary", "--timing", "-j", "1", f"-DVDD={supply}", f"-I{work}",
             "--Mdir", "obj", "--top-module", "model_step_tb", "-o", "model_step_tb"] + sources, work, "build.log")
        run([os.path.join(work, "obj", "model_step_tb")], work, "run.log")
    return m.read_table(os.path.join(work, "model.txt"))


def show(name, value):
    print(f"{name} = {value:.6g}")


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "model"))
    try:
        supply, logic_supply = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        print(f"model: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 1
    os.makedirs(folder, exist_ok=True)

    try:
        simulate_transistors(folder, header, netlist)
        parameters = loop_parameters(folder, supply)
        parameters.update(slew_parameters(folder, supply, logic_supply))
        parameters.update(supply_parameters(folder))
        for name, value in sorted(parameters.items()):
            print(f"model parameter {name} {value:.6g}")

        step = m.read_table(os.path.join(folder, "step.txt"))
        transistors = step_settling(m.column(step, "time"), m.column(step, "v(src)"), m.column(step, "v(out)"), supply)
        print(f"transistors settle in {1e6 * transistors[0]:.4g} us rising, {1e6 * transistors[1]:.4g} us falling")
        for simulator in ("icarus", "verilator"):
            data = simulate_model(folder, simulator, parameters, supply)
            model = step_settling(m.column(data, "time"), m.column(data, "vin"), m.column(data, "vout"), supply)
            print(f"{simulator} model settles in {1e6 * model[0]:.4g} us rising, {1e6 * model[1]:.4g} us falling")
            show(f"settle_err_{simulator}_pct", settle_error_pct(model, transistors))
    except m.MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
