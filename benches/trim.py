import math
import os
import re
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from measure import UNSOLVED, gain_error_pct, nonlinearity_pct  # noqa: E402

TOP = os.path.join(os.path.dirname(HERE), "netlist", "wacrssi.spice")
PROBE = "v(xdut.xcmp.stage2)"
RANGES = (("low", 0, 1e-6, 1.0), ("high", 1, 50e-6, 1 / 50))
NOMINAL = 16

# points of each range after the search, and the drift after one calibration at 27 C
POINTS = {"low": (50e-9, 200e-9, 1e-6, 2e-6), "high": (2e-6, 10e-6, 50e-6, 100e-6)}
DRIFT_CORNER = "tt"
DRIFT_TEMPERATURES = (-40, 85)
POINTS_FILE = "trim_points.txt"
CPU_FILE = "cpu_seconds"

FIXTURE = os.path.join(HERE, "fixture.inc")
SURROUNDINGS = """
.param iin=1u range=0 cal=0 code={nominal} irefcal={irefcal} cpd=2p
.param ramp=0 tramp=10u adcnoise=1
.include {fixture}
"""


TRIM_SOURCES = ("vtrim4", "vtrim3", "vtrim2", "vtrim1", "vtrim0")


def apply_code(vector):
    """Control lines that put the code held in a vector on the trim pins, at the logic level."""
    lines = []
    for index, source in enumerate(TRIM_SOURCES):
        weight = 2 ** (len(TRIM_SOURCES) - 1 - index)
        lines.append(f"let bit_level = logic_level * (floor({vector} / {weight}) - 2 * floor({vector} / {2 * weight}))")
        lines.append(f"alter {source} dc = $&bit_level")
    return "\n".join(lines)


# nodes that every trial moves: the pins with their shifters and switch gates, and the comparator's
# decision path from the summing node on; they start free except in the sweeps, whose start is a
# run-mode point at the same code
MOVING = re.compile(r"(^|\.)(trim\d|trim_[hb]\d|xls_trim\d\..*|g[sv]\d|cal|range_sel|strobe|equalize\w*|xls_equalize\..*|"
                    r"sum|steer|iref_cal|xrefcal\.innerout|s1|stage2|d6|tail|m\d)$")
# nodes that cal low turns off; the output points start them free, since their start is a calibration point
CALIBRATION = re.compile(r"(^|\.)(cal_[hb]|xls_cal\..*|cmp_bias|nx3|nbias|pbias|vpc|vrep|q\d|q2x|cmp|gs[os]|gh[sv])$")
SUMMING = "xdut.sum"
# summing node's pull while the lean is read, its start below the trip point, and startctl once released
LEAN_GAIN = 1e-6
LOW_SIDE = 0.5
RELEASED = 20
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "e": 4, "g": 4, "f": 2, "h": 2, "m": 4, "q": 3}


