#!/usr/bin/env python3
# Datasheet characteristics table
import math
import os
import re
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")

# characteristic, condition, bench, figure, unit, source, corners
ROWS = [
    ("wake-up to 1 mV", "VIN 1.0 V, 5 pF discharged in power-down", "wake", "settle_us", "us", "extraction", CORNERS),
    ("first wake-up after power-on", "compensation node unprimed", "startup", "settle_us", "us", "extraction", CORNERS),
    ("follower error after wake-up", "VIN 1.0 V", "wake", "track_error_mv", "mV", "extraction", CORNERS),
    ("unity-gain frequency", "follower loop, 5 pF", "loop", "ugbw_mhz", "MHz", "extraction", CORNERS),
    ("phase margin", "follower loop, 5 pF", "loop", "pm_deg", "deg", "extraction", CORNERS),
    ("loop gain at 100 Hz", "follower loop, 5 pF", "loop", "a0_db", "dB", "extraction", CORNERS),
    ("slew rate, rising", "inverting, 0.5 to 1.3 V, 20 to 80 %", "slew", "rise_v_per_us", "V/us", "extraction", CORNERS),
    ("slew rate, falling", "inverting, 1.3 to 0.5 V, 20 to 80 %", "slew", "fall_v_per_us", "V/us", "extraction", CORNERS),
    ("gain error", "inverting, 10 kohm load, 0.25 V to VDD - 0.25 V", "gain", "error_pct", "%", "extraction", CORNERS),
    ("supply current, active", "VDD and IBIAS, VIN 1.0 V", "wake", "idd_active_ua", "uA", "extraction", CORNERS),
    ("supply power, active", "VDD and IBIAS, VIN 1.0 V", "wake", "power_uw", "uW", "extraction", CORNERS),
    ("supply current, power-down", "VDD and IBIAS, late in power-down", "wake", "pd_current_na", "nA", "extraction", CORNERS),
    ("restart delay of the model", "later of NB within 1 % and the output gates active", "model", "restart_ns", "ns", "extraction", CORNERS),
    ("wake-up, model", "the wake-up case in Icarus", "model", "model_wake_us", "us", "model", CORNERS),
    ("model against transistors", "wake-up time", "model", "wake_error_pct", "%", "model", CORNERS),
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


def main():
    spec = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/abewake/spec"
    if not os.path.isdir(spec):
        sys.exit(f"characteristics: no run folder {spec}")
    print(f"reading {spec}", file=sys.stderr)

    # minimum, typical and maximum over the corners
    print("| characteristic | condition | min | typ | max | unit | source |")
    print("|---|---|---|---|---|---|---|")
    for label, condition, bench, name, unit, source, corners in ROWS:
        values = {corner: value(spec, bench, corner, name) for corner in corners}
        low = min(values, key=values.get)
        high = max(values, key=values.get)
        print(f"| {label} | {condition} | {number(values[low])} ({low}) | {number(values['tt'])} "
              f"| {number(values[high])} ({high}) | {unit} | {source} |")

    # offset over the mismatch samples at typical
    samples = sorted(d for d in os.listdir(os.path.join(spec, "offset")) if d.startswith("tt_sample_"))
    if len(samples) != 30:
        sys.exit(f"characteristics: {len(samples)} offset samples, 30 expected")
    offsets = [value(spec, "offset", s, "vos_mv") for s in samples]
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in offsets) / (len(offsets) - 1))
    print(f"| input offset, 30 samples at tt | follower at 0.9 V | mean {number(mean)} | sigma {number(sigma)} "
          f"| abs(mean) + 3 sigma {number(abs(mean) + 3 * sigma)} | mV | extraction |")


if __name__ == "__main__":
    main()
