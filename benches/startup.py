"""Settling of both output common modes after the supply ramp."""
import os
import sys

from usvar import startup

# wrdata columns: time, cm1, time, cm2; sampled at the end of every phase
record = os.path.join(os.environ["SIGNOFF_DIR"], "cm.txt")
sys.exit(startup.main([record, "--columns", "1", "3", "--period", "0.5e-6", "--offset", "0.49e-6"]))
