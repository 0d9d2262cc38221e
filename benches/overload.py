"""Recovery from a burst that overloads the biquad, and its ring-down after it, after the stimulus checks."""
import os
import sys

from usvar import drive, overload, records, stimulus

folder = os.environ["SIGNOFF_DIR"]
if stimulus.main([os.path.join(folder, "levels.txt")]):
    sys.exit(2)

# input sampled at the end of phase 1, as branch b samples it
if drive.main([os.path.join(folder, "vin.txt"), "--freq", "36600", "--mvpp", "2000", "--periods", "2",
               "--start", "0", "--stop", "118.6e-6", "--period", "1e-6", "--offset", "0.49e-6"]):
    sys.exit(2)

# The ring-down is fitted from the recovery bound on (8.7 us after the burst's end at 54.645 us).
status = overload.main([os.path.join(folder, "recovery.txt"), "--burst-end", "54.645e-6",
                        "--fit-start", "63.345e-6", "--stop", "118.6e-6"])
sys.exit(records.finish(folder, status))
