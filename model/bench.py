#!/usr/bin/env python3
# abewake model bench

import bisect
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NGSPICE_MINUTES = 30
WAKE_VIN = 1.0
FRACTIONS = (0.7, 0.85, 1.0)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set norefvalue
set numdgt=10
"""

# decks, the figures each must print, and whether they simulate the cell
DECKS = {
    "bias": ("benches/blocks/bias.sp", ["nb_restart_ns", "ready_ns"], False),
    "input": ("benches/blocks/input.sp", ["tail_ua", "gm1_eff_us"], False),
    "output": ("benches/blocks/output.sp",
               ["gm_out_us", "source_peak_ua", "sink_peak_ua", "drv_balance_v", "m3_ua"], False),
    "release": ("benches/blocks/release.sp", ["rel_held_ns", "rel_demand_ns", "sink_arm_ns"],
                False),
    "devices": ("benches/devices.sp", ["cc_pf"], False),
    "dc": ("model/dc.sp", ["offset_mv", "idd_active_ua", "idd_pd_na", "out_min_v", "out_max_v"],
           True),
    "sleep": ("model/sleep.sp", ["out_leak_na", "hold_leak_mv_per_ms", "pd_out_step_mv",
                                 "pd_hold_step_mv", "drv_follow_pct"], True),
    "loop": ("benches/loop.sp", ["ugbw_mhz", "pm_deg"], True),
    "slew": ("benches/slew.sp", ["rise_v_per_us", "fall_v_per_us"], True),
    "wake": ("benches/wake.sp", ["settle_us", "release_us", "wake_energy_pj"], True),
    "held_wake": ("benches/held_wake.sp", ["settle_us", "release_us"], True),
}

# lines added to the copies of the wake decks, ahead of their .endc
ADDED = {
    "wake": ["* release, supply energy to the end of settling, and OUT for the model bench",
             "let release_us = trel * 1e6",
             "meas tran ewake integ psup from=trel to=tlast",
             "let wake_energy_pj = ewake * 1e12",
             "print release_us wake_energy_pj",
             "wrdata wake_out.dat v(out)"],
    "held_wake": ["* release, and OUT for the model bench",
                  "let release_us = trel * 1e6",
                  "print release_us",
                  "wrdata held_wake_out.dat v(out)"],
}

ERROR_PATTERN = re.compile(
    r"\berror\b|\bfailed\b|timestep too small|not available|aborted|\bfatal\b", re.IGNORECASE)
FIGURE_PATTERN = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER_PATTERN = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$",
                            re.IGNORECASE)
SCALES = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12}


class BenchError(Exception):
    pass


def progress(text):
    print(f"model bench: {text}", file=sys.stderr, flush=True)


def parse_figures(text, names, source):
    """Return the named figures of an ngspice log, or raise BenchError."""
    for line in text.splitlines():
        if ERROR_PATTERN.search(line):
            raise BenchError(f"{source}: ngspice reports: {line.strip()}")

    printed = {}
    for line in text.splitlines():
        match = FIGURE_PATTERN.match(line)
        if match and match.group(1) in names:
            printed[match.group(1)] = match.group(2)

    values = {}
    for name in names:
        if name not in printed:
            raise BenchError(f"{source}: no figure {name}")
        try:
            value = float(printed[name])
        except ValueError:
            raise BenchError(f"{source}: {name} is not a number: {printed[name]}") from None
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} is not finite: {printed[name]}")
        values[name] = value
    return values


def spice_number(text):
    """Value of a SPICE number such as 5p, 69.4f or 6.94e-14."""
    match = NUMBER_PATTERN.match(text.strip())
    if not match:
        raise BenchError(f"not a SPICE number: {text}")
    scale = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALES[scale]


def capacitance_between(text, cell, first, second):
    """Sum of the capacitors between two nets of a subcircuit, in farads."""
    nets = {first.lower(), second.lower()}
    inside = False
    total = 0.0
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.lower()
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("c") and len(fields) >= 4:
            if {fields[1].lower(), fields[2].lower()} == nets:
                total += spice_number(fields[3])
    return total


def load_capacitance(text, source):
    """The value of the Cload line of a deck, in farads."""
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower() == "cload":
            return spice_number(fields[3])
    raise BenchError(f"{source}: no Cload line")


def wake_error_pct(model_us, transistor_us):
    if transistor_us <= 0.0:
        raise BenchError(f"transistor wake-up of {transistor_us} us cannot be compared")
    return 100.0 * abs(model_us - transistor_us) / transistor_us


def interpolate(times, values, at):
    """Linear interpolation of a trace, held at its ends."""
    index = bisect.bisect_left(times, at)
    if index <= 0:
        return values[0]
    if index >= len(times):
        return values[-1]
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)


def waveform_error_mv(model, transistors, wake_us):
    """Largest |OUT_model - OUT_transistors| at the fractions of the transistors' wake-up.

    Both traces are (times in us after release, OUT in V). A wake-up of 0 puts every
    sample at the release instant."""
    worst = 0.0
    for fraction in FRACTIONS:
        at = fraction * wake_us
        difference = abs(interpolate(*model, at) - interpolate(*transistors, at)) * 1e3
        worst = max(worst, difference)
    return worst


def read_trace(path, release_us=0.0, scale=1.0):
    """Columns time and OUT of a trace file, as times in us after release."""
    times, values = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2:
            times.append(float(fields[0]) * scale - release_us)
            values.append(float(fields[1]))
    if len(times) < 2:
        raise BenchError(f"{path}: no trace")
    return times, values


def loop_figures(params):
    """Unity-gain frequency in MHz and phase margin in degrees of the model's linear loop.

    The loop is wu / s / (1 + s / p2) with wu = gm1 / Cc and p2 = k gm / C_load, where k
    is the share of a move of OUT that DRV follows."""
    wu = params["gm1_us"] / params["cc_pf"] * 1e6
    p2 = params["drv_follow_pct"] / 100.0 * params["gm_out_us"] / params["load_pf"] * 1e6
    crossing = p2 * math.sqrt((math.sqrt(1.0 + 4.0 * (wu / p2) ** 2) - 1.0) / 2.0)
    return crossing / (2.0 * math.pi * 1e6), 90.0 - math.degrees(math.atan(crossing / p2))


def compose_deck(source, header, netlist, target, added=()):
    """Write a bench deck with the corner's header, the cell netlist and any added lines."""
    lines = Path(source).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{source}: no title line")
    if lines[-1].strip().lower() != ".end":
        raise BenchError(f"{source}: does not end with .end")
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    if added:
        ends = [i for i, line in enumerate(body) if line.strip().lower() == ".endc"]
        if not ends:
            raise BenchError(f"{source}: no .endc for the added lines")
        body[ends[-1]:ends[-1]] = list(added)
    includes = [f".include {header}"] + ([f".include {netlist}"] if netlist else [])
    Path(target).write_text("\n".join([lines[0]] + includes + body) + "\n")


