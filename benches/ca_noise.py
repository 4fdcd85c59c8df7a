import argparse
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from sanquil.measure import MeasureError
from sanquil.netlist import flat_devices, require_nets, subckt_text
from sanquil.noise import core_noise_names, device_densities, folded_density, group_terms, read_noise_raw

ROOT = Path(__file__).resolve().parents[1]
CARRIER_HZ = 1e6
HALF_SLOT = 62.5e-9
ODD_LINES = 150
CS = 25.7e-15
PLATE_STEP = 0.5

# PART LOAD
# Three 7.3 pF parts a side, top plate on the LPF input and bottom plate on VMID, as in a window.
PART_W = 60.27

# The core's devices are named ca.ROLE.PATH by what they connect to (sanquil.noise.core_role).
TERMS = [
    (r"^ca\.pair_in[pn]\.", "pair_thermal", "pair_flicker"),
    (r"^ca\.(tail|cmfb)\.|^m\.xbias\.|^r\.xbias\.", "common_mode", None),
    (r"^ca\.", "ca_other", None),
    (r"^m\.xdemod\.|^m\.xpart", "window_switches", None),
    (r"^m\.xvmid\.|^r\.xvmid\.|^m\.xcarrier\.|^r", "references", None),
]

DECK = """CA window noise, {variant} input, {phase}
.include {header}
{cells}

* SUPPLIES, REFERENCES AND BIAS
Vdd vdd 0 {{vdd}}
Vrefh_source refh_source 0 1.15
Rrefh refh_source vrefh 20
Vrefl_source refl_source 0 0.65
Rrefl refl_source vrefl 20
Ibias 0 ibias 10u
Vpd pd 0 0
Xvmid vrefh vrefl vmid lp_vbp pd vdd 0 vmid
Xbias ibias pd vbn vbnc vbpc vbp lp_vbn lp_vbnc lp_vbpc lp_vbp vdd 0 bias

* STATIC PHASES
Von on 0 {{vdd}}
Voff off 0 0
Xcarrier {car} {carb} vrefh vrefl plate crb vdd 0 carrier

* SENSOR AND CHARGE AMPLIFIER
Vsignal plate plate_cs dc 0 ac 1
Csensor plate_cs sense 25.7f
Cparasitic sense 0 10f
Xca sense inn ca_outp ca_outn crb vmid {trim} off on off on vbn vbnc vbpc vbp pd vdd 0 {core}

* DEMODULATOR AND PARTS
Xdemod ca_outp ca_outn lp_inp lp_inn {w1} {w1b} {w2} {w2b} vdd 0 demod
{parts}

* DC OPERATING POINT ONLY
* Held nodes have no DC path; noiseless teraohm paths and a CM level shift set the clocked
* bias point and leave the circuit open above 1 Hz.
* CMC takes 10 MOhm, still open at the noise frequencies, because the off power-down clamp
* leaks up to 0.22 nA into it.
Rdcp ca_outn sense 1T noisy=0
Rdcn ca_outp inn 1T noisy=0
Ecm cmset 0 vol='(v(ca_outp) + v(ca_outn)) / 2 - v(vmid) + v(vbn)'
Rcm cmset xca.cmc 10Meg noisy=0

.control
set num_threads=1
ac lin 1 10k 10k
let transfer = abs(v(lp_inp) - v(lp_inn))
print transfer
noise v(lp_inp, lp_inn) Vsignal lin {lines} 1meg {top}meg 1
setplot noise1
set filetype=ascii
write window.raw
.endc
.end
"""

STATES = {"w1": dict(car="on", carb="off", w1="on", w1b="off", w2="off", w2b="on"),
          "w2": dict(car="off", carb="on", w1="off", w1b="on", w2="on", w2b="off")}


def parts_text():
    lines = []
    for side, node in (("p", "lp_inp"), ("n", "lp_inn")):
        for index in (1, 2, 3):
            top, bottom = f"top{side}{index}", f"bot{side}{index}"
            lines += [f"Xpart{side}{index} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={PART_W} L={PART_W}",
                      f"Xpart{side}{index}t {node} {top} on off vdd 0 demod_tg",
                      f"Xpart{side}{index}b vmid {bottom} on off vdd 0 demod_tg"]
    return "\n".join(lines)


def balanced_core(core_text, feedback_w, balance_w):
    """The flat ca_core with the hold capacitor replaced by a capacitor matched to INP's total.

    The feedback caps join INP to OUTN and INN to OUTP, and the hold cap joins INN to VSS.
    """
    ports, devices = flat_devices(core_text, "ca_core")
    sizes = {frozenset(("inp", "outn")): feedback_w, frozenset(("inn", "outp")): feedback_w,
             frozenset(("inn", "vss")): balance_w}
    changed = []
    found = dict.fromkeys(sizes, 0)
    for device in devices:
        plates = frozenset(node.lower() for node in device.nodes)
        if device.is_mim and plates in sizes:
            size = sizes[plates]
            found[plates] += 1
            device = replace(device, values=f"w={size} l={size}")
        changed.append(device)
    if any(count != 1 for count in found.values()):
        raise MeasureError(f"expected one feedback cap a side and one hold cap in ca_core, found "
                           f"{sorted(found.values())}")
    return subckt_text("ca_core_balanced", ports, changed)


