#!/usr/bin/env python3
# abewake model tests

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests/cases/model"
BUILD = ROOT / "build/model_test"
TOLERANCE = 0.01

results = []


def report(name, passed, detail):
    results.append((name, passed))
    print(f"{'PASS' if passed else 'FAIL'} {name}: {detail}", flush=True)


def within(value, expected, tolerance=TOLERANCE):
    return abs(value - expected) <= tolerance * abs(expected)


def compile_bench(name, sources):
    binary = BUILD / f"{name}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] +
                          [str(ROOT / source) for source in sources],
                          capture_output=True, text=True)
    output = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or output:
        print(f"FAIL compile {name}: {output}")
        sys.exit(1)
    return binary


def simulate(binary, *arguments):
    done = subprocess.run(["vvp", "-n", str(binary)] + list(arguments),
                          capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name.strip()] = float(value)
    return values


def read_params(path):
    values = {}
    for line in path.read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            key, _, value = line.partition("=")
            values[key.strip()] = float(value)
    return values


def second_order_settle_s(fu_hz, pm_deg, band):
    """Last time the unit step response of the two-pole loop is band away from 1."""
    wu = 2.0 * math.pi * fu_hz
    ratio = math.tan(math.radians(pm_deg))
    wn = wu * math.sqrt(ratio)
    zeta = math.sqrt(ratio) / 2.0
    wd = wn * math.sqrt(1.0 - zeta * zeta)

    def error(t):
        return abs(math.exp(-zeta * wn * t) *
                   (math.cos(wd * t) + zeta / math.sqrt(1.0 - zeta * zeta) * math.sin(wd * t)))

    # walk back from well past the envelope's crossing, then bisect
    step = 0.01 / wn
    t = 20.0 / (zeta * wn)
    while error(t) < band:
        t -= step
    low, high = t, t + step
    for _ in range(60):
        middle = (low + high) / 2.0
        if error(middle) >= band:
            low = middle
        else:
            high = middle
    return low


def wake_case(binary, name, expected_us):
    status, text = simulate(binary, f"+params={CASES / name}.params", "+vdd=1.8", "+vin=1.0")
    value = figures(text).get("model_wake_us")
    if status != 0 or value is None:
        report(name, False, f"wake_tb failed: {text.strip()}")
        return
    report(name, within(value, expected_us),
           f"model {value:.6f} us, closed form {expected_us:.6f} us")


def edge_case(binary, name):
    params = read_params(CASES / f"{name}.params")
    status, text = simulate(binary, f"+params={CASES / name}.params", "+vdd=1.8", "+check=edges")
    values = figures(text)
    if status != 0 or "rise_us" not in values or "fall_us" not in values:
        report(name, False, f"check_tb failed: {text.strip()}")
        return
    rise_us = (0.8 - 1e-3) / params["rise_v_per_us"]
    fall_us = (0.8 - 1e-3) / params["fall_v_per_us"]
    passed = within(values["rise_us"], rise_us) and within(values["fall_us"], fall_us)
    report(name, passed, f"rise {values['rise_us']:.6f} us (expected {rise_us:.6f}), "
                         f"fall {values['fall_us']:.6f} us (expected {fall_us:.6f})")


