#!/usr/bin/python3
# Power-down current plot
# Generates doc/abewake_pdcurrent.png from the plot_pdcurrent runs of benches/plots.toml.
import datasheet as ds

CORNERS = {"tt": "tt, 1.8 V", "ff_hot": "ff, 1.98 V"}
TEMPERATURES = [0, 15, 30, 45, 60, 75, 85]
RUN = ("signoff sim benches/plots.toml plot_pdcurrent --corner tt,ff_hot --at temp="
       + ",".join(str(temp) for temp in TEMPERATURES) + " --samples 0")

figure, axes = ds.new_figure()
every = []

# read one figure from each temperature's run
for corner, label in CORNERS.items():
    currents = []
    for temp in TEMPERATURES:
        folder = ds.run_folder("plots", "plot_pdcurrent", f"{corner}_temp_{float(temp)}")
        every.append(folder)
        current = ds.figure(folder, "pd_current_na")
        if not current > 0:
            ds.fail(f"{folder} gives a power-down current of {current} nA")
        currents.append(current)
    axes.plot(TEMPERATURES, currents, marker="o", color=ds.COLOURS[corner], label=label)
    print(f"plot_pdcurrent: {corner} " + ", ".join(f"{temp} C {current:.3f} nA" for temp, current in zip(TEMPERATURES, currents)))

axes.set_ylim(bottom=0)
axes.set_xlabel("temperature (C)")
axes.set_ylabel("power-down supply current, VDD and IBIAS (nA)")
axes.legend(title="process, VDD")

ds.finish(figure, f"Power-down supply current late in a 5 us power-down, bench IBIAS gated, {ds.sources(every)}, tt and ff",
          RUN, "doc/abewake_pdcurrent.png")
