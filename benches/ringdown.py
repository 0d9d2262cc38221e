"""Ring-down fit of V1 for f0 and Q."""
import os
import sys

from usvar import ringdown

# V1 once a period, at the end of phase 1 where it is held
record = os.path.join(os.environ["SIGNOFF_DIR"], "v1.txt")
sys.exit(ringdown.main([record, "--start", "115e-6", "--stop", "261e-6", "--period", "1e-6", "--offset", "0.49e-6"]))
