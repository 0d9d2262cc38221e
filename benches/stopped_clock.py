"""Clocks stopped: the state they leave and the restart, after the stimulus check.

The stop and restart times, the least drift and the restart's bound come from the
Makefile, which also writes the fixture copy that stops the clocks.
"""
import os
import sys

from usvar.measure import records, stimulus, stopped_clock

folder = os.environ["SIGNOFF_DIR"]
if stimulus.main([os.path.join(folder, "levels.txt"), "--nodes", "vdd", "vcmi"]):
    sys.exit(2)

status = stopped_clock.main([os.path.join(folder, "states.txt"), *sys.argv[1:]])
sys.exit(records.finish(folder, status))
