"""Spur of V1 at f0 against 20 mVpp of supply ripple, fitted with the decaying natural mode."""
import os
import sys

from usvar import records, stimulus, tones

folder = os.environ["SIGNOFF_DIR"]
if stimulus.main([os.path.join(folder, "levels.txt")]):
    sys.exit(2)

# V1 once a period at the end of phase 1, from the end of the first ripple period. A spur
# under 0.01 mVpp, half of the stretch row's 0.02 mVpp, only has to be shown that small, so
# its standard error is held against that floor and not against the spur itself.
status = tones.main([os.path.join(folder, "v1.txt"), "--freq", "36600", "--ripple-mvpp", "20", "--harmonics", "3",
                     "--start", "29e-6", "--stop", "99.6e-6", "--period", "1e-6", "--offset", "0.49e-6",
                     "--floor-mvpp", "0.01", *sys.argv[1:]])
cpu = os.path.join(folder, "cpu.txt")
if status == 0 and os.path.exists(cpu):
    records.print_figures({"cpu_s": records.analysis_seconds(cpu)})
sys.exit(status)
