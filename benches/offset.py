import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sanquil.measure import trim_code, window_mean
from sanquil.spice import Corner, Run, simulate, simulate_all

REST_FF = 25.7
PROBE_FF = 26.7
MID_CODE = 16
WEIGHT_CODE = 24
WAKE = 60e-6                  # PD release, bias filters and five LPF time constants
PROBE = 40e-6
AVERAGE = 5e-6


def level(time, output, end):
    return window_mean(time, output, end - AVERAGE, end)


def main():
    corner = Corner.from_environment()
    step = f"Vcs cs_ff 0 pwl(0 {REST_FF} {WAKE} {REST_FF} {WAKE + 1e-9} {PROBE_FF})"
    rest = f"Vcs cs_ff 0 dc {REST_FF}"

    # mid code with a 1 fF probe step, and the LSB weight
    mid, weight = simulate_all(corner, [
        Run(name="mid_code", cs_source=step, stop=WAKE + PROBE, code=MID_CODE),
        Run(name="weight_code", cs_source=rest, stop=WAKE, code=WEIGHT_CODE),
    ])
    offset_v = level(mid[0], mid[1][0], WAKE)
    gain_v_ff = (level(mid[0], mid[1][0], WAKE + PROBE) - offset_v) / (PROBE_FF - REST_FF)
    lsb_v = (level(weight[0], weight[1][0], WAKE) - offset_v) / (WEIGHT_CODE - MID_CODE)
    code = trim_code(offset_v, lsb_v, MID_CODE)

    # check run at the chosen code
    time, (output,) = simulate(corner, Run(name="trimmed", cs_source=rest, stop=WAKE, code=code))
    residual_v = level(time, output, WAKE)

    print(f"gain_mv_ff = {gain_v_ff * 1e3:.4f}")
    print(f"lsb_ff = {lsb_v / gain_v_ff:.4f}")
    print(f"code = {code}")
    print(f"untrimmed_ff = {offset_v / gain_v_ff:.4f}")
    print(f"trimmed_ff = {residual_v / gain_v_ff:.4f}")


if __name__ == "__main__":
    main()
