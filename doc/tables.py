#!/usr/bin/env python3
"""Write the datasheet's electrical table and trim statistics from a sign-off run folder."""

import argparse
import collections
import csv
import json
import math
import os
import re
import shlex
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAVES = ("rgc_input", "mirror", "trim_array")

# row, parameter, conditions ({samples} is filled from the run)
SPECIFICATION_ROWS = (
    ("main", "Gain error, whole channel", "after calibration by the search, worst of 1 uA (low range) and 50 uA (high range)"),
    ("gain_error_trimmed_low", "Gain error after trim, low range", "1 uA, {samples} mismatch samples, searched at the same corner, vout 1.3 and 1.7 V"),
    ("gain_error_trimmed_high", "Gain error after trim, high range", "50 uA, {samples} mismatch samples, searched at the same corner, vout 1.3 and 1.7 V"),
    ("input_shift", "Input node movement", "50 nA to 100 uA, both ranges"),
    ("nonlinearity_low", "Deviation from the best-fit line, low range", "50 nA to 2 uA, percent of reading, vout 1.3 and 1.7 V"),
    ("nonlinearity_high", "Deviation from the best-fit line, high range", "2 to 100 uA, percent of reading, vout 1.3 and 1.7 V"),
    ("settling_low", "Settling to 1 %, low range", "100 nA to 1 uA step, 2 pF"),
    ("settling_high", "Settling to 1 %, high range", "10 to 100 uA step, 2 pF"),
    ("zero_input_output", "Output at zero input", "untrimmed, both ranges"),
    ("quiescent_current", "Supply current", "zero input, comparator off, IBIAS included"),
    ("loop_phase_margin", "Input loop phase margin", "50 nA to 100 uA, both ranges, 0.5 and 2 pF"),
    ("startup", "Start-up time", "output within 1 % after a 10 us supply ramp, 1 uA"),
    ("model_gain", "Model gain against the transistors", "1 uA, low range"),
    ("input_noise", "Input-referred noise", "1 kHz to 1 MHz, 100 nA, 2 pF, estimated from .noise"),
)

PROJECT_ROWS = (
    ("gain_error_range_low", "Gain error after trim over the low range", "50 nA, 200 nA, 1 uA and 2 uA at the code found, {samples} mismatch samples"),
    ("gain_error_range_high", "Gain error after trim over the high range", "2, 10, 50 and 100 uA at the code found, {samples} mismatch samples"),
    ("deviation_range_low", "Deviation from the line after trim, low range", "the same four points, percent of reading, {samples} mismatch samples"),
    ("deviation_range_high", "Deviation from the line after trim, high range", "the same four points, percent of reading, {samples} mismatch samples"),
    ("main_mismatch", "Gain error, whole channel, with mismatch", "after calibration by the search, worst of 1 uA and 50 uA, {samples} mismatch samples"),
    ("drift_range", "Gain error after one calibration at 27 C", "codes found at 27 C, both ranges at -40 and 85 C, {samples} mismatch samples"),
    ("drift_calibration_fine", "Gain error at the calibration currents after one calibration at 27 C", "1 uA and 50 uA, codes found at 27 C, at -40 and 85 C, {samples} mismatch samples"),
    ("drain_match", "Output device's drain against unit 0's", "both ranges' sweeps"),
    ("g_leakage", "Current out of G through the idle units", "low range, 50 nA"),
    ("unit_inversion", "Inversion coefficient of unit 0", "2 uA"),
    ("output_inversion", "Inversion coefficient of the output device", "2.15 uA"),
    ("sequence_supply", "Supply current before vddd rises", "vdd up, vddd at 0 V, 1 uA, {samples} mismatch samples"),
    ("sequence_cal_low", "cal_h while vddd is absent", "percent of vdd, {samples} mismatch samples"),
    ("sequence_lines_low", "Other true control lines while vddd is absent", "percent of vdd, {samples} mismatch samples"),
    ("sequence_output", "Output error from 50 us after vddd rises", "1 uA, against the run-mode operating point at code 16, {samples} mismatch samples"),
    ("sequence_ramp_lines", "True control lines during the vdd ramp", "from vdd at 1 V until vddd rises, percent of vdd at the moment, {samples} mismatch samples"),
    ("sequence_ramp_supply", "Supply current during the vdd ramp", "from vdd at 1 V until vddd rises, 1 uA, {samples} mismatch samples"),
    ("logic_loss_cal_low", "cal_h low after vddd is lost", "vdd up, in calibration, from the start of a 1 us fall of vddd"),
    ("logic_loss_output", "Output back after vddd is lost", "within 1 % of the run-mode operating point at code 0, from the start of the fall"),
    ("decision_noise", "Comparator decision noise", "1 uA in calibration, rms, estimated from .noise"),
    ("trim_step_spread", "Trim step, largest distance from its mean", "50 nA to 2 uA at the output device"),
    ("recovery_dark_50n", "Recovery from darkness to 50 nA", "output within 1 % after 200 us at zero input"),
    ("recovery_dark_100u", "Recovery from darkness to 100 uA", "output within 1 % after 200 us at zero input"),
    ("range_change", "Range change in run mode", "low to high range at 2 uA, output within 1 %"),
    ("sum_peak", "Summing node peak in calibration", "percent of vdd"),
    ("comparator_high_level", "Comparator output, high level", "percent of vddd"),
    ("comparator_peak", "Comparator output, peak", "percent of vddd, both decisions"),
    ("comparator_low_level", "Comparator output, low level", "both decisions"),
)

