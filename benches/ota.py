"""Stimulus levels, then the worst gain and margins of both OTAs."""
import os
import sys

from usvar import loopgain, records, stimulus

folder = os.environ["SIGNOFF_DIR"]
status = stimulus.main([os.path.join(folder, "levels.txt")])
if status:
    sys.exit(status)
status = loopgain.main([os.path.join(folder, "figures.txt")])
sys.exit(records.finish(folder, status))
