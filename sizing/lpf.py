#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import device, width_for  # noqa: E402

# PROCESS AND CHANNEL FACTS
MIM_DENSITY = 2e-15      # F/um^2, cap_mim_m3_1 and cap_mim_m3_2 at tt
MIM_EDGE = 0.15          # um added to W and L
N_DENSITY = 2e-6         # A/um, nfet_01v8 L = 1 um at VBN
P_DENSITY = 1e-6         # A/um, pfet_01v8 L = 1 um at VBP
FINGER = 5.0             # um, finger width of the bias replicas
SAMPLE_RATE = 2e6        # transfers per second
POLE = 20e3              # Hz
HALF_SLOT = 62.5e-9      # s

# FILTER
C1 = 21.9e-12            # input capacitor per side, three released parts behind the precharge buffer
PARTS = 3
OTA_CURRENT = 40e-6      # A at 1.8 V
OUTPUT_LOAD = 1e-12      # F per side, the next stage

# SWITCHES
# The kit tables hold no LVT PMOS switch, and the NMOS alone is nearly off at
# mid-rail in slow_cold. The figure below is the worst over 0.55 to 1.25 V of a
# TG run at ss, 1.62 V, -40 C (nfet_01v8_lvt L = 0.15 um and pfet_01v8_lvt
# L = 0.35 um of equal width, bodies tied to one side).
TG_RON_UM_SLOW = 10.2e3  # ohm um
SAMPLE_RC_SLOW = 6e-9    # s, input and VMID switches in series with one part, slow_cold
TRANSFER = 125e-9        # s, XF lasts two half-slots
TRANSFER_TAUS = 4        # time constants of the flip inside XF; what is left moves the pole, not the DC gain
CHOPPER_RON = 1.7e3      # ohm, output chopper in series with the OTA output; keeps the loop's second pole high

# CMFB
SENSE_CAP = 0.5e-12
SHARE_CAP = 0.25e-12


def mim_side(capacitance: float) -> float:
    """Side (um) of a square MIM plate of the given capacitance."""
    return math.sqrt(capacitance / MIM_DENSITY) - MIM_EDGE


def mim_value(side: float) -> float:
    return MIM_DENSITY * (side + MIM_EDGE) ** 2


def capacitors() -> dict:
    part_side = round(mim_side(C1 / PARTS), 2)
    c1 = PARTS * mim_value(part_side)

    # Each transfer flips C1 across C2, so the output keeps C2/(C1 + C2) of
    # its value and takes C1/(C1 + C2) of the sample: unity DC gain.
    c2 = c1 / math.expm1(2 * math.pi * POLE / SAMPLE_RATE)
    half_side = round(mim_side(c2 / 2), 2)
    c2_built = 2 * mim_value(half_side)
    pole = SAMPLE_RATE * math.log1p(c1 / c2_built) / (2 * math.pi)
    return {
        "part_side_um": part_side, "c1_pf": c1 * 1e12,
        "c2_half_side_um": half_side, "c2_pf": c2_built * 1e12,
        "dc_gain": 1.0, "pole_khz": pole / 1e3,
        "tau_us": 1e6 / (2 * math.pi * pole),
        "sense_side_um": round(mim_side(SENSE_CAP), 2),
        "share_side_um": round(mim_side(SHARE_CAP), 2),
    }


def ota() -> dict:
    # tail and both PMOS sources from the bias convention
    source = OTA_CURRENT / 2
    tail = OTA_CURRENT / 2
    branch = source - tail / 2

    # input pair, LVT in moderate inversion for gm per current
    pair_gm_id = 20
    pair_length = 1.0
    pair = device("nfet_01v8_lvt", pair_length, pair_gm_id)
    pair_width = width_for("nfet_01v8_lvt", pair_length, pair_gm_id, tail / 2)
    gm = pair_gm_id * tail / 2

    # In the transfer both C1 and C2 sit between the summing node and the
    # output, so the loop is close to unity feedback into the output load.
    caps = capacitors()
    c_feedback = (caps["c1_pf"] + caps["c2_pf"]) * 1e-12
    c_gate = pair["cgg_per_um"] * pair_width
    feedback = c_feedback / (c_feedback + c_gate)
    load = OUTPUT_LOAD + SENSE_CAP + c_feedback * c_gate / (c_feedback + c_gate)

    widths = {
        "tail_w_um": tail / N_DENSITY,
        "source_w_um": source / P_DENSITY,
        "pcascode_w_um": branch / P_DENSITY,
        "sink_w_um": branch / N_DENSITY,
        "ncascode_w_um": branch / N_DENSITY,
    }
    fingers = {key.replace("_w_um", "_nf"): max(1, round(value / FINGER))
               for key, value in widths.items()}
    return {
        "tail_ua": tail * 1e6, "source_ua": source * 1e6, "branch_ua": branch * 1e6,
        "pair_w_um": round(pair_width, 1), "pair_l_um": pair_length,
        "pair_vgs_v": pair["vgs"], "gm_us": gm * 1e6,
        **widths, **fingers,
        "feedback": feedback, "load_pf": load * 1e12,
        "loop_unity_mhz": feedback * gm / (2 * math.pi * load) / 1e6,
    }


def switches() -> dict:
    caps = capacitors()
    part = caps["c1_pf"] * 1e-12 / PARTS

    # While a part samples, its input and VMID switches are in series with it.
    sample_ron = SAMPLE_RC_SLOW / part / 2
    sample_width = math.ceil(TG_RON_UM_SLOW / sample_ron)

    # The flip puts the two transfer switches in series with the part.
    transfer_ron = TRANSFER / TRANSFER_TAUS / part / 2
    transfer_width = math.ceil(TG_RON_UM_SLOW / transfer_ron)

    chopper_width = math.ceil(TG_RON_UM_SLOW / CHOPPER_RON)
    return {
        "sample_ron_target_ohm": sample_ron, "sample_tg_w_um": sample_width,
        "sample_rc_slow_ns": 2 * TG_RON_UM_SLOW / sample_width * part * 1e9,
        "transfer_ron_target_ohm": transfer_ron, "transfer_tg_w_um": transfer_width,
        "transfer_rc_slow_ns": 2 * TG_RON_UM_SLOW / transfer_width * part * 1e9,
        "chopper_tg_w_um": chopper_width, "chopper_tg_ron_slow_ohm": TG_RON_UM_SLOW / chopper_width,
    }


def main() -> int:
    for title, table in (("capacitors", capacitors()), ("ota", ota()), ("switches", switches())):
        print(title)
        for key, value in table.items():
            print(f"  {key:18s} {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
