"""Supply current and power of each block, after the stimulus checks."""
import os
import sys

from usvar import power, records, stimulus

folder = os.environ["SIGNOFF_DIR"]
if stimulus.main([os.path.join(folder, "levels.txt")]):
    sys.exit(2)

status = power.main([os.path.join(folder, "currents.txt"), os.path.join(folder, "levels.txt"), *sys.argv[1:]])
cpu = os.path.join(folder, "cpu.txt")
if status == 0 and os.path.exists(cpu):
    records.print_figures({"cpu_s": records.analysis_seconds(cpu)})
sys.exit(status)
