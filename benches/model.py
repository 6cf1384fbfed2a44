import json
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from measure import DIVIDER_FIXED, read_log_values, read_table, settling_time, unsolved_lines  # noqa: E402
from trim import apply_code  # noqa: E402

TOP = os.path.join(ROOT, "netlist", "wacrssi.spice")
FIXTURE = os.path.join(HERE, "fixture.inc")
# a copy of the model can stand in for it, to show what the comparisons catch
MODEL = os.path.join(ROOT, os.environ.get("WACRSSI_MODEL_SOURCE", os.path.join("rtl", "wacrssi_model.sv")))

BITS = 5
NOMINAL = 16
CODES = (NOMINAL, 0) + tuple(NOMINAL + (1 << bit) for bit in range(BITS - 1))

# one LSB of the divider in run mode, relative to the output at code 16: two fingers of the
# fixed group, bit 4 and the half element
NOMINAL_STEP = 2 / (DIVIDER_FIXED + 2 * NOMINAL + 1)

# the model is held to the transistors here, so no fit may use this point
COMPARED = 1e-6
EXCLUDED = 0.02

# per range: range pin, dc sweep (start, stop, step), current of the trim points,
# step (from, to, at), transient (stop, step, largest step), model's record (stop, spacing).
# The model's records run well past the transistors', so that a pole several times too slow
# still settles within them and reads as a figure rather than an error.
RANGES = {
    "low": {"bit": 0, "sweep": (50e-9, 2e-6, 150e-9), "trim_at": 500e-9,
            "step": (100e-9, 1e-6, 2e-6), "record": (17e-6, 10e-9, 20e-9), "model_record": (32e-6, 5e-9)},
    "high": {"bit": 1, "sweep": (2e-6, 100e-6, 7e-6), "trim_at": 25e-6,
             "step": (10e-6, 100e-6, 1e-6), "record": (4e-6, 2e-9, 5e-9), "model_record": (10e-6, 1e-9)},
}

# model parameter names by range
PARAMETER = {"low": "LOW", "high": "HIGH"}

# the pole is integrated with this step, well under the high range's time constant
TIME_STEP = 1e-9
SETTLED_TAUS = 40
STARTED_TAUS = 20

# the held cases read only the settled output, which the pole's update gives exactly at any step,
# so they take a coarse one, even beside the high range's time constant, to keep the run short
HELD_TIME_STEP = 50e-9

# compared with the transistors point by point: run mode at the fitted codes and calibration at code 16
POINTS = tuple(f"run_{name}_{code}" for name in RANGES for code in CODES) + tuple(f"cal_{name}" for name in RANGES)
ZEROS = tuple(f"zero_{name}" for name in RANGES)


def sweep_gain(currents, outputs, offset, skip=COMPARED, margin=EXCLUDED):
    """Gain of the model's line, gain * input + offset, fitted to a sweep in percent of reading.

    The line is pinned at the output at zero input, as the model is, and the
    points within margin of skip are left out.
    """
    if len(currents) != len(outputs):
        raise ValueError("a sweep needs as many outputs as inputs")
    kept = [(current, output) for current, output in zip(currents, outputs) if abs(current / skip - 1) > margin]
    if len(kept) < 3:
        raise ValueError(f"a sweep needs three points away from {skip:g} A, it has {len(kept)}")
    if any(not output > 0 for _, output in kept):
        raise ValueError("the output falls to zero or below within the sweep")
    weights = [1 / output ** 2 for _, output in kept]
    gain = sum(weight * current * (output - offset) for weight, (current, output) in zip(weights, kept))
    gain /= sum(weight * current ** 2 for weight, (current, _) in zip(weights, kept))
    if not gain > 0:
        raise ValueError(f"the output falls as the input rises (gain {gain:g})")
    return gain


def bit_weights(outputs):
    """Weight of each bit relative to the output at code 16: bit 4 from code 0, the others against code 16."""
    missing = [code for code in CODES if code not in outputs]
    if missing:
        raise ValueError(f"no output at code {missing[0]}")
    nominal = outputs[NOMINAL]
    if not nominal > 0:
        raise ValueError(f"the output at code {NOMINAL} is {nominal:g} A")
    weights = [(outputs[NOMINAL + (1 << bit)] - nominal) / nominal for bit in range(BITS - 1)]
    weights.append((nominal - outputs[0]) / nominal)
    return weights


