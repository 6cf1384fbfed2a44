import argparse
import concurrent.futures
import math
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import gain_error_pct, read_log_values, worst  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
MODEL = os.path.join(ROOT, "rtl", "wacrssi_model.sv")
SWEEP = os.path.join(ROOT, "cal", "model_sweep.sv")
RANGES = {"low": (0, 50e-9, 2e-6, 1.0), "high": (1, 2e-6, 100e-6, 1 / 50)}
SWEEP_POINTS = 25
GAIN_LIMIT = 1.5
SETTLED_TAUS = 40
GLITCH_S = 100e-9
TRIM_BITS = ("v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)")


def channel_result(path):
    """Codes, fault and trimmed gain errors that the channel bench printed."""
    values = read_log_values(path, ["busy_end", "vddd_level", "code_low", "code_high", "cal_fault", "iout_low", "iout_high"])
    for name in ("code_low", "code_high"):
        code = values[name]
        if abs(code - round(code)) > 1e-6 or not 0 <= round(code) <= 31:
            raise ValueError(f"{path}: {name} = {code} is not a code of 0 to 31")
        values[name] = int(round(code))
    if values["cal_fault"] not in (0.0, 1.0):
        raise ValueError(f"{path}: cal_fault = {values['cal_fault']} is neither 0 nor 1")
    values["finished"] = values["busy_end"] < values["vddd_level"] / 2
    values["gain_error_low_pct"] = gain_error_pct(-values["iout_low"], 1e-6, 1.0)
    values["gain_error_high_pct"] = gain_error_pct(-values["iout_high"], 50e-6, 1 / 50)
    return values


def converged(channel, trace):
    """The search ran both ranges through, in order, and stored codes that its last trials allow."""
    if not channel["finished"] or channel["cal_fault"] != 0:
        return False
    for high, name in ((0, "code_low"), (1, "code_high")):
        try:
            last = search_result(trace, high)
        except ValueError:
            return False
        if channel[name] not in (last, last & ~1) or not 0 < channel[name] < 31:
            return False
    busy = [row for row in trace if row[1]]
    return bool(busy) and busy[0][2] == 0 and busy[-1][2] == 1 and not trace[-1][1]


