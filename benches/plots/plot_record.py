#!/usr/bin/python3
# Model record plot
# Generates doc/abewake_record.png from the CSVs that make model-record leaves in build/model_record/.
import os

import numpy as np

import datasheet as ds

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RUN = "make model-record (model/record.py, 10 s ECG record, 500 wake-ups a second, model)"

figure, axes = ds.new_figure()

# read each corner's sampled error against the delay after release
for corner in CORNERS:
    path = os.path.join("build", "model_record", f"{corner}.csv")
    if not os.path.isfile(path):
        ds.fail(f"no {path}; run make model-record")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        ds.fail(f"{path} holds no usable record")
    axes.semilogy(data[:, 0], data[:, 1], marker="o", color=ds.COLOURS[corner], label=corner)
    print(f"plot_record: {corner} " + ", ".join(f"{delay:g} us {error:.3g} mV" for delay, error in data[:, :2]))

axes.axhline(1.0, color="black", linestyle="--", linewidth=0.8)
axes.set_xlabel("delay from release to sample (us)")
axes.set_ylabel("largest sampled error, OUT - VIN (mV)")
axes.legend(title="corner")

ds.finish(figure, "Sampled error of a duty-cycled ECG record against the delay after release, model, five corners",
          RUN, "doc/abewake_record.png")
