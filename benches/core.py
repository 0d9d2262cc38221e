"""Stimulus levels, then the core's margin once its held operating point is checked."""
import os
import sys

from usvar.measure import core, records, stimulus

folder = os.environ["SIGNOFF_DIR"]
status = stimulus.main([os.path.join(folder, "levels.txt")])
if status:
    sys.exit(status)
status = core.main([os.path.join(folder, "figures.txt")])
sys.exit(records.finish(folder, status))