def half_weight(run, calibration):
    """Relative drop of the output when calibration sends the half element to vdd."""
    if not run > 0 or not calibration > 0:
        raise ValueError(f"run and calibration outputs must be positive ({run:g} A, {calibration:g} A)")
    return 1 - calibration / run


def first_order_tau(times, values, t_step, tolerance=0.01):
    """Time constant of the first-order pole that settles to the tolerance of the final value when the record does.

    The band is a share of the final value, as in the settling rows, so the
    pole is fitted over the step's own size against that band.
    """
    before = [value for time, value in zip(times, values) if time <= t_step]
    if not before or len(times) != len(values):
        raise ValueError("the record holds no point before the step")
    tail = [value for time, value in zip(times, values) if time >= times[-1] - 0.02 * (times[-1] - times[0])]
    final = sum(tail) / len(tail)
    ratio = abs(final - before[-1]) / (tolerance * abs(final)) if final else 0
    if ratio <= 1:
        raise ValueError("the step lies within the settling band")
    return settling_time(times, values, t_step, tolerance, final) / math.log(ratio)


def steps_per_code(weights):
    """Relative step from each code to the next, 31 of them, as the bit weights give it."""
    if len(weights) != BITS:
        raise ValueError(f"{len(weights)} bit weights instead of {BITS}")
    steps = []
    for code in range((1 << BITS) - 1):
        steps.append(sum(weight * (((code + 1) >> bit & 1) - (code >> bit & 1)) for bit, weight in enumerate(weights)))
    return steps


def trim_dnl(outputs_by_range):
    """Largest distance of a one-code step from the range's mean step, in LSB: (value, range, lower code).

    Each range gives its outputs at the codes 0 to 31 in order.
    """
    worst = None
    for name, outputs in outputs_by_range.items():
        if len(outputs) != 1 << BITS:
            raise ValueError(f"the {name} range has outputs at {len(outputs)} codes instead of {1 << BITS}")
        steps = [later - earlier for earlier, later in zip(outputs, outputs[1:])]
        mean = sum(steps) / len(steps)
        if not mean > 0:
            raise ValueError(f"the {name} range's trim does not rise with the code")
        for code, step in enumerate(steps):
            distance = abs(step / mean - 1)
            if worst is None or distance > worst[0]:
                worst = (distance, name, code)
    if worst is None:
        raise ValueError("no range to take a step from")
    return worst


def _pairs(model_outputs, transistor_outputs, names):
    if not names:
        raise ValueError("no point to compare")
    for name in names:
        for source, outputs in (("the model", model_outputs), ("the transistors", transistor_outputs)):
            if name not in outputs:
                raise ValueError(f"no output of {source} at {name}")
        yield name, model_outputs[name], transistor_outputs[name]


def worst_relative_error(model_outputs, transistor_outputs, names):
    """Largest disagreement of the model with the transistors over the named points, in percent of
    the transistors' output: (value, name)."""
    worst = None
    for name, model_output, transistor_output in _pairs(model_outputs, transistor_outputs, names):
        if not transistor_output > 0:
            raise ValueError(f"the transistors' output at {name} is {transistor_output:g} A")
        error = 100 * abs(model_output / transistor_output - 1)
        if worst is None or error > worst[0]:
            worst = (error, name)
    return worst


def worst_absolute_error(model_outputs, transistor_outputs, names):
    """Largest difference between the model and the transistors over the named points, in A: (value, name)."""
    worst = None
    for name, model_output, transistor_output in _pairs(model_outputs, transistor_outputs, names):
        error = abs(model_output - transistor_output)
        if worst is None or error > worst[0]:
            worst = (error, name)
    return worst


def settling_error(model_records, transistor_records):
    """Largest difference of the model's 1 % settling time from the transistors' over both steps, in
    percent of the transistors' time: (value, range, model's time, transistors' time)."""
    worst = None
    for name, setting in RANGES.items():
        times = {}
        for source, records in (("the model", model_records), ("the transistors", transistor_records)):
            if name not in records:
                raise ValueError(f"no {name} step record from {source}")
            times[source] = settling_time(*records[name], setting["step"][2])
        if not times["the transistors"] > 0:
            raise ValueError(f"the transistors' {name} step is within the band at once")
        error = 100 * abs(times["the model"] / times["the transistors"] - 1)
        if worst is None or error > worst[0]:
            worst = (error, name, times["the model"], times["the transistors"])
    return worst


