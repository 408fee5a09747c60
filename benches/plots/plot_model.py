#!/usr/bin/python3
# Model against transistors plot
# Generates doc/abewake_model.png from the model bench run and the plot_wake run at one corner.
import os
import subprocess

import numpy as np

import datasheet as ds

CORNER = "ss_hot"
RUN = (f"signoff sim signoff/abewake.toml model --corner {CORNER} --samples 0 and "
       f"signoff sim benches/plots.toml plot_wake --corner {CORNER} --samples 0")

# read the corner's parameters and the transistor waveform
model_folder = os.path.join("build", "signoff", "abewake.sim.model", "spec", "model", CORNER)
params = os.path.join(model_folder, "abewake.params")
if not os.path.isfile(params):
    ds.fail(f"no {params}; run make plots")
wake_folder = ds.run_folder("plots", "plot_wake", CORNER)
transistor = ds.columns(wake_folder, "wake_out.dat")
transistor_us = ds.figure(wake_folder, "settle_us")
vdd = ds.supply(wake_folder)

# run the model's wake-up testbench with a trace
os.makedirs("build/plots", exist_ok=True)
binary = "build/plots/wake_tb.vvp"
trace = "build/plots/model_wake.dat"
for command in (["iverilog", "-g2012", "-Wall", "-o", binary, "model/abewake.sv", "model/wake_tb.sv"],
                ["vvp", "-n", binary, f"+params={params}", f"+vdd={vdd}", "+vin=1.0", f"+trace={trace}"]):
    ran = subprocess.run(command, capture_output=True, text=True)
    if ran.returncode != 0:
        ds.fail(f"{command[0]} failed: {ran.stdout}{ran.stderr}")
    output = ran.stdout
model_us = None
for line in output.splitlines():
    if line.startswith("model_wake_us = "):
        model_us = float(line.split("=")[1])
if model_us is None:
    ds.fail("the model testbench printed no model_wake_us")
model = np.loadtxt(trace, ndmin=2)
print(f"plot_model: {CORNER} model {model_us:.3f} us, transistors {transistor_us:.3f} us")

# draw both, whole and near the final value
figure, (whole, zoom) = ds.new_figure(1, 2)
for data, style, label in ((transistor, {"color": ds.COLOURS[CORNER]}, f"transistors (extraction), {transistor_us:.3f} us"),
                           (model, {"color": "black", "linestyle": "--"}, f"model, {model_us:.3f} us")):
    whole.plot(data[:, 0], data[:, 1], label=label, **style)
    zoom.plot(data[:, 0], (data[:, 1] - data[-1, 1]) * 1e3, label=label, **style)
ds.wake_axes(whole, zoom, "settling to 1 mV")

ds.finish(figure, f"Wake-up into 5 pF at VIN 1.0 V, real-number model against the extraction, {CORNER}",
          RUN, "doc/abewake_model.png")