def trim_nodes(code):
    return " ".join("on" if (code >> bit) & 1 else "off" for bit in (4, 3, 2, 1, 0))


def run_window(folder, header, cells, variant, phase, code):
    folder.mkdir(parents=True, exist_ok=True)
    core = "ca_core" if variant == "held" else "ca_core_balanced"
    deck = DECK.format(variant=variant, phase=phase, header=header, cells=cells, core=core, trim=trim_nodes(code),
                       parts=parts_text(), lines=ODD_LINES, top=2 * ODD_LINES - 1, **STATES[phase])
    (folder / "window.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "window.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=1800)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    found = re.search(r"^transfer\s*=\s*(\S+)", result.stdout, re.M)
    if result.returncode != 0 or not found or not (folder / "window.raw").exists():
        raise MeasureError(f"noise run failed in {folder}")
    frequency, densities = read_noise_raw(folder / "window.raw")
    return float(found.group(1)), frequency, densities


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("header")
    parser.add_argument("--variant", choices=("held", "balanced"), default="held")
    parser.add_argument("--feedback-w", type=float, default=2.086)
    parser.add_argument("--balance-w", type=float, default=8.0)
    parser.add_argument("--code", type=int, choices=range(32), default=16, metavar="0..31")
    parser.add_argument("--core", default=str(ROOT / "ip" / "ca_core.spice"),
                        help="the ca_core netlist, schematic or extracted")
    parser.add_argument("--devices", type=int, default=0, help="print the largest devices too")
    parser.add_argument("--out", default=str(ROOT / "build" / "ca_noise"))
    arguments = parser.parse_args()

    core = Path(arguments.core).read_text()
    _, core_devices = flat_devices(core, "ca_core")
    require_nets(core_devices, "cmc")
    cells = [core] + [(ROOT / "ip" / f"{name}.spice").read_text() for name in ("bias", "vmid", "carrier", "demod")]
    if arguments.variant == "balanced":
        balanced = balanced_core(core, arguments.feedback_w, arguments.balance_w)
        cells.append(balanced)
        _, core_devices = flat_devices(balanced, "ca_core_balanced")
    header = Path(arguments.header).resolve()
    base = Path(arguments.out) / f"{header.stem}_{arguments.variant}"

    folded = {}
    by_device = {}
    line_one = {}
    gains = []
    first_line = {}
    for phase in ("w1", "w2"):
        transfer, frequency, densities = run_window(base / phase, header, "\n".join(cells),
                                                    arguments.variant, phase, arguments.code)
        gains.append(transfer)
        devices = core_noise_names(device_densities(densities), core_devices)
        for name, parts in devices.items():
            psd = np.broadcast_to(parts["total"], frequency.shape)
            by_device[name] = by_device.get(name, 0.0) + folded_density(frequency, psd, HALF_SLOT, CARRIER_HZ) / 2
            line_one[name] = line_one.get(name, 0.0) + parts["total"][0] / 2
        for term, psd in group_terms(devices, TERMS).items():
            psd = np.broadcast_to(psd, frequency.shape)
            folded[term] = folded.get(term, 0.0) + folded_density(frequency, psd, HALF_SLOT, CARRIER_HZ) / 2
        if phase == "w1":
            first_line = {kind: sum(parts[kind][0] for name, parts in devices.items()
                                    if name.startswith("ca.pair_inp.")) for kind in ("thermal", "flicker")}

    # Q/Cf per farad of Cs - Cr: the window's sample is the plate transfer over Cs times half the step
    gain = PLATE_STEP * np.mean(gains) / CS / 2
    print(f"estimate from .noise in each window, {arguments.variant} input, parts of 7.3 pF a side")
    print(f"gain_mv_ff = {gain * 1e-12:.4f}")
    print(f"pair_inp_thermal_1mhz_nv_rthz = {np.sqrt(first_line['thermal']) * 1e9:.3f}")
    print(f"pair_inp_flicker_1mhz_nv_rthz = {np.sqrt(first_line['flicker']) * 1e9:.3f}")
    total = 0.0
    for term, psd in folded.items():
        print(f"{term}_zf_rthz = {np.sqrt(psd) / gain * 1e21:.4f}")
        if term != "window_switches":
            total += psd
    print(f"ca_total_zf_rthz = {np.sqrt(total) / gain * 1e21:.4f}")
    for name in sorted(by_device, key=by_device.get, reverse=True)[:arguments.devices]:
        print(f"  {name:50s} {np.sqrt(by_device[name]) / gain * 1e21:7.4f} zF/rtHz folded, "
              f"{np.sqrt(line_one[name]) * 1e9:7.2f} nV/rtHz at 1 MHz")


if __name__ == "__main__":
    main()