def held_cases():
    """The model's held cases as (name, range, code, calibration, input), named as the fit deck prints them."""
    cases = [("compared", "low", NOMINAL, 0, COMPARED)]
    for name, setting in RANGES.items():
        cases.append((f"zero_{name}", name, NOMINAL, 0, 0.0))
        cases.append((f"cal_{name}", name, NOMINAL, 1, setting["trim_at"]))
        cases += [(f"run_{name}_{code}", name, code, 0, setting["trim_at"]) for code in range(1 << BITS)]
    return cases


def read_model_outputs(text, names):
    """The settled outputs that the model's testbench prints, each checked against its value five time
    constants earlier."""
    outputs = {}
    for name in names:
        values = {}
        for stage in ("early", "settled"):
            found = re.findall(rf"(?m)^{stage} {re.escape(name)} = (\S+)\s*$", text)
            if len(found) != 1:
                raise ValueError(f"the model's testbench printed {len(found)} {stage} values at {name}")
            try:
                values[stage] = float(found[0])
            except ValueError:
                raise ValueError(f"{stage} {name} = {found[0]} is not a number") from None
            if not math.isfinite(values[stage]):
                raise ValueError(f"{stage} {name} = {found[0]} is not finite")
        if abs(values["settled"] - values["early"]) > 1e-9 * abs(values["settled"]):
            raise ValueError(f"the model had not settled at {name} ({values['early']:g} A, then {values['settled']:g} A)")
        outputs[name] = values["settled"]
    return outputs


def read_record(path):
    record = read_table(path)
    if "time" not in record or "iout" not in record:
        raise ValueError(f"{path} lacks its time or output column")
    return record["time"], record["iout"]


def verilog_parameters(fitted, corner):
    """A macro holding the fitted parameter overrides of wacrssi_model."""
    items = []
    for name, range_fit in fitted.items():
        suffix = PARAMETER[name]
        items.append(f".GAIN_{suffix}({range_fit['gain']:.9e})")
        for bit, weight in enumerate(range_fit["weights"]):
            items.append(f".WEIGHT_{suffix}_{bit}({weight:.9e})")
        items.append(f".HALF_{suffix}({range_fit['half']:.9e})")
        items.append(f".OFFSET_{suffix}({range_fit['offset']:.9e})")
        items.append(f".TAU_{suffix}({range_fit['tau']:.9e})")
    body = ", \\\n    ".join(items)
    return f"// wacrssi_model parameters fitted at corner {corner}\n`define WACRSSI_MODEL_PARAMETERS \\\n    {body}\n"


def parameters_json(fitted, corner):
    table = {"corner": corner, "lsb": NOMINAL_STEP}
    for name, range_fit in fitted.items():
        table[name] = {
            "gain": range_fit["gain"],
            "weights_lsb": [weight / NOMINAL_STEP for weight in range_fit["weights"]],
            "half_lsb": range_fit["half"] / NOMINAL_STEP,
            "offset_a": range_fit["offset"],
            "tau_s": range_fit["tau"],
            "step_per_code": [100 * step for step in steps_per_code(range_fit["weights"])],
        }
    return table


def header(title, signoff_header, netlist, parameters):
    return "\n".join([
        title,
        f".include {signoff_header}",
        f".include {netlist}",
        f".include {TOP}",
        f".param {parameters} code={NOMINAL} cal=0 irefcal=0 cpd=2p",
        ".param ramp=0 tramp=10u adcnoise=1",
        f".include {FIXTURE}",
        "* a 1 Tohm shunt on every node lets each operating point converge; it draws under 4 pA",
        ".options rshunt=1e12",
    ])


def select_range(bit):
    return ["setplot const", f"let range_level = logic_level * {bit}", "alter vrange dc = $&range_level"]


def point(name, expression):
    return ["op", f"let {name} = {expression}", f"print {name}"]


