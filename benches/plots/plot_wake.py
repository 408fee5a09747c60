#!/usr/bin/python3
# Wake-up plot
# Generates doc/abewake_wake.png from the plot_wake runs of benches/plots.toml.
import numpy as np

import datasheet as ds

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RUN = "signoff sim benches/plots.toml plot_wake --corner " + ",".join(CORNERS) + " --samples 0"

folders = {corner: ds.run_folder("plots", "plot_wake", corner) for corner in CORNERS}
figure, (whole, zoom) = ds.new_figure(1, 2)

# draw OUT after release and its last millivolts
for corner, folder in folders.items():
    data = ds.columns(folder, "wake_out.dat")
    time_us, out = data[:, 0], data[:, 1]
    settle_us = ds.figure(folder, "settle_us")
    final = out[-1]
    after = time_us >= -0.05
    label = f"{corner}, {settle_us:.3f} us"
    whole.plot(time_us[after], out[after], color=ds.COLOURS[corner], label=label)
    zoom.plot(time_us[after], (out[after] - final) * 1e3, color=ds.COLOURS[corner], label=label)
    print(f"plot_wake: {corner} settles in {settle_us:.3f} us to {final:.4f} V")

ds.wake_axes(whole, zoom, "corner, settling to 1 mV")

ds.finish(figure, f"Wake-up into 5 pF at VIN 1.0 V, {ds.sources(folders.values())}, five corners",
          RUN, "doc/abewake_wake.png")