def spice_lines(path, seen=None):
    """Lines of a netlist with its includes read in place and continuations joined, in lower case."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    joined = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].rstrip().lower()
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                joined.append(line)
    lines = []
    for line in joined:
        words = line.split()
        if words[0] == ".include" and len(words) > 1:
            lines += spice_lines(os.path.join(os.path.dirname(path), words[1].strip("'\"")), seen)
        else:
            lines.append(line)
    return lines


def element_nodes(words):
    """The nodes of one element line, and for an instance the subcircuit it names."""
    kind = words[0][0]
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1], plain[-1] if plain else None
    count = ELEMENT_NODES.get(kind, 0)
    return [word for word in words[1:1 + count] if "=" not in word and "(" not in word], None


def netlist_nodes(paths):
    """Every node of the bench, flattened to the names that ngspice gives them (xdut.xcmp.s1)."""
    subcircuits, top, current = {}, [], None
    for path in paths:
        for line in spice_lines(path):
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                subcircuits[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                current = None
            elif words[0].startswith("."):
                continue
            elif current is not None:
                subcircuits[current][1].append(words)
            else:
                top.append(words)

    nodes = set()

    def expand(lines, prefix, mapping, depth):
        for words in lines:
            connected, name = element_nodes(words)
            names = [mapping.get(node, node if node in ("0", "gnd") else prefix + node) for node in connected]
            nodes.update(node for node in names if node not in ("0", "gnd"))
            if name in subcircuits and depth < 20:
                ports, body = subcircuits[name]
                inner = dict(zip(ports, names))
                expand(body, f"{prefix}{words[0]}.", inner, depth + 1)

    expand(top, "", {}, 0)
    return sorted(nodes)


def driven_nodes(paths):
    """Nodes that an ideal voltage source holds against ground at the top level."""
    held = set()
    depth = 0
    for path in paths:
        for line in spice_lines(path):
            words = line.split()
            if words[0] == ".subckt":
                depth += 1
            elif words[0] == ".ends":
                depth -= 1
            elif depth == 0 and words[0].startswith("v") and len(words) > 2 and words[2] in ("0", "gnd"):
                held.add(words[1])
    return held


def start_nodes(paths):
    """The nodes that a point can start from a solved value, clamped at its first step."""
    held = driven_nodes(paths) | {SUMMING}
    return [node for node in netlist_nodes(paths) if node not in held]


START_GATE = "(v(startctl) < 0.5 ? 1 : 0) * (v(sweepindex) > v(startabove) ? 1 : 0)"


def start_elements(nodes):
    """Clamps that hold each node at a solved value while startctl is below 0.5 and the swept index
    above startabove, and the summing node's own, whose pull falls tenfold for each step of startctl.

    The nodes that a trial moves are held only while startmoving is 1, and
    those that cal low turns off only while startcal is 1. A clamp carries no
    current once released, so the released point solves the bench itself; the
    held point only gives it a start near the answer.
    """
    gate = START_GATE
    lines = [f"vstartctl startctl 0 {RELEASED}", "vstartabove startabove 0 -1", "vsumstart sumstart 0 0", "vsumgain sumgain 0 0",
             "vstartcal startcal 0 1", "vstartmoving startmoving 0 0",
             f"bsumstart {SUMMING} sumstart i = v({SUMMING}, sumstart) * v(sumgain) * (v(startctl) > 13.9 ? 0 : pow(10, -v(startctl)))"
             " * (v(sweepindex) > v(startabove) ? 1 : 0)"]
    for index, node in enumerate(nodes):
        group = " * v(startmoving)" if MOVING.search(node) else " * v(startcal)" if CALIBRATION.search(node) else ""
        lines += [f"vstart{index} start{index} 0 0", f"bstart{index} {node} start{index} i = v({node}, start{index}) * {gate}{group}"]
    return "\n".join(lines)


def record_start(nodes, name, point=None):
    """Control lines that keep the values of each start node, and of the summing node, under the given name.

    point picks one point of a sweep; an operating point has only one.
    """
    lines = []
    at = "" if point is None else f"[{point}]"
    for index, node in enumerate(nodes + [SUMMING]):
        key = f"start_{name}_{index}" if index < len(nodes) else f"sum_{name}"
        lines += [f"let start_value = v({node}){at}", f"set {key} = $&start_value"]
    return lines


def use_start(nodes, name):
    """Control lines that aim every clamp at the values kept under the given name."""
    return [f"alter vstart{index} dc = $start_{name}_{index}" for index in range(len(nodes))]


def clamped_trial(probe, rail):
    """A trial solved from a start: the comparator's lean read with every start node held and the
    summing node pulled weakly to halfway between its low side and the trip point, then the summing
    node started at the side it leans to and everything released.

    Halfway down, both currents into the summing node are saturated and the
    first stage is not at its trip point, so the held point converges.

    The lean only chooses the start, so a lean that misreads a trial near its
    threshold costs time and not the answer.
    """
    return "\n".join([
        "alter vstartctl dc = 0",
        f"let lean_level = ($sum_level + {LOW_SIDE:g}) / 2",
        "alter vsumstart dc = $&lean_level",
        f"dc vsumgain 1 {LEAN_GAIN:g} {LEAN_GAIN - 1:g}",
        f"let sum_path = v({SUMMING})",
        "let sum_lean = sum_path[1] - sum_path[0]",
        f"alter vstartctl dc = {RELEASED}",
        "alter vsumgain dc = 1",
        "if sum_lean > 0",
        f"  alter vsumstart dc = {rail:.6g}",
        "else",
        f"  alter vsumstart dc = {LOW_SIDE:g}",
        "end",
        f"dc vstartctl 0 {RELEASED} {RELEASED}",
        f"let probe_path = {probe}",
        "let probe_now = probe_path[1]",
        "alter vsumgain dc = 0",
    ])


def clamped_output(rail):
    """A run-mode point solved from a start, the summing node held at the rail by cal low; 'output_now' is the output."""
    return "\n".join([
        "alter vsumgain dc = 1",
        f"alter vsumstart dc = {rail:.6g}",
        f"dc vstartctl 0 {RELEASED} {RELEASED}",
        "let output_path = -i(vadc)",
        "let output_now = output_path[1]",
        "alter vsumgain dc = 0",
    ])


def search_block(label, probe, threshold, apply, bits=5, transient=(), decide=None, solve=None):
    """Control lines of a successive-approximation search.

    Each trial sets the next bit through apply, solves an operating point and
    keeps the bit unless the probe is above the threshold.
    A trial whose index is in transient (a mapping from index to a finer step
    for each level) is decided instead by the lines that decide gives, which
    leave the probe's last value in probe_now; solve, when given, likewise
    replaces the operating point of every other trial. Every trial is echoed
    as 'search LABEL TRIAL VALUE' and the end as 'found LABEL CODE';
    'point LABEL INDEX' ahead of each solution lets a failed one be traced to
    its trial. The bookkeeping vectors live in the const plot, since every
    analysis makes a plot of its own.
    """
    if transient and decide is None:
        raise ValueError("a transient trial needs its decision lines")
    levels = transient if isinstance(transient, dict) else dict.fromkeys(transient, 1)
    lines = ["setplot const", f"let {label}_code = 0"]
    for index in range(bits):
        weight = 2 ** (bits - 1 - index)
        lines += ["setplot const", f"let {label}_trial = {label}_code + {weight}", apply(f"{label}_trial"),
                  f"echo point {label} {index}"]
        if index in levels:
            lines.append(decide(probe, levels[index]))
        elif solve is not None:
            lines.append(solve(probe))
        else:
            lines += ["op", f"let probe_now = {probe}"]
        lines += ["set probe_value = $&probe_now", "setplot const", f"let {label}_probe = $probe_value",
                  f"echo search {label} $&{label}_trial $&{label}_probe",
                  f"if {label}_probe <= {threshold}", f"  let {label}_code = {label}_trial", "end"]
    lines.append(f"echo found {label} $&{label}_code")
    return "\n".join(lines) + "\n"


def comparator_trial(probe, level=1, wait=16e-6):
    """A trial as the comparator makes it: equalized, released for the search's 16-cycle wait, then read.

    The transient starts from the equalized operating point, which always
    converges, so it serves where the trial's own operating point does not.
    Level 2 holds the step to 20 ns for a transient that stopped on a too
    small step at level 1.
    """
    if level not in (1, 2):
        raise ValueError(f"no transient trial of level {level}")
    steps = "100n {:.4g}".format(wait + 100e-9) if level == 1 else "5n {:.4g} 0 20n".format(wait + 100e-9)
    return "\n".join([
        "alter @vequalize[pulse] = [ $&logic_level 0 100n 5n 5n 1 2 ]",
        f"tran {steps}",
        "let last_index = length(time) - 1",
        f"let probe_now = {probe}[last_index]",
        "alter @vequalize[pulse] = [ 0 $&logic_level 1 5n 5n 1u 1 ]",
    ])


def output_block(label, code, apply, solve=None):
    """Control lines that solve an operating point at a code and echo 'output LABEL CURRENT'.

    solve, when given, replaces the operating point by lines that leave the output in output_now.
    """
    point = solve if solve is not None else "op\nlet output_now = -i(vadc)"
    return f"""
