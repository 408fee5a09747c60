#!/usr/bin/env python3
# Datasheet characteristics table
import math
import os
import re
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CROSSINGS = ["ss_hv_cold", "ff_lv_hot", "ss_rc_low", "ff_rc_high"]
FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")

# characteristic, condition, bench, figure, unit, source, corners
ROWS = [
    ("wake-up to 1 mV", "VIN 1.0 V, 5 pF discharged in a 5 us power-down", "wake", "settle_us", "us", "extraction"),
    ("overshoot past the final value", "the same wake-up", "wake", "overshoot_mv", "mV", "extraction"),
    ("largest move of OUT after release", "VIN 1.0 V, 5 pF held through 5 us of power-down", "held_wake", "excursion_mv", "mV", "extraction"),
    ("release to ready", "bias block alone", "bias", "ready_ns", "ns", "schematic"),
    ("release to NB within 1 %", "bias block alone", "bias", "nb_restart_ns", "ns", "schematic"),
    ("first wake-up after power-on", "compensation node unprimed", "startup", "settle_us", "us", "extraction"),
    ("follower error after wake-up", "VIN 1.0 V", "wake", "track_error_mv", "mV", "extraction"),
    ("unity-gain frequency", "follower loop, 5 pF", "loop", "ugbw_mhz", "MHz", "extraction"),
    ("phase margin", "follower loop, 5 pF", "loop", "pm_deg", "deg", "extraction"),
    ("loop gain at 100 Hz", "follower loop, 5 pF", "loop", "a0_db", "dB", "extraction"),
    ("10 mV step to 0.1 mV", "follower at 1.0 V, 1 ns edge", "step", "settle_ns", "ns", "extraction"),
    ("slew rate, rising", "inverting, 0.5 to 1.3 V, 20 to 80 %", "slew", "rise_v_per_us", "V/us", "extraction"),
    ("slew rate, falling", "inverting, 1.3 to 0.5 V, 20 to 80 %", "slew", "fall_v_per_us", "V/us", "extraction"),
    ("gain error", "inverting, 10 kohm load, 0.25 V to VDD - 0.25 V", "gain", "error_pct", "%", "extraction"),
    ("supply current, active", "VDD and IBIAS, VIN 1.0 V", "wake", "idd_active_ua", "uA", "extraction"),
    ("supply power, active", "VDD and IBIAS, VIN 1.0 V", "wake", "power_uw", "uW", "extraction"),
    ("supply current, power-down", "VDD and IBIAS, late in power-down", "wake", "pd_current_na", "nA", "extraction"),
    ("wake-up, model", "the wake-up case in Icarus", "model", "model_wake_us", "us", "model"),
    ("model against transistors", "wake-up time", "model", "wake_error_pct", "%", "model"),
]


def figures(folder):
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        log = os.path.join(folder, "command.log")
    if not os.path.isfile(log):
        sys.exit(f"characteristics: no run log in {folder}")
    found = {}
    with open(log) as lines:
        for line in lines:
            match = FIGURE_LINE.match(line.strip())
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    sys.exit(f"characteristics: unparsed value in {log}: {line.strip()}")
    return found


def value(spec, bench, corner, name):
    found = figures(os.path.join(spec, bench, corner))
    if name not in found:
        sys.exit(f"characteristics: {bench}/{corner} prints no {name}")
    return found[name]


def number(x):
    return f"{x:.3g}" if abs(x) < 1000 else f"{x:.0f}"


def folder(pattern, bench):
    return pattern.format(bench=bench) if "{bench}" in pattern else pattern


def extremes(values):
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    return f"{number(values[low])} ({low})", f"{number(values[high])} ({high})"


def main():
    # run folders: five corners and crossings, each a folder or a pattern with {bench}
    corners = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/abewake/spec"
    crossings = sys.argv[2] if len(sys.argv) > 2 else "build/signoff/crossings.sim.{bench}/spec"
    offset = sys.argv[3] if len(sys.argv) > 3 else corners
    print(f"reading {corners}, {crossings} and {offset}", file=sys.stderr)

    # minimum, typical and maximum over the corners, then over the crossings
    print("| characteristic | condition | min | typ | max | crossings min | crossings max | unit | source |")
    print("|---|---|---|---|---|---|---|---|---|")
    for label, condition, bench, name, unit, source in ROWS:
        spec = folder(corners, bench)
        if not os.path.isdir(os.path.join(spec, bench)):
            sys.exit(f"characteristics: no run folder {spec}/{bench}")
        values = {corner: value(spec, bench, corner, name) for corner in CORNERS}
        low, high = extremes(values)
        crossing_spec = folder(crossings, bench)
        if os.path.isdir(os.path.join(crossing_spec, bench)):
            crossing_low, crossing_high = extremes(
                {corner: value(crossing_spec, bench, corner, name) for corner in CROSSINGS})
        else:
            crossing_low = crossing_high = "not run"
        print(f"| {label} | {condition} | {low} | {number(values['tt'])} | {high} "
              f"| {crossing_low} | {crossing_high} | {unit} | {source} |")

    # offset over the mismatch samples at typical
    spec = folder(offset, "offset")
    samples = sorted(d for d in os.listdir(os.path.join(spec, "offset")) if d.startswith("tt_sample_"))
    if len(samples) != 30:
        sys.exit(f"characteristics: {len(samples)} offset samples, 30 expected")
    offsets = [value(spec, "offset", s, "vos_mv") for s in samples]
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in offsets) / (len(offsets) - 1))
    print(f"| input offset, 30 samples at tt | follower at 0.9 V | mean {number(mean)} | sigma {number(sigma)} "
          f"| abs(mean) + 3 sigma {number(abs(mean) + 3 * sigma)} | not run | not run | mV | extraction |")


if __name__ == "__main__":
    main()
