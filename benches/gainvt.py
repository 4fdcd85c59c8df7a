import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sanquil.measure import settled_output, spread_percent
from sanquil.spice import LPF_RATIO, Corner, Run, cpu_seconds, simulate_all

CONDITIONS = [(1.62, -40), (1.62, 105), (1.98, -40), (1.98, 105)]   # the corners of the supply-temperature box
LOW_FF, HIGH_FF = 20.7, 30.7
FIT_START = 2e-6
STOP = 7e-6


def main():
    corner = Corner.from_environment()
    cases = [(vdd, temp, cs) for vdd, temp in CONDITIONS for cs in (LOW_FF, HIGH_FF)]
    runs = [Run(name=f"gain_{vdd:.2f}v_{temp:+d}c_{cs:.1f}".replace(".", "p"), cs=((0, cs),), stop=STOP,
                vdd=vdd, temp=temp) for vdd, temp, cs in cases]
    levels = {case: settled_output(time, output, FIT_START, STOP, ratio=LPF_RATIO)
              for case, (time, (output,)) in zip(cases, simulate_all(corner, runs))}
    gains = []
    for vdd, temp in CONDITIONS:
        gain = (levels[vdd, temp, HIGH_FF] - levels[vdd, temp, LOW_FF]) * 1e3 / (HIGH_FF - LOW_FF)
        gains.append(gain)
        print(f"gain at {vdd} V {temp} C: {gain:.4f} mV/fF")
    print(f"code = {corner.design.code}")
    print(f"gain_min_mv_ff = {min(gains):.4f}")
    print(f"gain_max_mv_ff = {max(gains):.4f}")
    print(f"drift_pct = {spread_percent(gains):.4f}")
    print(f"ngspice_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
