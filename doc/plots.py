import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import measure as m  # noqa: E402

SIZE = (8, 5)  # inches at 100 dpi
DPI = 100
COLOURS = ["tab:blue", "tab:red", "tab:green", "tab:purple"]
TOLERANCE = 1e-3
STEP_GUARD = 50e-9
BEFORE_EDGE = 0.3e-6
AFTER_EDGE = 3e-6
RANGE_MARGIN = 0.2
MODEL_COLUMNS = ["time", "vin", "vout"]

plt.rcParams.update({"font.size": 11, "axes.grid": True, "grid.alpha": 0.3})


@dataclass
class Step:
    label: str
    time: np.ndarray
    source: np.ndarray
    out: np.ndarray


# READING

def labelled(text):
    label, separator, folder = text.partition("=")
    if not separator or not label or not folder:
        raise argparse.ArgumentTypeError(f"{text!r} is not LABEL=FOLDER")
    return label, Path(folder)


def supply(folder):
    deck = folder / "run.sp"
    try:
        text = deck.read_text()
    except OSError as error:
        raise m.MeasurementError(f"cannot read {deck}: {error.strerror}") from error
    found = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise m.MeasurementError(f"{deck}: no .param vdd")
    return float(found.group(1))


def read_step(label, folder):
    data = m.read_table(folder / "step.txt")
    return Step(label, m.column(data, "time"), m.column(data, "v(src)"), m.column(data, "v(out)"))


