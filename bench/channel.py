import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.join(os.getcwd(), "bench"))

import clock_sources
from measure import channel, model_runs, wrdata
from model import channel as model

ROOT = os.getcwd()
COSIM = os.path.join(ROOT, "build", "cosim", "lockin_counter_cosim.vvp")
CHANNEL_NAMES = ["charge_avdd", "charge_dvdd", "charge_sense_a", "charge_sense_b", "valid"] + [f"c{bit}" for bit in range(16)]
DEPTH = 0.0005

# INTEGRATOR CAPACITORS
# in units of 0.2 pF; the leak of the residue each clock is (Cs + Cref) / (A Cint)
CS_UNITS = 5
CREF_UNITS = 2
CINT_UNITS = 3

# COMPARATOR STAIRCASE
STAIR_PERIOD_S = 20e-6
STAIR_START_S = 0.4e-3
STAIR_STEP_V = 5e-3
STAIR_LEVELS = 6   # on each side of a ladder tap
TAPS = (0.56, 0.44)  # vthp and vthn in shares of avdd


class BenchError(Exception):
    """A rerun or the channel that gave no usable result."""


def deck(source, folder, name, replace=()):
    """Write a deck from source that takes the models and cells from signoff."""
    with open(os.path.join(ROOT, source)) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(lines[1:])
    for old, new in replace:
        if old not in body:
            raise BenchError(f"{source} has no {old!r}")
        body = body.replace(old, new)
    body = body.replace("$ROOT", ROOT).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    text = "\n".join([lines[0], f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", body]) + "\n"
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def start(path, folder):
    log = open(os.path.splitext(path)[0] + ".log", "w")
    return subprocess.Popen(["ngspice", "-b", os.path.basename(path)], cwd=folder,
                            stdout=log, stderr=subprocess.STDOUT), log.name


ERRORS = re.compile(r"^(Error.*|.*[Tt]imestep too small.*|.*simulation\(s\) aborted.*)$", re.M)


def finish(process, log):
    """Wait for one ngspice run; BenchError if it failed or reported an error."""
    code = process.wait()
    with open(log) as handle:
        text = handle.read()
    found = ERRORS.search(text)
    if code != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {code}"
        raise BenchError(f"{os.path.basename(log)}: {reason}")


def simulate(path, folder):
    finish(*start(path, folder))


def stair_sources():
    """p2, rst and vint sources of the comparator rerun: one vint level for each decision."""
    levels = [(tap, step * STAIR_STEP_V) for tap in TAPS for step in range(-STAIR_LEVELS, STAIR_LEVELS + 1)]
    stop = STAIR_START_S + STAIR_PERIOD_S * (len(levels) + 1)
    # p2 first rises a period before the first level, and falls half a period later
    clock = clock_sources.pwl("Vp2", "p2_s", clock_sources.square(STAIR_START_S - STAIR_PERIOD_S,
                                                                 STAIR_PERIOD_S / 2, stop), "{vdd}")
    reset = clock_sources.pwl("Vrst", "rst_s", [(1e-6, True), (STAIR_START_S - 2 * STAIR_PERIOD_S, False)], "{vdd}")
    points = ["+ 0 {0.5*vdd}"]
    previous = "{0.5*vdd}"
    for index, (tap, offset) in enumerate(levels):
        change = STAIR_START_S + (index - 0.75) * STAIR_PERIOD_S
        level = f"{{{tap}*vdd{offset:+.4g}}}"
        points += [f"+ {change:.9g} {previous}", f"+ {change + 50e-9:.9g} {level}"]
        previous = level
    stair = "Vvint vint_s 0 pwl(\n" + "\n".join(points) + " )\n"
    return clock + reset, stair, stop


def write_decks(folder, stop_ms=None):
    """All decks of the bench in folder, as {name: path}."""
    link = os.path.join(folder, "lockin_counter_cosim.vvp")
    if not os.path.isfile(COSIM):
        raise BenchError(f"no {COSIM}; run make build first")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(COSIM, link)
    # ngspice lowers the case of sim_args, so the counter is named from the run folder
    decks = {"channel": deck("bench/channel.sp", folder, "channel.sp",
                             [("$ROOT/build/cosim/lockin_counter_cosim.vvp", "lockin_counter_cosim.vvp"),
                              ("tran 5u 205m", f"tran 5u {stop_ms or 205}m")])}

    for name, depth in (("preamp_step", DEPTH), ("preamp_still", 0.0)):
        decks[name] = deck("bench/channel_preamp.sp", folder, f"{name}.sp",
                           [("wrdata preamp.txt", f"wrdata {name}.txt"), ("* SUPPLY AND BIAS", f".param depth={depth}\n\n* SUPPLY AND BIAS")])

    # the channel's clk and rst_n up to its sensor step at 1.0 ms
    with open(os.path.join(folder, "init_clock.inc"), "w") as handle:
        handle.write(clock_sources.pwl("Vclk", "clk_source", clock_sources.square(0.25e-3, 0.25e-3, 1.0e-3), "{dvdd}"))
        handle.write(clock_sources.pwl("Vrst", "rst_source", [(0.5e-3, True)], "{dvdd}"))
    decks["init"] = deck("bench/channel_init.sp", folder, "init.sp")

    with open(os.path.join(folder, "modulator_clock.inc"), "w") as handle:
        handle.write(clock_sources.pwl("Vclk", "clk_s", clock_sources.square(252.5e-6, 250e-6, 4.2525e-3), "{dvdd}"))
        handle.write(clock_sources.pwl("Vrst", "rst_s", [(100e-6, True)], "{dvdd}"))
    decks["modulator"] = deck("bench/channel_modulator.sp", folder, "modulator.sp")

    clock, stair, stop = stair_sources()
    with open(os.path.join(folder, "comparator_clock.inc"), "w") as handle:
        handle.write(clock)
    with open(os.path.join(folder, "comparator_stair.inc"), "w") as handle:
        handle.write(stair)
    decks["comparator"] = deck("bench/channel_comparator.sp", folder, "comparator.sp",
                               [("tran 1u 0.92m 0 10u uic", f"tran 1u {stop:.6g} 0 10u uic")])
    decks["ota"] = deck("bench/channel_ota.sp", folder, "ota.sp")
    return decks


def parameters(folder):
    """The model's parameters from the reruns' outputs in folder."""
    def read(name):
        return wrdata.read(os.path.join(folder, f"{name}.txt"))

    found = {"avdd": float(os.environ["SIGNOFF_VDD"]), "temp_c": float(os.environ["SIGNOFF_TEMP"])}
    preamp = model_runs.preamp_step(read("preamp_step"), read("preamp_still"))
    found.update({name: preamp[name] for name in ("isens_a", "isens_b", "preamp_gain", "highpass_hz", "leg_lag", "preamp_offset")})
    found["init_offset"] = model_runs.init_offset(read("init"))
    gain = model_runs.ota_gain(read("ota"))
    found["leak"] = (CS_UNITS + CREF_UNITS) / (gain * CINT_UNITS)
    found.update(model_runs.modulator_steps(read("modulator"), found["leak"]))
    trips = model_runs.comparator_trips(read("comparator"))
    found.update({name: trips[name] for name in ("threshold_up", "threshold_down")})
    found["noise_nv"] = 0.0
    return found, gain, trips


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stop-ms", type=float, help="cut the whole-channel run short, for profiling; no channel figures")
    args = parser.parse_args()
    folder = os.environ["SIGNOFF_DIR"]
    decks = write_decks(folder, args.stop_ms)

    # The channel runs for most of an hour, so the short reruns go meanwhile, one at a time.
    channel_run = start(decks["channel"], folder)
    try:
        for name in ("ota", "comparator", "init", "preamp_step", "preamp_still", "modulator"):
            simulate(decks[name], folder)
        found, gain, trips = parameters(folder)
        # only the reruns have been waited for so far
        rerun_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    except BaseException:
        channel_run[0].kill()
        channel_run[0].wait()
        raise
    with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
        json.dump(found, handle, indent=1)
    counted = model.run(found, DEPTH)["counts"][0]

    finish(*channel_run)
    if args.stop_ms:
        wrdata.report("model_count", counted)
        raise BenchError(f"the channel was cut at {args.stop_ms:g} ms, so it gives no count")
    vectors = wrdata.read(os.path.join(folder, "channel.txt"))
    wrdata.need(vectors, "time", *CHANNEL_NAMES)
    figures = channel.measure(vectors, float(os.environ["SIGNOFF_DVDD"]))
    if figures["count"] == 0:
        raise BenchError("the transistors counted 0, so the model's error has no scale")

    for name in ("count", "idd_ua", "valid_ms"):
        wrdata.report(name, figures[name])
    wrdata.report("model_count", counted)
    wrdata.report("model_error_pct", 100 * abs(counted - figures["count"]) / abs(figures["count"]))
    for name in ("isens_a", "isens_b"):
        wrdata.report(f"{name}_ua", found[name] * 1e6)
    wrdata.report("preamp_gain", found["preamp_gain"])
    wrdata.report("highpass_hz", found["highpass_hz"])
    wrdata.report("leg_lag_ms", found["leg_lag"] * 1e3)
    wrdata.report("init_offset_mv", found["init_offset"] * 1e3)
    wrdata.report("ota_gain_db", 20 * math.log10(gain))
    for name in ("input_gain", "pulse_step", "threshold_up", "threshold_down"):
        wrdata.report(name, found[name])
    for name in ("band_up", "band_down"):
        wrdata.report(f"{name}_mv", trips[name] * 1e3)
    wrdata.report("rerun_cpu_s", rerun_cpu)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, wrdata.MeasureError, model.ModelError, KeyError, ValueError, OSError) as error:
        print(f"channel: {error}", file=sys.stderr)
        sys.exit(1)
