import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from sanquil.measure import first_order_gain, sine_gain
from sanquil.spice import CARRIER, LPF_POLE_HZ, REST_FF, TRTOL_DYNAMIC, Corner, Run, cpu_seconds, simulate

TONE_HZ = 10e3
SWING_FF = 5.6
FIT_START = 2e-6
FIT_STOP = FIT_START + 0.5 / TONE_HZ


def main():
    corner = Corner.from_environment()
    design = corner.design

    # The LPF starts on its steady-state response, and the fit takes out what is left of its start,
    # so half a tone period after a short wait is enough.
    lag = np.arctan(TONE_HZ / LPF_POLE_HZ)
    start_ff = REST_FF - SWING_FF * first_order_gain(TONE_HZ, LPF_POLE_HZ) * np.sin(lag)
    run = Run(name="sine", stop=FIT_STOP + CARRIER / 2, preset_ff=start_ff, trtol=TRTOL_DYNAMIC,
              cs_source=f"Vcs cs_ff 0 sin({REST_FF} {SWING_FF} {TONE_HZ:g} 0 0 0)",
              traces=("v(outp)-v(outn)", "v(cs_ff)"), saves=("v(outp)", "v(outn)", "v(cs_ff)"))
    time, (output, cs_ff) = simulate(corner, run)
    gain, lag_deg = sine_gain(time, output, cs_ff, TONE_HZ, SWING_FF, LPF_POLE_HZ, FIT_START, FIT_STOP,
                              ripple_period=CARRIER)
    print(f"code = {design.code}")
    print(f"gain_mv_ff = {gain * 1e3:.4f}")
    print(f"phase_lag_deg = {lag_deg:.2f}")
    print(f"ngspice_cpu_s = {cpu_seconds():.1f}")
    if os.environ.get("SANQUIL_PLOT"):
        plot(time, cs_ff, output, corner.name, Path(os.environ["SANQUIL_PLOT"]))


def plot(time, cs_ff, output, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    top.plot(time * 1e6, cs_ff, color="tab:blue")
    top.set_ylabel("Cs (fF)")
    bottom.plot(time * 1e6, output * 1e3, color="tab:red", linewidth=0.8)
    bottom.set_ylabel("OUTP - OUTN (mV)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"10 kHz sine at {corner} (sine bench)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    print(f"plot written to {path}")


if __name__ == "__main__":
    main()
