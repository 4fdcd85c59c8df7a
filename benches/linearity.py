import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sanquil.measure import best_fit_inl, settled_output
from sanquil.spice import LPF_RATIO, Corner, Run, cpu_seconds, simulate_all

CS_FF = [15.7, 20.7, 25.7, 30.7, 35.7]
FIT_START = 2e-6
STOP = 7e-6


def main():
    corner = Corner.from_environment()
    runs = [Run(name=f"static_{cs:.1f}".replace(".", "p"), cs=((0, cs),), stop=STOP) for cs in CS_FF]
    outputs = []
    for cs, (time, (output,)) in zip(CS_FF, simulate_all(corner, runs)):
        outputs.append(settled_output(time, output, FIT_START, STOP, ratio=LPF_RATIO))
        print(f"output at {cs} fF: {outputs[-1] * 1e3:.3f} mV")
    print(f"code = {corner.design.code}")
    print(f"inl_pct_fs = {best_fit_inl(CS_FF, outputs):.4f}")
    print(f"ngspice_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
