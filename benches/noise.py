import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from sanquil.measure import MeasureError, settled_output
from sanquil.netlist import flat_devices
from sanquil.noise import (BOLTZMANN, cmfb_caps, core_noise_names, device_densities, folded_density, group_terms,
                           mim_corner, read_noise_raw, sampling_density, subckt_mim_total)
from sanquil.spice import CODE_BITS, LPF_RATIO, ROOT, TIMEOUT_S, Corner, Run, run_deck, simulate_all

SAMPLE_RATE = 2e6                 # window samples per second
CARRIER_HZ = 1e6
HALF_SLOT = 62.5e-9               # spacing of the three releases
PRECHARGE_END = 125e-9            # after the carrier edge
RELEASES = (312.5e-9, 375e-9, 437.5e-9)
PRECHARGE_EXCESS = 2.0            # buffer noise taken equal to the parts' own kT/C
ODD_LINES = 150                   # 1, 3, ... 299 MHz
LOW_FF, HIGH_FF = 20.7, 30.7
LEVEL = 7e-6
FIT_START = 2e-6
MIN_GAIN = 5e12                   # V/F, a fifth of the design's gain
REFRESH_HZ = 10e3                 # the signal and refresh transfers

# A device goes to the first row that matches its name. The core's devices are named ca.ROLE.PATH by
# what they connect to (sanquil.noise.core_role).
TERMS = [
    (r"^ca\.pair_in[pn]\.", "pair_thermal", "pair_flicker"),
    (r"^ca\.(tail|cmfb)\.|^m\.xbias\.|^r\.xbias\.", "converted_common_mode", None),
    (r"^ca\.", "ca_sources", None),
    (r"^m\.xdemod\.|^m\.xpart", "window_switches", None),
    (r"^m\.xvmid\.|^r\.xvmid\.|^m\.xcarrier\.|^r", "vmid_references", None),
]

# charge amplifier in one window, every switch held in that window's state
WINDOW_DECK = """Sanquil noise: charge amplifier in window {phase}
.include {header}
.include {netlist}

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
Xca sense inn ca_outp ca_outn crb vmid {trim} off on off on vbn vbnc vbpc vbp pd vdd 0 ca_core

* A step of the sense-cap voltage, as a refresh leaves it
* A source in series with the sense caps cannot be placed in a flat core, so each sense cap gets
* the current that a unit step in series with it drives, j w Cs at 10 kHz, from CMC to its output.
Irefresh_p xca.cmc ca_outp dc 0 ac 0 90
Irefresh_n xca.cmc ca_outn dc 0 ac 0 90

* DEMODULATOR AND LPF INPUT PARTS
Xdemod ca_outp ca_outn lp_inp lp_inn {w1} {w1b} {w2} {w2b} vdd 0 demod
{parts}

* DC OPERATING POINT ONLY
* Held nodes have no DC path, so noiseless teraohm paths and a CM level shift set the clocked
* bias point and leave the circuit open above 1 Hz.
* CMC takes 10 MOhm, still open at the noise frequencies, because the off power-down clamp
* leaks up to 0.22 nA into it.
Rdcp ca_outn sense 1T noisy=0
Rdcn ca_outp inn 1T noisy=0
Ecm cmset 0 vol='(v(ca_outp) + v(ca_outn)) / 2 - v(vmid) + v(vbn)'
Rcm cmset xca.cmc 10Meg noisy=0

.control
set num_threads=1
noise v(lp_inp, lp_inn) Vsignal lin {lines} 1meg {top}meg 1
setplot noise1
set filetype=ascii
write window.raw

* signal and refresh transfers at 10 kHz
ac lin 1 10k 10k
let signal = v(lp_inp) - v(lp_inn)
let signal_re = real(signal)
let signal_im = imag(signal)
echo "signal_re = $&signal_re"
echo "signal_im = $&signal_im"
alter Vsignal ac = 0
alter @Irefresh_p[acmag] = {refresh_p}
alter @Irefresh_n[acmag] = {refresh_n}
ac lin 1 10k 10k
let refresh = v(lp_inp) - v(lp_inn)
let refresh_re = real(refresh)
let refresh_im = imag(refresh)
echo "refresh_re = $&refresh_re"
echo "refresh_im = $&refresh_im"
alter @Irefresh_p[acmag] = 0
alter @Irefresh_n[acmag] = 0
alter Vsignal ac = 1

* closed-loop bandwidth into the parts
ac dec 40 10k 1g
let relative = abs(v(lp_inp) - v(lp_inn)) / abs(v(lp_inp)[0] - v(lp_inn)[0])
meas ac bandwidth when relative = 0.7071 fall = 1
echo "bandwidth_hz = $&bandwidth"

.endc
.end
"""