LOGIC_ROWS = (
    ("logic_bench", "Search testbench failures", "against a comparator model, Icarus"),
    ("logic_reset", "Outputs unknown after reset", "Icarus"),
    ("flow_violations", "Routing, DRC and antenna violations", "stock OpenROAD flow"),
    ("flow_setup_slack", "Worst setup slack", "slow and fast corners, 5 % derate"),
    ("flow_hold_slack", "Worst hold slack", "slow and fast corners, 5 % derate"),
)

# a stretch row that holds the same figure to a tighter limit is shown beside its binding row
STRETCH_OF = {"gain_error_trimmed_low": "gain_error_trimmed_low_fine",
              "gain_error_trimmed_high": "gain_error_trimmed_high_fine",
              "gain_error_range_low": "gain_error_range_low_fine",
              "gain_error_range_high": "gain_error_range_high_fine"}

TRIM_KEYS = ("gain_error_low_pct", "gain_error_high_pct", "untrimmed_low_pct", "untrimmed_high_pct",
             "code_low", "code_high", "transient_trials")
TRIM_RUN = re.compile(r"^(?P<corner>[a-z0-9_]+?)_vout_(?P<vout>[0-9.]+)_sample_(?P<sample>\d+)$")
LOG_VALUE = re.compile(r"^(?P<name>[a-z_][a-z0-9_]*) = (?P<value>\S+)$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\w+), (?P<verdict>met|missed)\b")


class TableError(Exception):
    pass


Run = collections.namedtuple("Run", "values verdicts inputs name")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: '{text}' is not a finite number")
    return value


def figure(value, digits=4, signed=False):
    """A measured figure as printed; a zero or non-finite one means a broken measurement."""
    if not math.isfinite(value) or value == 0:
        raise TableError(f"refusing to print {value} as a measured figure")
    text = f"{value:+.{digits}g}" if signed else f"{value:.{digits}g}"
    return text.replace("-", "\u2212")


# inputs

def read_config(path):
    """The [[corner]] and [[spec]] entries of a sign-off configuration and the files it includes."""
    corners, rows = [], {}
    pending = [path]
    while pending:
        current = pending.pop()
        try:
            with open(current, "rb") as handle:
                data = tomllib.load(handle)
        except OSError as error:
            raise TableError(f"cannot read {current}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{current}: {error}") from None
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            pending.append(os.path.join(ROOT, name))
        corners += [corner["name"] for corner in data.get("corner", [])]
        for row in data.get("spec", []):
            rows[row["name"]] = row
    if not corners:
        raise TableError(f"{path} and its includes define no corner")
    return corners, rows


