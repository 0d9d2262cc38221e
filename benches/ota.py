"""Worst gain and margins of both OTAs, after the operating-point check."""
import os
import sys

from usvar import loopgain

sys.exit(loopgain.main([os.path.join(os.environ["SIGNOFF_DIR"], "figures.txt")]))
