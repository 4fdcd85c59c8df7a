import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sanquil.measure import period_average, settle_time
from sanquil.spice import Corner, Run, simulate_all

BAND = 0.005
CARRIER = 1e-6
FINAL = 5e-6
UP_AT, DOWN_AT, STEP_STOP = 60e-6, 125e-6, 190e-6
LOW_FF, HIGH_FF = 20.7, 30.7
RAMP_START, RAMP_STOP, RELEASE_AT, OVERLOAD_STOP = 25e-6, 45e-6, 70e-6, 135e-6
REST_FF, OVERLOAD_FF = 15.7, 50.0


def settled(result, step_at, final_stop):
    # the 1 MHz chopping ripple is taken out by a running mean over one carrier period
    time, (output,) = result
    time, output = period_average(time, output, CARRIER)
    return settle_time(time, output, step_at, BAND, final_stop - FINAL, final_stop)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--release-ff", type=float, default=REST_FF, help="Cs after the overload")
    parser.add_argument("--overload-only", action="store_true")
    args = parser.parse_args()
    corner = Corner.from_environment()

    overload = (f"Vcs cs_ff 0 pwl(0 {args.release_ff} {RAMP_START} {args.release_ff} {RAMP_STOP} "
                f"{OVERLOAD_FF} {RELEASE_AT} {OVERLOAD_FF} {RELEASE_AT + 1e-9} {args.release_ff})")
    runs = [Run(name="overload", cs_source=overload, stop=OVERLOAD_STOP)]
    if not args.overload_only:
        steps = (f"Vcs cs_ff 0 pwl(0 {LOW_FF} {UP_AT} {LOW_FF} {UP_AT + 1e-9} {HIGH_FF} "
                 f"{DOWN_AT} {HIGH_FF} {DOWN_AT + 1e-9} {LOW_FF})")
        runs.append(Run(name="steps", cs_source=steps, stop=STEP_STOP))
    results = simulate_all(corner, runs)

    print(f"overload_us = {settled(results[0], RELEASE_AT, OVERLOAD_STOP) * 1e6:.3f}")
    if not args.overload_only:
        up = settled(results[1], UP_AT, DOWN_AT)
        down = settled(results[1], DOWN_AT, STEP_STOP)
        print(f"step_up_us = {up * 1e6:.3f}")
        print(f"step_down_us = {down * 1e6:.3f}")
        print(f"step_us = {max(up, down) * 1e6:.3f}")


if __name__ == "__main__":
    main()
