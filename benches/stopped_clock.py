"""Clocks stopped for 200 us: the state they leave and the restart, after the stimulus check."""
import os
import sys

from usvar.measure import records, stimulus, stopped_clock

folder = os.environ["SIGNOFF_DIR"]
if stimulus.main([os.path.join(folder, "levels.txt"), "--nodes", "vdd", "vcmi"]):
    sys.exit(2)

status = stopped_clock.main([os.path.join(folder, "states.txt"), "--stop", "40e-6", "--restart", "240e-6"])
sys.exit(records.finish(folder, status))