def read_values(folder):
    """values.csv as {row: [(where, value, unit, netlist)]}."""
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise TableError(f"{path}: the header is not row,where,value,unit,netlist")
    values = {}
    for number_, words in enumerate(lines[1:], 2):
        where = f"{path}:{number_}"
        if len(words) != 5 or not words[0] or not words[1]:
            raise TableError(f"{where}: cannot read {','.join(words)!r}")
        row, place, text, unit, netlist = words
        values.setdefault(row, []).append((place, number(text, where), unit, netlist))
    if not values:
        raise TableError(f"{path} holds no values")
    return values


def read_report(folder):
    """Verdicts of the run's rows ('met', 'missed' or 'pending') and the netlists it read."""
    path = os.path.join(folder, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
        items = report["checks"]["spec"]["items"]
        notes = report["checks"]["spec"].get("notes", [])
        inputs = report["inputs"]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path}: no spec check or inputs ({error})") from None
    verdicts = {}
    for item in items:
        if item.get("pending"):
            verdicts[item["name"]] = "pending"
        elif item.get("status") in ("pass", "fail"):
            verdicts[item["name"]] = "met" if item["status"] == "pass" else "missed"
        else:
            raise TableError(f"{path}: row {item.get('name')} has no verdict")
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match:
            verdicts[match["name"]] = match["verdict"]
    return verdicts, inputs


def read_trim_runs(folder):
    """Each trim run's figures, keyed by (corner, vout, sample)."""
    base = os.path.join(folder, "spec", "trim")
    if not os.path.isdir(base):
        raise TableError(f"no trim runs in {base}")
    runs = {}
    for name in sorted(os.listdir(base)):
        match = TRIM_RUN.match(name)
        if not match:
            raise TableError(f"{base}/{name}: not a trim run folder (CORNER_vout_V_sample_N)")
        runs[(match["corner"], match["vout"], int(match["sample"]))] = read_trim_log(os.path.join(base, name, "command.log"))
    if not runs:
        raise TableError(f"{base} holds no run")
    return runs


