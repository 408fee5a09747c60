# Datasheet plot helpers
# Shared by the plot_*.py scripts, which generate the PNGs in doc/ from the run folders
# that signoff sim leaves under build/signoff/.
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ss_hot": "#d62728",
           "ff_cold": "#9467bd", "ff_hot": "#ff7f0e", "ss_hv_cold": "#17becf",
           "ff_lv_hot": "#bcbd22", "ss_rc_low": "#8c564b", "ff_rc_high": "#e377c2"}


def fail(message):
    sys.exit(f"{os.path.basename(sys.argv[0])}: {message}")


def run_folder(config, bench, corner):
    folder = os.path.join("build", "signoff", f"{config}.sim.{bench}", "spec", bench, corner)
    if not os.path.isfile(os.path.join(folder, "run.log")):
        fail(f"no run at {folder}; run make plots")
    return folder


def figures(folder):
    """Every 'name = number' line that the deck printed."""
    values = {}
    with open(os.path.join(folder, "run.log")) as log:
        for line in log:
            match = FIGURE_LINE.match(line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def figure(folder, name):
    values = figures(folder)
    if name not in values:
        fail(f"{folder}/run.log prints no {name}")
    return values[name]


def columns(folder, filename):
    """A wrdata file as an array; each vector gives a scale column and a value column."""
    path = os.path.join(folder, filename)
    if not os.path.isfile(path):
        fail(f"no {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        fail(f"{path} holds no usable data")
    return data


def source(folder):
    """extraction or schematic, read from the netlist that signoff gave the run."""
    with open(os.path.join(folder, "cells.spice")) as cells:
        head = cells.read(2000)
    return "extraction" if "extracted by Magic" in head else "schematic"


def sources(folders):
    found = sorted({source(folder) for folder in folders})
    return " and ".join(found)


def new_figure(rows=1, cols=1, **keywords):
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    figure_, axes = plt.subplots(rows, cols, figsize=(8, 5), dpi=100, **keywords)
    figure_.patch.set_facecolor("white")
    return figure_, axes


def finish(figure_, title, run, png):
    figure_.suptitle(title, fontsize=10)
    figure_.text(0.01, 0.01, f"run: {run}", fontsize=7, color="#555555")
    figure_.tight_layout(rect=(0, 0.03, 1, 0.95))
    figure_.savefig(png, facecolor="white")
    plt.close(figure_)
    print(f"wrote {png}")


def sample_folders(config, bench, corner):
    pattern = os.path.join("build", "signoff", f"{config}.sim.{bench}", "spec", bench, f"{corner}_sample_*")
    return sorted(glob.glob(pattern), key=lambda path: int(path.rsplit("_", 1)[1]))


def supply(folder):
    """The corner's VDD, from the deck that signoff wrote."""
    with open(os.path.join(folder, "run.sp")) as deck:
        for line in deck:
            match = re.match(r"^\.param vdd=([0-9.]+)", line)
            if match:
                return float(match.group(1))
    fail(f"{folder}/run.sp sets no vdd")


def wake_axes(whole, zoom, legend_title):
    """Label a wake-up plot: OUT after release, and its last millivolts about the final value."""
    whole.set_xlim(-0.05, 1.0)
    whole.set_xlabel("time after release (us)")
    whole.set_ylabel("OUT (V)")
    whole.legend(title=legend_title, loc="lower right")
    zoom.set_xlim(0.2, 1.0)
    zoom.set_ylim(-3, 3)
    for bound in (-1, 1):
        zoom.axhline(bound, color="black", linestyle="--", linewidth=0.8)
    zoom.set_xlabel("time after release (us)")
    zoom.set_ylabel("OUT - final value (mV)")
