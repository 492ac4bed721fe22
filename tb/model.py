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
TURN_ON_GRID = 0.01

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


def pair_shares(levels, supply, half_n, half_p, span):
    """Share of each pair's current at each input level: the model's linear turn-on."""
    share_n = np.clip(0.5 + (levels - half_n) / span, 0.0, 1.0)
    share_p = np.clip(0.5 + (supply - levels - half_p) / span, 0.0, 1.0)
    return share_p, share_n


def turn_on(levels, gbw, supply):
    """Least-squares fit of GBW(IN) = GBW_P share_p(IN) + GBW_N share_n(IN) over the input range.

    The half-on levels and the span are searched on a 10 mV grid; for each, both GBW follow by linear
    least squares.
    """
    levels, gbw = np.asarray(levels, dtype=float), np.asarray(gbw, dtype=float)
    grid = np.arange(0.2, supply / 2 + 1e-9, TURN_ON_GRID)
    spans = np.arange(0.05, 1.0 + 1e-9, 0.05)
    half_n, half_p, span = np.meshgrid(grid, grid, spans, indexing="ij")
    share_p, share_n = pair_shares(levels[:, None, None, None], supply, half_n, half_p, span)

    # Normal equations of the two-column fit at every grid point.
    pp, nn, pn = (share_p ** 2).sum(0), (share_n ** 2).sum(0), (share_p * share_n).sum(0)
    gp, gn = (share_p * gbw[:, None, None, None]).sum(0), (share_n * gbw[:, None, None, None]).sum(0)
    determinant = pp * nn - pn ** 2
    solvable = determinant > 1e-9 * np.maximum(pp * nn, 1e-30)
    determinant = np.where(solvable, determinant, 1.0)
    alone_p, alone_n = (gp * nn - gn * pn) / determinant, (gn * pp - gp * pn) / determinant
    residual = ((alone_p * share_p + alone_n * share_n - gbw[:, None, None, None]) ** 2).sum(0)
    residual = np.where(solvable & (alone_p > 0) & (alone_n > 0), residual, np.inf)
    best = np.unravel_index(int(np.argmin(residual)), residual.shape)
    if not np.isfinite(residual[best]):
        raise m.MeasurementError("no turn-on of the two pairs fits GBW against the input level")
    return {
        "GBW_P_MHZ": float(alone_p[best]) / 1e6,
        "GBW_N_MHZ": float(alone_n[best]) / 1e6,
        "TURN_ON_N_V": float(half_n[best]),
        "TURN_ON_P_V": float(half_p[best]),
        "TURN_ON_SPAN_V": float(span[best]),
    }


def loop_parameters(folder, supply):
    levels, gbw, poles = [], [], []
    for level, (frequency, gain) in zip(*m.level_sweep(folder)):
        unity, pole2 = two_pole_fit(m.unity_frequency(frequency, gain), m.phase_margin(frequency, gain))
        levels.append(level)
        gbw.append(unity)
        poles.append(pole2)
    parameters = turn_on(levels, gbw, supply)
    parameters.update(pole2_fit(levels, poles, supply, parameters))
    return parameters


def pole2_fit(levels, poles, supply, pairs):
    """Quadratic fit of the output pole against the level, where both pairs are fully on.

    Beyond that span the pairs' turn-off changes the phase margin, which a two-pole fit would take for
    a moving output pole.
    """
    low = pairs["TURN_ON_N_V"] + pairs["TURN_ON_SPAN_V"] / 2
    high = supply - pairs["TURN_ON_P_V"] - pairs["TURN_ON_SPAN_V"] / 2
    levels, poles = np.asarray(levels), np.asarray(poles)
    inside = (levels >= low) & (levels <= high)
    if np.count_nonzero(inside) < 4:
        raise m.MeasurementError(f"{np.count_nonzero(inside)} levels with both pairs on, fewer than 4")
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
