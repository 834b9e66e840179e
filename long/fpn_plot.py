# Column offsets before and after calibration, from the CSV that long/fpn.tcl writes.
import csv
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

source, picture = sys.argv[1], sys.argv[2]
with open(source) as handle:
    rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
if len(rows) < 2:
    sys.exit(f"{source}: fewer than two columns")

seeds = [int(row["seed"]) for row in rows]
figure, axes = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
for axis, junction, title in zip(axes, ("n", "p"), ("n-well/p-substrate", "p+/n-well")):
    for name, label, style in (
        ("untrimmed", "before calibration", "o"),
        ("own_offset", "column without its DAC", "^"),
        ("residual", "after calibration", "s"),
    ):
        values = [float(row[f"{name}_{junction}_mv"]) for row in rows]
        sigma = statistics.stdev(values)
        axis.plot(seeds, values, style, markersize=3, label=f"{label}, sigma {sigma:.3f} mV")
    axis.set_title(f"{title} junction")
    axis.set_ylabel("column offset (mV)")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=8)
axes[1].set_xlabel("column (mismatch seed)")
figure.suptitle("Model column offsets at tt, parameters from the extracted core")
figure.tight_layout()
figure.savefig(picture, dpi=110)