def code_trace(path):
    """Rows of (time, busy, range, code) where the search's state or trial code changes, from the channel's trace."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    wanted = ["time", "v(busy)", "v(calrange)", *TRIM_BITS]
    if names != wanted:
        raise ValueError(f"{path}: columns {names}, expected {wanted}")
    if not rows:
        raise ValueError(f"{path} holds no data")
    trace = []
    for number, words in enumerate(rows, 2):
        if len(words) != len(wanted):
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected {len(wanted)}")
        try:
            time, *levels = (float(word) for word in words)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in (time, *levels)):
            raise ValueError(f"{path}:{number}: a value that is not finite")
        trace.append((time, levels))

    # the pins swing between vss and vddd; the level is half of the highest level seen
    level = max(max(levels) for _, levels in trace) / 2
    if level <= 0:
        raise ValueError(f"{path}: no pin ever rises")
    changes = []
    for time, (busy, calrange, *bits) in trace:
        code = sum(16 >> index for index, value in enumerate(bits) if value > level)
        row = (time, int(busy > level), int(calrange > level), code)
        if not changes or row[1:] != changes[-1][1:]:
            changes.append(row)

    # pins that move on one clock edge cross the level a few nanoseconds apart, so a state held
    # for less than a tenth of a clock period is the edge and not a trial
    steady = []
    for index, row in enumerate(changes):
        following = changes[index + 1][0] if index + 1 < len(changes) else math.inf
        if following - row[0] >= GLITCH_S and (not steady or row[1:] != steady[-1][1:]):
            steady.append(row)
    return steady


def search_result(trace, high):
    """The code that a range's search ended on, checked trial by trial against the successive approximation.

    The trials are the codes on the trim pins while busy in that range, after the cleared code
    that the search starts from: bit 4 alone, then each decision with the next bit set.
    """
    trials = [code for _, busy, flag, code in trace if busy and flag == high]
    while trials and trials[0] == 0:
        trials.pop(0)
    if len(trials) != 5:
        raise ValueError(f"{len(trials)} trials in the {'high' if high else 'low'} range, not 5: {trials}")
    if trials[0] != 16:
        raise ValueError(f"the first trial is {trials[0]}, not 16")
    for step in range(1, 5):
        bit = 16 >> step
        kept = trials[step] & ~bit
        if trials[step] & bit == 0 or kept not in (trials[step - 1], trials[step - 1] & ~(bit << 1)):
            raise ValueError(f"trial {trials[step]} does not follow trial {trials[step - 1]}")
    return trials[-1]


def sweep_points(name):
    high, start, stop, _ = RANGES[name]
    return [(high, start * (stop / start) ** (index / (SWEEP_POINTS - 1))) for index in range(SWEEP_POINTS)]


def read_sweep(text):
    """Points printed by the model sweep: range, input current and output current."""
    if "sweep done" not in text:
        raise ValueError("the model sweep did not finish")
    points = []
    for line in text.splitlines():
        if not line.startswith("point "):
            continue
        words = line.split()
        if len(words) != 4:
            raise ValueError(f"unparsed sweep line {line!r}")
        try:
            high, current, output = int(words[1]), float(words[2]), float(words[3])
        except ValueError:
            raise ValueError(f"unparsed sweep line {line!r}") from None
        if high not in (0, 1) or not math.isfinite(output) or current <= 0:
            raise ValueError(f"sweep line out of range {line!r}")
        points.append((high, current, output))
    if not points:
        raise ValueError("the model sweep printed no point")
    return points


def sweep_figures(points):
    """Worst gain error of each range over the sweep, in percent."""
    figures = {}
    for name, (high, _, _, ratio) in RANGES.items():
        inputs = [current for flag, current, _ in points if flag == high]
        outputs = [output for flag, _, output in points if flag == high]
        if len(inputs) < 3:
            raise ValueError(f"the sweep holds {len(inputs)} points of the {name} range")
        errors = [gain_error_pct(output, current, ratio) for current, output in zip(inputs, outputs)]
        figures[name] = {"gain_error_pct": worst(errors)}
    return figures


def run_sweep(folder, parameters, codes, tau):
    os.makedirs(folder, exist_ok=True)
    points = os.path.join(folder, "points.txt")
    with open(points, "w") as handle:
        for name in RANGES:
            for high, current in sweep_points(name):
                handle.write(f"{high} {current:.9e}\n")
    compiled = os.path.join(folder, "model_sweep.vvp")
    include = os.path.dirname(parameters)
    subprocess.run(["iverilog", "-g2012", "-I", include, "-o", compiled, MODEL, SWEEP], check=True)
    done = subprocess.run(["vvp", "-n", compiled, f"+code_low={codes[0]}", f"+code_high={codes[1]}",
                           f"+points={points}", f"+settle_ns={1e9 * SETTLED_TAUS * tau:.1f}"],
                          capture_output=True, text=True)
    with open(os.path.join(folder, "model_sweep.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"the model sweep stopped with exit code {done.returncode}")
    return read_sweep(done.stdout)


def model_tau(parameters):
    """The slower pole of the fitted parameters, read from the include that the model bench wrote."""
    with open(parameters) as handle:
        text = handle.read()
    taus = []
    for name in ("TAU_LOW", "TAU_HIGH"):
        marker = f".{name}("
        start = text.find(marker)
        if start < 0:
            raise ValueError(f"{parameters} sets no {name}")
        value = float(text[start + len(marker):text.index(")", start)])
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{parameters}: {name} = {value}")
        taus.append(value)
    return max(taus)


def report(results, command):
    lines = [
        f".. generated by ``{command}`` (cal/calibrate.py), rewritten on every run",
        "",
        "Calibration record",
        "==================",
        "",
        "``make cal`` runs the channel bench, the whole channel with trim_sar co-simulated in",
        "Icarus through d_cosim, and the model bench at each corner below. The channel's core",
        "leaves are their folded extractions and the other blocks their schematics, without",
        "mismatch. The codes that the search found are then applied to the real-number model,",
        "with the parameters that the model bench fitted at the same corner, and the model is",
        f"swept over {SWEEP_POINTS} currents on a log scale in each range (50 nA to 2 uA and 2 to",
        "100 uA), each held for 40 time constants. The gain error is in percent of the ideal",
        "ratio (1 and 1/50), held to the specification's 1.5 %. The model is a straight line",
        "through its offset, so the sweep says nothing of nonlinearity. That row is judged on the",
        "transistors by the input_dc bench. The channel runs without mismatch, so its codes",
        "show the search converging rather than a spread of codes (the trim bench covers that).",
        "A corner has converged when the search finished without cal_fault, the trim pins show",
        "five trials in the low range and then five in the high range, each trial keeping or",
        "clearing the bit before it and setting the next, and each stored code is the last",
        "trial or the last trial less bit 0.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Converged",
        "     - Codes (low, high)",
        "     - Channel at 1 uA and 50 uA (%)",
        "     - Model sweep, worst gain error (%)",
        "     - Verdict",
    ]
    misses = []
    for corner, result in results.items():
        if "error" in result:
            lines += [f"   * - {corner}", "     - not run", "     -", "     -", "     -", f"     - {result['error']}"]
            misses.append(corner)
            continue
        channel, sweep = result["channel"], result["sweep"]
        met = channel["converged"] and all(
            abs(sweep[name]["gain_error_pct"]) <= GAIN_LIMIT for name in RANGES)
        if not met:
            misses.append(corner)
        lines += [
            f"   * - {corner}",
            f"     - {'yes' if channel['converged'] else 'no'}",
            f"     - {channel['code_low']}, {channel['code_high']}",
            f"     - {channel['gain_error_low_pct']:+.3f}, {channel['gain_error_high_pct']:+.3f}",
            f"     - {sweep['low']['gain_error_pct']:+.3f}, {sweep['high']['gain_error_pct']:+.3f}",
            f"     - {'met' if met else 'missed'}",
        ]
    lines += ["", "Missed at: " + ", ".join(misses) + "." if misses else "Every corner converged and met the limit.", ""]
    return "\n".join(lines), misses


def simulate_corner(sim, corner):
    """The channel and model benches at one corner, in a folder of its own; returns the exit status."""
    # --corner puts the rows with mismatch samples at this corner too, so those rows are left out
    command = ["signoff", "sim", "signoff/wacrssi.toml", "channel", "model", "--corner", corner, "--samples", "0",
               "--out", os.path.join(sim, corner), "-j", "1"]
    print(f"corner {corner}: started", flush=True)
    started = time.monotonic()
    with open(os.path.join(sim, f"{corner}.log"), "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    outcome = "ended" if status == 0 else f"ended with exit status {status}, see {log.name}"
    print(f"corner {corner}: {outcome} after {time.monotonic() - started:.0f} s", flush=True)
    return status


def simulate(sim, jobs):
    """Every corner's benches, jobs corners at a time."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda corner: simulate_corner(sim, corner), CORNERS))


