import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sanquil.measure import sine_gain
from sanquil.wave import read_wrdata

TONE_HZ = 10e3
SWING_FF = 5.6
POLE_HZ = 20e3
FIT_START = 72e-6
FIT_STOP = 172e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (output, cs_ff) = read_wrdata(folder / "sine.dat", 2)
    gain, lag = sine_gain(time, output, cs_ff, TONE_HZ, SWING_FF, POLE_HZ, FIT_START, FIT_STOP)
    print(f"gain_mv_ff = {gain * 1e3:.4f}")
    print(f"phase_lag_deg = {lag:.2f}")
    if os.environ.get("SANQUIL_PLOT"):
        plot(time, cs_ff, output, Path(os.environ["SANQUIL_PLOT"]))


def plot(time, cs_ff, output, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    top.plot(time * 1e6, cs_ff, color="tab:blue")
    top.set_ylabel("Cs (fF)")
    bottom.plot(time * 1e6, output * 1e3, color="tab:red", linewidth=0.8)
    bottom.set_ylabel("OUTP - OUTN (mV)")
    bottom.set_xlabel("time (us)")
    top.set_title("10 kHz sine at tt, schematic")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    main()
