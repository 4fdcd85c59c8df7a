import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sanquil.measure import best_fit_inl, period_mean
from sanquil.spice import CARRIER, Corner, Run, cpu_seconds, simulate_all

CS_FF = [15.7, 20.7, 25.7, 30.7, 35.7]
STOP = 100e-6
READ_PERIODS = 5

# Each level is held long enough for VMID and every common-mode level to find their own state,
# so the figure does not rest on the preset of the awake start.
TRACES = ("v(outp)-v(outn)", "v(xdut.vmid)", "v(xdut.ca_outp)", "v(xdut.ca_outn)")
SAVES = ("v(outp)", "v(outn)", "v(xdut.vmid)", "v(xdut.ca_outp)", "v(xdut.ca_outn)")


def main():
    corner = Corner.from_environment()
    runs = [Run(name=f"held_{cs:.1f}".replace(".", "p"), cs=((0, cs),), stop=STOP, traces=TRACES, saves=SAVES)
            for cs in CS_FF]
    outputs = []
    lowest = []
    highest = []
    for cs, (time, (output, vmid, ca_outp, ca_outn)) in zip(CS_FF, simulate_all(corner, runs)):
        outputs.append(period_mean(time, output, CARRIER, READ_PERIODS))
        common = period_mean(time, (ca_outp + ca_outn) / 2, CARRIER, READ_PERIODS)
        window = time >= STOP - READ_PERIODS * CARRIER
        lowest.append(min(ca_outp[window].min(), ca_outn[window].min()))
        highest.append(max(ca_outp[window].max(), ca_outn[window].max()))
        print(f"level at {cs} fF: output {outputs[-1] * 1e3:.3f} mV, VMID {period_mean(time, vmid, CARRIER, READ_PERIODS):.4f} V, "
              f"CA output CM {common:.4f} V, CA outputs {lowest[-1]:.4f} to {highest[-1]:.4f} V")
    print(f"code = {corner.design.code}")
    print(f"ca_output_min_v = {min(lowest):.4f}")
    print(f"ca_output_max_v = {max(highest):.4f}")
    print(f"inl_pct_fs = {best_fit_inl(CS_FF, outputs):.4f}")
    print(f"ngspice_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
