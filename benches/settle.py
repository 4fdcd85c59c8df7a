import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sanquil.measure import period_average, settle_time
from sanquil.spice import Corner, Run, simulate_all

BAND = 0.005
CARRIER = 1e-6
FINAL = 5e-6
UP_AT, DOWN_AT, STEP_STOP = 45e-6, 110e-6, 175e-6
LOW_FF, HIGH_FF = 20.7, 30.7
RAMP_START, RAMP_STOP, RELEASE_AT, OVERLOAD_STOP = 5e-6, 25e-6, 60e-6, 125e-6
REST_FF, OVERLOAD_FF = 15.7, 50.0


def main():
    corner = Corner.from_environment()
    steps = (f"Vcs cs_ff 0 pwl(0 {LOW_FF} {UP_AT} {LOW_FF} {UP_AT + 1e-9} {HIGH_FF} "
             f"{DOWN_AT} {HIGH_FF} {DOWN_AT + 1e-9} {LOW_FF})")
    overload = (f"Vcs cs_ff 0 pwl(0 {REST_FF} {RAMP_START} {REST_FF} {RAMP_STOP} {OVERLOAD_FF} "
                f"{RELEASE_AT} {OVERLOAD_FF} {RELEASE_AT + 1e-9} {REST_FF})")
    (t_step, (v_step,)), (t_over, (v_over,)) = simulate_all(corner, [
        Run(name="steps", cs_source=steps, stop=STEP_STOP),
        Run(name="overload", cs_source=overload, stop=OVERLOAD_STOP),
    ])
    # the 1 MHz chopping ripple is taken out by a running mean over one carrier period
    t_step, v_step = period_average(t_step, v_step, CARRIER)
    t_over, v_over = period_average(t_over, v_over, CARRIER)
    up = settle_time(t_step, v_step, UP_AT, BAND, DOWN_AT - FINAL, DOWN_AT)
    down = settle_time(t_step, v_step, DOWN_AT, BAND, STEP_STOP - FINAL, STEP_STOP)
    release = settle_time(t_over, v_over, RELEASE_AT, BAND, OVERLOAD_STOP - FINAL, OVERLOAD_STOP)
    print(f"step_up_us = {up * 1e6:.3f}")
    print(f"step_down_us = {down * 1e6:.3f}")
    print(f"step_us = {max(up, down) * 1e6:.3f}")
    print(f"overload_us = {release * 1e6:.3f}")


if __name__ == "__main__":
    main()
