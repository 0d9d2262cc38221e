"""Settling of the output and summing-node common modes after the supply ramp, after the stimulus check."""
import os
import sys

from usvar.measure import records, startup, stimulus

folder = os.environ["SIGNOFF_DIR"]

# VCMO is not checked here. The biquad pulls it through the 10 kohm divider while its
# common modes settle (to 0.554 V from 5 to 10 us at typical), and a common mode stuck
# at a rail would turn a miss into an error.
if stimulus.main([os.path.join(folder, "levels.txt"), "--nodes", "vdd", "vcmi"]):
    sys.exit(2)

# wrdata columns: time, cm1, time, cm2, time, cmx1, time, cmx2; sampled at the end of every
# phase. Each OTA draws about 150 uA at every corner, and two thirds of that is the floor, as
# in the psr bench. The fold nodes and boosters are read over the last ten periods.
status = startup.main([os.path.join(folder, "cm.txt"), "--columns", "1", "3", "--summing", "5", "7",
                       "--period", "0.5e-6", "--offset", "0.49e-6",
                       "--currents", os.path.join(folder, "currents.txt"), "--floor-ua", "100",
                       "--nodes", os.path.join(folder, "nodes.txt"), "--tail", "10e-6"])
sys.exit(records.finish(folder, status))
