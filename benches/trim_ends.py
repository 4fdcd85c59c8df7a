import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sanquil.measure import window_mean
from sanquil.spice import Corner, Run, simulate_all

REST_FF = 25.7
PROBE_FF = 26.7
WAKE = 60e-6
PROBE = 40e-6
AVERAGE = 5e-6


def main():
    corner = Corner.from_environment()
    step = f"Vcs cs_ff 0 pwl(0 {REST_FF} {WAKE} {REST_FF} {WAKE + 1e-9} {PROBE_FF})"
    runs = [Run(name=f"code_{code}", cs_source=step, stop=WAKE + PROBE, code=code) for code in (0, 31)]
    for code, (time, (output,)) in zip((0, 31), simulate_all(corner, runs)):
        rest = window_mean(time, output, WAKE - AVERAGE, WAKE)
        probe = window_mean(time, output, WAKE + PROBE - AVERAGE, WAKE + PROBE)
        gain = (probe - rest) / (PROBE_FF - REST_FF)
        print(f"code{code}_gain_mv_ff = {gain * 1e3:.4f}")
        print(f"code{code}_offset_ff = {rest / gain:.4f}")


if __name__ == "__main__":
    main()
