import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import check_solved

# a figure from a point that fell back to a transient op is refused
try:
    check_solved(os.path.join(os.environ["SIGNOFF_DIR"], "run.log"))
except ValueError as error:
    sys.exit(str(error))
