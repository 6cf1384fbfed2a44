import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import best_fit, check_solved, nonlinearity_pct, read_table

folder = os.environ["SIGNOFF_DIR"]
try:
    check_solved(os.path.join(folder, "run.log"))
except ValueError as error:
    sys.exit(str(error))
low = read_table(os.path.join(folder, "input_dc_low.txt"))
high = read_table(os.path.join(folder, "input_dc_high.txt"))

node = low["v(in)"] + high["v(in)"]
print(f"input_shift_mv = {1e3 * (max(node) - min(node)):.4g}")
print(f"nonlinearity_low_pct = {nonlinearity_pct(low['iin'], low['iout']):.4g}")
print(f"nonlinearity_high_pct = {nonlinearity_pct(high['iin'], high['iout']):.4g}")
print(f"slope_low = {best_fit(low['iin'], low['iout'])[0]:.6g}")
print(f"slope_high = {50 * best_fit(high['iin'], high['iout'])[0]:.6g}")