def read_trim_log(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    found, notes = {}, 0
    for index, line in enumerate(lines, 1):
        match = LOG_VALUE.match(line.strip())
        if match:
            found[match["name"]] = number(match["value"], f"{path}:{index}")
        elif line.startswith("note: "):
            notes += 1
        elif line.strip():
            raise TableError(f"{path}:{index}: unparsed line {line!r}")
    missing = [key for key in TRIM_KEYS if key not in found]
    if missing:
        raise TableError(f"{path} prints no {', '.join(missing)}")
    found["notes"] = notes
    return found


# electrical table

def core_kind(inputs):
    """'extracted core' when the run read the folded extraction of every core leaf, else 'schematic'."""
    extracted = all(any(path.endswith(f"build/folded/{leaf}.spice") for path in inputs) for leaf in LEAVES)
    return "extracted core" if extracted else "schematic"


def source_of(netlists, run, bench):
    kinds = set()
    for netlist in netlists:
        if netlist == "configured":
            kinds.add("RTL")
        elif netlist == "schematic":
            kinds.add(core_kind(run.inputs))
        else:
            raise TableError(f"unknown netlist '{netlist}' in the values of the {bench} bench")
    if len(kinds) != 1:
        raise TableError(f"the {bench} bench's values come from {sorted(kinds)}")
    kind = kinds.pop()

    # the model bench's figures are the real-number model's, fitted to whatever the run simulated
    if bench == "model":
        kind = f"model fitted to the {kind}"
    return f"{kind}, {bench} bench, {run.name}"


def limit_text(row):
    bounds = []
    if "min" in row:
        bounds.append(f"\u2265 {row['min']:g}")
    if "max" in row:
        bounds.append(f"\u2264 {row['max']:g}")
    if not bounds:
        raise TableError(f"row {row['name']} has no limit")
    return ", ".join(bounds)


def row_figures(name, values, config_row, corners):
    """Least, typical and greatest of a row, as numbers (None where the row is set at tt alone without samples).

    Typical is the mean over the tt samples for a row with mismatch samples,
    and otherwise the worst over the tt conditions.
    """
    wanted = config_row.get("corners", corners)
    by_corner = {}
    for where, value, _, _ in values:
        by_corner.setdefault(where.split()[0], []).append((where, value))
    absent = [corner for corner in wanted if corner not in by_corner]
    if absent:
        raise TableError(f"row {name} has no value at {', '.join(absent)}")
    if "tt" not in by_corner:
        raise TableError(f"row {name} has no value at tt")
    every = [value for _, value, _, _ in values]
    typical = [value for _, value in by_corner["tt"]]
    if "samples" in config_row:
        typ = sum(typical) / len(typical)
    elif "min" in config_row and "max" not in config_row:
        typ = min(typical)
    else:
        typ = max(typical)
    if list(wanted) == ["tt"] and "samples" not in config_row:
        return None, typ, None
    return min(every), typ, max(every)


def sample_count(values):
    samples = {where.split("sample")[-1].strip() for where, _, _, _ in values if "sample" in where}
    if not samples:
        raise TableError("a row with mismatch samples has no sample in values.csv")
    return len(samples)


def status_text(name, verdicts):
    if name not in verdicts:
        raise TableError(f"the run's report gives no verdict for row {name}")
    return {"met": "met", "missed": "missed", "pending": "not measured"}[verdicts[name]]


def electrical_rows(rows, run, corners, config):
    values, verdicts = run.values, run.verdicts
    lines = []
    for name, parameter, conditions in rows:
        if name not in config:
            raise TableError(f"row {name} is not in the configuration")
        row = config[name]
        stretch = STRETCH_OF.get(name)
        limit = limit_text(row)
        status = status_text(name, verdicts)
        if stretch:
            limit += f" (stretch {limit_text(config[stretch])})"
            status += f", stretch {status_text(stretch, verdicts)} when searched at the corner"
        elif row.get("stretch"):
            limit += " (stretch)"
        if name not in values:
            if verdicts.get(name) != "pending":
                raise TableError(f"row {name} has no value in the run and is not pending")
            cells = ["not measured"] * 3
            source = "pending"
        else:
            least, typ, greatest = row_figures(name, values[name], row, corners)
            cells = ["\u2014" if value is None else figure(value) for value in (least, typ, greatest)]
            bench = row["figure"].split(".")[0]
            source = source_of({netlist for _, _, _, netlist in values[name]}, run, bench)
            if "{samples}" in conditions:
                conditions = conditions.format(samples=sample_count(values[name]))
        lines.append([parameter, conditions, *cells, limit, row.get("unit", "\u2014"), status, source])
    return lines


def logic_rows(rows, run, config):
    values, verdicts = run.values, run.verdicts
    lines = []
    for name, parameter, conditions in rows:
        if name not in config:
            raise TableError(f"row {name} is not in the configuration")
        row = config[name]
        if name in values:
            counts = [value for _, value, _, _ in values[name]]
            worst = min(counts) if "min" in row and "max" not in row else max(counts)
            result = f"{worst:g}"
            source = source_of({netlist for _, _, _, netlist in values[name]}, run, row["figure"].split(".")[0])
        elif verdicts.get(name) == "pending":
            result, source = "not measured", "pending"
        else:
            raise TableError(f"row {name} has no value in the run and is not pending")
        lines.append([parameter, conditions, result, limit_text(row), row.get("unit", "\u2014"),
                      status_text(name, verdicts), source])
    return lines


def list_table(title, header, widths, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header] + lines:
        if any(not str(cell).strip() for cell in cells):
            raise TableError(f"an empty cell in {cells}")
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(text) + "\n"


def electrical(run, corners, config):
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "Status", "Source"]
    widths = [18, 24, 7, 7, 7, 10, 5, 10, 18]
    parts = [
        list_table("Specification rows", header, widths, electrical_rows(SPECIFICATION_ROWS, run, corners, config)),
        list_table("Project rows", header, widths, electrical_rows(PROJECT_ROWS, run, corners, config)),
        list_table("Search logic", ["Parameter", "Conditions", "Result", "Limit", "Unit", "Status", "Source"],
                   [22, 26, 10, 8, 5, 10, 19], logic_rows(LOGIC_ROWS, run, config)),
    ]
    return "\n".join(parts)


