#!/usr/bin/python3
# Follower loop gain plot
# Generates doc/abewake_loop.png from the plot_loop runs of benches/plots.toml.
import datasheet as ds

CORNERS = ["tt", "ff_cold"]
RUN = "signoff sim benches/plots.toml plot_loop --corner " + ",".join(CORNERS) + " --samples 0"

folders = {corner: ds.run_folder("plots", "plot_loop", corner) for corner in CORNERS}
figure, (gain, phase) = ds.new_figure(2, 1, sharex=True)

# draw gain and phase of the broken loop
for corner, folder in folders.items():
    data = ds.columns(folder, "loop_gain.dat")
    frequency, gain_db, phase_deg = data[:, 0], data[:, 1], data[:, 3]
    ugbw = ds.figure(folder, "ugbw_mhz")
    margin = ds.figure(folder, "pm_deg")
    label = f"{corner}: {ugbw:.2f} MHz, {margin:.1f} deg margin"
    gain.semilogx(frequency, gain_db, color=ds.COLOURS[corner], label=label)
    phase.semilogx(frequency, phase_deg, color=ds.COLOURS[corner], label=label)
    print(f"plot_loop: {corner} crosses 0 dB at {ugbw:.2f} MHz with {margin:.1f} deg")

gain.axhline(0, color="black", linewidth=0.8)
gain.set_ylabel("loop gain (dB)")
gain.legend(loc="lower left")
phase.axhline(-180, color="black", linewidth=0.8)
phase.set_ylabel("loop phase (deg)")
phase.set_xlabel("frequency (Hz)")

ds.finish(figure, f"Follower loop gain into 5 pF, Middlebrook injection at OUT, {ds.sources(folders.values())}, tt and ff_cold",
          RUN, "doc/abewake_loop.png")
