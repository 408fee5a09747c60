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
AFTER_NS = (5.0, 10.0, 20.0, 30.0, 40.0, 60.0)
RAMP_STAIRS = 32

results = []


def report(name, passed, detail):
    results.append((name, passed))
    print(f"{'PASS' if passed else 'FAIL'} {name}: {detail}", flush=True)


def within(value, expected, tolerance=TOLERANCE):
    return abs(value - expected) <= tolerance * abs(expected)


def compile_bench(name, sources):
    print(f"compiling {name}", flush=True)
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


def read_params(name):
    values = {}
    for line in (CASES / f"{name}.params").read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            key, _, value = line.partition("=")
            values[key.strip()] = float(value)
    return values


def run_check(binary, name, check, needed):
    status, text = simulate(binary, f"+params={CASES / name}.params", "+vdd=1.8",
                            f"+check={check}")
    values = figures(text)
    missing = [key for key in needed if key not in values]
    if status != 0 or missing:
        report(name, False, f"check_tb failed, missing {missing}: {text.strip()}")
        return None
    return values


def approach_v(t_ns, y0, u0, params, follow):
    """OUT t_ns after the restart, from y0 toward the held level u0 with u still.

    OUT ramps at the peak current into the load until gm (u - OUT) falls to that peak,
    then closes exponentially with C_load / (k gm). DRV follows a share k of OUT, so u
    moves by the rest of each move of OUT. A rise that starts beyond the linear range is
    released with the sinking half cold, so M3 alone closes it with half the gm (the cases
    give M3 no quiescent current)."""
    rising = u0 > y0
    peak = (params["source_peak_ua"] if rising else params["sink_peak_ua"]) * 1e-6
    gm = params["gm_out_us"] * 1e-6
    if rising and gm * (u0 - y0) > peak:
        gm = gm / 2.0
    load = params["load_pf"] * 1e-12
    sign = 1.0 if rising else -1.0
    rate = peak / load
    gap = abs(u0 - y0)
    limit = peak / gm
    ramp_s = max(0.0, (gap - limit) / (follow * rate))
    t = t_ns * 1e-9
    if t < ramp_s:
        return y0 + sign * rate * t
    start = y0 + sign * rate * ramp_s
    gap = min(gap, limit)
    return start + sign * gap / follow * (1.0 - math.exp(-follow * gm / load * (t - ramp_s)))


def approach_case(binary, name):
    params = read_params(name)
    follow = params["drv_follow_pct"] / 100.0
    needed = [f"{edge}_{k}_v" for edge in ("rise", "fall") for k in range(len(AFTER_NS))]
    needed += [f"{edge}_restart_v" for edge in ("rise", "fall")]
    values = run_check(binary, name, "approach", needed + ["rise_restart_idd_ua"])
    if values is None:
        return

    # settled at 1.0 V, load set to 0.2 V and then 1.6 V while asleep
    worst = 0.0
    still = True
    for edge, level in (("rise", 0.2), ("fall", 1.6)):
        u0 = 1.0 + (1.0 - follow) * (level - 1.0)
        still = still and abs(values[f"{edge}_restart_v"] - level) < 1e-6
        for k, after in enumerate(AFTER_NS):
            expected = approach_v(after, level, u0, params, follow)
            worst = max(worst, abs(values[f"{edge}_{k}_v"] - expected))
    ramp = (params["idd_active_ua"] + params["idd_pd_na"] * 1e-3) / 2.0
    idd_ok = within(values["rise_restart_idd_ua"], ramp, 1.0 / RAMP_STAIRS)
    report(name, worst < 0.5e-3 and still and idd_ok,
           f"worst {worst * 1e3:.4f} mV from the closed form over both edges (0.5 mV allowed), "
           f"OUT {'held' if still else 'moved'} in the restart, IDD half-way "
           f"{values['rise_restart_idd_ua']:.3f} uA (ramp {ramp:.3f})")


