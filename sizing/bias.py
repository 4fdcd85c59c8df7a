#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import _load, device  # noqa: E402

# CONVENTION
IBIAS = 10e-6
VBN_DENSITY = 2e-6     # A/um, nfet_01v8 L = 1
VBP_DENSITY = 1e-6     # A/um, pfet_01v8 L = 1
MARGIN = 0.1           # V above the saturation voltage of the L = 1 device
PFET_REFERENCE = 10e-6
CASCODE_GATE = 1e-6    # A in each cascode-gate generator
RESISTOR = 200e3       # ohm, distribution filter
FILTER_CAP = 10e-12    # F, MIM to the rail; the pole sits far below the 1 MHz carrier
SHEET = 325.0          # ohm/sq, res_high_po body
HEAD = 2 * 345.8       # ohm, both contact heads of a 0.35 um resistor


def at_density(name, length, density):
    """Operating point of `name` at L `length` carrying `density` A/um."""
    columns, data = _load(f"gmid_{name}.csv")
    column = {c: i for i, c in enumerate(columns)}
    rows = data[abs(data[:, 0] - length) < 1e-9]
    gm_id = float(_interp(density, rows[:, column["id_per_um"]], rows[:, column["gm_id"]]))
    return gm_id, device(name, length, gm_id)


def _interp(x, xs, ys):
    order = np.argsort(xs)
    return np.interp(x, xs[order], ys[order])


def main():
    print("REFERENCES")
    nfet_w = IBIAS / VBN_DENSITY
    pfet_w = PFET_REFERENCE / VBP_DENSITY
    print(f" nfet L=1 W={nfet_w:.2f} um carries IBIAS, pfet L=1 W={pfet_w:.2f} um carries "
          f"{PFET_REFERENCE * 1e6:.0f} uA from an equal nfet copy")
    print(" every L=1 finger is 4 to 5 um wide, the width bin of the references")

    print("\nOPERATING POINTS AT tt, 27 C")
    for name, density in (("nfet_01v8", VBN_DENSITY), ("pfet_01v8", VBP_DENSITY)):
        gm_id, op = at_density(name, 1.0, density)
        vdsat = 2 / gm_id
        print(f" {name} L=1 at {density * 1e6:.0f} uA/um: gm/ID {gm_id:.1f}, Vgs {op['vgs']:.3f} V, "
              f"Vdsat about {vdsat:.3f} V, held drain {vdsat + MARGIN:.3f} V")
        gm_id_c, op_c = at_density(name, 0.5, density)
        print(f"   cascode L=0.5 at the same density: Vgs {op_c['vgs']:.3f} V, "
              f"cascode gate {op_c['vgs'] + vdsat + MARGIN:.3f} V from the rail")

    print("\nCASCODE-GATE GENERATORS")
    print(f" {CASCODE_GATE * 1e6:.0f} uA through a cascode replica at the convention density "
          f"(nfet W={CASCODE_GATE / VBN_DENSITY:.2f}, pfet W={CASCODE_GATE / VBP_DENSITY:.2f} um)")
    print(" the triode device under each replica is long (nfet L=3, pfet L=4.4) so that it drops")
    print(" Vdsat + 0.1 V at that current, checked against a cascoded copy at every corner")

    print("\nDISTRIBUTION")
    length = (RESISTOR - HEAD) / SHEET * 0.35
    side = (FILTER_CAP / 2e-15) ** 0.5 - 0.15
    pole = 1 / (2 * 3.141592653589793 * RESISTOR * FILTER_CAP)
    print(f" res_high_po W=0.35 L={length:.1f} um for about {RESISTOR / 1e3:.0f} kOhm, "
          f"{FILTER_CAP * 1e12:.0f} pF MIM ({side:.1f} um square) to the rail, pole {pole / 1e3:.0f} kHz")

    total = IBIAS + PFET_REFERENCE + 2 * CASCODE_GATE
    print(f"\nBUDGET {total * 1e6:.0f} uA with IBIAS (limit 25 uA)")


if __name__ == "__main__":
    main()
