import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sanquil.measure import settled_output, trim_code
from sanquil.spice import CODE_BITS, Corner, Run, cpu_seconds, simulate

MID_CODE = 16
FIT_START = 2e-6
SEGMENT = 6e-6


def offset_at(corner, code, gain_v_ff):
    # Near zero output the slowest part at slow_cold is INN's partial reset (about 0.7 a period), not the
    # LPF pole, so this fit keeps its ratio free over six periods.
    stop = FIT_START + SEGMENT
    time, (output,) = simulate(corner, Run(name=f"code_{code}", code=code, stop=stop))
    return settled_output(time, output, FIT_START, stop) / gain_v_ff


def main():
    corner = Corner.from_environment()
    design = corner.design

    # Both figures are referred to the input with the gain of the corner's nominal Cf; mismatch and
    # the LPF move the real gain by a few percent, a few hundredths of a femtofarad here.
    gain_v_ff = design.gain_v_ff

    # The sample runs first at the corner's own code. The untrimmed offset at the mid code follows
    # from it through the corner's LSB, because the trim steps are large plates whose mismatch is a
    # few thousandths of a femtofarad. A higher code adds Cr and lowers the output.
    at_corner_code = offset_at(corner, design.code, gain_v_ff)
    untrimmed_ff = at_corner_code - (MID_CODE - design.code) * design.lsb_ff

    # the sample's own code, checked in a run of its own where it differs
    code = trim_code(untrimmed_ff, -design.lsb_ff, MID_CODE, CODE_BITS)
    trimmed_ff = at_corner_code if code == design.code else offset_at(corner, code, gain_v_ff)

    print(f"design_gain_mv_ff = {gain_v_ff * 1e3:.4f}")
    print(f"lsb_ff = {design.lsb_ff:.4f}")
    print(f"corner_code = {design.code}")
    print(f"corner_code_ff = {at_corner_code:.4f}")
    print(f"code = {code}")
    print(f"untrimmed_ff = {untrimmed_ff:.4f}")
    print(f"trimmed_ff = {trimmed_ff:.4f}")
    print(f"ngspice_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
