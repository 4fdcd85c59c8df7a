import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sanquil.measure import period_average, settle_time
from sanquil.spice import Corner, Run, simulate_all

BAND = 0.005
CARRIER = 1e-6
FULL_SCALE_FF = 35.7
RELEASE_AT = 2e-6
RAMP = 10e-6
STOP = 130e-6
FINAL = 10e-6


def main():
    corner = Corner.from_environment()
    source = f"Vcs cs_ff 0 dc {FULL_SCALE_FF}"
    (t_pd, (v_pd,)), (t_ramp, (v_ramp,)) = simulate_all(corner, [
        Run(name="power_down_release", cs_source=source, stop=STOP, pd_release=RELEASE_AT),
        Run(name="supply_ramp", cs_source=source, stop=STOP, pd_release=0,
            extra=[f".param supply_ramp={RAMP}"]),
    ])

    # the 1 MHz chopping ripple is taken out by a running mean over one carrier period
    t_pd, v_pd = period_average(t_pd, v_pd, CARRIER)
    t_ramp, v_ramp = period_average(t_ramp, v_ramp, CARRIER)
    from_release = settle_time(t_pd, v_pd, RELEASE_AT, BAND, STOP - FINAL, STOP, initial=0.0)
    # the ramp starts at zero, before the first averaged point
    from_ramp = t_ramp[0] + settle_time(t_ramp, v_ramp, t_ramp[0], BAND, STOP - FINAL, STOP, initial=0.0)
    print(f"release_us = {from_release * 1e6:.3f}")
    print(f"ramp_us = {from_ramp * 1e6:.3f}")
    print(f"wake_us = {max(from_release, from_ramp) * 1e6:.3f}")


if __name__ == "__main__":
    main()
