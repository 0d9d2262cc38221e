"""Ring-down fit of V1 for f0 and Q, after the stimulus checks."""
import os
import sys

from usvar.measure import drive, records, ringdown, stimulus

folder = os.environ["SIGNOFF_DIR"]
if stimulus.main([os.path.join(folder, "levels.txt")]):
    sys.exit(2)

# input sampled at the end of phase 1, as branch b samples it
if drive.main([os.path.join(folder, "vin.txt"), "--freq", "36600", "--mvpp", "2000", "--periods", "0.5",
               "--start", "0", "--stop", "69.6e-6", "--period", "1e-6", "--offset", "0.49e-6"]):
    sys.exit(2)

# V1 once a period, at the end of phase 1 where it is held
status = ringdown.main([os.path.join(folder, "v1.txt"), "--start", "14e-6", "--stop", "69.6e-6",
                        "--period", "1e-6", "--offset", "0.49e-6", *sys.argv[1:]])
sys.exit(records.finish(folder, status))
