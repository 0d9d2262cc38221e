"""Settling of both output common modes after the supply ramp, after the stimulus check."""
import os
import sys

from usvar import records, startup, stimulus

folder = os.environ["SIGNOFF_DIR"]
if stimulus.main([os.path.join(folder, "levels.txt")]):
    sys.exit(2)

# wrdata columns: time, cm1, time, cm2; sampled at the end of every phase
status = startup.main([os.path.join(folder, "cm.txt"), "--columns", "1", "3",
                       "--period", "0.5e-6", "--offset", "0.49e-6"])
cpu = os.path.join(folder, "cpu.txt")
if status == 0 and os.path.exists(cpu):
    records.print_figures({"cpu_s": records.analysis_seconds(cpu)})
sys.exit(status)
