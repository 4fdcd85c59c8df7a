import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sanquil.measure import window_mean
from sanquil.spice import Corner, Run, cpu_seconds, simulate

AVERAGE_FROM = 3e-6
STOP = 7e-6
PINS = {"vdd": "Vvdd_pin", "ibias": "Vibias_pin", "vrefh": "Vrefh_pin", "vrefl": "Vrefl_pin"}


def main():
    corner = Corner.from_environment()

    # each pin's zero-volt source in channel.inc carries the current into that pin alone
    traces = tuple(f"i({source})" for source in PINS.values())
    time, currents = simulate(corner, Run(name="supply", stop=STOP, traces=traces, saves=traces))
    average = {pin: window_mean(time, current, AVERAGE_FROM, STOP) * 1e6 for pin, current in zip(PINS, currents)}

    # A reference pin that sinks on average returns current that the other pins supplied, so
    # only what a reference sources into the chip is added.
    total = average["vdd"] + average["ibias"] + max(average["vrefh"], 0) + max(average["vrefl"], 0)
    print(f"code = {corner.design.code}")
    for pin in PINS:
        print(f"{pin}_ua = {average[pin]:.3f}")
    print(f"idd_ua = {total:.3f}")
    print(f"ngspice_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
