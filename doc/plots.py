#!/usr/bin/env python3
"""Generate the datasheet's PNG plots (doc/plot_*.png, 800 by 500 pixels) from simulations run here at tt.

The transfer, step and loop plots come from `signoff sim signoff/wacrssi.toml BENCH --corner tt`
runs that this script starts in build/plots/BENCH, and the trim step plot from the model bench's
model.json. The calibration trace is the one that `make cal` leaves in build/cal/tt/trace.txt.
The trimmed gain over each range is drawn from the trim bench's points in a sign-off run folder
(build/signoff/wacrssi after `signoff run`, or the --out folder of a `signoff sim` of the trim bench).
"""

import argparse
import cmath
import glob
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import best_fit, phase_margin, read_final, read_table, settling_time  # noqa: E402

CONFIG = "signoff/wacrssi.toml"
CORNER = "tt"
RANGES = ("low", "high")
STEPS = 31
STEP_TIME = 5e-6
LOOP_RUN = "tt_cpd_2p"
SIZE_INCHES = (8, 5)
DPI = 100
COLOURS = {"low": "tab:blue", "high": "tab:red"}
TRIM_POINTS = "trim_points.txt"
TRIM_COLUMNS = ["case", "range", "temperature_c", "code", "input_a", "output_a", "gain_error_pct"]
TRIM_CORNERS = ("tt", "ss_cold")
TRIM_RUN = re.compile(r"^(?P<corner>[a-z0-9_]+?)(?:_vout_(?P<vout>[0-9.]+))?_sample_(?P<sample>\d+)$")
TRIM_LIMIT = 1.5


class PlotError(Exception):
    pass


# simulations

