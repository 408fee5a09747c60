#!/usr/bin/python3
# Output noise plot
# Generates doc/abewake_noise.png from the plot_noise run of benches/plots.toml.
import math
import os
import re

import datasheet as ds

RUN = "signoff sim benches/plots.toml plot_noise --corner tt --samples 0"

folder = ds.run_folder("plots", "plot_noise", "tt")
data = ds.columns(folder, "noise_density.dat")
frequency, density = data[:, 0], data[:, 1]
band_ecg = ds.figure(folder, "out_noise_ecg_uv")
band_1m = ds.figure(folder, "out_noise_1m_uv")
band_all = ds.figure(folder, "out_noise_total_uv")

# sum the integrated shares of the sources, 0.1 Hz to 100 MHz
shares = {"res_high_po": 0.0, "transistors": 0.0, "bench resistors": 0.0}
share_line = re.compile(r"^onoise_total_?(\S+)\s*=\s*([-+0-9.eE]+)$")
with open(os.path.join(folder, "noise_sources.txt")) as listing:
    for line in listing:
        match = share_line.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if re.fullmatch(r"r\.xdut\..*\.(rbody|rhead)", name):
            shares["res_high_po"] += value ** 2
        elif re.fullmatch(r"\.m\.xdut\..*\.msky130_fd_pr__\w+", name):
            shares["transistors"] += value ** 2
        elif re.fullmatch(r"r[a-z0-9]+", name):
            shares["bench resistors"] += value ** 2
shares = {key: math.sqrt(value) * 1e6 for key, value in shares.items()}

# every kind of source must make noise
for key in ("res_high_po", "transistors"):
    if not shares[key] > 0:
        ds.fail(f"the {key} make no noise in {folder}/noise_sources.txt")
print("plot_noise: integrated shares " + ", ".join(f"{key} {value:.1f} uV" for key, value in shares.items()))

figure, axes = ds.new_figure()
axes.loglog(frequency, density * 1e9, color=ds.COLOURS["tt"])
axes.axvspan(0.5, 150, color="#2ca02c", alpha=0.1)
axes.set_xlabel("frequency (Hz)")
axes.set_ylabel("output noise density (nV/sqrt(Hz))")
text = (f"integrated at OUT:\n"
        f"0.5 Hz to 150 Hz (shaded): {band_ecg:.1f} uV rms\n"
        f"1 Hz to 1 MHz: {band_1m:.1f} uV rms\n"
        f"0.1 Hz to 100 MHz: {band_all:.0f} uV rms\n"
        f"of which res_high_po {shares['res_high_po']:.1f} uV,\n"
        f"transistors {shares['transistors']:.0f} uV, bench resistors {shares['bench resistors']:.1f} uV")
axes.text(0.98, 0.97, text, transform=axes.transAxes, ha="right", va="top", fontsize=8,
          bbox={"facecolor": "white", "edgecolor": "#999999"})
print(f"plot_noise: {band_ecg:.2f} uV in 0.5 Hz to 150 Hz, {band_1m:.2f} uV in 1 Hz to 1 MHz, "
      f"{band_all:.1f} uV in 0.1 Hz to 100 MHz")

ds.finish(figure, f"Follower output noise, estimate from .noise of the active phase (no periodic noise analysis), {ds.source(folder)}, tt",
          RUN, "doc/abewake_noise.png")
