#!/usr/bin/env python3
# Class-A against class-AB table
import os
import re
import sys

RUNS = [("class A", "classa", "schematic"),
        ("abewake", "schematic", "schematic"),
        ("abewake", "extraction", "extraction")]
CORNERS = ["tt", "ss_cold"]
FIGURES = [("slew rise (V/us)", "slew", "rise_v_per_us"),
           ("slew fall (V/us)", "slew", "fall_v_per_us"),
           ("wake-up (us)", "wake", "settle_us"),
           ("active power (uW)", "wake", "power_uw"),
           ("supply current (uA)", "wake", "idd_active_ua"),
           ("phase margin (deg)", "loop", "pm_deg"),
           ("unity-gain bandwidth (MHz)", "loop", "ugbw_mhz")]
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def printed(folder, name):
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        sys.exit(f"compare: no run at {folder}")
    with open(log) as lines:
        for line in lines:
            match = FIGURE_LINE.match(line.strip())
            if match and match.group(1) == name:
                return float(match.group(2))
    sys.exit(f"compare: {log} prints no {name}")


# one column for each circuit, source and corner
header = ["figure"] + [f"{circuit}, {source}, {corner}" for circuit, _, source in RUNS for corner in CORNERS]
print("| " + " | ".join(header) + " |")
print("|" + "---|" * len(header))
for label, bench, name in FIGURES:
    cells = [label]
    for _, out, _ in RUNS:
        for corner in CORNERS:
            folder = os.path.join("build", "signoff", "classa", out, "spec", bench, corner)
            cells.append(f"{printed(folder, name):.3g}")
    print("| " + " | ".join(cells) + " |")