setplot const
let output_code = {code}
{apply("output_code")}
echo point {label} output
{point}
set output_value = $&output_now
setplot const
echo output {label} $output_value
"""


def equalized_start(label, range_bit, current, previous=(0, 1e-6), nodes=None):
    """Enter calibration of a range with equalize held high, and solve that point from zero.

    The summing node is then tied to the first stage's trip point, which always
    converges. With nodes, the point's values are kept as the range's start,
    and the summing node's level as the trip point that each trial's lean is
    read from.
    """
    old_range, old_current = previous
    lines = [f"echo point {label} start", "alter @vequalize[pulse] = [ $&logic_level $&logic_level 1 5n 5n 1u 1 ]",
             "alter vcal dc = $&logic_level"]
    if range_bit != old_range:
        lines += [f"let range_level = logic_level * {range_bit}", "alter vrange dc = $&range_level"]
    if current != old_current:
        lines.append(f"alter ipd dc = {current}")
    lines.append("op")
    if nodes is not None:
        lines += record_start(nodes, label) + use_start(nodes, label) + [f"set sum_level = $sum_{label}", "alter vstartcal dc = 1"]
    lines.append("alter @vequalize[pulse] = [ 0 $&logic_level 1 5n 5n 1u 1 ]")
    return lines


def sweep_table():
    """(label, first index, last index) of each range on the swept source's table; index 0 is no current."""
    table, index = [], 1
    for name, *_ in RANGES:
        table.append((name, index, index + len(POINTS[name]) - 1))
        index += len(POINTS[name])
    return table