def cold_sink_v(t_ns, y0, params):
    """OUT t_ns after the release from y0 toward u = 1.0 with the sinking half cold.

    M3 alone gives Iq + gm / 2 (u - OUT), at most its peak, so OUT ramps, then closes on
    u + 2 Iq / gm with C_load / (gm / 2) and passes u. sink_arm_ns after that crossing the
    sinking half returns, and OUT falls back to u with C_load / gm."""
    gm = params["gm_out_us"] * 1e-6
    quiescent = params["m3_quiescent_ua"] * 1e-6
    peak = params["source_peak_ua"] * 1e-6
    load = params["load_pf"] * 1e-12
    target = 1.0 + 2.0 * quiescent / gm
    limit = 1.0 - (peak - quiescent) / (gm / 2.0)
    ramp_s = max(0.0, (limit - y0) / (peak / load))
    tau_half = load / (gm / 2.0)
    start = max(y0, limit)

    def cold(t):
        if t < ramp_s:
            return y0 + peak / load * t
        return target - (target - start) * math.exp(-(t - ramp_s) / tau_half)

    crossing = ramp_s + tau_half * math.log((target - start) / (target - 1.0))
    armed = crossing + params["sink_arm_ns"] * 1e-9
    t = t_ns * 1e-9
    if t < armed:
        return cold(t)
    return 1.0 + (cold(armed) - 1.0) * math.exp(-(t - armed) * gm / load)


def cold_sink_case(binary):
    params = read_params("cold_sink")
    needed = [f"rise_{k}_v" for k in range(len(AFTER_NS))]
    values = run_check(binary, "cold_sink", "approach", needed)
    if values is None:
        return
    worst = max(abs(values[f"rise_{k}_v"] - cold_sink_v(after, 0.2, params))
                for k, after in enumerate(AFTER_NS))
    peak = max(values[f"rise_{k}_v"] for k in range(len(AFTER_NS)))
    report("cold_sink", worst < 0.5e-3 and peak > 1.0,
           f"worst {worst * 1e3:.4f} mV from the closed form of the cold rise and the sink's "
           f"return (0.5 mV allowed), highest sample {peak:.4f} V")


def windup_case(binary, name):
    params = read_params(name)
    follow = params["drv_follow_pct"] / 100.0
    needed = ["empty_u_v", "down_start_u_v"]
    needed += [f"{edge}_{k}_{what}" for edge in ("up", "down") for k in range(3)
               for what in ("u_v", "v")]
    values = run_check(binary, name, "windup", needed)
    if values is None:
        return

    # u winds at k Itail / Cc plus the rest of OUT's own rate while the rise is current-limited
    slew = params["itail_ua"] / params["cc_pf"] * 1e6
    gm = params["gm_out_us"] * 1e-6
    rise = min(params["source_peak_ua"] * 1e-6, gm * 0.8) / (params["load_pf"] * 1e-12)
    u0 = 1.0 + (1.0 - follow) * (0.2 - 1.0)
    worst = abs(values["empty_u_v"] - u0)
    for k, after in enumerate(AFTER_NS[1:4]):
        t = after * 1e-9
        worst = max(worst, abs(values[f"up_{k}_u_v"] - (u0 + (follow * slew + (1.0 - follow) * rise) * t)))
        if gm * 0.8 >= params["source_peak_ua"] * 1e-6:
            worst = max(worst, abs(values[f"up_{k}_v"] - (0.2 + rise * t)))

    # then VIN below OUT: u comes down at Itail / Cc
    down = (values["down_2_u_v"] - values["down_0_u_v"]) / 20e-9
    passed = worst < 0.2e-3 and within(down, -slew, 0.002)
    report(name, passed,
           f"worst {worst * 1e3:.4f} mV from u0 + rate t on the way up (0.2 mV allowed), "
           f"{down / 1e6:.4f} V/us on the way down (expected {-slew / 1e6:.4f})")


