#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402
from gmid import device  # noqa: E402

# CURRENTS AND BIAS DENSITIES
TAIL = 135e-6
BRANCH = 25e-6
SIDE = TAIL / 2
VBN_DENSITY = 2e-6     # A/um, nfet_01v8 L = 1 at VBN
VBP_DENSITY = 1e-6     # A/um, pfet_01v8 L = 1 at VBP

# CAPACITOR MODEL (cap_mim_m3_1)
DENSITY = 2e-15        # F/um^2
EDGE = 0.15            # um
CAP_CORNERS = {"tt": (1.0, 0.0), "high": (1.115, 0.095), "low": (0.89, -0.095)}

# SENSOR AND CHANNEL
CS_REST = 25.7e-15
CP = 10e-15
CARRIER = 0.5          # V, VREFH - VREFL
GAIN_TARGET = 25e-3    # V per fF of Cs - Cr, Q/Cf
TRIM_LSB = 0.25e-15
CODES = 32


def mim(width, length=None, corner="tt"):
    length = width if length is None else length
    scale, edge = CAP_CORNERS[corner]
    return DENSITY * scale * (width + EDGE + edge) * (length + EDGE + edge)


def square_for(capacitance):
    return math.sqrt(capacitance / DENSITY) - EDGE


def snap(value, grid=0.005):
    return round(value / grid) * grid


def junction(width, fingers=1):
    """as, ad, ps, pd for fingers with 0.29 um source and drain strips."""
    finger = width / fingers
    drains = fingers // 2 + fingers % 2
    sources = fingers + 1 - drains
    area = lambda strips: strips * 0.29 * finger
    perimeter = lambda strips: strips * 2 * (finger + 0.29)
    return (f"as={area(sources):.4g} ad={area(drains):.4g} "
            f"ps={perimeter(sources):.4g} pd={perimeter(drains):.4g}")


# INPUT PAIR
# Charge noise goes as (Ctot + Cgs) times vn, and vn carries the folded current sources
# too, so the pair is swept over gm/ID and the minimum is taken rather than the largest gm.
PAIR_L = 0.15
C_FIXED = 99e-15       # INP node without the pair: Cs, Cp, Cr, bridge, Cf, wire


def source_gm():
    top = (SIDE + BRANCH) * 10.5          # pfet L = 1 at 1 uA/um sits at gm/ID 10.5
    bottom = BRANCH * 13.9                # nfet L = 1 at 2 uA/um sits at gm/ID 13.9
    return top + bottom


def noise_figure(gm_id):
    op = device("nfet_01v8_lvt", PAIR_L, gm_id)
    width = SIDE / op["id_per_um"]
    cgs = 0.65 * op["cgg_per_um"] * width
    gm = gm_id * SIDE
    excess = 1 + source_gm() / gm
    return math.sqrt(excess / gm) * (C_FIXED + cgs), width, cgs, gm


