import argparse
import json
import math
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

SENSOR_OHM = 100e3
CLOCK_S = 0.5e-3
GAIN_RATIOS = {40: 100.0, 34: 50.0, 26: 20.0}   # CA over CB, 20 pF against 1, 2 or 5 units

# SEQUENCE
# The same instants as the channel bench: clk falls at 0.5 ms and every period
# after, rst_n rises at 0.5 ms, ref first rises at 1.0 ms on a falling edge.
RESET_S = 0.5e-3
REF_START_S = 1.0e-3
REF_HALF_S = 50e-3
STOP_S = 205e-3

PARAMETERS = {
    "avdd": "supply, V",
    "temp_c": "temperature, C",
    "isens_a": "active sensor current, A",
    "isens_b": "blind sensor current, A",
    "preamp_gain": "differential gain at 40 dB, V/V",
    "highpass_hz": "high-pass corner, Hz",
    "leg_lag": "lag of the legs' return behind the output, s",
    "preamp_offset": "differential output at rest, V",
    "init_offset": "differential output settled after init falls, with the integrator sampling, V",
    "input_gain": "vint step for 1 V differential input, V/V",
    "pulse_step": "vint step of one pulse, V",
    "leak": "share of the vint residue lost each clock",
    "threshold_up": "upper trip point against vcm, V",
    "threshold_down": "lower trip point against vcm, V",
    "noise_nv": "preamp input noise density, nV/rtHz",
}


class ModelError(Exception):
    """Parameters the model can't run on."""


def check(parameters):
    """The model's parameters as floats, or ModelError naming the first bad one."""
    values = {}
    for name in PARAMETERS:
        if name not in parameters:
            raise ModelError(f"parameter {name} is missing")
        try:
            value = float(parameters[name])
        except (TypeError, ValueError):
            raise ModelError(f"parameter {name} is not a number: {parameters[name]!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not finite")
        values[name] = value
    for name in ("avdd", "isens_a", "isens_b", "preamp_gain", "input_gain", "pulse_step"):
        if values[name] <= 0:
            raise ModelError(f"parameter {name} must be positive")
    if min(values["highpass_hz"], values["leg_lag"], values["noise_nv"]) < 0:
        raise ModelError("highpass_hz, leg_lag and noise_nv can't be negative")
    if not 0 <= values["leak"] < 1:
        raise ModelError("leak must lie in [0, 1)")
    if not values["threshold_down"] < 0 < values["threshold_up"]:
        raise ModelError("the trip points must enclose vcm")
    return values


class Preamp:
    """Capacitive-feedback preamplifier: gain and a high-pass from the legs across CB.

    The legs return the output's charge at rate w, which follows the output with
    the lag of their inner nodes: dy/dt = -w, dw/dt = (f(y)/tau - w)/lag. f is the
    legs' law 8Ut tanh(y/8Ut). Below a tenth of 8 Ut of differential swing its
    slope is within 0.3% of one, and the exact linear step is used.
    """

    def __init__(self, gain, highpass_hz, temp_c, offset=0.0, lag=0.0):
        self.gain = gain
        self.offset = offset
        self.tau = math.inf if highpass_hz == 0 else 1 / (2 * math.pi * highpass_hz)
        self.lag = lag
        self.scale = 8 * BOLTZMANN * (temp_c + 273.15) / CHARGE   # 8 Ut
        self.held = None     # input level the output has settled to
        self.output = 0.0    # differential output against its rest level
        self.rate = 0.0      # legs' return, V/s
        self.compressive = False
        self.transitions = {}

    def start(self, level, swing, released=0.0):
        """Init falls with the input at level; the output starts released away from its rest."""
        self.held = level
        self.output = released
        self.rate = 0.0
        self.compressive = swing > 0.1 * self.scale

    def law(self, output):
        return self.scale * math.tanh(output / self.scale) if self.compressive else output

    def transition(self, duration):
        """State transition over duration of the linear legs, from the eigenvalues."""
        if duration not in self.transitions:
            system = np.array([[0.0, -1.0], [1 / (self.tau * self.lag), -1 / self.lag]])
            values, vectors = np.linalg.eig(system)
            self.transitions[duration] = np.real(vectors @ np.diag(np.exp(values * duration)) @ np.linalg.inv(vectors))
        return self.transitions[duration]

    def step(self, level, duration):
        """Output after a step to level, held for duration seconds."""
        self.output += self.gain * (level - self.held)
        self.held = level
        if self.tau == math.inf:
            return self.output + self.offset
        if self.lag == 0:
            if not self.compressive:
                self.output *= math.exp(-duration / self.tau)
                return self.output + self.offset
            pieces = 20
            for _ in range(pieces):
                half = self.output - self.law(self.output) / self.tau * duration / pieces / 2
                self.output -= self.law(half) / self.tau * duration / pieces
            return self.output + self.offset
        if not self.compressive:
            self.output, self.rate = self.transition(duration) @ np.array([self.output, self.rate])
            return self.output + self.offset
        pieces = max(20, int(math.ceil(4 * duration / self.lag)))
        piece = duration / pieces
        for _ in range(pieces):
            half_output = self.output - self.rate * piece / 2
            half_rate = self.rate + (self.law(self.output) / self.tau - self.rate) / self.lag * piece / 2
            self.output -= half_rate * piece
            self.rate += (self.law(half_output) / self.tau - half_rate) / self.lag * piece
        return self.output + self.offset