def hold_case(binary):
    params = read_params("hold")
    needed = ["pd_v", "pd_u_v", "slept_v", "slept_u_v", "moved_v", "moved_u_v", "later_v",
              "later_u_v", "restart_v", "restart_idd_ua", "resettled_v", "idd_sleep_na",
              "idd_awake_ua"]
    values = run_check(binary, "hold", "hold", needed)
    if values is None:
        return

    # steps at PD, 1 ms asleep, the load moved to 0.3 V, 0.1 ms more
    droop = params["out_leak_na"] * 1e-9 / (params["load_pf"] * 1e-12)
    drift = params["hold_leak_mv_per_ms"]
    follow = params["drv_follow_pct"] / 100.0
    expected = {"pd_v": 1.0 + params["pd_out_step_mv"] * 1e-3,
                "pd_u_v": 1.0 + params["pd_hold_step_mv"] * 1e-3}
    expected["slept_v"] = expected["pd_v"] - droop * 1e-3
    expected["slept_u_v"] = expected["pd_u_v"] - drift * 1e-3
    expected["moved_v"] = 0.3
    expected["moved_u_v"] = expected["slept_u_v"] + (1.0 - follow) * (0.3 - expected["slept_v"])
    expected["later_v"] = 0.3 - droop * 1e-4
    expected["later_u_v"] = expected["moved_u_v"] - drift * 1e-4
    expected["restart_v"] = expected["later_v"]
    worst = max(abs(values[key] - value) for key, value in expected.items())
    ramp = (params["idd_active_ua"] + params["idd_pd_na"] * 1e-3) / 2.0
    passed = (worst < 1e-6 and abs(values["resettled_v"] - 1.0) < 1e-3
              and within(values["restart_idd_ua"], ramp, 1.0 / RAMP_STAIRS)
              and within(values["idd_sleep_na"], params["idd_pd_na"])
              and within(values["idd_awake_ua"], params["idd_active_ua"]))
    report("hold", passed,
           f"worst {worst * 1e3:.2e} mV from the closed forms of the steps, droops and share, "
           f"resettled at {values['resettled_v']:.6f} V, IDD {values['idd_sleep_na']:.3f} nA "
           f"asleep, {values['restart_idd_ua']:.3f} uA half-way through the restart, "
           f"{values['idd_awake_ua']:.3f} uA awake")


def step_settle_ns(params, step, band):
    """Last time the step response of the loop wu / s / (1 + s / p2) is band away."""
    wu = params["gm1_us"] / params["cc_pf"] * 1e6
    p2 = params["drv_follow_pct"] / 100.0 * params["gm_out_us"] / params["load_pf"] * 1e6
    wn = math.sqrt(wu * p2)
    zeta = p2 / (2.0 * wn)
    wd = wn * math.sqrt(1.0 - zeta * zeta)

    def error(t):
        return step * abs(math.exp(-zeta * wn * t) *
                          (math.cos(wd * t) + zeta / math.sqrt(1.0 - zeta * zeta) * math.sin(wd * t)))

    # walk back from well past the envelope's crossing, then bisect
    pace = 0.01 / wn
    t = 30.0 / (zeta * wn)
    while error(t) < band:
        t -= pace
    low, high = t, t + pace
    for _ in range(60):
        middle = (low + high) / 2.0
        if error(middle) >= band:
            low = middle
        else:
            high = middle
    return low * 1e9


def step_case(binary):
    params = read_params("second_order")
    values = run_check(binary, "second_order", "step", ["step_settle_ns"])
    if values is None:
        return
    expected = step_settle_ns(params, 0.1, 1e-3)
    report("second_order", within(values["step_settle_ns"], expected),
           f"0.1 V step settled to 1 mV in {values['step_settle_ns']:.3f} ns, "
           f"closed form {expected:.3f} ns")


def wake_case(binary, name, load_state, expected_ns, expected_pj=None):
    status, text = simulate(binary, f"+params={CASES / name}.params", "+vdd=1.8", "+vin=1.0",
                            f"+load={load_state}")
    values = figures(text)
    label = f"{name}, load {load_state}"
    if status != 0 or "model_wake_us" not in values or "model_energy_pj" not in values:
        report(label, False, f"wake_tb failed: {text.strip()}")
        return
    wake_ns = values["model_wake_us"] * 1e3
    passed = abs(wake_ns - expected_ns) <= TOLERANCE * max(expected_ns, 1.0)
    detail = f"model {wake_ns:.3f} ns, closed form {expected_ns:.3f} ns"
    if expected_pj is not None:
        passed = passed and within(values["model_energy_pj"], expected_pj)
        detail += f", energy {values['model_energy_pj']:.3f} pJ (closed form {expected_pj:.3f})"
    report(label, passed, detail)


