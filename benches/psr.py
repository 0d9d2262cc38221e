"""Spur of V1 at f0 against 20 mVpp of supply ripple."""
import os
import sys

from usvar import spectrum

record = os.path.join(os.environ["SIGNOFF_DIR"], "v1.txt")
sys.exit(spectrum.main([record, "--freq", "36600", "--ripple-mvpp", "20",
                        "--start", "120e-6", "--stop", "393.3e-6",
                        "--period", "1e-6", "--offset", "0.49e-6"]))
