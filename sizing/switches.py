#!/usr/bin/env python3
import argparse
import math
import sys

from gmid import device

# Ron times NMOS width of the well-switched LVT gate (PMOS twice as wide, L 0.35 um),
# worst point of 0.6 to 1.2 V at slow_cold, from benches/switch_ron.sp.
RON_W_SLOW = 5530.0        # ohm um
PMOS_RATIO = 2.0
SETTLE_BITS = math.log(1000)
SLOT_NS = 62.5
CAP_SPREAD = 1.115         # MIM and pad density at the high cap corner
MIM_DENSITY = 2.0          # fF/um^2, each layer
MIM_EDGE = 0.15            # um
HIGH_PO_0P69_PER_UM = 491.36   # ohm, rsheet of the kit model
HIGH_PO_0P69_END = 389.9       # ohm, rcon of the kit model

# Each carrier switch passes one reference. Ron times width at that level, slow_cold,
# from benches/switch_ron.sp, and the turn-on after the slot starts, slow_cold, from
# benches/phases.sp.
CARRIER_PMOS_RON_W = 8990.0    # ohm um, pfet_01v8_lvt L 0.35 um at VREFH
CARRIER_NMOS_RON_W = 2930.0    # ohm um, nfet_01v8_lvt L 0.15 um at VREFL
CAR_ON_SLOW_NS = 19.7
CARB_ON_SLOW_NS = 26.6


def nmos_width(ron_ohm: float) -> float:
    return RON_W_SLOW / ron_ohm


def gate_ff(width_n: float) -> tuple[float, float]:
    """Gate load on the G and GB lines of one switch."""
    nmos = device("nfet_01v8_lvt", 0.35, 10)["cgg_per_um"] * 0.15 / 0.35
    pmos = device("pfet_01v8", 0.5, 10)["cgg_per_um"] * 0.35 / 0.5
    return width_n * nmos * 1e15, PMOS_RATIO * width_n * pmos * 1e15


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--plate-ff", type=float, default=1050.0,
                        help="pad, sensor and wire on PLATE")
    parser.add_argument("--demod-ron-ohm", type=float, default=500.0)
    parser.add_argument("--dump-pf", type=float, default=3.15)
    parser.add_argument("--dump-mv", type=float, default=50.0)
    parser.add_argument("--vmid-step-mv", type=float, default=1.0)
    parser.add_argument("--vmid-thevenin-ohm", type=float, default=2500.0)
    args = parser.parse_args()

    # CARRIER
    # PLATE settles to 0.1% in a third of the half-slot left after its switch turns on.
    # CRB takes the same devices.
    sizes = {}
    for name, ron_w, on_ns in (("PMOS to VREFH", CARRIER_PMOS_RON_W, CAR_ON_SLOW_NS),
                               ("NMOS to VREFL", CARRIER_NMOS_RON_W, CARB_ON_SLOW_NS)):
        budget_ns = (SLOT_NS - on_ns) / 3
        ron = budget_ns * 1e-9 / (SETTLE_BITS * CAP_SPREAD * args.plate_ff * 1e-15)
        sizes[name] = math.ceil(ron_w / ron)
        print(f"carrier {name}: Ron under {ron:.0f} ohm at slow_cold, W {sizes[name]} um")
    nmos_ff = sizes["NMOS to VREFL"] * device("nfet_01v8_lvt", 0.35, 10)["cgg_per_um"] * 0.15 / 0.35
    inverter_ff = (0.42 * device("nfet_01v8", 0.15, 10)["cgg_per_um"]
                   + 0.84 * device("pfet_01v8", 0.15, 10)["cgg_per_um"])
    print(f"carrier: CAR and CARB each carry {(nmos_ff + inverter_ff) * 1e15:.1f} fF of gate")

    # DEMODULATOR
    width = math.ceil(nmos_width(args.demod_ron_ohm))
    line_g, line_gb = gate_ff(width)
    print(f"demod_tg: NMOS W {width} um, PMOS W {PMOS_RATIO * width:g} um, "
          f"gate {line_g:.1f} / {line_gb:.1f} fF, W1 and W2 lines carry two switches each")

    # VMID
    # Each LPF input dump moves VMID by Q/C; the divider sets the recovery and a static
    # shift of the average dump current times its Thevenin resistance.
    dump_fc = args.dump_pf * args.dump_mv
    cap_pf = dump_fc / args.vmid_step_mv
    side_um = math.sqrt(cap_pf * 1e3 / 2 / MIM_DENSITY) - MIM_EDGE
    side_ohm = 2 * args.vmid_thevenin_ohm
    leg_ohm = 2 * side_ohm
    length_um = (leg_ohm - HIGH_PO_0P69_END) / HIGH_PO_0P69_PER_UM
    shift_mv = dump_fc * 1e-15 * 2e6 * args.vmid_thevenin_ohm * 1e3
    print(f"vmid: {cap_pf:.0f} pF as m3_1 over m3_2, {side_um:.0f} um square each; "
          f"two {leg_ohm / 1e3:.1f} kohm legs a side (res_high_po_0p69 L = {length_um:.1f} um), "
          f"{0.5 / (2 * side_ohm) * 1e6:.0f} uA from the references, static shift {shift_mv:.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