def wake_cases(binary):
    params = read_params("wake")
    gm = params["gm_out_us"] * 1e-6
    load = params["load_pf"] * 1e-12
    tau_ns = load / gm * 1e9
    restart = params["restart_ns"]

    # emptied: released after the source-demand wait with the sinking half cold, a ramp
    # from 0 V at the source peak, then the exponential to 1 mV with M3's half of gm
    limit = params["source_peak_ua"] * 1e-6 / (gm / 2.0)
    ramp_ns = (1.0 - limit) / (params["source_peak_ua"] * 1e-6 / load) * 1e9
    emptied_ns = (restart + params["rel_demand_ns"] + ramp_ns
                  + 2.0 * tau_ns * math.log(limit / 1e-3))
    quiescent = ((params["idd_active_ua"] + params["idd_pd_na"] * 1e-3) / 2.0 * restart
                 + params["idd_active_ua"] * (emptied_ns - restart)) * 1e-15
    energy_pj = 1.8 * (quiescent + load * (1.0 - 1e-3)) * 1e12
    wake_case(binary, "wake", "emptied", emptied_ns, energy_pj)

    # held: the 5 mV step that PD left decays from the release once GN is active
    held_ns = restart + params["rel_held_ns"] + tau_ns * math.log(params["pd_out_step_mv"] / 1.0)
    wake_case(binary, "wake", "held", held_ns)

    # held within 1 mV: a wake-up of 0
    wake_case(binary, "still", "held", 0.0)


def fatal_case(binary, name, path, words):
    status, text = simulate(binary, f"+params={path}", "+vdd=1.8", "+vin=1.0")
    message = " ".join(line.strip() for line in text.splitlines() if "abewake:" in line)
    passed = status != 0 and all(word in message for word in words)
    report(name, passed, f"exit status {status}, message '{message}'")


