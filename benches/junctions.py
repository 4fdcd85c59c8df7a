import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sanquil.junctions import block_of, channel_junctions, control_lines, read_forward, saved_nodes, worst
from sanquil.measure import MeasureError
from sanquil.spice import ROOT, Corner, Run, cpu_seconds, simulate, top_level_text

FULL_SCALE_FF, OVERLOAD_FF, RELEASE_FF = 35.7, 50.0, 15.7
SETTLED = 1e-6
OVERLOAD_AT = 4e-6
RELEASE_AT = 26e-6
STOP = 30e-6

# The awake start presets the outputs, the summing nodes and CMC, and the other nodes take the
# first microsecond to meet them. That window is printed but left out of the figure.
START = ("start", 0.0, SETTLED)
WINDOWS = (("full_scale", SETTLED, OVERLOAD_AT), ("overload", OVERLOAD_AT, RELEASE_AT), ("release", RELEASE_AT, STOP))


def main():
    corner = Corner.from_environment()

    # every junction of the netlist under test, flattened from the bench's top-level instance
    text = "\n".join([corner.netlist.read_text(), top_level_text(),
                      (ROOT / "benches" / "channel.inc").read_text()])
    found = channel_junctions(text)

    # One run holds all three cases, so the overload starts from full scale and is held long
    # enough for the slow nodes to move. The maxima are taken inside ngspice on every time point.
    run = Run(name="junctions", stop=STOP,
              cs=((0, FULL_SCALE_FF), (OVERLOAD_AT, OVERLOAD_FF), (RELEASE_AT, RELEASE_FF)),
              saves=tuple(f"v({node})" for node in saved_nodes(found)) + ("v(outp)", "v(outn)"),
              control=tuple(control_lines(found, (*WINDOWS, START))))
    simulate(corner, run)
    log = corner.folder / run.name / "ngspice.log"
    if not log.exists():
        raise MeasureError(f"{log} is missing")
    forward = read_forward(log.read_text(), found, (*WINDOWS, START))
    start = [values.pop() for values in forward]

    # by case
    print(f"code = {corner.design.code}")
    print(f"junctions = {len(found)}")
    for window, (name, _, _) in enumerate(WINDOWS):
        value, junction = worst(found, forward, window)
        print(f"{name}_mv = {value * 1e3:.1f}")
        print(f"{name} worst at {junction.describe()}")

    value, junction = worst(found, [[first] for first in start])
    print(f"start_mv = {value * 1e3:.1f}")
    print(f"start worst at {junction.describe()}")

    # by block
    blocks = {}
    for junction, values in zip(found, forward):
        for block in {block_of(device) for device, _ in junction.terminals}:
            if max(values) > blocks.get(block, (float("-inf"), None))[0]:
                blocks[block] = (max(values), junction)
    for block, (value, junction) in sorted(blocks.items()):
        print(f"{block.removeprefix('x')}_mv = {value * 1e3:.1f}")

    value, junction = worst(found, forward)
    print(f"worst at {junction.describe()}")
    print(f"forward_mv = {value * 1e3:.1f}")
    print(f"ngspice_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
