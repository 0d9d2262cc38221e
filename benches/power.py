"""Supply current and power of each block, after the stimulus checks."""
import os
import sys

from usvar.measure import power, records, stimulus

folder = os.environ["SIGNOFF_DIR"]
if stimulus.main([os.path.join(folder, "levels.txt")]):
    sys.exit(2)

status = power.main([os.path.join(folder, "currents.txt"), os.path.join(folder, "levels.txt"), *sys.argv[1:]])
sys.exit(records.finish(folder, status))