def parser_cases():
    print("loading model/bench.py", flush=True)
    spec = importlib.util.spec_from_file_location("bench", ROOT / "model/bench.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)

    # figures of saved logs
    text = (CASES / "loop_good.log").read_text()
    values = bench.parse_figures(text, ["ugbw_mhz", "pm_deg"], "loop_good.log")
    report("parse good log", values == {"ugbw_mhz": 9.445179, "pm_deg": 77.2755}, f"{values}")
    text = (CASES / "input_good.log").read_text()
    values = bench.parse_figures(text, ["tail_ua", "gm1_eff_us"], "input_good.log")
    report("parse input block log", values == {"tail_ua": 20.559336515, "gm1_eff_us": 92.396091328},
           f"{values}")
    for log, names in [("loop_missing.log", ["ugbw_mhz", "pm_deg"]),
                       ("loop_garbled.log", ["ugbw_mhz", "pm_deg"]),
                       ("wake_error.log", ["settle_us"]),
                       ("slew_timestep.log", ["rise_v_per_us", "fall_v_per_us"]),
                       ("output_missing.log", ["gm_out_us", "source_peak_ua", "sink_peak_ua"])]:
        try:
            values = bench.parse_figures((CASES / log).read_text(), names, log)
            report(f"parse {log}", False, f"accepted, read {values}")
        except bench.BenchError as problem:
            report(f"parse {log}", True, f"rejected: {problem}")

    # SPICE numbers, the Miller wiring of a netlist and the load of a deck
    numbers = {"5p": 5e-12, "6.9403e-14": 6.9403e-14, "69f": 69e-15, "1.5meg": 1.5e6,
               "2.2K": 2.2e3, "10u": 10e-6}
    read = {text: bench.spice_number(text) for text in numbers}
    report("SPICE numbers", all(math.isclose(read[text], value) for text, value in numbers.items()),
           f"{read}")
    netlist = "\n".join([".subckt abewake_miller DRV COMP OUT VSS", "C1 COMP OUT 1p", ".ends",
                         ".subckt abewake VDD VSS OUT", "Cw38 OUT comp 6.9403e-14",
                         "Cw40 comp OUT 2f", "Cw41 OUT gn 4f", "X62 comp OUT cap 1", ".ends"])
    wiring = bench.capacitance_between(netlist, "abewake", "out", "comp")
    report("COMP to OUT wiring", math.isclose(wiring, 71.403e-15),
           f"{wiring * 1e15:.3f} fF (expected 71.403, both orders, the Miller leaf left out)")
    load = bench.load_capacitance("* deck\nxdut vdd 0 inp out out ib pd abewake\nCload out 0 4.7p\n",
                                  "deck")
    report("Cload line", math.isclose(load, 4.7e-12), f"{load * 1e12:.3f} pF")

    # the model's loop: 45 deg where the crossing lands on p2, at wu = sqrt(2) p2
    params = {"gm1_us": math.sqrt(2.0) * 0.8 * 1000.0 / 5.0, "cc_pf": 1.0, "gm_out_us": 1000.0,
              "drv_follow_pct": 80.0, "load_pf": 5.0}
    fu, pm = bench.loop_figures(params)
    expected_fu = 0.8 * 1000e-6 / 5e-12 / (2.0 * math.pi) / 1e6
    report("model loop figures", math.isclose(fu, expected_fu, rel_tol=1e-9) and
           math.isclose(pm, 45.0, rel_tol=1e-9),
           f"fu {fu:.4f} MHz (expected {expected_fu:.4f}), margin {pm:.4f} deg (expected 45)")

    # the waveform error takes the worst sample, whichever trace and fraction holds it
    transistors = ([0.0, 1.0], [1.0, 1.0])
    for order, model in (("ahead", ([0.0, 0.7, 0.85, 1.0], [1.0, 1.007, 0.997, 1.0])),
                         ("behind", ([0.0, 0.7, 0.85, 1.0], [1.0, 0.997, 1.007, 1.0]))):
        worst = bench.waveform_error_mv(model, transistors, 1.0)
        report(f"waveform worst, 7 mV {order}", math.isclose(worst, 7.0, rel_tol=1e-9),
               f"{worst:.4f} mV")
    still = bench.waveform_error_mv(([0.0, 1.0], [1.004, 1.0]), ([0.0, 1.0], [1.001, 1.0]), 0.0)
    report("waveform at a wake-up of 0", math.isclose(still, 3.0, rel_tol=1e-9),
           f"{still:.4f} mV at the release instant")

    # the error is a magnitude, whichever side the model lies
    low = bench.wake_error_pct(0.30, 0.40)
    high = bench.wake_error_pct(0.50, 0.40)
    report("wake error both sides", abs(low - 25.0) < 1e-9 and abs(high - 25.0) < 1e-9,
           f"{low:.3f} % below, {high:.3f} % above")


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    wake = compile_bench("wake_tb", ["model/abewake.sv", "model/wake_tb.sv"])
    check = compile_bench("check_tb", ["model/abewake.sv", "tests/model/check_tb.sv"])

    # output stage: both edges, each at its own peak current
    approach_case(check, "rise_fast")
    approach_case(check, "fall_fast")
    cold_sink_case(check)

    # first stage: the tail into Cc, with OUT still and during a current-limited rise
    windup_case(check, "windup")
    windup_case(check, "windrise")

    # held state, the linear loop and both load states of the wake-up
    hold_case(check)
    step_case(check)
    wake_cases(wake)

    # parameter file errors
    fatal_case(wake, "missing file", CASES / "nofile.params", ["nofile.params"])
    fatal_case(wake, "missing key", CASES / "missing_key.params", ["missing_key.params", "gm1_us"])
    fatal_case(wake, "garbled value", CASES / "garbled.params",
               ["garbled.params", "line 5", "cc_pf"])
    fatal_case(wake, "unusable value", CASES / "unusable.params", ["unusable.params", "drv_follow_pct"])

    parser_cases()

    missed = [name for name, passed in results if not passed]
    if missed:
        print(f"model tests: {len(missed)} of {len(results)} missed: {', '.join(missed)}")
        sys.exit(1)
    print(f"model tests: all {len(results)} passed")


if __name__ == "__main__":
    main()
