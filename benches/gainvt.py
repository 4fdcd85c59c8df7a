import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sanquil.measure import spread_percent, window_mean
from sanquil.spice import Corner, Run, simulate_all

CONDITIONS = [(1.62, -40), (1.62, 105), (1.98, -40), (1.98, 105), (1.8, 27)]
LOW_FF, HIGH_FF = 20.7, 30.7
STEP_AT = 70e-6
STOP = 120e-6
AVERAGE = 10e-6


def main():
    corner = Corner.from_environment()
    source = f"Vcs cs_ff 0 pwl(0 {LOW_FF} {STEP_AT} {LOW_FF} {STEP_AT + 1e-9} {HIGH_FF})"
    runs = [Run(name=f"gain_{vdd:.2f}v_{temp:+d}c".replace(".", "p"), cs_source=source, stop=STOP,
                vdd=vdd, temp=temp) for vdd, temp in CONDITIONS]
    gains = []
    for (vdd, temp), (time, (output,)) in zip(CONDITIONS, simulate_all(corner, runs)):
        low = window_mean(time, output, STEP_AT - AVERAGE, STEP_AT)
        high = window_mean(time, output, STOP - AVERAGE, STOP)
        gain = (high - low) * 1e3 / (HIGH_FF - LOW_FF)
        gains.append(gain)
        print(f"gain at {vdd} V {temp} C: {gain:.4f} mV/fF")
    print(f"gain_min_mv_ff = {min(gains):.4f}")
    print(f"gain_max_mv_ff = {max(gains):.4f}")
    print(f"drift_pct = {spread_percent(gains):.4f}")


if __name__ == "__main__":
    main()
