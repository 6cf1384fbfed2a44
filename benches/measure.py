import cmath
import math
import re
import tempfile


def read_columns(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not lines:
        raise ValueError(f"{path} holds no data")
    width = len(lines[0])
    rows = []
    for number, words in enumerate(lines, 1):
        if len(words) != width:
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected {width}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
    columns = [list(column) for column in zip(*rows)]
    if any(not math.isfinite(value) for column in columns for value in column):
        raise ValueError(f"{path} holds a value that is not finite")
    return columns


def read_table(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            body = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not names or any(_is_number(name) for name in names):
        raise ValueError(f"{path} has no header of vector names")
    with tempfile.NamedTemporaryFile("w", suffix=".txt") as rest:
        rest.write(body)
        rest.flush()
        columns = read_columns(rest.name)
    if len(columns) != len(names):
        raise ValueError(f"{path}: {len(names)} names over {len(columns)} columns")

    # a complex vector is written as two columns under one name
    table, index = {}, 0
    while index < len(names):
        name = names[index]
        if name in table:
            raise ValueError(f"{path}: vector {name} is written apart from itself")
        if index + 1 < len(names) and names[index + 1] == name:
            table[name] = [complex(a, b) for a, b in zip(columns[index], columns[index + 1])]
            index += 2
        else:
            table[name] = columns[index]
            index += 1
    return table


# the last resorts of ngspice's operating point: a transient op's end is no operating point
UNSOLVED = re.compile(r"source stepping failed|transient op|simulation\(s\) aborted|iteration limit|"
                      r"singular matrix|^\s*error|no such variable|not available", re.I)


def unsolved_lines(text):
    """Lines of an ngspice log saying that a point was not solved or a vector was not read."""
    return [line.strip() for line in text.splitlines() if UNSOLVED.search(line)]


def check_solved(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not text.strip():
        raise ValueError(f"{path} is empty")
    lines = unsolved_lines(text)
    if lines:
        raise ValueError(f"{path}: a point was not solved ({lines[0]})")


def read_log_values(path, names):
    """The last value printed as 'name = number' for each name, from an ngspice log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not values:
            raise ValueError(f"{path} prints no value of {name}")
        if not _is_number(values[-1]) or not math.isfinite(float(values[-1])):
            raise ValueError(f"{path}: {name} = {values[-1]} is not a number")
        found[name] = float(values[-1])
    return found


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def best_fit(x, y, relative=False):
    if len(x) != len(y) or len(x) < 2:
        raise ValueError("a line needs two or more points, as many x as y")
    if relative and any(value == 0 for value in y):
        raise ValueError("a fit of relative residuals needs every y away from zero")

    # weights of 1/y^2 make the residuals relative, so the line suits a deviation in percent of reading
    weights = [1 / value ** 2 if relative else 1.0 for value in y]
    total = sum(weights)
    mean_x = sum(w * a for w, a in zip(weights, x)) / total
    mean_y = sum(w * b for w, b in zip(weights, y)) / total
    spread = sum(w * (a - mean_x) ** 2 for w, a in zip(weights, x))
    if spread == 0:
        raise ValueError("every x is the same")
    slope = sum(w * (a - mean_x) * (b - mean_y) for w, a, b in zip(weights, x, y)) / spread
    return slope, mean_y - slope * mean_x


def nonlinearity_pct(x, y):
    slope, intercept = best_fit(x, y, relative=True)
    worst_deviation = 0.0
    for a, b in zip(x, y):
        fit = slope * a + intercept
        if fit == 0:
            raise ValueError(f"the fitted line is zero at x = {a}")
        worst_deviation = max(worst_deviation, abs(b - fit) / abs(fit))
    return 100 * worst_deviation


def read_final(path, name="final"):
    """The one value of an operating point that wrdata wrote under name, beside the plot's scale."""
    table = read_table(path)
    if name not in table or len(table[name]) != 1:
        raise ValueError(f"{path} holds no single value of {name}")
    return table[name][0]


def settling_time(t, y, t_step, tolerance=0.01, final=None):
    if len(t) != len(y) or len(t) < 2:
        raise ValueError("a settling record needs two or more points, as many times as values")
    if any(later < earlier for earlier, later in zip(t, t[1:])):
        raise ValueError("time does not increase")
    if not t[0] <= t_step < t[-1]:
        raise ValueError(f"the step at {t_step} lies outside the record")
    if final is None:
        tail = [value for time, value in zip(t, y) if time >= t[-1] - 0.02 * (t[-1] - t[0])]
        final = sum(tail) / len(tail)
    band = tolerance * abs(final)
    if band == 0:
        raise ValueError("the final value is zero, so a relative band is empty")

    # the record must end well settled, or the last crossing is not the settling point
    quiet = [value for time, value in zip(t, y) if time >= t[-1] - 0.1 * (t[-1] - t_step)]
    if any(abs(value - final) > band for value in quiet):
        raise ValueError("the record ends before the output settles")

    last_outside = t_step
    for time, value in zip(t, y):
        if time >= t_step and abs(value - final) > band:
            last_outside = time
    return last_outside - t_step


def _unwrapped_phase(values):
    phases = []
    for value in values:
        angle = math.degrees(cmath.phase(value))
        if phases:
            angle += 360 * round((phases[-1] - angle) / 360)
        phases.append(angle)
    return phases


def phase_margin(freq, real, imag):
    if not len(freq) == len(real) == len(imag) or len(freq) < 2:
        raise ValueError("a loop gain needs two or more points, as many of each column")
    if any(later <= earlier for earlier, later in zip(freq, freq[1:])):
        raise ValueError("frequency does not increase")
    gain = [complex(a, b) for a, b in zip(real, imag)]
    phase = _unwrapped_phase(gain)
    if abs(phase[0]) > 45:
        raise ValueError(f"the loop gain's phase at {freq[0]:g} Hz is {phase[0]:.0f} degrees, so the loop is not negative feedback there")
    if abs(gain[0]) <= 1:
        raise ValueError("the loop gain is below 1 at the lowest frequency")
    margins = []
    for index in range(1, len(gain)):
        before, after = abs(gain[index - 1]), abs(gain[index])
        if (before - 1) * (after - 1) <= 0 and before != after:
            share = (math.log(before)) / (math.log(before) - math.log(after)) if before > 0 and after > 0 else 0.0
            crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
            margins.append(180 + crossing)
    if not margins:
        raise ValueError("the loop gain never falls to 1 within the record")
    return min(margins)


def gain_error_pct(i_out, i_in, ratio):
    if i_in == 0 or ratio == 0:
        raise ValueError("gain error needs a non-zero input and ratio")
    return 100 * (i_out / (i_in * ratio) - 1)


def trim_step_pct(below, nominal, above):
    """One LSB in percent of the nominal output, from the outputs one code either side."""
    if nominal == 0:
        raise ValueError("the nominal output is zero")
    return 100 * (above - below) / (2 * nominal)


def spread_pct(values):
    """Largest distance from the mean, in percent of the mean."""
    values = list(values)
    if not values:
        raise ValueError("no values to spread")
    mean = sum(values) / len(values)
    if mean == 0:
        raise ValueError("the mean is zero")
    return 100 * max(abs(value / mean - 1) for value in values)


def worst(values):
    values = list(values)
    if not values:
        raise ValueError("no values to choose from")
    return max(values, key=abs)


def sar_code(above, bits=5):
    code = 0
    for bit in reversed(range(bits)):
        code |= 1 << bit
        if above(code):
            code &= ~(1 << bit)
    return code


# divider in calibration: the fixed group and 2 * code fingers reach the steering node, the
# half element goes to vdd, and the output device is 29 unit fingers against 27
DIVIDER_FIXED = 372
DIVIDER_TOTAL = 435
OUTPUT_RATIO = 29 / 27


def calibration_ratio(code):
    """Output over input current that the divider gives during calibration, before mismatch."""
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} is outside 0 to 31")
    return OUTPUT_RATIO * (DIVIDER_FIXED + 2 * code) / DIVIDER_TOTAL


def expected_code(reference_ua):
    """The code that the search should end on for a reference current at 1 uA of input: the largest not above it."""
    if not math.isfinite(reference_ua) or reference_ua <= 0:
        raise ValueError(f"reference current {reference_ua} uA is not a positive number")
    return max(0, min(31, math.floor((reference_ua / OUTPUT_RATIO * DIVIDER_TOTAL - DIVIDER_FIXED) / 2)))


def code_miss(found, wanted):
    """Codes between a code read from the logic's pins and the one wanted; both must be whole codes of 0 to 31."""
    codes = []
    for value in (found, wanted):
        if not math.isfinite(value) or abs(value - round(value)) > 1e-6 or not 0 <= round(value) <= 31:
            raise ValueError(f"{value} is not a code of 0 to 31")
        codes.append(round(value))
    return abs(codes[0] - codes[1])