def simulate(bench, out, extra=()):
    """Run one bench at tt into out/BENCH; its log is out/BENCH.log."""
    folder = os.path.join(out, bench)
    log = folder + ".log"
    os.makedirs(out, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--out", folder, "-j", "2", *extra]
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise PlotError(f"'{' '.join(command)}' stopped with exit code {done.returncode}, see {log}")


def run_file(out, bench, run, name):
    path = os.path.join(out, bench, "spec", bench, run, name)
    if not os.path.isfile(path):
        raise PlotError(f"no {path}")
    return path


def model_file(out):
    """model.json of the model bench's tt run, which may carry conditions in its folder name."""
    base = os.path.join(out, "model", "spec", "model")
    exact = os.path.join(base, CORNER, "model.json")
    if os.path.isfile(exact):
        return exact
    found = sorted(glob.glob(os.path.join(base, CORNER + "_*", "model.json")))
    if len(found) != 1:
        raise PlotError(f"no {exact}" if not found else f"{len(found)} model.json files under {base}")
    return found[0]


# inputs

def read_model_steps(path):
    """{'low': [...], 'high': [...]}: the 31 relative steps between adjacent codes, in percent."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise PlotError(f"no {path} ({error.strerror})") from None
    except ValueError as error:
        raise PlotError(f"{path} is not JSON ({error})") from None
    steps = {}
    for name in RANGES:
        try:
            values = data[name]["step_per_code"]
        except (KeyError, TypeError):
            raise PlotError(f"{path} has no {name}.step_per_code") from None
        if not isinstance(values, list) or len(values) != STEPS:
            raise PlotError(f"{path}: {name}.step_per_code holds {len(values) if isinstance(values, list) else 'no list of'} "
                            f"steps, not {STEPS}")
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) for value in values):
            raise PlotError(f"{path}: {name}.step_per_code holds a value that is not a finite number")
        steps[name] = [float(value) for value in values]
    return steps


def read_trace(path):
    """(time_s, range, code) of each line of a calibration trace; an optional first line names the columns."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PlotError(f"no {path} ({error.strerror})") from None
    points = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if number == 1 and words == ["time_s", "range", "code"]:
            continue
        where = f"{path}:{number}"
        if len(words) != 3:
            raise PlotError(f"{where}: {len(words)} columns, not time_s range code")
        try:
            time, range_bit, code = (float(word) for word in words)
        except ValueError:
            raise PlotError(f"{where}: not a number in {line.strip()!r}") from None
        if not math.isfinite(time) or range_bit not in (0, 1) or code != int(code) or not 0 <= code <= 31:
            raise PlotError(f"{where}: range must be 0 or 1 and code 0 to 31, in {line.strip()!r}")
        if points and time < points[-1][0]:
            raise PlotError(f"{where}: time goes back")
        points.append((time, int(range_bit), int(code)))
    for range_bit, name in enumerate(RANGES):
        if not any(point[1] == range_bit for point in points):
            raise PlotError(f"{path} holds no trial of the {name} range")
    return points


def read_trim_points(path):
    """{'low': (code, [(input_a, gain_error_pct), ...]), 'high': ...} at the run's own temperature, inputs rising."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PlotError(f"no {path} ({error.strerror})") from None
    if not lines or lines[0].split() != TRIM_COLUMNS:
        raise PlotError(f"{path} does not start with the columns {' '.join(TRIM_COLUMNS)}")
    points = {}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        where = f"{path}:{number}"
        if len(words) != len(TRIM_COLUMNS):
            raise PlotError(f"{where}: {len(words)} columns, not {len(TRIM_COLUMNS)}")
        case, name = words[0], words[1]
        if case not in ("trim", "drift") or name not in RANGES:
            raise PlotError(f"{where}: case must be trim or drift and range low or high, in {line.strip()!r}")
        try:
            code, current, error = float(words[3]), float(words[4]), float(words[6])
        except ValueError:
            raise PlotError(f"{where}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in (code, current, error)) or code != int(code) \
                or not 0 <= code <= 31 or current <= 0:
            raise PlotError(f"{where}: code must be 0 to 31 and the input a positive number, in {line.strip()!r}")
        if case != "trim":
            continue
        found, values = points.setdefault(name, (int(code), []))
        if int(code) != found:
            raise PlotError(f"{where}: the {name} range changes its code")
        values.append((current, error))
    for name in RANGES:
        values = points.get(name, (0, []))[1]
        if len(values) < 2:
            raise PlotError(f"{path} holds {len(values)} points of the {name} range, not two or more")
        if any(later[0] <= earlier[0] for earlier, later in zip(values, values[1:])):
            raise PlotError(f"{path}: the {name} range's inputs do not rise")
    return points


def trim_range_inputs(folder, vout=None):
    """{corner: (vout, [points of each sample])} for the plotted corners, from the trim runs of a sign-off run folder.

    Each corner's runs at one vout are drawn, the lowest present unless vout is given.
    """
    base = os.path.join(folder, "spec", "trim")
    if not os.path.isdir(base):
        raise PlotError(f"no {TRIM_POINTS} under {base}, which does not exist")
    runs = {}
    for name in sorted(os.listdir(base)):
        match = TRIM_RUN.match(name)
        if not match:
            raise PlotError(f"{base}/{name}: not a trim run folder (CORNER_vout_V_sample_N)")
        if match["corner"] in TRIM_CORNERS:
            runs.setdefault(match["corner"], []).append((match["vout"], int(match["sample"]), os.path.join(base, name)))
    inputs = {}
    for corner in TRIM_CORNERS:
        found = runs.get(corner, [])
        levels = sorted({level for level, _, _ in found if level is not None}, key=float)
        chosen = vout if vout is not None else (levels[0] if levels else None)
        samples = sorted((sample, place) for level, sample, place in found if level == chosen)
        if not samples:
            raise PlotError(f"no {TRIM_POINTS} of a {corner} run" + (f" at vout {chosen}" if chosen else "") + f" under {base}")
        inputs[corner] = (chosen, [read_trim_points(os.path.join(place, TRIM_POINTS)) for _, place in samples])
    return inputs


def deviation_pct(current_in, current_out):
    """Deviation of each point from the best-fit line, in percent of reading, as the input_dc bench judges it."""
    slope, intercept = best_fit(current_in, current_out, relative=True)
    return [100 * (out / (slope * value + intercept) - 1) for value, out in zip(current_in, current_out)]


def unwrapped_phase(values):
    phases = []
    for value in values:
        angle = math.degrees(cmath.phase(value))
        if phases:
            angle += 360 * round((phases[-1] - angle) / 360)
        phases.append(angle)
    return phases


# drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})
    return plt


def save(figure, path):
    import matplotlib.pyplot as plt
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def draw_transfer(tables, path):
    plt = pyplot()
    figure, (transfer, deviation) = plt.subplots(2, 1, figsize=SIZE_INCHES, sharex=True)
    for name in RANGES:
        table = tables[name]
        current_in = [1e6 * value for value in table["iin"]]
        transfer.loglog(current_in, [1e6 * value for value in table["iout"]], color=COLOURS[name], label=f"{name} range")
        deviation.semilogx(current_in, deviation_pct(table["iin"], table["iout"]), color=COLOURS[name], marker=".",
                           label=f"{name} range")
    transfer.set_ylabel("output current (uA)")
    transfer.legend()
    deviation.set_ylabel("deviation from line (% of reading)")
    deviation.set_xlabel("photocurrent (uA)")
    save(figure, path)


def draw_steps(tables, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=SIZE_INCHES)
    titles = {"low": "low range, 100 nA to 1 uA", "high": "high range, 10 to 100 uA"}
    for axis, name in zip(axes, RANGES):
        table = tables[name]
        settled = settling_time(table["time"], table["iout"], STEP_TIME, final=table.get("final"))
        time = [1e6 * (value - STEP_TIME) for value in table["time"]]
        output = [1e6 * value for value in table["iout"]]
        if "final" in table:
            final = 1e6 * table["final"]
        else:
            tail = [value for value, moment in zip(output, table["time"]) if moment >= table["time"][-1] * 0.98]
            final = sum(tail) / len(tail)
        axis.plot(time, output, color=COLOURS[name])
        for edge in (0.99, 1.01):
            axis.axhline(final * edge, color="grey", linestyle=":", linewidth=0.8)
        axis.axvline(1e6 * settled, color="black", linestyle="--", linewidth=0.8,
                     label=f"within 1 % after {1e6 * settled:.3g} us")
        right = min(time[-1], 3 * 1e6 * settled)
        axis.set_xlim(-0.1 * right, right)
        axis.set_title(titles[name])
        axis.set_xlabel("time after the step (us)")
        axis.set_ylabel("output current (uA)")
        axis.legend(loc="lower right")
    save(figure, path)


def draw_loop(tables, path):
    plt = pyplot()
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE_INCHES, sharex=True)
    labels = {"low_50n": ("50 nA, low range", "low"), "high_100u": ("100 uA, high range", "high")}
    for case, (label, name) in labels.items():
        table = tables[case]
        gain = table["loop_gain"]
        margin = phase_margin(table["frequency"], [value.real for value in gain], [value.imag for value in gain])
        magnitude.semilogx(table["frequency"], [20 * math.log10(abs(value)) for value in gain], color=COLOURS[name],
                           label=f"{label}, phase margin {margin:.3g} deg")
        phase.semilogx(table["frequency"], unwrapped_phase(gain), color=COLOURS[name], label=label)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend()
    phase.set_ylabel("loop gain phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    save(figure, path)


def draw_trim_steps(steps, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    codes = list(range(1, STEPS + 1))
    for name in RANGES:
        axis.plot(codes, steps[name], color=COLOURS[name], marker="o", markersize=3, label=f"{name} range")
    axis.set_xlabel("code (step from the code below)")
    axis.set_ylabel("trim step (%)")
    axis.set_xticks(range(0, 32, 4))
    axis.legend()
    save(figure, path)


def draw_calibration(points, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    names = list(RANGES)
    labelled = set()

    # one step line, each level drawn in the colour of the range that it belongs to
    end = 1e6 * points[-1][0] * 1.02
    for index, (time, bit, code) in enumerate(points):
        name = names[bit]
        stop = 1e6 * points[index + 1][0] if index + 1 < len(points) else end
        label = None if name in labelled else f"{name} range"
        labelled.add(name)
        axis.plot([1e6 * time, stop], [code, code], color=COLOURS[name], label=label)
        if index + 1 < len(points):
            axis.plot([stop, stop], [code, points[index + 1][2]], color=COLOURS[names[points[index + 1][1]]])
    axis.set_xlabel("time (us)")
    axis.set_ylabel("trial code")
    axis.set_yticks(range(0, 33, 4))
    axis.set_ylim(-1, 32)
    axis.legend()
    save(figure, path)


def draw_trim_range(inputs, path):
    from matplotlib.lines import Line2D
    from matplotlib.ticker import FuncFormatter
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=SIZE_INCHES, sharey=True)
    for axis, corner in zip(axes, TRIM_CORNERS):
        vout, samples = inputs[corner]
        for points in samples:
            for name in RANGES:
                _, values = points[name]
                axis.semilogx([1e6 * current for current, _ in values], [error for _, error in values],
                              color=COLOURS[name], alpha=0.6, linewidth=0.8, marker=".", markersize=4)
        for edge in (-TRIM_LIMIT, TRIM_LIMIT):
            axis.axhline(edge, color="grey", linestyle=":", linewidth=0.8)
        where = f", vout {vout} V" if vout else ""
        axis.set_title(f"{corner}, {len(samples)} samples{where}")
        axis.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        axis.set_xlabel("photocurrent (uA)")
    axes[0].set_ylabel("gain error after trim (%)")
    axes[0].legend(handles=[Line2D([], [], color=COLOURS[name], marker=".", label=f"{name} range") for name in RANGES])
    save(figure, path)


# plots

def transfer_inputs(out):
    return {name: read_table(run_file(out, "input_dc", CORNER, f"input_dc_{name}.txt")) for name in RANGES}


def step_inputs(out):
    """Each step's record, with the final value that the settle bench takes from an operating point."""
    tables = {}
    for name in RANGES:
        table = read_table(run_file(out, "settle", CORNER, f"settle_{name}.txt"))
        table["final"] = read_final(run_file(out, "settle", CORNER, f"settle_{name}_final.txt"))
        tables[name] = table
    return tables


def loop_inputs(out):
    return {case: read_table(run_file(out, "loop", LOOP_RUN, f"loop_{case}.txt")) for case in ("low_50n", "high_100u")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots into doc/.")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "plots"), help="folder of the simulation runs")
    parser.add_argument("--reuse", action="store_true", help="draw from the runs already in --out")
    parser.add_argument("--model", help="model.json (default: the model bench's tt run in --out)")
    parser.add_argument("--trace", default=os.path.join(ROOT, "build", "cal", CORNER, "trace.txt"),
                        help="calibration trace that make cal leaves")
    parser.add_argument("--trim", default=os.path.join(ROOT, "build", "signoff", "wacrssi"),
                        help="sign-off run folder holding the trim bench's runs")
    parser.add_argument("--trim-vout", help="vout of the trim runs to draw (default: the lowest present)")
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc"), help="folder for the PNG files")
    args = parser.parse_args(argv)

    problems = []
    if not args.reuse:
        for bench, extra in (("input_dc", ()), ("settle", ()), ("loop", ("--at", "cpd=2p")), ("model", ())):
            if bench == "model" and args.model:
                continue
            try:
                simulate(bench, args.out, extra)
            except PlotError as error:
                problems.append(str(error))

    plots = (
        ("plot_transfer.png", lambda: transfer_inputs(args.out), draw_transfer),
        ("plot_steps.png", lambda: step_inputs(args.out), draw_steps),
        ("plot_loop.png", lambda: loop_inputs(args.out), draw_loop),
        ("plot_trim_step.png", lambda: read_model_steps(args.model or model_file(args.out)), draw_trim_steps),
        ("plot_calibration.png", lambda: read_trace(args.trace), draw_calibration),
        ("plot_trim_range.png", lambda: trim_range_inputs(args.trim, args.trim_vout), draw_trim_range),
    )
    for name, inputs, draw in plots:
        path = os.path.join(args.doc, name)
        try:
            draw(inputs(), path)
        except (PlotError, ValueError) as error:
            problems.append(f"{name} not drawn: {error}")
            continue
        print(f"wrote {path}")

    for problem in problems:
        print(f"plots: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