# trim statistics

def trim_statistics(runs, run, corners):
    trimmed = run.values.get("gain_error_trimmed_low", [])
    if len(trimmed) != len(runs):
        raise TableError(f"{len(runs)} trim runs against {len(trimmed)} values of gain_error_trimmed_low")
    unknown = sorted({corner for corner, _, _ in runs} - set(corners))
    if unknown:
        raise TableError(f"trim runs at corners that the configuration does not define: {', '.join(unknown)}")
    present = [corner for corner in corners if any(key[0] == corner for key in runs)]
    vouts = sorted({vout for _, vout, _ in runs}, key=float)
    header = ["Range", "Corners", "Samples", "Runs", "Worst before", "Mean before", "Spread before",
              "Worst after", "Mean after", "Codes"]
    lines = []
    for label, name in (("low, 1 uA", "low"), ("high, 50 uA", "high")):
        for corner in present + ["all"]:
            keys = [key for key in runs if corner == "all" or key[0] == corner]
            chosen = [runs[key] for key in keys]
            before = [figures[f"untrimmed_{name}_pct"] for figures in chosen]
            after = [abs(figures[f"gain_error_{name}_pct"]) for figures in chosen]
            codes = [int(figures[f"code_{name}"]) for figures in chosen]
            lines.append([
                label, ", ".join(present) if corner == "all" else corner,
                str(len({key[2] for key in keys})), str(len(chosen)),
                figure(max(before, key=abs), 3, signed=True),
                figure(sum(abs(value) for value in before) / len(before), 3),
                f"{figure(min(before), 3, signed=True)} to {figure(max(before), 3, signed=True)}",
                figure(max(after), 3),
                figure(sum(after) / len(after), 3),
                f"{min(codes)} to {max(codes)}",
            ])
    title = f"Gain error before and after trim, percent ({core_kind(run.inputs)}, trim bench, {run.name})"
    table = list_table(title, header, [10, 12, 7, 6, 8, 8, 14, 8, 8, 8], lines)
    trials = sum(int(figures["transient_trials"]) for figures in runs.values())
    decided = sum(1 for figures in runs.values() if figures["transient_trials"] > 0)
    vout_text = " and ".join(vouts)
    note = (f"Each corner's runs are its samples at vout {vout_text} V. Before trim is the error at code 16 with "
            f"its sign, and after trim the magnitude of the error at the code that the search found. Means are "
            f"taken over the magnitude. {trials} trials in {decided} of the {len(runs)} runs were decided by a "
            f"transient of the comparator, because their operating point did not converge.\n")
    return table + "\n" + note


# output

def generated(command, body):
    return f".. generated by ``{command}``, edit doc/tables.py rather than this file\n\n" + body


def write(path, text):
    temporary = path + ".new"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off run folder, for example build/signoff/wacrssi")
    parser.add_argument("--name", help="name of the run in the tables (default: the folder)")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "wacrssi.toml"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for electrical.rst and trim_statistics.rst")
    args = parser.parse_args(argv)

    command = shlex.join(["python3", "doc/tables.py", args.run] + (["--name", args.name] if args.name else []))
    try:
        if not os.path.isdir(args.run):
            raise TableError(f"no run folder {args.run}")
        corners, config = read_config(args.config)
        values = read_values(args.run)
        verdicts, inputs = read_report(args.run)
        run = Run(values, verdicts, inputs, args.name or args.run)
        electrical_text = generated(command, electrical(run, corners, config))
        trim_text = generated(command, trim_statistics(read_trim_runs(args.run), run, corners))
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    # both are written only once both are complete
    write(os.path.join(args.out, "electrical.rst"), electrical_text)
    write(os.path.join(args.out, "trim_statistics.rst"), trim_text)
    print(f"wrote {os.path.join(args.out, 'electrical.rst')} and {os.path.join(args.out, 'trim_statistics.rst')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
