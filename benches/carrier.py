"""THD and level of V1 at f0, fitted with the decaying natural mode, after the stimulus checks."""
import os
import sys

from usvar import drive, records, stimulus, tones

folder = os.environ["SIGNOFF_DIR"]
if stimulus.main([os.path.join(folder, "levels.txt")]):
    sys.exit(2)

# input sampled at the end of phase 1, as branch b samples it
if drive.main([os.path.join(folder, "vin.txt"), "--freq", "36600", "--mvpp", "540", "--kick", "3.71",
               "--start", "0", "--stop", "115.6e-6", "--period", "1e-6", "--offset", "0.49e-6"]):
    sys.exit(2)

status = tones.main([os.path.join(folder, "v1.txt"), "--freq", "36600", "--input-mvpp", "540",
                     "--start", "28e-6", "--stop", "115.6e-6", "--period", "1e-6", "--offset", "0.49e-6",
                     *sys.argv[1:]])
cpu = os.path.join(folder, "cpu.txt")
if status == 0 and os.path.exists(cpu):
    records.print_figures({"cpu_s": records.analysis_seconds(cpu)})
sys.exit(status)
