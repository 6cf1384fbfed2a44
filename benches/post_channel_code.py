import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import code_miss, read_log_values

values = read_log_values(os.path.join(os.environ["SIGNOFF_DIR"], "run.log"), ["range_switch", "code_low", "case"])
if not 100e-6 < values["range_switch"] < 150e-6:
    sys.exit(f"the low range's search ended at {values['range_switch'] * 1e6:.4g} us, not in the expected window")

print(f"code_miss = {code_miss(values['code_low'], values['case'])}")
