"""Stimulus levels and the held points, then the headroom table of every device of both OTAs."""
import os
import sys

from usvar.measure import oppoint, records, stimulus

folder = os.environ["SIGNOFF_DIR"]
status = stimulus.main([os.path.join(folder, "levels.txt")])
if status:
    sys.exit(status)
status = oppoint.main([os.path.join(folder, "devices.txt"), "--held", os.path.join(folder, "figures.txt"),
                       "--markdown", os.path.join(folder, "table.md"),
                       "--peaks", os.path.join(folder, "peaks.txt"), "--swings", os.path.join(folder, "swings.txt")])
sys.exit(records.finish(folder, status))
