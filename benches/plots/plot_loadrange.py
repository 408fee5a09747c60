#!/usr/bin/python3
# Load range plot
import datasheet as ds

FIVE = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CROSSINGS = ["ss_hv_cold", "ff_lv_hot", "ss_rc_low", "ff_rc_high"]
CORNERS = FIVE + CROSSINGS
LOADS_PF = [5, 6, 7, 8, 10, 12]
MARGIN_DEG = 55
RUN = ("signoff sim benches/plots.toml plot_loadrange --corner " + ",".join(CORNERS)
       + " --at cload=" + ",".join(f"{load}p" for load in LOADS_PF) + " --samples 0")

figure, (margin_axes, bandwidth_axes) = ds.new_figure(1, 2)
every = []
worst = {load: None for load in LOADS_PF}

# read the margin and the unity-gain frequency at each load
for corner in CORNERS:
    margins = []
    bandwidths = []
    for load in LOADS_PF:
        folder = ds.run_folder("plots", "plot_loadrange", f"{corner}_cload_{load}p")
        every.append(folder)
        margin = ds.figure(folder, "pm_deg")
        margins.append(margin)
        bandwidths.append(ds.figure(folder, "ugbw_mhz"))
        if worst[load] is None or margin < worst[load][0]:
            worst[load] = (margin, corner)
    style = "-" if corner in FIVE else "--"
    margin_axes.plot(LOADS_PF, margins, style, marker="o", color=ds.COLOURS[corner], label=corner)
    bandwidth_axes.plot(LOADS_PF, bandwidths, style, marker="o", color=ds.COLOURS[corner], label=corner)
    print(f"plot_loadrange: {corner} " + ", ".join(f"{load} pF {margin:.1f} deg" for load, margin in zip(LOADS_PF, margins)))

# report the largest swept load with the margin held at every corner
held = [load for load in LOADS_PF if all(worst[step][0] >= MARGIN_DEG for step in LOADS_PF if step <= load)]
for load in LOADS_PF:
    print(f"plot_loadrange: {load} pF worst {worst[load][0]:.1f} deg at {worst[load][1]}")
if held:
    print(f"plot_loadrange: {MARGIN_DEG} deg held at every corner up to {held[-1]} pF")
else:
    print(f"plot_loadrange: {MARGIN_DEG} deg not held at {LOADS_PF[0]} pF")

margin_axes.axhline(MARGIN_DEG, color="black", linestyle=":", linewidth=0.8)
margin_axes.set_xlabel("load capacitance (pF)")
margin_axes.set_ylabel("follower phase margin (deg)")
margin_axes.legend(title="corner", fontsize=7)
bandwidth_axes.set_xlabel("load capacitance (pF)")
bandwidth_axes.set_ylabel("unity-gain frequency (MHz)")

ds.finish(figure, f"Follower loop against the load capacitance, {ds.sources(every)}, five corners and four crossings",
          RUN, "doc/abewake_loadrange.png")
