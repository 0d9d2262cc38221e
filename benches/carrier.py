"""THD and level of V1 and V2 at f0, each fitted with the decaying natural mode, after the stimulus checks."""
import argparse
import os
import sys

from usvar.measure import drive, records, settling, stimulus, summing, tones

parser = argparse.ArgumentParser()
parser.add_argument("--stop", default="63.99e-6", help="end of the fitted record in s")
args = parser.parse_args()

folder = os.environ["SIGNOFF_DIR"]
if stimulus.main([os.path.join(folder, "levels.txt")]):
    sys.exit(2)

# input sampled at the end of phase 1, as branch b samples it
if drive.main([os.path.join(folder, "vin.txt"), "--freq", "36600", "--mvpp", "540", "--kick", "3.71",
               "--start", "0", "--stop", args.stop, "--period", "1e-6", "--offset", "0.49e-6"]):
    sys.exit(2)

# summing nodes at the fit's first sample
if summing.main([os.path.join(folder, "summing.txt"), "--at", "28.49e-6"]):
    sys.exit(2)

# The record holds 1.3 periods of f0 after the kick, which the known frequency and the
# mode's decay over 36 us (to 0.66) are enough to fit.
window = ["--freq", "36600", "--start", "28e-6", "--stop", args.stop, "--period", "1e-6", "--min-periods", "1.3"]

# V1 at the end of phase 1, while integrator 1 holds it, and V2 at the end of phase 2. V1's
# level is fitted again at the end of phase 2, where it is valid. At the end of phase 1,
# after integrator 2 has drawn its charge from V1, the misfit was 13 uV against 1.6 uV at
# ss, 1.08 V, 85 C, and the level's standard error eight times larger.
status = tones.main([os.path.join(folder, "v1.txt"), "--input-mvpp", "540", "--offset", "0.49e-6",
                     "--level-offset", "0.99e-6", *window])
status = tones.main([os.path.join(folder, "v2.txt"), "--label", "v2", "--offset", "0.99e-6", *window]) or status
if status:
    sys.exit(status)

# booster cut-off in every phase and the settling of each output at the end of its update
if settling.main([os.path.join(folder, "settling.txt"), "--start", "28e-6", "--stop", args.stop]):
    sys.exit(2)
sys.exit(records.finish(folder, 0))
