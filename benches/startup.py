"""Settling of both output common modes after the supply ramp, after the stimulus check."""
import os
import sys

from usvar.measure import records, startup, stimulus

folder = os.environ["SIGNOFF_DIR"]

# VCMO is not checked here. The biquad pulls it through the 10 kohm divider while its
# common modes settle (to 0.554 V from 5 to 10 us at typical), and a common mode stuck
# at a rail would turn a miss into an error.
if stimulus.main([os.path.join(folder, "levels.txt"), "--nodes", "vdd", "vcmi"]):
    sys.exit(2)

# wrdata columns: time, cm1, time, cm2; sampled at the end of every phase
status = startup.main([os.path.join(folder, "cm.txt"), "--columns", "1", "3",
                       "--period", "0.5e-6", "--offset", "0.49e-6"])
sys.exit(records.finish(folder, status))