STATES = {"w1": dict(car="on", carb="off", w1="on", w1b="off", w2="off", w2b="on"),
          "w2": dict(car="off", carb="on", w1="off", w1b="on", w2="on", w2b="off")}


def part_sizes(netlist_text):
    """Width and length of the three LPF input parts of one side, from the netlist."""
    block = re.search(r"\.subckt lpf_side\b(.*?)\.ends", netlist_text, re.S | re.I)
    if not block:
        raise MeasureError("the netlist holds no lpf_side")
    found = re.findall(r"^XP\w*\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)",
                       block.group(1), re.M | re.I)
    if len(found) != 3:
        raise MeasureError(f"expected 3 input parts in lpf_side, found {len(found)}")
    return found


def parts_text(sizes):
    lines = []
    for side, node in (("p", "lp_inp"), ("n", "lp_inn")):
        for index, (width, length) in enumerate(sizes, 1):
            top, bottom = f"top{side}{index}", f"bot{side}{index}"
            lines += [f"Xpart{side}{index} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={width} L={length}",
                      f"Xpart{side}{index}t {node} {top} on off vdd 0 demod_tg",
                      f"Xpart{side}{index}b vmid {bottom} on off vdd 0 demod_tg"]
    return "\n".join(lines)


def trim_nodes(code):
    return " ".join("on" if (code >> bit) & 1 else "off" for bit in reversed(range(CODE_BITS)))


