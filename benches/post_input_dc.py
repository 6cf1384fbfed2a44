import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import best_fit, check_solved, nonlinearity_pct, read_table

OUTPUT_DRAIN = "v(xtop.dout)"
UNIT_DRAIN = "v(xtop.xcore.xmirror.ud0)"


def drain_match_mv(*tables):
    """Largest distance between the output device's drain and unit 0's drain over every point, in mV."""
    worst = None
    for table in tables:
        try:
            output, unit = table[OUTPUT_DRAIN], table[UNIT_DRAIN]
        except KeyError as error:
            raise ValueError(f"the sweep holds no {error.args[0]}") from None
        if not output or len(output) != len(unit):
            raise ValueError("the drain records are empty or of unequal length")
        distance = max(abs(a - b) for a, b in zip(output, unit))
        worst = distance if worst is None else max(worst, distance)
    if worst is None:
        raise ValueError("no sweep to judge")
    return 1e3 * worst


def main():
    folder = os.environ["SIGNOFF_DIR"]
    try:
        check_solved(os.path.join(folder, "run.log"))
        low = read_table(os.path.join(folder, "input_dc_low.txt"))
        high = read_table(os.path.join(folder, "input_dc_high.txt"))
        match = drain_match_mv(low, high)
    except ValueError as error:
        sys.exit(str(error))

    node = low["v(in)"] + high["v(in)"]
    print(f"input_shift_mv = {1e3 * (max(node) - min(node)):.4g}")
    print(f"nonlinearity_low_pct = {nonlinearity_pct(low['iin'], low['iout']):.4g}")
    print(f"nonlinearity_high_pct = {nonlinearity_pct(high['iin'], high['iout']):.4g}")
    print(f"slope_low = {best_fit(low['iin'], low['iout'])[0]:.6g}")
    print(f"slope_high = {50 * best_fit(high['iin'], high['iout'])[0]:.6g}")
    print(f"drain_match_mv = {match:.4g}")


if __name__ == "__main__":
    main()
