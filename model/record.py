#!/usr/bin/env python3
# abewake duty-cycled ECG record through the model

import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/model_record"
RUNS = ROOT / "build/signoff/abewake.sim.model/spec/model"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
DELAYS_US = [0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0]
FIGURE_PATTERN = re.compile(r"^(max_error_mv|rms_error_mv) = (\S+)$")


class RecordError(Exception):
    pass


def progress(text):
    print(f"model record: {text}", flush=True)


def corner_params(corner):
    """Run the model bench at one corner and keep its parameter file and supply."""
    progress(f"model bench at {corner}")
    written = RUNS / corner / "abewake.params"
    written.unlink(missing_ok=True)
    done = subprocess.run(["signoff", "sim", "signoff/abewake.toml", "model", "--corner", corner,
                           "--samples", "0"], cwd=ROOT, capture_output=True, text=True)
    (OUTPUT / f"{corner}.bench.log").write_text(done.stdout + done.stderr)

    # A missed row still leaves a parameter file; a failed bench prints no figures.
    printed = re.search(rf"^model {corner}: model_wake_us=", done.stdout, re.MULTILINE)
    if not printed or not written.is_file():
        raise RecordError(f"model bench at {corner} failed:\n{done.stdout}{done.stderr}")

    params = OUTPUT / f"{corner}.params"
    shutil.copyfile(written, params)
    header = (RUNS / corner / "header.spice").read_text()
    supply = re.search(r"^\.param vdd=(\S+)$", header, re.MULTILINE)
    if not supply:
        raise RecordError(f"no .param vdd in the header of {corner}")
    return params, float(supply.group(1))


def record(binary, params, vdd, delay_us):
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+vdd={vdd}",
                           f"+delay_ns={delay_us * 1000:g}"],
                          capture_output=True, text=True, timeout=3600)
    if done.returncode != 0:
        raise RecordError(f"record_tb with {params.name} at {delay_us} us failed:\n"
                          f"{done.stdout}{done.stderr}")
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE_PATTERN.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if len(figures) != 2:
        raise RecordError(f"record_tb with {params.name} at {delay_us} us printed no errors:\n"
                          f"{done.stdout}")
    return figures["max_error_mv"], figures["rms_error_mv"]


def main():
    start = time.monotonic()
    OUTPUT.mkdir(parents=True, exist_ok=True)

    # compile the record testbench
    binary = OUTPUT / "record_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary),
                               str(ROOT / "model/abewake.sv"), str(ROOT / "model/record_tb.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or (compiled.stdout + compiled.stderr).strip():
        raise RecordError("iverilog: " + (compiled.stdout + compiled.stderr).strip())

    # parameters from the model bench at each corner
    supplies = {}
    for corner in CORNERS:
        supplies[corner] = corner_params(corner)
    benches_s = time.monotonic() - start

    # one record per corner and delay, two at a time
    results = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {(corner, delay): pool.submit(record, binary, *supplies[corner], delay)
                for corner in CORNERS for delay in DELAYS_US}
        for (corner, delay), job in jobs.items():
            results[corner, delay] = job.result()
            progress(f"{corner} at {delay} us done")

    # one CSV per corner
    for corner in CORNERS:
        lines = ["delay_us,max_error_mv,rms_error_mv"]
        lines += [f"{delay},{results[corner, delay][0]:.4f},{results[corner, delay][1]:.4f}"
                  for delay in DELAYS_US]
        (OUTPUT / f"{corner}.csv").write_text("\n".join(lines) + "\n")

    # table: maximum and rms error in mV
    print()
    print("release to sample, us | " + " | ".join(f"{corner:>17}" for corner in CORNERS))
    print("                      | " + " | ".join(f"{'max':>8} {'rms':>8}" for _ in CORNERS))
    for delay in DELAYS_US:
        cells = [f"{results[corner, delay][0]:8.3f} {results[corner, delay][1]:8.3f}"
                 for corner in CORNERS]
        print(f"{delay:21.1f} | " + " | ".join(cells))
    total_s = time.monotonic() - start
    print()
    print(f"model record: errors in mV, CSVs in {OUTPUT.relative_to(ROOT)}/, model benches "
          f"{benches_s:.0f} s, whole record {total_s:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, OSError, subprocess.SubprocessError) as problem:
        print(f"model record failed: {problem}", file=sys.stderr)
        sys.exit(1)