def sweep_source(start=False):
    """A photocurrent beside ipd that a dc sweep of vsweepindex steps through POINTS; index 0 gives none.

    With start, the point held by the start clamps (start_elements) takes none either, and startpd
    gives that point's photocurrent instead.
    """
    pairs = ["0", "0"]
    for name, first, _ in sweep_table():
        for offset, current in enumerate(POINTS[name]):
            pairs += [str(first + offset), f"{current:.6g}"]
    return "\n".join([
        "vsweepindex sweepindex 0 0",
        f"bsweep vdd pdanode i = pwl(v(sweepindex), {', '.join(pairs)})" + (" * (v(sweepindex) > v(startabove) ? 0 : 1)" if start else ""),
        *(["vstartpd startpd 0 0", f"bstartpd vdd pdanode i = v(startpd) * {START_GATE}"] if start else []),
    ])


def sweep_block(label, range_bit, code, temperature, apply, start=None):
    """Control lines of one range's dc sweep at a code, echoed as 'sweep LABEL TEMPERATURE index|out VALUES'.

    With start, a pair of the start nodes and the rail, the sweep runs down in half steps from one
    index above the range, where it is held at the range's run-mode point and its calibration
    current, so each point starts from a close neighbour. The held point is left out of the echoes
    and the half steps are dropped when the log is read (swept_outputs).
    """
    first, last = next((first, last) for name, first, last in sweep_table() if name == label)
    setup = ["setplot const", f"let range_level = logic_level * {range_bit}", "alter vrange dc = $&range_level",
             f"let sweep_code = {code}", apply("sweep_code")]
    if start is not None:
        nodes, rail = start
        current = next(current for name, _, current, _ in RANGES if name == label)
        return "\n".join([
            *setup,
            *use_start(nodes, f"{label}_run"),
            "alter vstartctl dc = 0", f"alter vstartabove dc = {last + 0.5:g}", "alter vstartcal dc = 1", "alter vstartmoving dc = 1",
            "alter vsumgain dc = 1", f"alter vsumstart dc = {rail:.6g}", f"alter vstartpd dc = {current:.6g}",
            f"echo point {label} sweep",
            f"dc vsweepindex {last + 1} {first} -0.5",
            "let sweep_all = v(sweepindex)",
            f"let sweep_index = sweep_all[{2 * (last - first + 1)},1]",
            "let sweep_all = -i(vadc)",
            f"let sweep_out = sweep_all[{2 * (last - first + 1)},1]",
            f"alter vstartctl dc = {RELEASED}", "alter vstartabove dc = -1", "alter vstartmoving dc = 0", "alter vsumgain dc = 0", "alter vstartpd dc = 0",
            f"echo sweep {label} {temperature:g} index $&sweep_index",
            f"echo sweep {label} {temperature:g} out $&sweep_out",
        ])
    return "\n".join([
        *setup,
        f"echo point {label} sweep",
        f"dc vsweepindex {first} {last} 1",
        "let sweep_index = v(sweepindex)",
        "let sweep_out = -i(vadc)",
        f"echo sweep {label} {temperature:g} index $&sweep_index",
        f"echo sweep {label} {temperature:g} out $&sweep_out",
    ])


