import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sanquil.measure import settled_output, trim_code
from sanquil.spice import CODE_BITS, Corner, Run, cpu_seconds, simulate

MID_CODE = 16
FIT_START = 1e-6
SEGMENT = 5e-6


def main():
    corner = Corner.from_environment()
    design = corner.design

    # Both figures are referred to the input with the gain of the corner's nominal Cf; mismatch and
    # the LPF move the real gain by a few percent, a few hundredths of a femtofarad here.
    gain_v_ff = design.gain_v_ff
    stop = FIT_START + SEGMENT

    # mid code
    time, (output,) = simulate(corner, Run(name="mid_code", code=MID_CODE, stop=stop))
    untrimmed_ff = settled_output(time, output, FIT_START, stop) / gain_v_ff

    # A higher code adds Cr and lowers the output. The corner's own LSB gives the code, and one run
    # checks it.
    code = trim_code(untrimmed_ff, -design.lsb_ff, MID_CODE, CODE_BITS)
    time, (output,) = simulate(corner, Run(name="trimmed", code=code, stop=stop))
    trimmed_ff = settled_output(time, output, FIT_START, stop) / gain_v_ff

    print(f"design_gain_mv_ff = {gain_v_ff * 1e3:.4f}")
    print(f"lsb_ff = {design.lsb_ff:.4f}")
    print(f"code = {code}")
    print(f"untrimmed_ff = {untrimmed_ff:.4f}")
    print(f"trimmed_ff = {trimmed_ff:.4f}")
    print(f"ngspice_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
