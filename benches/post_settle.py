import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import read_final, read_table, settling_time

STEP = 5e-6
DARK = 200e-6

BENCHES = {
    "settle": (("settle_low_us", "settle_low.txt", STEP),
               ("settle_high_us", "settle_high.txt", STEP)),
    "recovery": (("settle_range_change_us", "settle_range.txt", STEP),
                 ("recovery_dark_100u_us", "settle_dark_100u.txt", STEP + DARK)),
    "recovery_low": (("recovery_dark_50n_us", "settle_dark_50n.txt", STEP + DARK),),
}

if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
    sys.exit(f"usage: post_settle.py {'|'.join(BENCHES)}")
folder = os.environ["SIGNOFF_DIR"]
for name, file, step in BENCHES[sys.argv[1]]:
    try:
        table = read_table(os.path.join(folder, file))
        final = read_final(os.path.join(folder, file.replace(".txt", "_final.txt")))
        settled = settling_time(table["time"], table["iout"], step, final=final)
    except ValueError as error:
        sys.exit(f"{name}: {error}")
    print(f"{name} = {1e6 * settled:.4g}")
