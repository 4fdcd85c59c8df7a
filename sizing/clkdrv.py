#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent / "tables"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
RES_MODEL = (Path(PDK_ROOT) / "sky130A/libs.ref/sky130_fd_pr/spice"
             / "sky130_fd_pr__res_high_po_0p35.model.spice")

VDD_MIN = 1.62
MIM_DENSITY = 2.0          # fF/um^2
MIM_EDGE = 0.15            # um
WIRE_FF = 20.0             # wire estimate on each output line
DRIVER_DELAY_NS = 0.75     # unit-inverter delay allowed at the load, tt 1.62 V
TABLE_PMOS_RATIO = 2.0     # Wp/Wn of the inverter in the delay table
PMOS_RATIO = 3.0           # Wp/Wn of the driver, so that it rises about as fast as it falls

# Non-overlap per RC of the delay element (kit R and MIM C alone, tt values), fitted to
# benches/phases.sp. The ratioed NAND switches near VDD/2 and is aimed at tt. The
# three-device gate of CARB switches at the NMOS threshold, so fast_hot is its short corner.
GAP_TT_NS = 10.0
GAP_PER_RC_TT = 0.713
GAP_FAST_NS = 7.5
GAP_PER_RC_FAST = 0.357


# KIT DATA
def delay_table() -> np.ndarray:
    lines = [ln for ln in (TABLES / "delay_inverter.csv").read_text().splitlines()
             if not ln.startswith("#")]
    return np.array([[float(v) for v in ln.split(",")] for ln in lines[1:]])


def driver_delays_ns(load_ff: float, vdd: float = VDD_MIN) -> tuple[float, float]:
    """Fall and rise delay of a driver with Wn = 1 um into load_ff."""
    table = delay_table()
    rows = table[np.isclose(table[:, 0], vdd)]
    fall = float(np.interp(load_ff, rows[:, 1], rows[:, 2])) * 1e-3
    rise = float(np.interp(load_ff, rows[:, 1], rows[:, 3])) * 1e-3
    return fall, rise * TABLE_PMOS_RATIO / PMOS_RATIO


def poly_resistor() -> tuple[float, float]:
    """Sheet resistance per um of length and end resistance of res_high_po_0p35."""
    text = RES_MODEL.read_text()
    per_um = float(re.search(r"rsheet\s*=\s*([0-9.eE+-]+)", text).group(1))
    end = float(re.search(r"rcon\s*=\s*([0-9.eE+-]+)", text).group(1))
    return per_um, end


def mim_ff(side_um: float) -> float:
    return MIM_DENSITY * (side_um + MIM_EDGE) ** 2


# DRIVER
def driver_multiple(load_ff: float) -> int:
    multiple = 1
    while max(driver_delays_ns(load_ff / multiple)) > DRIVER_DELAY_NS:
        multiple += 1
    return multiple


# TURN-ON DELAY
def delay_length_um(gap_ns: float, gap_per_rc: float, mim_side_um: float) -> int:
    rc_ns = gap_ns / gap_per_rc
    resistance = rc_ns * 1e-9 / (mim_ff(mim_side_um) * 1e-15)
    per_um, end = poly_resistor()
    return round((resistance - end) / per_um)


# SUPPLY
def supply_ua(events: dict, load_ff: float, carrier_ff: float, vdd: float = 1.8) -> float:
    """Line charge drawn from VDD in one 1 us carrier period. The delay capacitors charge from the logic."""
    charge = 0.0
    for name, count in events.items():
        if name in ("car", "carb"):
            charge += count * (carrier_ff + WIRE_FF) * 1e-15 * vdd
        else:
            charge += count * 2 * (load_ff + WIRE_FF) * 1e-15 * vdd
    return charge / 1e-6 * 1e6


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--load-ff", type=float, default=200.0,
                        help="switch gate load on each output line")
    parser.add_argument("--carrier-ff", type=float, default=10.0,
                        help="carrier gate load on CAR and CARB")
    parser.add_argument("--mim-side-um", type=float, default=5.0)
    args = parser.parse_args()

    multiple = driver_multiple(args.load_ff)
    fall, rise = driver_delays_ns(args.load_ff / multiple)
    print(f"driver: Wn {multiple:g} um, Wp {multiple * PMOS_RATIO:g} um, L 0.15 um "
          f"(fall {fall:.2f} ns, rise {rise:.2f} ns into {args.load_ff:g} fF at tt 1.62 V)")

    per_um, end = poly_resistor()
    cap = mim_ff(args.mim_side_um)
    for name, gap, per_rc in (("ratioed NAND", GAP_TT_NS, GAP_PER_RC_TT),
                              ("CARB gate", GAP_FAST_NS, GAP_PER_RC_FAST)):
        length = delay_length_um(gap, per_rc, args.mim_side_um)
        resistance = end + length * per_um
        print(f"delay for the {name}: MIM {args.mim_side_um:g} x {args.mim_side_um:g} um "
              f"({cap:.1f} fF), res_high_po_0p35 L = {length} um ({resistance / 1e3:.0f} kohm), "
              f"RC {resistance * cap * 1e-6:.1f} ns")

    # rising edges per carrier period
    events = {"car": 1, "carb": 1, "rst": 1, "w1": 1, "w2": 1,
              "s1": 2, "s2": 2, "s3": 2, "xf": 2, "ch": 1}
    print(f"supply: {supply_ua(events, args.load_ff, args.carrier_ff):.1f} uA for the lines at 1.8 V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