def sweep_lines(temperature, drift=(), start=None):
    """Run-mode sweeps of both ranges at their codes, at the corner's temperature and then at each of drift.

    start, when given, starts each sweep from its range's kept start (sweep_block).
    """
    # the search's 10 Gohm shunts move the output at 50 nA by about -1.7 % and the photodiode's own
    # shunt by +0.36 %, so the sweeps run with 1 Tohm on every node and the photodiode's shunt opened
    lines = ["option rshunt=1e12", "alter rpdshunt = 1e15", "alter ipd dc = 0"]
    for setting in (temperature, *drift):
        if setting != temperature:
            lines.append(f"option temp={setting:g}")
        for name, range_bit, _, _ in RANGES:
            lines.append(sweep_block(name, range_bit, f"{name}_code", setting, apply_code, start))
    return lines


def control(threshold, transient=None, sweeps=None, logic=None, nodes=None, rail=None):
    """The whole run; transient maps the (range, trial index) pairs that a transient decides to their level.

    sweeps, when given, is the corner's temperature and the drift temperatures for sweep_lines.
    nodes, when given, are the start nodes of start_elements: each range's equalized point is then
    solved once from zero and every later point from its values, with the summing node held at
    rail (vdd) or below the trip point as the comparator leans (clamped_trial).
    """
    transient = transient or {}
    lines = [".control", "set noaskquit", "setplot const", f"let logic_level = {logic:g}"]
    if nodes is not None:
        # every analysis keeps only what is read, which saves a third of the run
        kept = " ".join(f"v({node})" for node in nodes + [SUMMING])
        lines.append(f"save {kept} {PROBE} v(sweepindex) i(vadc)")
    trial = (lambda probe: clamped_trial(probe, rail)) if nodes is not None else None
    output = clamped_output(rail) if nodes is not None else None
    previous = (0, 1e-6)
    for name, range_bit, current, _ in RANGES:
        lines += equalized_start(name, range_bit, current, previous, nodes)
        previous = (range_bit, current)
        chosen = {index: level for (label, index), level in transient.items() if label == name}
        lines.append(search_block(name, PROBE, threshold, apply_code, transient=chosen, decide=comparator_trial, solve=trial))
        lines.append("alter vcal dc = 0")
        if nodes is not None:
            lines.append("alter vstartcal dc = 0")
        trimmed = output
        if nodes is not None and sweeps is not None:
            trimmed = "\n".join([output] + record_start(nodes, f"{name}_run", 1))
        lines.append(output_block(name, f"{name}_code", apply_code, trimmed))
        lines.append(output_block(f"{name}_untrimmed", NOMINAL, apply_code, output))
    if sweeps is not None:
        lines += sweep_lines(*sweeps, start=(nodes, rail) if nodes is not None else None)
    lines += [".endc", ""]
    return "\n".join(lines)


