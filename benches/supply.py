import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sanquil.measure import window_mean
from sanquil.spice import Corner, Run, cpu_seconds, simulate

AVERAGE_FROM = 3e-6
STOP = 7e-6


def main():
    corner = Corner.from_environment()

    # i(Vsupply) carries the core, the clock drivers and the 10 uA taken by the IBIAS pin
    time, (current,) = simulate(corner, Run(name="supply", stop=STOP, traces=("-i(Vsupply)",),
                                            saves=("i(Vsupply)",)))
    print(f"code = {corner.design.code}")
    print(f"idd_ua = {window_mean(time, current, AVERAGE_FROM, STOP) * 1e6:.3f}")
    print(f"ngspice_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
