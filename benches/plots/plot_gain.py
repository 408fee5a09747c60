#!/usr/bin/python3
# Gain error plot
# Generates doc/abewake_gain.png from the plot_gain run of benches/plots.toml.
import datasheet as ds

RUN = "signoff sim benches/plots.toml plot_gain --corner tt --samples 0"

folder = ds.run_folder("plots", "plot_gain", "tt")
data = ds.columns(folder, "gain_error.dat")
out, error_pct = data[:, 0], data[:, 1]
end_point = ds.figure(folder, "error_pct")
vdd = ds.supply(folder)

# keep the specified output range
inside = (out >= 0.25) & (out <= vdd - 0.25)
if inside.sum() < 100:
    ds.fail("too few points between 0.25 V and VDD - 0.25 V")

figure, axes = ds.new_figure()
axes.plot(out[inside], error_pct[inside], color=ds.COLOURS["tt"], label="incremental, 1 - |dOUT/dVIN|")
axes.axhline(end_point, color="black", linestyle="--", linewidth=0.8,
             label=f"end-point slope from 0.25 to {vdd - 0.25:.2f} V: {end_point:.3f} %")
axes.set_xlabel("output level (V)")
axes.set_ylabel("gain error (%)")
axes.legend(loc="upper center")
print(f"plot_gain: end-point error {end_point:.3f} %, incremental "
      f"{error_pct[inside].min():.3f} to {error_pct[inside].max():.3f} %")

ds.finish(figure, f"Gain error, inverting unity gain into 10 kohm to mid-supply, {ds.source(folder)}, tt",
          RUN, "doc/abewake_gain.png")