def deck(header, netlist, vdd, transient=None, irefcal=1e-6, sweeps=None, logic=None):
    if logic is None:
        raise ValueError("the deck needs the logic level")
    nodes = start_nodes([netlist, TOP, FIXTURE])
    return "\n".join([
        "* trim search by operating points",
        f".include {header}",
        f".include {netlist}",
        f".include {TOP}",
        "* a 10 Gohm shunt on every node lets every operating point converge where the summing",
        "* node rails; summed over the nodes it moves the output by about -0.08 % at 1 uA in the",
        "* low range and +0.03 % at 50 uA in the high range",
        ".options rshunt=1e10",
        SURROUNDINGS.format(nominal=NOMINAL, fixture=FIXTURE, irefcal=f"{irefcal:.6g}"),
        sweep_source(start=True) if sweeps is not None else "vsweepindex sweepindex 0 0",
        "* every point after each range's first starts from that point's values (start_elements)",
        start_elements(nodes),
        control(0.5 * vdd, transient, sweeps, logic, nodes, vdd),
        ".end",
        "",
    ])


def parse(log):
    """Codes, trials and output currents echoed by the control blocks."""
    found, outputs, trials = {}, {}, {}
    for line in log.splitlines():
        words = line.split()
        try:
            if len(words) == 3 and words[0] == "found":
                found[words[1]] = int(round(float(words[2])))
            elif len(words) == 3 and words[0] == "output":
                outputs[words[1]] = float(words[2])
            elif len(words) == 4 and words[0] == "search":
                trials.setdefault(words[1], []).append((int(round(float(words[2]))), float(words[3])))
        except ValueError:
            continue
    return found, outputs, trials


def failed_points(log):
    """Lines saying that an operating point was not solved or a probe was not read.

    Gmin stepping may fail on the way to a solution that source stepping
    then finds, so only the last resorts count. The end of a transient op
    can differ from the true operating point, so it is not taken as one.
    """
    return [line for _, line in traced_failures(log)]


FAILURE = UNSOLVED


def traced_failures(log):
    """(point, line) for each failure, point being the last 'point LABEL INDEX' echoed before it, or None."""
    point, found = None, []
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "point":
            point = (words[1], int(words[2]) if words[2].isdigit() else words[2])
        elif FAILURE.search(line):
            found.append((point, line.strip()))
    return found


def run(folder, header, netlist, vdd, irefcal=1e-6, rounds=4, logic=None):
    """Codes, outputs and trials of one sample, and the trials that a transient decided."""
    log, transient = run_log(folder, header, netlist, vdd, irefcal, rounds, logic=logic)
    return parse(log), transient


def run_log(folder, header, netlist, vdd, irefcal=1e-6, rounds=4, sweeps=None, logic=None):
    """The log of one sample's run; a trial whose operating point fails is decided again by a transient.

    Deciding one trial differently may send the search down another path, so
    the run is repeated with each newly failed trial added, at most rounds times.
    """
    transient = {}
    for attempt in range(rounds):
        path = os.path.join(folder, f"trim{attempt}.sp")
        with open(path, "w") as handle:
            handle.write(deck(header, netlist, vdd, transient, irefcal, sweeps, logic))
        done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", path], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log = done.stdout
        with open(os.path.join(folder, f"trim{attempt}.log"), "w") as handle:
            handle.write(log)
        if done.returncode != 0:
            raise RuntimeError(f"ngspice stopped with exit code {done.returncode}, see {folder}/trim{attempt}.log")
        failures = traced_failures(log)
        if not failures:
            return log, transient
        try:
            transient = retried(failures, transient)
        except RuntimeError as error:
            raise RuntimeError(f"{error}, see {folder}/trim{attempt}.log") from None
    raise RuntimeError(f"trials still failed after {rounds} runs, see {folder}")


