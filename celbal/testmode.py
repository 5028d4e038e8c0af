"""Window threshold from a test-mode run, as a tester reads it.

In test mode every anodic phase holds one leg, so the residual walks by one
leg step a period:

    step = 0.03 * code * 8 uA * 100 us / 47 nF        (15.83 mV at code 31)

A tester knows the residual it started from and counts the periods n until
DEC_HI (walking up) or DEC_LO (walking down) is first seen.  The threshold,
offset included, then lies between start + (n - 1) step and start + n step
in the walk's direction, and the run reports its middle,

    threshold = start + (n - 1/2) step,

with its distance from the nominal threshold (+25 or -25 mV) in steps.
"""

import argparse
import os
import sys

from celbal import residual

REQUIRED = residual.REQUIRED + ("dec_hi", "dec_lo", "test_leg")
UNIT = 8e-6
LEG = 0.03
THRESHOLD = 25e-3
DECISION_DELAY = 15e-6      # decision registered on the falling edge 10 us after the strobe


def leg_step(code, phase=100e-6, cdl=residual.CDL):
    """Residual change a period with one leg held, nominal."""
    return LEG * code * UNIT * phase / cdl


def count_periods(waves, threshold):
    """Direction of the walk, the start residual, the residuals and the periods until the decision.

    Returns (direction, start, residuals, periods), with direction +1 for a
    walk up (TEST_LEG high, DEC_HI awaited) and -1 for a walk down.
    """
    time = waves["time"]
    levels = [value > threshold for value in waves["test_leg"]]
    if len(set(levels)) != 1:
        raise residual.WaveError("TEST_LEG changes during the run")
    direction = 1 if levels[0] else -1
    awaited = waves["dec_hi"] if direction > 0 else waves["dec_lo"]
    start = waves["work"][0] - waves["ret"][0]
    records = residual.measure(waves, threshold)
    residuals = [record["residual"] for record in records]
    for number, record in enumerate(records, start=1):
        if residual.sample(time, awaited, record["strobe"] + DECISION_DELAY) > threshold:
            return direction, start, residuals, number
    raise residual.WaveError("no decision in {} periods".format(len(records)))


def implied_threshold(start, periods, step, direction):
    """Middle of the residual range in which the comparator tripped."""
    return start + direction * (periods - 0.5) * step


def main(argv=None):
    parser = argparse.ArgumentParser(description="Window threshold implied by a test-mode run")
    parser.add_argument("waves", help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--code", type=int, required=True, help="CODE of the run")
    parser.add_argument("--threshold", type=float, default=0.5, help="logic threshold, V")
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.waves)
    try:
        waves = residual.read_waves(path, REQUIRED)
        direction, start, residuals, periods = count_periods(waves, args.threshold)
    except residual.WaveError as error:
        print("testmode: {}".format(error), file=sys.stderr)
        return 1

    step = leg_step(args.code)
    threshold = implied_threshold(start, periods, step, direction)
    nominal = direction * THRESHOLD
    name = "DEC_HI" if direction > 0 else "DEC_LO"
    print("start {:+.2f} mV, step {:.2f} mV".format(start * 1e3, step * 1e3))
    for number, value in enumerate(residuals, start=1):
        print("period {}: residual {:+8.2f} mV".format(number, value * 1e3))
    print("{} first seen after period {}".format(name, periods))
    print("periods = {}".format(periods))
    print("threshold_mv = {:.2f}".format(threshold * 1e3))
    print("threshold_error_steps = {:.3f}".format(abs(threshold - nominal) / step))
    return 0


if __name__ == "__main__":
    sys.exit(main())