def hold_case(binary):
    params = read_params(CASES / "hold.params")
    status, text = simulate(binary, f"+params={CASES / 'hold.params'}", "+vdd=1.8", "+check=hold")
    values = figures(text)
    needed = ["droop_mv", "hold_error_mv", "restart_move_mv", "resettled_v", "idd_sleep_na",
              "idd_awake_ua"]
    if status != 0 or any(name not in values for name in needed):
        report("hold", False, f"check_tb failed: {text.strip()}")
        return

    # 1 ms asleep: droop = leak / C * 1 ms
    droop_mv = params["leak_na"] * 1e-9 / (params["load_pf"] * 1e-12) * 1e-3 * 1e3
    passed = (within(values["droop_mv"], droop_mv) and values["hold_error_mv"] < 1e-3
              and values["restart_move_mv"] < 1e-3 and abs(values["resettled_v"] - 1.0) < 1e-3
              and within(values["idd_sleep_na"], params["idd_pd_na"])
              and within(values["idd_awake_ua"], params["idd_active_ua"]))
    report("hold", passed,
           f"droop {values['droop_mv']:.4f} mV over 1 ms (closed form {droop_mv:.4f}), "
           f"worst hold error {values['hold_error_mv']:.2e} mV, "
           f"moved {values['restart_move_mv']:.2e} mV in the restart, "
           f"IDD {values['idd_sleep_na']:.3f} nA asleep and {values['idd_awake_ua']:.3f} uA awake")


def fatal_case(binary, name, path, words):
    status, text = simulate(binary, f"+params={path}", "+vdd=1.8", "+vin=1.0")
    message = " ".join(line.strip() for line in text.splitlines() if "abewake:" in line)
    passed = status != 0 and all(word in message for word in words)
    report(name, passed, f"exit status {status}, message '{message}'")


def parser_cases():
    spec = importlib.util.spec_from_file_location("bench", ROOT / "model/bench.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)

    text = (CASES / "loop_good.log").read_text()
    values = bench.parse_figures(text, ["ugbw_mhz", "pm_deg"], "loop_good.log")
    report("parse good log", values == {"ugbw_mhz": 9.445179, "pm_deg": 77.2755}, f"{values}")

    for log, names in [("loop_missing.log", ["ugbw_mhz", "pm_deg"]),
                       ("loop_garbled.log", ["ugbw_mhz", "pm_deg"]),
                       ("wake_error.log", ["settle_us"]),
                       ("slew_timestep.log", ["rise_v_per_us", "fall_v_per_us"])]:
        try:
            values = bench.parse_figures((CASES / log).read_text(), names, log)
            report(f"parse {log}", False, f"accepted, read {values}")
        except bench.BenchError as problem:
            report(f"parse {log}", True, f"rejected: {problem}")

    # the error is a magnitude, whichever side the model lies
    low = bench.wake_error_pct(0.30, 0.40)
    high = bench.wake_error_pct(0.50, 0.40)
    report("wake error both sides", abs(low - 25.0) < 1e-9 and abs(high - 25.0) < 1e-9,
           f"{low:.3f} % below, {high:.3f} % above")


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    wake = compile_bench("wake_tb", ["model/abewake.sv", "model/wake_tb.sv"])
    check = compile_bench("check_tb", ["model/abewake.sv", "tests/model/check_tb.sv"])

    # pure slew: restart + (step - 1 mV) / rate
    params = read_params(CASES / "slew.params")
    wake_case(wake, "slew", (params["restart_ns"] * 1e-3 + (1.0 - 1e-3) / params["rise_v_per_us"]))

    # pure second order: restart + last 1 mV crossing of the analytic step response
    params = read_params(CASES / "second_order.params")
    settle_s = second_order_settle_s(params["fu_mhz"] * 1e6, params["pm_deg"], 1e-3)
    wake_case(wake, "second_order", params["restart_ns"] * 1e-3 + settle_s * 1e6)

    edge_case(check, "rise_fast")
    edge_case(check, "fall_fast")
    hold_case(check)

    fatal_case(wake, "missing file", CASES / "nofile.params", ["nofile.params"])
    fatal_case(wake, "missing key", CASES / "missing_key.params", ["missing_key.params", "pm_deg"])
    fatal_case(wake, "garbled value", CASES / "garbled.params",
               ["garbled.params", "line 5", "fu_mhz"])

    parser_cases()

    missed = [name for name, passed in results if not passed]
    if missed:
        print(f"model tests: {len(missed)} of {len(results)} missed: {', '.join(missed)}")
        sys.exit(1)
    print(f"model tests: all {len(results)} passed")


if __name__ == "__main__":
    main()
