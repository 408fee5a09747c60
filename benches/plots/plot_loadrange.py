#!/usr/bin/python3
# Load range plot
# Generates doc/abewake_loadrange.png from the plot_loadrange runs of benches/plots.toml.
import datasheet as ds

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LOADS_PF = [1, 2, 3, 5, 8, 12, 20]
RUN = ("signoff sim benches/plots.toml plot_loadrange --corner " + ",".join(CORNERS)
       + " --at cload=" + ",".join(f"{load}p" for load in LOADS_PF) + " --samples 0")

figure, (margin_axes, bandwidth_axes) = ds.new_figure(1, 2)
every = []

# read the margin and the unity-gain frequency at each load
for corner in CORNERS:
    margins = []
    bandwidths = []
    for load in LOADS_PF:
        folder = ds.run_folder("plots", "plot_loadrange", f"{corner}_cload_{load}p")
        every.append(folder)
        margins.append(ds.figure(folder, "pm_deg"))
        bandwidths.append(ds.figure(folder, "ugbw_mhz"))
    margin_axes.plot(LOADS_PF, margins, marker="o", color=ds.COLOURS[corner], label=corner)
    bandwidth_axes.plot(LOADS_PF, bandwidths, marker="o", color=ds.COLOURS[corner], label=corner)
    print(f"plot_loadrange: {corner} " + ", ".join(f"{load} pF {margin:.1f} deg" for load, margin in zip(LOADS_PF, margins)))

margin_axes.axhline(55, color="black", linestyle="--", linewidth=0.8)
margin_axes.set_xlabel("load capacitance (pF)")
margin_axes.set_ylabel("follower phase margin (deg)")
margin_axes.legend(title="corner")
bandwidth_axes.set_xlabel("load capacitance (pF)")
bandwidth_axes.set_ylabel("unity-gain frequency (MHz)")

ds.finish(figure, f"Follower loop against the load capacitance, {ds.sources(every)}, five corners",
          RUN, "doc/abewake_loadrange.png")
