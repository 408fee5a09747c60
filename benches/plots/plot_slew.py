#!/usr/bin/python3
# Slew plot
# Generates doc/abewake_slew.png from the plot_slew runs of benches/plots.toml.
import datasheet as ds

CORNERS = ["tt", "ss_hot"]
RUN = "signoff sim benches/plots.toml plot_slew --corner " + ",".join(CORNERS) + " --samples 0"

folders = {corner: ds.run_folder("plots", "plot_slew", corner) for corner in CORNERS}
figure, (rise, fall) = ds.new_figure(1, 2, sharey=True)

# draw each edge from its input step
for corner, folder in folders.items():
    data = ds.columns(folder, "slew_out.dat")
    time_us, out = data[:, 0], data[:, 1]
    rate_rise = ds.figure(folder, "rise_v_per_us")
    rate_fall = ds.figure(folder, "fall_v_per_us")
    rise.plot((time_us - 5) * 1e3, out, color=ds.COLOURS[corner], label=f"{corner}, {rate_rise:.2f} V/us")
    fall.plot((time_us - 8) * 1e3, out, color=ds.COLOURS[corner], label=f"{corner}, {rate_fall:.2f} V/us")
    print(f"plot_slew: {corner} rises at {rate_rise:.2f} V/us and falls at {rate_fall:.2f} V/us")

for axes, edge in ((rise, "rising"), (fall, "falling")):
    axes.set_xlim(-50, 400)
    for level in (0.66, 1.14):
        axes.axhline(level, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel(f"time after the {edge} step (ns)")
    axes.legend(title="corner, 20 to 80 %", loc="center right")
rise.set_ylabel("OUT (V)")

ds.finish(figure, f"Slew, inverting unity gain 0.5 to 1.3 V into 5 pF, {ds.sources(folders.values())}, tt and ss_hot",
          RUN, "doc/abewake_slew.png")