def main():
    print(f"INPUT PAIR (nfet_01v8_lvt, L = {PAIR_L})")
    print(" gm/ID   W um   Cgs fF   gm mS   relative charge noise")
    reference = noise_figure(18)[0]
    for gm_id in (14, 16, 17, 18, 19, 20, 22):
        figure, width, cgs, gm = noise_figure(gm_id)
        print(f" {gm_id:5.1f} {width:6.1f} {cgs * 1e15:8.1f} {gm * 1e3:7.3f}   {figure / reference:.3f}")
    pair_gm_id = 18
    _, pair_w, pair_cgs, pair_gm = noise_figure(pair_gm_id)
    pair_vgs = device("nfet_01v8_lvt", PAIR_L, pair_gm_id)["vgs"]
    print(f"chosen gm/ID {pair_gm_id}: W = {pair_w:.1f} um, gm = {pair_gm * 1e3:.2f} mS, "
          f"Vgs = {pair_vgs:.3f} V, tail node {0.9 - pair_vgs:.3f} V at tt")

    print("\nCURRENT SOURCES (widths from the bias densities)")
    sources = {
        "tail nfet L=1": TAIL / VBN_DENSITY,
        "top pfet L=1": (SIDE + BRANCH) / VBP_DENSITY,
        "pfet cascode L=0.5": BRANCH / VBP_DENSITY,
        "nfet cascode L=0.5": BRANCH / VBN_DENSITY,
        "bottom nfet L=1": BRANCH / VBN_DENSITY,
    }
    for name, width in sources.items():
        print(f" {name:20s} W = {width:6.2f} um")

    print("\nJUNCTIONS")
    # L = 1 fingers of 4 to 5 um, the width bin of the bias references. The schematic stacks two
    # devices of twice these widths, and draws the tail and top stacks in the same finger counts, so
    # their fingers are about 9.7 um, which the PMOS reference diode in bias matches.
    fingers = {"input pair": (9.84, 2), "tail": (sources["tail nfet L=1"], 14),
               "top pfet": (sources["top pfet L=1"], 19), "pfet cascode": (sources["pfet cascode L=0.5"], 4),
               "nfet cascode": (sources["nfet cascode L=0.5"], 2), "bottom nfet": (sources["bottom nfet L=1"], 3),
               "reset nfet": (0.84, 1), "reset pfet": (0.84, 1)}
    for name, (width, count) in fingers.items():
        print(f" {name:14s} W={width:g} nf={count} {junction(width, count)}")

    # REFERENCE BRIDGE
    # Cr and its LSB are the bridge's transfer from CRB to INP. The shunt plates are 1 um
    # squares, whose edge share is large, so the sizes are searched for the widest margin
    # to Cs at code 0 (cap high) and code 31 (cap low) rather than for the nominal value.
    # The plates are picked with a wire estimate. The drawn core's extraction puts 70 fF of wiring
    # from the bridge to VMID, VSS and other quiet nets, and 26 fF to CRB, which moves Cr by 2 to 3%,
    # so the shunt count is then picked again with those figures, in columns of nine plates.
    estimate = (8e-15, 0.0)
    extracted = (70e-15, 26e-15)

    def bridge(unit, fixed_units, coupling_w, shunts, corner, wire=estimate):
        cu = mim(unit, corner=corner)
        cc = mim(coupling_w, corner=corner)
        total = cc + (fixed_units + CODES - 1) * cu + shunts * mim(1.0, corner=corner) + sum(wire)
        return cc * (fixed_units * cu + wire[1]) / total, cc * cu / total, cc * (total - cc) / total

    def margin(unit, fixed_units, coupling_w, shunts, wire):
        high = CS_REST - bridge(unit, fixed_units, coupling_w, shunts, "high", wire)[0]
        low_fixed, low_lsb, _ = bridge(unit, fixed_units, coupling_w, shunts, "low", wire)
        return min(high, low_fixed + (CODES - 1) * low_lsb - CS_REST)

    candidates = []
    for unit in (2.0, 2.5, 3.0):
        for coupling_w in np.arange(3.5, 5.01, 0.1):
            for fixed_units in range(80, 95):
                for shunts in range(0, 201, 10):
                    fixed, lsb, load = bridge(unit, fixed_units, coupling_w, shunts, "tt")
                    if abs(lsb - TRIM_LSB) > 0.008e-15 or load > 40e-15:
                        continue
                    candidates.append((margin(unit, fixed_units, coupling_w, shunts, estimate), unit,
                                       round(coupling_w, 2), fixed_units, shunts))
    _, unit, coupling_w, fixed_units, shunts = max(candidates)
    shunts = max(range(0, 201, 9), key=lambda count: margin(unit, fixed_units, coupling_w, count, extracted))
    fixed, lsb, bridge_load = bridge(unit, fixed_units, coupling_w, shunts, "tt", extracted)

    print("\nREFERENCE BRIDGE")
    print(f" coupling {coupling_w} um, {fixed_units} fixed and {CODES - 1} switched units of {unit} um, "
          f"{shunts} shunt plates of 1 um")
    print(f" fixed part {fixed * 1e15:.2f} fF, LSB {lsb * 1e15:.4f} fF, load on INP {bridge_load * 1e15:.2f} fF at tt")
    print("\nRESIDUAL OFFSET Cs - Cr, Cs = 25.7 fF")
    print(" cap corner   fixed fF   LSB fF   code 0 fF   code 31 fF   best code   best residual fF")
    for corner in ("tt", "high", "low"):
        fixed_c, lsb_c, _ = bridge(unit, fixed_units, coupling_w, shunts, corner, extracted)
        best = min(CODES - 1, max(0, round((CS_REST - fixed_c) / lsb_c)))
        left = CS_REST - fixed_c - best * lsb_c
        print(f" {corner:10s} {fixed_c * 1e15:9.2f} {lsb_c * 1e15:8.4f} {(CS_REST - fixed_c) * 1e15:11.3f} "
              f"{(CS_REST - fixed_c - (CODES - 1) * lsb_c) * 1e15:12.3f} {best:10d} {left * 1e15:16.3f}")

    # FEEDBACK AND HOLD CAPACITORS
    cr_mid = fixed + 14 * lsb
    wire = 3e-15
    feedback = 20e-15
    for _ in range(20):
        ctot = CS_REST + CP + cr_mid + bridge_load + pair_cgs + wire + feedback
        hold = 250 * feedback
        feedback = CARRIER * 1e-15 / (GAIN_TARGET * (1 + ctot / (hold + feedback)))
    feedback_w = snap(square_for(feedback))
    hold_w = snap(square_for(250 * mim(feedback_w)), 0.1)
    cf = mim(feedback_w)
    ch = mim(hold_w)
    ctot = CS_REST + CP + cr_mid + bridge_load + pair_cgs + wire + cf
    gain = CARRIER * 1e-15 / cf / (1 + ctot / (ch + cf))
    print("\nFEEDBACK")
    print(f" Cf {feedback_w:.2f} x {feedback_w:.2f} um = {cf * 1e15:.2f} fF, "
          f"Ch {hold_w:.1f} x {hold_w:.1f} um = {ch * 1e12:.2f} pF, INP total {ctot * 1e15:.1f} fF")
    print(f" Q/Cf with the hold term {gain * 1e3:.2f} mV/fF at tt")
    for corner in ("high", "low"):
        cf_c = mim(feedback_w, corner=corner)
        print(f" cap {corner}: Cf {cf_c * 1e15:.2f} fF, Q/Cf {CARRIER * 1e-15 / cf_c * 1e3:.2f} mV/fF")
    beta = cf / ctot
    print(f" feedback factor at INP {beta:.3f}, DM loop gm {pair_gm * beta / 2 * 1e3:.3f} mS")

    # COMMON-MODE FEEDBACK
    sense_w, refresh_w = 28.0, 14.0
    gate = 2 * sources["bottom nfet L=1"] * 5.2e-15
    sense = mim(sense_w)
    refresh = mim(refresh_w)
    print("\nCOMMON-MODE FEEDBACK")
    print(f" sense {sense_w} um = {sense * 1e15:.1f} fF, refresh {refresh_w} um = {refresh * 1e15:.1f} fF, "
          f"control gate load {gate * 1e15:.0f} fF, divider {2 * sense / (2 * sense + gate):.2f}, "
          f"refresh step {refresh / (refresh + sense):.2f}")


if __name__ == "__main__":
    main()
