import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sanquil.measure import best_fit_inl, window_mean
from sanquil.spice import Corner, Run, simulate_all

CS_FF = [15.7, 20.7, 25.7, 30.7, 35.7]
STOP = 60e-6
AVERAGE = 10e-6


def main():
    corner = Corner.from_environment()
    runs = [Run(name=f"static_{cs:.1f}".replace(".", "p"), cs_source=f"Vcs cs_ff 0 dc {cs}", stop=STOP)
            for cs in CS_FF]
    outputs = []
    for cs, (time, (output,)) in zip(CS_FF, simulate_all(corner, runs)):
        outputs.append(window_mean(time, output, STOP - AVERAGE, STOP))
        print(f"output at {cs} fF: {outputs[-1] * 1e3:.3f} mV")
    print(f"inl_pct_fs = {best_fit_inl(CS_FF, outputs):.4f}")


if __name__ == "__main__":
    main()
