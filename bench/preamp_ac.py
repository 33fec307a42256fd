import os
import sys

sys.path.insert(0, os.getcwd())

from measure import wrdata
from measure.preamp import (corner_from_decay, decay_time_constant, gain_error_from_tone,
                            sine_phasor)

RATIOS = (100, 50, 20)
TONE_HZ = 40.0
START_S = 20e-3        # the tone and the step begin here
TONE_WINDOW_S = (0.06, 0.12)
STEP_WINDOW_S = (START_S + 1e-3, 0.72)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = []
    for ratio in RATIOS:
        tone = wrdata.read(os.path.join(folder, f"preamp_ac_tone_{ratio}.txt"))
        time, vin, vout = wrdata.need(tone, "time", "vin", "vout")
        input_phasor = sine_phasor(time, vin, TONE_HZ, *TONE_WINDOW_S)
        output_phasor = sine_phasor(time, vout, TONE_HZ, *TONE_WINDOW_S)
        figures.append(("gain_error_db", gain_error_from_tone(input_phasor, output_phasor, ratio)))

        step = wrdata.read(os.path.join(folder, f"preamp_ac_step_{ratio}.txt"))
        time, vout = wrdata.need(step, "time", "vout")
        tau, _ = decay_time_constant(time, vout, *STEP_WINDOW_S)
        figures.append(("fc_hz", corner_from_decay(tau)))

    for name, value in figures:
        wrdata.report(name, value)


if __name__ == "__main__":
    try:
        main()
    except wrdata.MeasureError as error:
        print(f"preamp_ac: {error}", file=sys.stderr)
        sys.exit(1)