def main():
    parser = argparse.ArgumentParser(description="whole-channel calibration at three corners, then a model sweep")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "cal"))
    parser.add_argument("--record", default=os.path.join(ROOT, "doc", "calibration.rst"))
    parser.add_argument("--jobs", default="3")
    parser.add_argument("--reuse", action="store_true", help="read the last run's folder instead of simulating again")
    options = parser.parse_args()

    sim = os.path.join(options.out, "sim")
    os.makedirs(sim, exist_ok=True)
    if not options.reuse:
        simulate(sim, int(options.jobs))

    results = {}
    for corner in CORNERS:
        try:
            channel_dir = os.path.join(sim, corner, "spec", "channel", corner)
            model_dir = os.path.join(sim, corner, "spec", "model", corner)
            channel = channel_result(os.path.join(channel_dir, "run.log"))
            trace = code_trace(os.path.join(channel_dir, "channel_trace.txt"))
            channel["converged"] = converged(channel, trace)
            os.makedirs(os.path.join(options.out, corner), exist_ok=True)
            with open(os.path.join(options.out, corner, "trace.txt"), "w") as handle:
                handle.write("time_s range code\n")
                for moment, _, high, code in trace:
                    handle.write(f"{moment:.9e} {high} {code}\n")
            parameters = os.path.join(model_dir, "model_parameters.svh")
            points = run_sweep(os.path.join(options.out, corner), parameters,
                               (channel["code_low"], channel["code_high"]), model_tau(parameters))
            results[corner] = {"channel": channel, "sweep": sweep_figures(points)}
        except (OSError, ValueError, RuntimeError, subprocess.CalledProcessError) as error:
            results[corner] = {"error": str(error)}
        print(corner, results[corner], flush=True)

    text, misses = report(results, "make cal")
    with open(options.record, "w") as handle:
        handle.write(text)
    print(text)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