def retried(failures, transient):
    """The trials to decide by a transient next time, each at the next level, or an error.

    A failure outside a trial, or in a transient that already ran at the finest
    level, ends the run.
    """
    lost = [line for point, line in failures if point is None or not isinstance(point[1], int) or transient.get(point) == 2]
    if lost:
        raise RuntimeError(f"an operating point did not converge outside a trial or in a transient trial ({lost[0]})")
    return {**transient, **{point: transient.get(point, 0) + 1 for point, _ in failures}}


def figures_of(found, outputs, trials, bits=5):
    figures = {}
    for name, _, current, ratio in RANGES:
        if name not in found or name not in outputs or f"{name}_untrimmed" not in outputs:
            raise RuntimeError(f"the {name} range gave no code or output")
        if len(trials.get(name, [])) != bits:
            raise RuntimeError(f"the {name} range search ran {len(trials.get(name, []))} trials, not {bits}")
        if not all(math.isfinite(outputs[key]) for key in (name, f"{name}_untrimmed")):
            raise RuntimeError(f"the {name} range's output is not a number")
        figures[f"gain_error_{name}_pct"] = abs(gain_error_pct(outputs[name], current, ratio))
        figures[f"untrimmed_{name}_pct"] = gain_error_pct(outputs[f"{name}_untrimmed"], current, ratio)
        figures[f"code_{name}"] = found[name]
    return figures


ANALYSIS_TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+)")


def parse_sweeps(log):
    """{(label, temperature): {'index': indices, 'out': currents, 'solved_at': temperature}} from the sweep echoes.

    solved_at is the temperature that ngspice last reported before the echo,
    so a temperature that did not take effect shows up there.
    """
    sweeps, solved_at = {}, None
    for line in log.splitlines():
        match = ANALYSIS_TEMPERATURE.match(line)
        if match:
            try:
                solved_at = float(match[1])
            except ValueError:
                solved_at = None
            continue
        words = line.split()
        if len(words) < 4 or words[0] != "sweep" or words[3] not in ("index", "out"):
            continue
        try:
            key = (words[1], float(words[2]))
            values = [float(word) for word in words[4:]]
        except ValueError:
            continue
        entry = sweeps.setdefault(key, {})
        entry[words[3]] = values
        entry["solved_at"] = solved_at
    return sweeps


def swept_outputs(sweeps, label, temperature):
    """The outputs of one range's sweep, checked against the points and the temperature that it should have.

    Points between the indices, which only carry the sweep from one point to the next, are left out.
    """
    where = f"the {label} range's sweep at {temperature:g} C"
    entry = sweeps.get((label, float(temperature)))
    if not entry or "index" not in entry or "out" not in entry:
        raise RuntimeError(f"{where} printed no result")
    if entry["solved_at"] is None or abs(entry["solved_at"] - temperature) > 0.01:
        raise RuntimeError(f"{where} was solved at {entry['solved_at']} C")
    first, last = next((first, last) for name, first, last in sweep_table() if name == label)
    if len(entry["index"]) != len(entry["out"]):
        raise RuntimeError(f"{where} gave {len(entry['index'])} index values and {len(entry['out'])} out values")
    kept = [(index, out) for index, out in zip(entry["index"], entry["out"]) if not math.isfinite(index) or index == round(index)]
    for kind, values in (("index", [index for index, _ in kept]), ("out", [out for _, out in kept])):
        if len(values) != last - first + 1:
            raise RuntimeError(f"{where} gave {len(values)} {kind} values, not {last - first + 1}")
        if not all(math.isfinite(value) for value in values):
            raise RuntimeError(f"{where} gave an {kind} value that is not a number")
    if [index for index, _ in kept] != [float(index) for index in range(first, last + 1)]:
        raise RuntimeError(f"{where} stepped the index through {entry['index']}, not {first} to {last}")
    return [out for _, out in kept]


