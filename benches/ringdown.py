"""Ring-down fit of V1 for f0 and Q, after the stimulus checks."""
import argparse
import os
import sys

from usvar.measure import drive, records, ringdown, stimulus, summing

parser = argparse.ArgumentParser()
parser.add_argument("--stop", default="43.6e-6", help="end of the fitted record in s")
args = parser.parse_args()

folder = os.environ["SIGNOFF_DIR"]
if stimulus.main([os.path.join(folder, "levels.txt")]):
    sys.exit(2)

# input sampled at the end of phase 1, as branch b samples it
if drive.main([os.path.join(folder, "vin.txt"), "--freq", "36600", "--mvpp", "2000", "--periods", "0.5",
               "--start", "0", "--stop", args.stop, "--period", "1e-6", "--offset", "0.49e-6"]):
    sys.exit(2)

# summing nodes at the fit's first sample
if summing.main([os.path.join(folder, "summing.txt"), "--at", "14.49e-6"]):
    sys.exit(2)

# V1 once a period, at the end of phase 1 where it is held
status = ringdown.main([os.path.join(folder, "v1.txt"), "--start", "14e-6", "--stop", args.stop,
                        "--period", "1e-6", "--offset", "0.49e-6"])
sys.exit(records.finish(folder, status))
