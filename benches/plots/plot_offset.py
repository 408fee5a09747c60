#!/usr/bin/python3
# Offset histogram
# Generates doc/abewake_offset.png from the 30-sample offset run of signoff/abewake.toml.
import numpy as np

import datasheet as ds

RUN = "signoff sim signoff/abewake.toml offset --corner tt"
SAMPLES = 30

folders = ds.sample_folders("abewake", "offset", "tt")
if len(folders) != SAMPLES:
    ds.fail(f"found {len(folders)} offset samples at tt, not {SAMPLES}")
offsets = np.array([ds.figure(folder, "vos_mv") for folder in folders])
mean = offsets.mean()
sigma = offsets.std(ddof=1)
bound = abs(mean) + 3 * sigma
print(f"plot_offset: {SAMPLES} samples, mean {mean:.3f} mV, sigma {sigma:.3f} mV, abs(mean) + 3 sigma {bound:.2f} mV")

figure, axes = ds.new_figure()
axes.hist(offsets, bins=np.arange(-8, 8.5, 1.0), color=ds.COLOURS["tt"], edgecolor="white")
axes.axvline(mean, color="black", linewidth=1)
for limit in (-10, 10):
    axes.axvline(limit, color="#d62728", linestyle="--", linewidth=0.8)
axes.set_xlim(-11, 11)
axes.set_xlabel("offset, OUT - VIN at 0.9 V (mV)")
axes.set_ylabel("samples")
axes.text(0.02, 0.97, f"{SAMPLES} fixed-seed samples\nmean {mean:.2f} mV\nsigma {sigma:.2f} mV\n"
          f"abs(mean) + 3 sigma {bound:.2f} mV\nlimit 10 mV (dashed)",
          transform=axes.transAxes, ha="left", va="top", fontsize=8,
          bbox={"facecolor": "white", "edgecolor": "#999999"})

ds.finish(figure, f"Input offset over mismatch, follower at 0.9 V, {ds.sources(folders)}, tt",
          RUN, "doc/abewake_offset.png")
