import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from sanquil.measure import MeasureError, window_mean
from sanquil.noise import folded_density, mim_corner, sampling_density, subckt_mim_total
from sanquil.spice import ROOT, TIMEOUT_S, Corner, Run, run_deck, simulate_all

SAMPLE_RATE = 2e6                 # LPF transfers per second
HALF_SLOT = 62.5e-9               # spacing of the three releases
CARRIER_HZ = 1e6
ODD_LINES = 150                   # 1, 3, ... 299 MHz
LOW_FF, HIGH_FF = 20.7, 30.7
LEVEL = 60e-6
AVERAGE = 5e-6

# charge amplifier in one window, switches held in that phase's state
WINDOW_DECK = """Sanquil noise: charge amplifier and demodulator in window {phase}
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
Xvmid vrefh vrefl vmid 0 vmid
Xbias ibias pd vbn vbnc vbpc vbp lp_vbn lp_vbnc lp_vbpc lp_vbp vdd 0 bias

* STATIC PHASES
Von on 0 {{vdd}}
Voff off 0 0
Xcarrier {car} {carb} vrefh vrefl plate crb vdd 0 carrier
Vac plate_drive 0 dc 0 ac 1

* SENSOR AND CHARGE AMPLIFIER
Csensor plate sense 25.7f
Cparasitic sense 0 10f
Xota sense inn ca_outp ca_outn cmc vbn vbnc vbpc vbp vdd 0 ca_ota
Xnet sense inn ca_outp ca_outn crb vmid on off off off off off on vdd 0 ca_network
Xcmfb ca_outp ca_outn cmc vmid vbn off on 0 ca_cmfb

* DEMODULATOR AND LPF INPUT PARTS
Xdemod ca_outp ca_outn lp_inp lp_inn {w1} {w1b} {w2} {w2b} vdd 0 demod
Xlpf lp_inp lp_inn lp_vmid lp_vmid lp_vmid lp_vmid vmid on off on off on off off on 0 lpf_network
Rlp lp_vmid vmid 1

* DC OPERATING POINT ONLY
* Held nodes have no DC path; noiseless teraohm paths and a CM level shift set the clocked
* bias point and leave the circuit open above 1 Hz.
Rdcp ca_outn sense 1T noisy=0
Rdcn ca_outp inn 1T noisy=0
Ecm cmset 0 vol='(v(ca_outp) + v(ca_outn)) / 2 - v(vmid) + v(vbn)'
Rcm cmset cmc 1T noisy=0
Rplate plate_drive plate 1T noisy=0

.control
noise v(lp_inp, lp_inn) Vac lin {lines} 1meg {top}meg 1
setplot noise1
wrdata window.dat onoise_spectrum
.endc
.end
"""


def window_spectrum(corner: Corner, phase: str) -> np.ndarray:
    """One-sided noise density (V^2/Hz) at the LPF input, at 1, 3, 5 ... MHz."""
    states = {"w1": dict(car="on", carb="off", w1="on", w1b="off", w2="off", w2b="on"),
              "w2": dict(car="off", carb="on", w1="off", w1b="on", w2="on", w2b="off")}[phase]
    folder = corner.folder / f"noise_{phase}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "window.sp"
    top = 2 * ODD_LINES - 1
    deck.write_text(WINDOW_DECK.format(phase=phase, header=corner.header, netlist=corner.netlist,
                                       lines=ODD_LINES, top=top, **states))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "window.dat").exists():
        raise MeasureError(f"noise run failed in {folder}")
    data = np.loadtxt(folder / "window.dat", ndmin=2)
    if data.shape != (ODD_LINES, 2):
        raise MeasureError(f"noise spectrum in {folder} has shape {data.shape}")
    frequency, density = data[:, 0], data[:, 1]
    expected = np.arange(1, top + 1, 2) * 1e6
    if not np.allclose(frequency, expected, rtol=1e-6):
        raise MeasureError("noise sweep is not on the odd multiples of the carrier")
    return frequency, density ** 2


def main():
    corner = Corner.from_environment()

    # GAIN FROM TWO STATIC CS
    runs = [Run(name=f"gain_{cs:.1f}".replace(".", "p"), cs_source=f"Vcs cs_ff 0 dc {cs}", stop=LEVEL)
            for cs in (LOW_FF, HIGH_FF)]
    (t_low, (v_low,)), (t_high, (v_high,)) = simulate_all(corner, runs)
    gain = (window_mean(t_high, v_high, LEVEL - AVERAGE, LEVEL)
            - window_mean(t_low, v_low, LEVEL - AVERAGE, LEVEL)) / ((HIGH_FF - LOW_FF) * 1e-15)
    if gain <= 0:
        raise MeasureError(f"channel gain {gain:g} V/F is not positive")

    # CHARGE AMPLIFIER AND DEMODULATOR, FOLDED
    ca_psd = np.mean([folded_density(*window_spectrum(corner, phase), HALF_SLOT, CARRIER_HZ)
                      for phase in ("w1", "w2")])

    # LPF SAMPLING, FROM THE NETLIST'S C1
    c1 = subckt_mim_total(corner.netlist.read_text(), "lpf_side", "XP", mim_corner(corner.header.read_text()), 3)
    sampling_psd = sampling_density(c1, corner.temp, SAMPLE_RATE)

    # LPF OTA, CHOPPED
    figures = dict(run_deck(corner, ROOT / "benches" / "lpf_noise.sp"))
    key = "lpf_est_ch1_chopped_out_10hz_nv_rthz"
    if key not in figures:
        raise MeasureError(f"lpf_noise.sp printed no {key}")
    ota_psd = max(figures[key], figures.get("lpf_est_ch0_chopped_out_10hz_nv_rthz", 0.0)) ** 2 * 1e-18

    terms = {"ca": ca_psd, "lpf_sampling": sampling_psd, "lpf_ota": ota_psd}
    total = np.sqrt(sum(terms.values())) / gain * 1e21
    print("noise figures are estimates from .noise in each phase plus kT/C of the LPF input parts")
    print(f"gain_mv_ff = {gain * 1e-12:.4f}")
    print(f"lpf_c1_pf = {c1 * 1e12:.4f}")
    for name, psd in terms.items():
        print(f"{name}_zf_rthz = {np.sqrt(psd) / gain * 1e21:.4f}")
    print(f"input_zf_rthz = {total:.4f}")


if __name__ == "__main__":
    main()
