import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sanquil.measure import settled_output
from sanquil.spice import REST_FF, Corner, Run, cpu_seconds, simulate_all

PROBE_FF = REST_FF + 1
FIT_START = 2e-6
SEGMENT = 10e-6


def main():
    corner = Corner.from_environment()
    probe_at = FIT_START + SEGMENT
    steps = ((0, REST_FF), (probe_at, PROBE_FF))
    runs = [Run(name=f"code_{code}", code=code, stop=probe_at + SEGMENT, cs=steps) for code in (0, 31)]
    for code, (time, (output,)) in zip((0, 31), simulate_all(corner, runs)):
        rest = settled_output(time, output, FIT_START, probe_at)
        probe = settled_output(time, output, probe_at + 1e-6, probe_at + SEGMENT)
        gain = (probe - rest) / (PROBE_FF - REST_FF)
        print(f"code{code}_gain_mv_ff = {gain * 1e3:.4f}")
        print(f"code{code}_offset_ff = {rest / gain:.4f}")
    print(f"ngspice_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
