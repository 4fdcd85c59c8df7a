import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from sanquil.measure import MeasureError, period_average, settle_time, settled_output
from sanquil.spice import CARRIER, TRTOL_DYNAMIC, Corner, Run, cpu_seconds, simulate, simulate_all
from sanquil.wave import read_ascii_raw

BAND = 0.005
FULL_SCALE_FF = 35.7
RELEASE_AT = 1e-6
RAMP = 10e-6
TAIL = 20e-6
STOP = RELEASE_AT + 100e-6    # what the row allows
FIRST = 1e-6
PINS = {"outp", "outn", "sense", "plate", "ibias", "clk8", "pd", "vrefh", "vrefl",
        "trim0", "trim1", "trim2", "trim3", "trim4"}
STARTS = {"awake": {}, "pd_release": {"pd_release": 0.5e-6}, "supply_ramp": {"supply_ramp": RAMP}}


def excursion(corner, start, options):
    """Largest distance by which a chip node leaves 0 V to VDD in the first microsecond."""
    run = Run(name=f"first_us_{start}", stop=FIRST, start=start, cs=((0, FULL_SCALE_FF),),
              saves=("all",), traces=("v(vdd)",), raw=True, **options)
    simulate(corner, run)
    names, data = read_ascii_raw(corner.folder / run.name / f"{run.name}.raw")
    supply = data[:, names.index("v(vdd)")] if "v(vdd)" in names else data[:, names.index("vdd")]
    chip = [k for k, name in enumerate(names)
            if name.startswith(("xdut.", "v(xdut.")) or name.strip("v()") in PINS]
    if len(chip) < 50:
        raise MeasureError(f"{run.name}.raw holds only {len(chip)} chip nodes")
    above = data[:, chip] - supply[:, None]
    below = -data[:, chip]
    worst = np.maximum(above, below)
    point, node = np.unravel_index(np.argmax(worst), worst.shape)
    return float(worst[point, node]), names[chip[node]], float(data[point, 0] if names[0] == "time" else 0)


def main():
    corner = Corner.from_environment()

    # every node inside the rails in the first microsecond, for each way a run starts
    worst = []
    for start, options in STARTS.items():
        amount, node, _ = excursion(corner, start, options)
        worst.append(amount)
        print(f"{start}: largest excursion outside 0 V to VDD {amount:.4f} V at {node}")
    print(f"excursion_v = {max(worst):.4f}")

    # Wake from PD and from a supply ramp. Each run's final value is its own settled tail, as in the
    # settling bench, because a short awake run misses the slow INN reset at slow_cold.
    source = ((0, FULL_SCALE_FF),)
    (t_pd, (v_pd,)), (t_ramp, (v_ramp,)) = simulate_all(corner, [
        Run(name="power_down_release", cs=source, stop=STOP, start="pd_release",
            pd_release=RELEASE_AT, trtol=TRTOL_DYNAMIC),
        Run(name="supply_ramp", cs=source, stop=STOP, start="supply_ramp", supply_ramp=RAMP,
            trtol=TRTOL_DYNAMIC),
    ])
    final_pd = settled_output(t_pd, v_pd, STOP - TAIL, STOP)
    final_ramp = settled_output(t_ramp, v_ramp, STOP - TAIL, STOP)

    # the 1 MHz chopping ripple is taken out by a running mean over one carrier period
    t_pd, v_pd = period_average(t_pd, v_pd, CARRIER)
    t_ramp, v_ramp = period_average(t_ramp, v_ramp, CARRIER)
    from_release = settle_time(t_pd, v_pd, RELEASE_AT, BAND, STOP - TAIL, STOP, initial=0.0, final=final_pd)
    # the ramp starts at zero, before the first averaged point
    from_ramp = t_ramp[0] + settle_time(t_ramp, v_ramp, t_ramp[0], BAND, STOP - TAIL, STOP, initial=0.0,
                                        final=final_ramp)
    print(f"final_after_release_mv = {final_pd * 1e3:.3f}")
    print(f"final_after_ramp_mv = {final_ramp * 1e3:.3f}")
    print(f"release_us = {from_release * 1e6:.3f}")
    print(f"ramp_us = {from_ramp * 1e6:.3f}")
    print(f"wake_us = {max(from_release, from_ramp) * 1e6:.3f}")
    print(f"ngspice_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
