"""Recovery from a burst that overloads the biquad, and its ring-down after it, after the stimulus checks."""
import argparse
import os
import sys

from usvar.measure import drive, overload, records, stimulus, summing

parser = argparse.ArgumentParser()
parser.add_argument("--stop", default="120.6e-6", help="end of the fitted record in s")
parser.add_argument("--rail", choices=["top", "bottom"], help="also time the latched start from this rail")
parser.add_argument("--steady", help="no burst: a sine at this level in mVpp")
parser.add_argument("--kick", default="1", help="with --steady, how much larger the sine's first period is")
args = parser.parse_args()

folder = os.environ["SIGNOFF_DIR"]
if stimulus.main([os.path.join(folder, "levels.txt")]):
    sys.exit(2)

# input sampled at the end of phase 1, as branch b samples it
shape = ["--mvpp", args.steady, "--kick", args.kick] if args.steady else ["--mvpp", "2000", "--periods", "3"]
if drive.main([os.path.join(folder, "vin.txt"), "--freq", "36600", *shape,
               "--start", "0", "--stop", args.stop, "--period", "1e-6", "--offset", "0.49e-6"]):
    sys.exit(2)

# summing nodes at the fit's first sample
start_check = [os.path.join(folder, "summing.txt"), "--at", "91.49e-6"]

# With no burst, only the tracks that the recovery criterion reads are measured.
if args.steady:
    if summing.main(start_check):
        sys.exit(2)
    status = overload.linearity_main([os.path.join(folder, "recovery.txt"), "--fit-start", "90.667e-6",
                                      "--stop", args.stop])
    sys.exit(records.finish(folder, status))

# A railed start is timed first and held to the datasheet's 20 us, and the burst after it is
# measured either way, so that both stand in the record.
railed = 0
if args.rail:
    railed = overload.rail_main([os.path.join(folder, "rail.txt"), "--rail", args.rail, "--stop", args.stop,
                                 "--bound-us", "20"])
if summing.main(start_check):
    sys.exit(2)

# The ring-down is fitted from the recovery bound on (8.7 us after the burst's end at 81.967 us).
# Its 30 samples give f0 and Q as the 56 of a 147 us record did (make overload-length).
status = overload.main([os.path.join(folder, "recovery.txt"), "--burst-end", "81.967e-6",
                        "--fit-start", "90.667e-6", "--stop", args.stop])
sys.exit(records.finish(folder, status or railed))
