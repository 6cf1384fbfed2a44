import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import check_solved, read_columns, read_log_values, settling_time

LOW_SHARE = 0.05
TOLERANCE = 0.01


def time_to_low(t, line, supply, t_event, share=LOW_SHARE):
    """Time from t_event until the line stays under share of the supply to the end of the record."""
    if not len(t) == len(line) == len(supply) or len(t) < 2:
        raise ValueError("a record needs two or more points, as many of each column")
    if any(later < earlier for earlier, later in zip(t, t[1:])):
        raise ValueError("time does not increase")
    if not t[0] <= t_event < t[-1]:
        raise ValueError(f"the event at {t_event} lies outside the record")

    # the line must be high when the event comes, or a time of zero would pass a bench that never set it
    at_event = min(range(len(t)), key=lambda index: abs(t[index] - t_event))
    if line[at_event] <= share * supply[at_event]:
        raise ValueError("the line is already low when the event comes")
    if line[-1] > share * supply[-1]:
        raise ValueError("the line is still high at the end of the record")

    last_high = t_event
    for time, value, rail in zip(t, line, supply):
        if time >= t_event and value > share * rail:
            last_high = time
    return last_high - t_event


def time_to_return(t, output, t_event, reference, tolerance=TOLERANCE):
    """Time from t_event until the output stays within tolerance of the reference, which it must leave first."""
    if not len(t) == len(output) or len(t) < 2:
        raise ValueError("a record needs two or more points, as many times as values")
    if not t[0] <= t_event < t[-1]:
        raise ValueError(f"the event at {t_event} lies outside the record")
    at_event = min(range(len(t)), key=lambda index: abs(t[index] - t_event))
    if abs(output[at_event] - reference) <= tolerance * abs(reference):
        raise ValueError("the output already sits at the reference when the event comes")
    return settling_time(t, output, t_event, tolerance, final=reference)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    try:
        check_solved(os.path.join(folder, "run.log"))
        values = read_log_values(os.path.join(folder, "run.log"), ["drop_us", "output_reference_ua"])
        columns = read_columns(os.path.join(folder, "logic_loss.txt"))
        if len(columns) != 6:
            raise ValueError(f"logic_loss.txt holds {len(columns)} columns, expected time and value of output, cal_h and vdd")
        t, output, cal_h, supply = columns[0], columns[1], columns[3], columns[5]
        t_drop = 1e-6 * values["drop_us"]
        cal_low = time_to_low(t, cal_h, supply, t_drop)
        out_back = time_to_return(t, output, t_drop, 1e-6 * values["output_reference_ua"])
    except (KeyError, ValueError) as error:
        sys.exit(f"logic_loss: {error}")
    print(f"cal_low_us = {1e6 * cal_low:.4g}")
    print(f"out_back_us = {1e6 * out_back:.4g}")


if __name__ == "__main__":
    main()