class Counter:
    """lockin_counter register for register, clocked on clk rising."""

    def __init__(self):
        self.ref_meta = self.ref_sync = self.ref_last = 1
        self.open = self.second = False
        self.total = 0
        self.count = 0
        self.valid = False
        self.chop = 0

    def clock(self, ref, up, down):
        rise = self.ref_sync and not self.ref_last
        fall = not self.ref_sync and self.ref_last
        if up == down:
            step = 0
        elif up == self.ref_last:
            step = 1
        else:
            step = -1

        closed = False
        if rise and not self.open:
            self.open = True
            self.total = 0
        elif rise and self.second:
            self.second = False
            self.count = wrap(self.total + step)
            self.valid = True
            self.total = 0
            closed = True
        elif self.open:
            if rise:
                self.second = True
            self.total = wrap(self.total + step)
        if rise or fall:
            self.chop ^= 1

        self.ref_meta, self.ref_sync, self.ref_last = ref, self.ref_meta, self.ref_sync
        return closed


def wrap(value):
    return (value + 0x8000) % 0x10000 - 0x8000


def reference(time, phase_s=0.0):
    """Reference level at time, low before its first rise."""
    if time < REF_START_S + phase_s:
        return 0
    return 1 - int((time - REF_START_S - phase_s) // REF_HALF_S) % 2


def run(parameters, depth=0.0005, gain_db=40, phase_s=0.0, noise=False, seed=1,
        windows=1, trace=False):
    """Counts of the channel for a modulation depth in phase with ref (or phase_s later).

    Returns {"counts": [...], "valid_ms": [...]} with one count for each window of
    two reference periods, and with trace the per-clock vectors.
    """
    values = check(parameters)
    if gain_db not in GAIN_RATIOS:
        raise ModelError(f"no gain setting of {gain_db} dB")
    gain = values["preamp_gain"] * GAIN_RATIOS[gain_db] / GAIN_RATIOS[40]
    preamp = Preamp(gain, values["highpass_hz"], values["temp_c"], values["preamp_offset"], values["leg_lag"])
    counter = Counter()
    generator = np.random.default_rng(seed)
    noise_rms = values["noise_nv"] * 1e-9 * math.sqrt(0.5 / (CLOCK_S / 2)) if noise else 0.0
    half = CLOCK_S / 2
    stop = STOP_S + (windows - 1) * 4 * REF_HALF_S

    def bridge(time):
        modulated = 1 + depth * reference(time, phase_s)
        return values["isens_a"] * SENSOR_OHM * modulated - values["isens_b"] * SENSOR_OHM

    # POWER-UP
    # The bridge's own difference sits on CA when init falls. The release leaves the
    # output at init_offset, because Cs hangs on one output then, and the legs
    # return it to the rest offset with the high-pass. The rerun is at 40 dB only;
    # at the other settings the same charge is taken on the larger CB.
    released = (values["init_offset"] - values["preamp_offset"]) * GAIN_RATIOS[gain_db] / GAIN_RATIOS[40]
    preamp.start(bridge(0.0), gain * values["isens_a"] * SENSOR_OHM * depth, released)
    vint = 0.0
    decision = (0, 0)
    chop_seen = 0
    counts, valid_ms = [], []
    record = {"time": [], "vint": [], "up": [], "down": [], "output": []}

    # Each pass covers one clock period from a clk falling edge at 0.5 ms k.
    periods = int(round(stop / CLOCK_S))
    outn = preamp.step(bridge(0.0), RESET_S)
    for k in range(1, periods):
        falling = k * CLOCK_S
        running = falling >= RESET_S

        # CLK FALLING, END OF P2
        if running:
            decision = (int(vint > values["threshold_up"]), int(vint < values["threshold_down"]))

        # P1: Cint reversed after the decision, outp sampled
        if counter.chop != chop_seen:
            chop_seen = counter.chop
            vint = -vint
        outp = preamp.step(bridge(falling), half)
        if noise:
            outp += gain * noise_rms * generator.standard_normal()

        # CLK RISING: counter samples up, down and ref
        rising = falling + half
        if running:
            if counter.clock(reference(rising, 0.0), *decision):
                counts.append(counter.count)
                valid_ms.append(rising * 1e3)
                if len(counts) == windows:
                    break

        # P2: outn sampled, charge moved at the end of the phase
        outn = preamp.step(bridge(rising), half)
        if noise:
            outn -= gain * noise_rms * generator.standard_normal()
        if running:
            vint = (1 - values["leak"]) * vint + values["input_gain"] * 0.5 * (outp + outn) \
                - values["pulse_step"] * (decision[0] - decision[1])
        if trace:
            record["time"].append(falling + CLOCK_S)
            record["vint"].append(vint)
            record["up"].append(decision[0])
            record["down"].append(decision[1])
            record["output"].append(outn)

    if len(counts) < windows:
        raise ModelError(f"{len(counts)} of {windows} windows closed before the run ended")
    result = {"counts": counts, "valid_ms": valid_ms}
    if trace:
        result["trace"] = {name: np.array(vector) for name, vector in record.items()}
    return result


def load(path):
    """Parameters from a JSON file, checked."""
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    if not isinstance(parameters, dict):
        raise ModelError(f"{path} holds no table of parameters")
    check(parameters)
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count of the Forlock channel model")
    parser.add_argument("parameters", help="JSON file of block parameters")
    parser.add_argument("--depth", type=float, default=0.0005, help="modulation depth (0.0005 is 0.05%%)")
    parser.add_argument("--gain-db", type=int, default=40, choices=sorted(GAIN_RATIOS))
    parser.add_argument("--phase-deg", type=float, default=0.0, help="modulation lag against ref")
    parser.add_argument("--noise", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        parameters = load(args.parameters)
        result = run(parameters, args.depth, args.gain_db, args.phase_deg / 360 * 4 * REF_HALF_S,
                     args.noise, args.seed)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"count = {result['counts'][0]}")
    print(f"valid_ms = {result['valid_ms'][0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
