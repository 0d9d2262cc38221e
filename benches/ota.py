"""Stimulus levels, then the worst gain and margins of both OTAs and their gain at the swing peaks."""
import os
import sys

from usvar.measure import loopgain, peakgain, records, stimulus

folder = os.environ["SIGNOFF_DIR"]
status = stimulus.main([os.path.join(folder, "levels.txt")])
if status:
    sys.exit(status)
figures = os.path.join(folder, "figures.txt")
status = loopgain.main([figures]) or peakgain.main([figures])
sys.exit(records.finish(folder, status))