def largest(values):
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise RuntimeError("no finite values to take the largest of")
    return max(abs(value) for value in values)


def sweep_figures(sweeps, temperature, drift=()):
    """Figures over each whole range at the corner's temperature, the drift at each of drift, and every point.

    The points are (case, label, temperature, input, output, gain error), case
    being 'trim' at the corner's temperature and 'drift' elsewhere.
    """
    errors, points = {}, []
    for setting in (temperature, *drift):
        for name, _, _, ratio in RANGES:
            outputs = swept_outputs(sweeps, name, setting)
            errors[(name, setting)] = [gain_error_pct(output, current, ratio) for output, current in zip(outputs, POINTS[name])]
            case = "trim" if setting == temperature else "drift"
            points += [(case, name, setting, current, output, error)
                       for current, output, error in zip(POINTS[name], outputs, errors[(name, setting)])]

    figures = {}
    for name, *_ in RANGES:
        figures[f"gain_error_range_{name}_pct"] = largest(errors[(name, temperature)])
        outputs = swept_outputs(sweeps, name, temperature)
        try:
            figures[f"deviation_{name}_pct"] = nonlinearity_pct(list(POINTS[name]), outputs)
        except ValueError as error:
            raise RuntimeError(f"the {name} range's deviation: {error}") from None
    if drift:
        calibration = [errors[(name, setting)][POINTS[name].index(current)]
                       for name, _, current, _ in RANGES for setting in drift]
        figures["drift_cal_pct"] = largest(calibration)
        figures["drift_range_pct"] = largest(error for name, *_ in RANGES for setting in drift for error in errors[(name, setting)])
    return figures, points


def write_points(path, points, codes):
    with open(path, "w") as handle:
        handle.write("case range temperature_c code input_a output_a gain_error_pct\n")
        for case, name, setting, current, output, error in points:
            handle.write(f"{case} {name} {setting:g} {codes[name]} {current:.6g} {output:.6g} {error:.5f}\n")


def drift_temperatures(corner, temperature):
    """The drift runs only on a part calibrated at 27 C at the typical corner."""
    return DRIFT_TEMPERATURES if corner == DRIFT_CORNER and temperature == 27 else ()


def write_cpu_seconds(folder):
    """The user and system seconds of every simulator run so far, for CI to add up over the benches."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, CPU_FILE), "w") as handle:
        handle.write(f"{used.ru_utime + used.ru_stime:.2f}\n")


FIGURES = ("gain_error_low_pct", "gain_error_high_pct", "untrimmed_low_pct", "untrimmed_high_pct",
           "gain_error_range_low_pct", "gain_error_range_high_pct", "deviation_low_pct", "deviation_high_pct")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    drift = drift_temperatures(corner, temperature)
    try:
        log, transient = run_log(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                 float(os.environ["SIGNOFF_VDD"]), sweeps=(temperature, drift),
                                 logic=float(os.environ["SIGNOFF_VDDD"]))
        found, outputs, trials = parse(log)
        figures = figures_of(found, outputs, trials)
        swept, points = sweep_figures(parse_sweeps(log), temperature, drift)
        figures.update(swept)
        write_points(os.path.join(folder, POINTS_FILE), points, found)
    except (RuntimeError, OSError, ValueError) as error:
        sys.exit(str(error))
    finally:
        write_cpu_seconds(folder)

    for name in FIGURES + (("drift_cal_pct", "drift_range_pct") if drift else ()):
        print(f"{name} = {figures[name]:.4f}")
    for name in ("code_low", "code_high"):
        print(f"{name} = {figures[name]}")
    print(f"transient_trials = {len(transient)}")
    for (label, index), level in sorted(transient.items()):
        print(f"note: trial {index} of the {label} range was decided by a transient of the comparator (level {level})")
    if corner == DRIFT_CORNER and not drift:
        print(f"note: no drift figures, since this run calibrated at {temperature:g} C and not at 27 C")


if __name__ == "__main__":
    main()