def fit_deck(signoff_header, netlist):
    lines = [
        header("* model fit: dc sweeps and operating points of the channel", signoff_header, netlist, "iin=0 range=0"),
        "* the summing node is held at the adc level in calibration, so that the output reads as a current;",
        "* in run mode a switch holds the node at vdd, so the source is then left out by the resistor",
        "rsum xdut.sum sumhold 1e15",
        "vsum sumhold 0 {vout}",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10 reltol=1e-6",
        "* zero input",
    ] + point("zero_low", "-i(vadc)") + [
        "let level_now = v(vddd)",
        "set level_value = $&level_now",
        "setplot const",
        "let logic_level = $level_value",
    ]
    lines += select_range(RANGES["high"]["bit"]) + point("zero_high", "-i(vadc)")

    # the other points may not converge without a shunt on every node, which draws a few pA and
    # so is set only after the outputs at zero input; it moves the outputs at 500 nA by 2e-5 of themselves
    lines += ["option rshunt=1e12"]
    for name, setting in RANGES.items():
        start, stop, step = setting["sweep"]
        lines += [f"* {name} range"] + select_range(setting["bit"])
        lines += [f"dc ipd {start:.6g} {stop:.6g} {step:.6g}", "let iout = -i(vadc)", f"wrdata model_sweep_{name}.txt iout"]
        lines += [f"alter ipd dc = {setting['trim_at']:.6g}"]
        for code in CODES:
            lines += ["setplot const", apply_code(str(code))] + point(f"run_{name}_{code}", "-i(vadc)")
        lines += ["setplot const", apply_code(str(NOMINAL)), "alter vcal dc = $&logic_level", "alter rsum = 1"]
        lines += point(f"cal_{name}", "-i(vsum)") + ["alter rsum = 1e15", "alter vcal dc = 0"]
    lines += ["* the compared point"] + select_range(RANGES["low"]["bit"])
    lines += [f"alter ipd dc = {COMPARED:.6g}"] + point("compared", "-i(vadc)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def step_deck(signoff_header, netlist):
    low = RANGES["low"]
    start, final, at = low["step"]
    lines = [
        header("* model fit: photocurrent steps from 2 pF", signoff_header, netlist,
               f"iin={start:.6g} istep={final - start:.6g} tstep={at:.6g} range={low['bit']}"),
        "istep vdd pdanode pwl(0 0 {tstep} 0 {tstep+10n} {istep})",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save i(vadc)",
    ]
    for name, setting in RANGES.items():
        start, final, at = setting["step"]
        stop, step, largest = setting["record"]
        if setting is not low:
            lines += [f"alterparam iin = {start:.6g}", f"alterparam istep = {final - start:.6g}",
                      f"alterparam tstep = {at:.6g}", f"alterparam range = {setting['bit']}", "reset"]
        lines += [f"tran {step:.6g} {stop:.6g} 0 {largest:.6g}", "let iout = -i(vadc)", f"wrdata model_step_{name}.txt iout"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def held_module():
    return f"""module held_case #(
    parameter real CURRENT = 0.0,
    parameter bit HIGH = 1'b0,
    parameter bit [4:0] CODE = 5'd{NOMINAL},
    parameter bit CALIBRATING = 1'b0
);
  real iin = CURRENT;
  logic range = HIGH;
  logic [4:0] trim = CODE;
  logic cal = CALIBRATING;
  real iout;

  wacrssi_model #(`WACRSSI_MODEL_PARAMETERS, .TIME_STEP({HELD_TIME_STEP:.6e})) dut (.*);
endmodule
"""


def record_block(name, setting, start_ns):
    start, final, at = setting["step"]
    stop, spacing = setting["model_record"]
    return f"""
        // {name} range step
        record = $fopen("model_record_{name}.txt", "w");
        iin = {start:.6e};
        range = 1'b{setting['bit']};
        #({start_ns:.3f});
        $fdisplay(record, " time iout");
        for (index = 0; index <= {round(stop / spacing)}; index++) begin
          if (index == {round(at / spacing)}) iin = {final:.6e};
          $fdisplay(record, " %.9e %.12e", index * {spacing:.6e}, iout);
          #({1e9 * spacing:.3f});
        end
        $fclose(record);
"""


def model_testbench(fitted):
    slowest = max(range_fit["tau"] for range_fit in fitted.values())

    # inputs change and outputs are read half a step away from the model's updates, so that no
    # read races an update
    held_ns = 1e9 * HELD_TIME_STEP
    early_ns = held_ns * (math.ceil(SETTLED_TAUS * slowest / HELD_TIME_STEP) + 0.5)
    tail_ns = held_ns * math.ceil(5 * slowest / HELD_TIME_STEP)
    start_ns = 1e9 * TIME_STEP * math.ceil(STARTED_TAUS * slowest / TIME_STEP)

    instances, early, settled = [], [], []
    for name, range_name, code, calibrating, current in held_cases():
        instances.append(f"  held_case #(.CURRENT({current:.6e}), .HIGH(1'b{RANGES[range_name]['bit']}), "
                         f".CODE(5'd{code}), .CALIBRATING(1'b{calibrating})) {name} ();")
        early.append(f'        $display("early {name} = %.12e", {name}.iout);')
        settled.append(f'        $display("settled {name} = %.12e", {name}.iout);')
    steps = "".join(record_block(name, setting, start_ns) for name, setting in RANGES.items())
    newline = "\n"
    return f"""`timescale 1ns / 1ps
`include "model_parameters.svh"

{held_module()}
module model_tb;
  real iin;
  real iout;
  logic range;
  logic [4:0] trim;
  logic cal;
  integer record;
  integer index;

  wacrssi_model #(`WACRSSI_MODEL_PARAMETERS, .TIME_STEP({TIME_STEP:.6e})) dut (.*);

{newline.join(instances)}

  initial begin
    trim = 5'd{NOMINAL};
    cal = 1'b0;
    fork
      begin
        #({early_ns:.3f});
{newline.join(early)}
        #({tail_ns:.3f});
{newline.join(settled)}
      end
      begin
        #({0.5e9 * TIME_STEP:.3f});
{steps}      end
    join
    $finish;
  end
endmodule
"""


def simulate(folder, name, deck):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    if done.returncode != 0:
        raise RuntimeError(f"ngspice stopped with exit code {done.returncode}, see {log_path}")
    unsolved = unsolved_lines(text)
    if unsolved:
        raise RuntimeError(f"a point was not solved ({unsolved[0]}), see {log_path}")
    return log_path


def run_model(folder, fitted, corner):
    """The model's settled outputs at every held case and its records of both steps."""
    with open(os.path.join(folder, "model_parameters.svh"), "w") as handle:
        handle.write(verilog_parameters(fitted, corner))
    bench = os.path.join(folder, "model_tb.sv")
    with open(bench, "w") as handle:
        handle.write(model_testbench(fitted))
    for name in RANGES:
        path = os.path.join(folder, f"model_record_{name}.txt")
        if os.path.exists(path):
            os.unlink(path)

    compiled = os.path.join(folder, "model_tb.vvp")
    steps = [["iverilog", "-g2012", "-I", folder, "-o", compiled, MODEL, bench], ["vvp", "-n", compiled]]
    with open(os.path.join(folder, "model_tb.log"), "w") as log:
        for command in steps:
            done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            log.write(done.stdout)
            if done.returncode != 0:
                raise RuntimeError(f"{command[0]} stopped with exit code {done.returncode}: {done.stdout.strip()[-300:]}")

    outputs = read_model_outputs(done.stdout, [case[0] for case in held_cases()])
    records = {name: read_record(os.path.join(folder, f"model_record_{name}.txt")) for name in RANGES}
    return outputs, records


def fit(folder, fit_log):
    """The fitted parameters, the transistors' outputs that the fit deck printed and their step records."""
    names = [f"{kind}_{name}" for name in RANGES for kind in ("cal", "zero")]
    names += [f"run_{name}_{code}" for name in RANGES for code in CODES] + ["compared"]
    values = read_log_values(fit_log, names)
    fitted, records = {}, {}
    for name, setting in RANGES.items():
        sweep = read_table(os.path.join(folder, f"model_sweep_{name}.txt"))
        if "i-sweep" not in sweep or "iout" not in sweep:
            raise ValueError(f"the {name} sweep lacks its input or output column")
        gain = sweep_gain(sweep["i-sweep"], sweep["iout"], values[f"zero_{name}"])
        outputs = {code: values[f"run_{name}_{code}"] for code in CODES}
        records[name] = read_record(os.path.join(folder, f"model_step_{name}.txt"))
        fitted[name] = {
            "gain": gain,
            "weights": bit_weights(outputs),
            "half": half_weight(outputs[NOMINAL], values[f"cal_{name}"]),
            "offset": values[f"zero_{name}"],
            "tau": first_order_tau(*records[name], setting["step"][2]),
        }
    return fitted, values, records


def compare(model_outputs, model_records, transistor_outputs, transistor_records):
    """The model against the transistors, and its own trim steps."""
    missing = [case[0] for case in held_cases() if case[0] not in model_outputs]
    if missing or "compared" not in transistor_outputs:
        raise ValueError(f"no output at {missing[0] if missing else 'compared'} from {'the model' if missing else 'the transistors'}")
    if not transistor_outputs["compared"] > 0:
        raise ValueError(f"the transistors' output at {COMPARED:g} A is {transistor_outputs['compared']:g} A")
    return {
        "gain": 100 * abs(model_outputs["compared"] / transistor_outputs["compared"] - 1),
        "points": worst_relative_error(model_outputs, transistor_outputs, POINTS),
        "zero": worst_absolute_error(model_outputs, transistor_outputs, ZEROS),
        "settling": settling_error(model_records, transistor_records),
        "dnl": trim_dnl({name: [model_outputs[f"run_{name}_{code}"] for code in range(1 << BITS)] for name in RANGES}),
    }


def report(fitted, model_outputs, comparison):
    lines = []

    def figure(comment, name, value, digits=5):
        lines.append(f"# {comment}")
        lines.append(f"{name} = {value:.{digits}g}")

    figure("model against the transistors at 1 uA, low range, code 16, run mode", "gain_error_pct", comparison["gain"], 4)
    figure("model output over input at that point", "compared_gain_model", model_outputs["compared"] / COMPARED, 7)
    for name, range_fit in fitted.items():
        figure(f"model parameter, {name} range gain at code 16, fitted to the dc sweep without the 1 uA point",
               f"gain_{name}", range_fit["gain"], 7)
        for bit, weight in enumerate(range_fit["weights"]):
            figure(f"model parameter, {name} range bit {bit} weight in LSB of the nominal step", f"weight_{name}_b{bit}",
                   weight / NOMINAL_STEP, 5)
        figure(f"model parameter, {name} range half element in LSB of the nominal step", f"half_lsb_{name}",
               range_fit["half"] / NOMINAL_STEP, 4)
        figure(f"model parameter, {name} range output at zero input", f"offset_{name}_na", 1e9 * range_fit["offset"], 4)
        figure(f"model parameter, {name} range time constant, settling to 1 % as the transistors do", f"tau_{name}_us",
               1e6 * range_fit["tau"], 4)

    dnl, where, code = comparison["dnl"]
    figure(f"model, from its own outputs at all 32 codes in run mode at 500 nA and 25 uA: worst step from the mean "
           f"step ({where} range, code {code} to {code + 1})", "trim_dnl_lsb", dnl, 4)
    error, where = comparison["points"]
    figure(f"model against the transistors in percent of theirs, worst of run mode at codes 16, 0, 17, 18, 20 and 24 "
           f"and calibration at code 16, both ranges at 500 nA and 25 uA ({where})", "model_point_error_pct", error, 4)
    error, where = comparison["zero"]
    figure(f"model against the transistors at zero input, worst of both ranges ({where})", "model_zero_error_na",
           1e9 * error, 4)
    error, where, model_time, transistor_time = comparison["settling"]
    figure(f"model against the transistors, 1 % settling time of both steps in percent of theirs ({where} range: "
           f"{1e6 * model_time:.4g} us against {1e6 * transistor_time:.4g} us)", "model_settle_error_pct", error, 4)
    return "\n".join(lines)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    signoff_header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        fit_log = simulate(folder, "model_fit", fit_deck(signoff_header, netlist))
        simulate(folder, "model_step", step_deck(signoff_header, netlist))
        fitted, transistor_outputs, transistor_records = fit(folder, fit_log)
        model_outputs, model_records = run_model(folder, fitted, corner)
        comparison = compare(model_outputs, model_records, transistor_outputs, transistor_records)
    except (RuntimeError, ValueError) as error:
        sys.exit(str(error))

    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump(parameters_json(fitted, corner), handle, indent=2)
        handle.write("\n")
    print(report(fitted, model_outputs, comparison))


if __name__ == "__main__":
    main()