def run_ngspice(name, folder):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    progress(f"ngspice {deck.name}")
    try:
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: ngspice ran over {NGSPICE_MINUTES} minutes") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with status {result.returncode}, see {log}")
    return parse_figures(text, DECKS[name][1], log.name)


def write_params(path, corner, params):
    lines = [f"# abewake model parameters at {corner}",
             "# Generated by model/bench.py from the block, device, DC and sleep decks."]
    lines += [f"{key} = {value:.6g}" for key, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder):
    binary = folder / "wake_tb.vvp"
    sources = [str(ROOT / "model/abewake.sv"), str(ROOT / "model/wake_tb.sv")]
    progress("iverilog wake_tb")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
        raise BenchError("iverilog: " + (compiled.stdout + compiled.stderr).strip())
    return binary


def run_model(folder, binary, params_path, vdd, load_state):
    """Run the model's wake-up testbench for one load state."""
    trace = folder / f"model_{load_state}.dat"
    progress(f"vvp wake_tb, load {load_state}")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+params={params_path}", f"+vdd={vdd}",
                          f"+vin={WAKE_VIN}", f"+load={load_state}", f"+trace={trace}"],
                         capture_output=True, text=True, timeout=600)
    (folder / f"wake_tb_{load_state}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp wake_tb, load {load_state}: " + (ran.stdout + ran.stderr).strip())
    figures = parse_figures(ran.stdout, ["model_wake_us", "model_energy_pj"],
                            f"wake_tb_{load_state}.log")
    return figures, read_trace(trace)


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)

    # write the decks: block and device decks with the header, the rest with the cell
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name, (source, _, on_cell) in DECKS.items():
        compose_deck(ROOT / source, header, netlist if on_cell else None, folder / f"{name}.sp",
                     ADDED.get(name, ()))

    # simulate, two at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run_ngspice, name, folder) for name in DECKS}
        figures = {name: job.result() for name, job in jobs.items()}

    # read the Miller wiring and the load from the netlist and the wake deck
    cc_wiring = capacitance_between(Path(netlist).read_text(), "abewake", "out", "comp")
    wake_deck = ROOT / DECKS["wake"][0]
    load = load_capacitance(wake_deck.read_text(), wake_deck.name)

    # combine the block figures into the model's parameters
    dc = figures["dc"]
    sleep = figures["sleep"]
    output = figures["output"]
    params = {
        "restart_ns": figures["bias"]["ready_ns"],
        "itail_ua": figures["input"]["tail_ua"],
        "gm1_us": figures["input"]["gm1_eff_us"],
        "cc_pf": figures["devices"]["cc_pf"] + cc_wiring * 1e12,
        "gm_out_us": output["gm_out_us"],
        "source_peak_ua": output["source_peak_ua"],
        "sink_peak_ua": output["sink_peak_ua"],
        "drv_balance_v": output["drv_balance_v"],
        "drv_follow_pct": sleep["drv_follow_pct"],
        "offset_mv": dc["offset_mv"],
        "out_min_v": dc["out_min_v"],
        "out_max_v": dc["out_max_v"],
        "idd_active_ua": dc["idd_active_ua"],
        "idd_pd_na": dc["idd_pd_na"],
        "out_leak_na": sleep["out_leak_na"],
        "hold_leak_mv_per_ms": sleep["hold_leak_mv_per_ms"],
        "pd_out_step_mv": sleep["pd_out_step_mv"],
        "pd_hold_step_mv": sleep["pd_hold_step_mv"],
        "load_pf": load * 1e12,
        "rel_held_ns": figures["release"]["rel_held_ns"],
        "rel_demand_ns": figures["release"]["rel_demand_ns"],
        "sink_arm_ns": figures["release"]["sink_arm_ns"],
        "m3_quiescent_ua": output["m3_ua"],
    }
    params_path = folder / "abewake.params"
    write_params(params_path, corner, params)

    # run the model in both load states
    binary = compile_model(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {state: pool.submit(run_model, folder, binary, params_path, vdd, state)
                for state in ("emptied", "held")}
        models = {state: job.result() for state, job in jobs.items()}

    # compare with the transistors: time, waveform and energy
    wake = figures["wake"]
    held = figures["held_wake"]
    transistors = {
        "emptied": (wake["settle_us"],
                    read_trace(folder / "wake_out.dat", wake["release_us"], 1e6)),
        "held": (held["settle_us"],
                 read_trace(folder / "held_wake_out.dat", held["release_us"], 1e6)),
    }
    waveform = {state: waveform_error_mv(models[state][1], trace, wake_us)
                for state, (wake_us, trace) in transistors.items()}
    model_us = models["emptied"][0]["model_wake_us"]
    model_energy = models["emptied"][0]["model_energy_pj"]
    transistor_energy = wake["wake_energy_pj"]

    # the model's own loop and slew figures, beside the amplifier's
    fu_mhz, pm_deg = loop_figures(params)
    slew = params["itail_ua"] / params["cc_pf"]
    rise = min(slew, params["source_peak_ua"] / params["load_pf"])
    fall = min(slew, params["sink_peak_ua"] / params["load_pf"])

    print(f"model_wake_us = {model_us:.6g}")
    print(f"transistor_wake_us = {wake['settle_us']:.6g}")
    print(f"wake_error_pct = {wake_error_pct(model_us, wake['settle_us']):.4g}")
    print(f"held_model_wake_us = {models['held'][0]['model_wake_us']:.6g}")
    print(f"held_transistor_wake_us = {held['settle_us']:.6g}")
    print(f"waveform_error_mv = {max(waveform.values()):.4g}")
    print(f"emptied_waveform_error_mv = {waveform['emptied']:.4g}")
    print(f"held_waveform_error_mv = {waveform['held']:.4g}")
    print(f"model_energy_pj = {model_energy:.5g}")
    print(f"transistor_energy_pj = {transistor_energy:.5g}")
    print(f"energy_error_pct = {100.0 * (model_energy - transistor_energy) / transistor_energy:.4g}")
    print(f"model_fu_mhz = {fu_mhz:.5g}")
    print(f"loop_ugbw_mhz = {figures['loop']['ugbw_mhz']:.5g}")
    print(f"model_pm_deg = {pm_deg:.4g}")
    print(f"loop_pm_deg = {figures['loop']['pm_deg']:.4g}")
    print(f"model_rise_v_per_us = {rise:.5g}")
    print(f"model_fall_v_per_us = {fall:.5g}")
    print(f"slew_rise_v_per_us = {figures['slew']['rise_v_per_us']:.5g}")
    print(f"slew_fall_v_per_us = {figures['slew']['fall_v_per_us']:.5g}")
    print(f"cc_mim_pf = {figures['devices']['cc_pf']:.5g}")
    print(f"cc_wiring_ff = {cc_wiring * 1e15:.5g}")
    for key, value in params.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