def read_model(label, path):
    """The model bench's trace, with or without a line of column names."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise m.MeasurementError(f"cannot read {path}: {error.strerror}") from error
    if lines and lines[0] == MODEL_COLUMNS:
        lines = lines[1:]
    if len(lines) < 2 or any(len(line) != len(MODEL_COLUMNS) for line in lines):
        raise m.MeasurementError(f"{path}: expected rows of {', '.join(MODEL_COLUMNS)}")
    try:
        data = np.array(lines, dtype=float)
    except ValueError as error:
        raise m.MeasurementError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise m.MeasurementError(f"{path}: a value is not finite")
    return Step(label, data[:, 0], data[:, 1], data[:, 2])


def model_traces(folder):
    return [read_model(f"model, {name}", folder / simulator / "model.txt")
            for simulator, name in (("icarus", "Icarus"), ("verilator", "Verilator"))]


# STEP

def middle(step):
    return 0.5 * (np.max(step.source) + np.min(step.source))


def settling(step):
    """Rising and falling 1 mV settling times, measured as the step bench measures them."""
    return m.step_settling(step.time, step.source, step.out, middle(step), TOLERANCE, STEP_GUARD)


def step_figure(steps, title, output):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True, layout="constrained")
    for index, step in enumerate(steps):
        colour = COLOURS[index % len(COLOURS)]
        level = middle(step)
        rise, fall = m.step_edges(step.time, step.source, level)
        for axis, edge, settled in zip(axes, (rise, fall), settling(step)):
            shown = (step.time >= edge - BEFORE_EDGE) & (step.time <= edge + AFTER_EDGE)
            since = 1e6 * (step.time[shown] - edge)
            if index == 0:
                axis.plot(since, step.source[shown] - level, color="grey", linestyle=":", label="source")
            axis.plot(since, step.out[shown] - level, color=colour,
                      label=f"{step.label}, settled {1e6 * settled:.2f} us")
            axis.axvline(1e6 * settled, color=colour, linestyle="--", linewidth=0.8)

    axes[0].set_title("Rising")
    axes[1].set_title("Falling")
    axes[0].set_ylabel("OUT - VDD/2 (V)")
    for axis in axes:
        axis.set_xlabel("time from the input edge (us)")
        axis.legend(loc="center right", fontsize=9)
    figure.suptitle(title)
    figure.savefig(output, dpi=DPI)


# LOOP GAIN

def crossover(frequency, magnitude):
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise m.MeasurementError("the loop gain does not fall through 1 inside the sweep")
    index = below[0]
    share = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    return float(np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1])))


def loop_figure(label, folder, output):
    voltage_run = m.read_table(folder / "loop_v.txt")
    current_run = m.read_table(folder / "loop_i.txt")
    frequency = np.real(m.column(voltage_run, "frequency"))
    if not np.array_equal(frequency, np.real(m.column(current_run, "frequency"))):
        raise m.MeasurementError("the two loop runs have different frequencies")
    gain = m.tian_loop_gain(m.column(voltage_run, "v(fb)"), m.column(voltage_run, "i(vprobe)"),
                            m.column(current_run, "v(fb)"), m.column(current_run, "i(vprobe)"))
    margin = m.phase_margin(frequency, gain)
    unity = crossover(frequency, np.abs(gain))

    # Same unwrapping as the phase-margin measurement, so the plot meets its figure.
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * round(phase[0] / 360.0)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, layout="constrained")
    top.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=COLOURS[0])
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("|T| (dB)")
    bottom.semilogx(frequency, phase, color=COLOURS[1])
    bottom.axhline(-180, color="grey", linewidth=0.8)
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.axvline(unity, color="grey", linestyle="--", linewidth=0.8)
    bottom.annotate("", xy=(unity, margin - 180), xytext=(unity, -180),
                    arrowprops={"arrowstyle": "<->", "color": "black"})
    bottom.text(unity * 1.3, -180 + margin / 2, f"{margin:.1f} deg at {unity / 1e6:.2f} MHz", va="center")
    figure.suptitle(f"Loop gain T of the follower, {label}")
    figure.savefig(output, dpi=DPI)


# LINEARITY

def linearity_figure(runs, output):
    figure, axis = plt.subplots(figsize=SIZE, layout="constrained")
    for index, (label, folder) in enumerate(runs):
        colour = COLOURS[index % len(COLOURS)]
        data = m.read_table(folder / "linearity.txt")
        vin, vout, vdd = m.column(data, "v(in)"), m.column(data, "v(out)"), supply(folder)
        axis.plot(vin, 1e3 * (vout - vin), color=colour, label=f"{label}, VDD {vdd:g} V")
        for bound in (RANGE_MARGIN, vdd - RANGE_MARGIN):
            axis.axvline(bound, color=colour, linestyle=":", linewidth=0.9)
    axis.set_xlabel("IN (V)")
    axis.set_ylabel("OUT - IN (mV)")
    axis.set_title("Follower into 10 kOhm to VDD/2, input range 0.2 V to VDD-0.2 V dotted")
    axis.legend()
    figure.savefig(output, dpi=DPI)


# MAIN

def main(arguments):
    parser = argparse.ArgumentParser(description="Plots of the datasheet from signoff run folders.")
    plots = parser.add_subparsers(dest="plot", required=True)
    for name, text, many, output in (("step", "1 V step, one run folder per corner", True, "step.png"),
                                     ("loop", "loop gain and phase of one case", False, "loop.png"),
                                     ("linearity", "OUT-IN against IN, one run folder per corner", True, "linearity.png"),
                                     ("model", "model against transistors on the step, from the model bench's folder",
                                      False, "model_step.png")):
        plot = plots.add_parser(name, help=text)
        plot.add_argument("runs" if many else "run", nargs="+" if many else None, type=labelled,
                          metavar="LABEL=FOLDER")
        plot.add_argument("--output", type=Path, default=ROOT / "doc" / output)
    options = parser.parse_args(arguments)

    try:
        if options.plot == "step":
            steps = [read_step(label, folder) for label, folder in options.runs]
            step_figure(steps, "1 V step about VDD/2 into 10 kOhm || 30 pF", options.output)
        elif options.plot == "loop":
            loop_figure(*options.run, options.output)
        elif options.plot == "linearity":
            linearity_figure(options.runs, options.output)
        else:
            label, folder = options.run
            steps = [read_step("transistors, ngspice", folder)] + model_traces(folder)
            step_figure(steps, f"Real-number model against the transistors, 1 V step, {label}", options.output)
    except m.MeasurementError as error:
        print(f"plots {options.plot}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
