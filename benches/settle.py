import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sanquil.measure import period_average, settle_time, settled_output
from sanquil.spice import CARRIER, LPF_RATIO, TRTOL_DYNAMIC, Corner, Run, cpu_seconds, simulate_all

BAND = 0.005
OBSERVE = 50e-6               # what the row allows
TAIL = 20e-6                  # fitted for the final value
LOW_FF, HIGH_FF = 20.7, 30.7
UP_AT = 2e-6
REST_FF, OVERLOAD_FF = 15.7, 50.0
OVERLOAD_HOLD = 20e-6         # long enough for the clipped amplifier, CMFB, INN and wells to sit in overload


def settled(result, step_time):
    # the 1 MHz chopping ripple is taken out by a running mean over one carrier period
    time, (output,) = result
    stop = step_time + OBSERVE
    final = settled_output(time, output, stop - TAIL, stop, ratio=LPF_RATIO)
    time, output = period_average(time, output, CARRIER)
    return settle_time(time, output, step_time, BAND, stop - TAIL, stop, final=final)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--release-ff", type=float, default=REST_FF, help="Cs after the overload")
    parser.add_argument("--overload-only", action="store_true")
    args = parser.parse_args()
    corner = Corner.from_environment()

    # The LPF starts at its overload output, the slowest case to recover from, and the overload is
    # held before its release.
    runs = [Run(name="overload", cs=((0, OVERLOAD_FF), (OVERLOAD_HOLD, args.release_ff)),
                stop=OVERLOAD_HOLD + OBSERVE, trtol=TRTOL_DYNAMIC)]
    if not args.overload_only:
        # each step in a run of its own, so the two run side by side
        stop = UP_AT + OBSERVE
        runs.append(Run(name="step_up", cs=((0, LOW_FF), (UP_AT, HIGH_FF)), stop=stop, trtol=TRTOL_DYNAMIC))
        runs.append(Run(name="step_down", cs=((0, HIGH_FF), (UP_AT, LOW_FF)), stop=stop, trtol=TRTOL_DYNAMIC))
    results = simulate_all(corner, runs)

    print(f"code = {corner.design.code}")
    print(f"overload_us = {settled(results[0], OVERLOAD_HOLD) * 1e6:.3f}")
    if not args.overload_only:
        up = settled(results[1], UP_AT)
        down = settled(results[2], UP_AT)
        print(f"step_up_us = {up * 1e6:.3f}")
        print(f"step_down_us = {down * 1e6:.3f}")
        print(f"step_us = {max(up, down) * 1e6:.3f}")
    print(f"ngspice_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