def run_window(corner, phase, parts, sense):
    folder = corner.folder / f"noise_{phase}"
    folder.mkdir(parents=True, exist_ok=True)
    admittance = [2 * np.pi * REFRESH_HZ * capacitance for capacitance in sense]
    deck = WINDOW_DECK.format(phase=phase, header=corner.header, netlist=corner.netlist, parts=parts,
                              trim=trim_nodes(corner.design.code), refresh_p=f"{admittance[0]:.6e}",
                              refresh_n=f"{admittance[1]:.6e}", lines=ODD_LINES, top=2 * ODD_LINES - 1,
                              **STATES[phase])
    (folder / "window.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "window.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0 or not (folder / "window.raw").exists():
        raise MeasureError(f"noise run failed in {folder}")
    figures = {}
    for name in ("signal_re", "signal_im", "refresh_re", "refresh_im", "bandwidth_hz"):
        found = re.search(rf"^{name} = (\S+)", output, re.M)
        if not found:
            raise MeasureError(f"the noise run in {folder} printed no {name}")
        figures[name] = float(found.group(1))
    frequency, densities = read_noise_raw(folder / "window.raw")
    expected = np.arange(1, 2 * ODD_LINES, 2) * CARRIER_HZ
    if frequency.shape != expected.shape or not np.allclose(frequency, expected, rtol=1e-6):
        raise MeasureError("noise sweep is not on the odd multiples of the carrier")
    return figures, frequency, device_densities(densities)


def main():
    corner = Corner.from_environment()
    netlist = corner.netlist.read_text()
    cap_corner = mim_corner(corner.header.read_text())
    kt = BOLTZMANN * (corner.temp + 273.15)

    # GAIN FROM TWO STATIC CS
    runs = [Run(name=f"gain_{cs:.1f}".replace(".", "p"), cs=((0, cs),), stop=LEVEL)
            for cs in (LOW_FF, HIGH_FF)]
    (t_low, (v_low,)), (t_high, (v_high,)) = simulate_all(corner, runs)
    gain = (settled_output(t_high, v_high, FIT_START, LEVEL, ratio=LPF_RATIO)
            - settled_output(t_low, v_low, FIT_START, LEVEL, ratio=LPF_RATIO)) / ((HIGH_FF - LOW_FF) * 1e-15)
    if gain < MIN_GAIN:
        raise MeasureError(f"channel gain {gain * 1e-12:.4g} mV/fF: the channel is not running")

    # CHARGE AMPLIFIER IN BOTH WINDOWS, FOLDED
    parts = parts_text(part_sizes(netlist))
    _, core = flat_devices(netlist, "ca_core")
    sense_sides, refresh_cap = cmfb_caps(core, cap_corner)
    terms = {}
    refresh = 0j
    time_constants = []
    pair_lines = {}
    for phase in ("w1", "w2"):
        figures, frequency, devices = run_window(corner, phase, parts, sense_sides)
        devices = core_noise_names(devices, core)
        for term, psd in group_terms(devices, TERMS).items():
            psd = np.broadcast_to(psd, frequency.shape)
            terms[term] = terms.get(term, 0.0) + folded_density(frequency, psd, HALF_SLOT, CARRIER_HZ) / 2
        refresh += complex(figures["refresh_re"], figures["refresh_im"]) / 2
        time_constants.append(1 / (2 * np.pi * figures["bandwidth_hz"]))
        for name, parts_psd in devices.items():
            found = re.match(r"ca\.pair_(in[pn])\.", name)
            if phase == "w1" and found:
                side = pair_lines.setdefault(found.group(1), {"thermal": 0.0, "flicker": 0.0})
                for kind in side:
                    side[kind] = side[kind] + parts_psd[kind][0]
    switches = terms.pop("window_switches")

    # CMFB REFRESH IN RESET
    # The step is held through both windows and cancels in the demodulator except for the
    # difference of its transfer between W1 and W2.
    sense = sum(sense_sides) / 2
    step_variance = kt * refresh_cap / (refresh_cap + sense) ** 2
    terms["cmfb_refresh"] = 2 * step_variance * abs(refresh) ** 2 / CARRIER_HZ

    # PRECHARGE RESIDUE AND LPF PARTS
    c1 = subckt_mim_total(netlist, "lpf_side", "XP", cap_corner, 3)
    tau = float(np.mean(time_constants))
    residue = float(np.mean([np.exp(-(release - PRECHARGE_END) / tau) for release in RELEASES]))
    terms["precharge_residue"] = sampling_density(c1 / PRECHARGE_EXCESS, corner.temp, SAMPLE_RATE) * residue ** 2
    terms["lpf_parts"] = sampling_density(c1, corner.temp, SAMPLE_RATE)

    # LPF OTA, CHOPPED
    figures = dict(run_deck(corner, ROOT / "benches" / "lpf_noise.sp"))
    keys = [key for key in figures if re.fullmatch(r"lpf_est_ch\d+_chopped_out_10hz_nv_rthz", key)]
    if not keys:
        raise MeasureError("lpf_noise.sp printed no chopped output noise")
    terms["lpf_ota"] = max(figures[key] for key in keys) ** 2 * 1e-18

    # FIGURES
    to_zf = lambda psd: np.sqrt(psd) / gain * 1e21
    print("noise figures are estimates: .noise of the charge amplifier in each window folded at the "
          "releases, and kT/C terms from the netlist's capacitors")
    print(f"gain_mv_ff = {gain * 1e-12:.4f}")
    print(f"lpf_c1_pf = {c1 * 1e12:.4f}")
    print(f"ca_window_tau_ns = {tau * 1e9:.2f}")
    print(f"precharge_residue_pct = {residue * 100:.2f}")
    print(f"cmfb_refresh_uncancelled_v_per_v = {abs(refresh):.3g}")
    for side, parts_psd in sorted(pair_lines.items()):
        print(f"pair_{side}_thermal_1mhz_nv_rthz = {np.sqrt(parts_psd['thermal']) * 1e9:.3f}")
        print(f"pair_{side}_flicker_1mhz_nv_rthz = {np.sqrt(parts_psd['flicker']) * 1e9:.3f}")
    for name, psd in terms.items():
        print(f"{name}_zf_rthz = {to_zf(psd):.4f}")
    print(f"window_switches_in_lpf_parts_zf_rthz = {to_zf(switches):.4f}")
    print(f"input_zf_rthz = {to_zf(sum(terms.values())):.4f}")


if __name__ == "__main__":
    main()
