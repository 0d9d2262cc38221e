"""Stimulus levels, then the drivers' figures."""
import os
import sys

from usvar.measure import driver, records, stimulus

folder = os.environ["SIGNOFF_DIR"]
if stimulus.main([os.path.join(folder, "levels.txt")]):
    sys.exit(2)
status = driver.main([os.path.join(folder, "figures.txt")])
sys.exit(records.finish(folder, status))
