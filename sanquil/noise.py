"""Noise estimate of the clocked channel from .noise spectra and the netlist's capacitors."""
import re

import numpy as np

from .measure import MeasureError

BOLTZMANN = 1.380649e-23

# kit MIM density (F/um^2) and edge bias (um) by cap corner
MIM = {"nom": (2.0e-15, 0.15), "high": (2.23e-15, 0.245), "low": (1.78e-15, 0.055)}


def folded_density(frequency, psd, release_spacing, carrier):
    """Baseband density (V^2/Hz, one-sided) of a window sample demodulated at the carrier.

    `psd` is the one-sided density at odd multiples of the carrier frequency. Each window
    sample averages three releases `release_spacing` apart, and the demodulator's alternating
    sign moves the band around each odd multiple of the carrier to DC.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.size == 0:
        raise MeasureError("noise spectrum and frequency must match and not be empty")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise MeasureError("noise density must be finite and not negative")
    harmonic = frequency / carrier
    if not np.allclose(harmonic, np.round(harmonic)) or np.any(np.round(harmonic) % 2 != 1):
        raise MeasureError("the spectrum must sit on odd multiples of the carrier")
    omega = 2 * np.pi * frequency
    average = np.abs((1 + np.exp(-1j * omega * release_spacing)
                      + np.exp(-2j * omega * release_spacing)) / 3) ** 2
    return float(2 * np.sum(psd * average))


def sampling_density(capacitance, temperature_c, sample_rate):
    """Baseband density (V^2/Hz) of kT/C sampled on both sides of a differential capacitor pair."""
    if capacitance <= 0 or sample_rate <= 0:
        raise MeasureError("capacitance and sample rate must be positive")
    variance = 2 * BOLTZMANN * (temperature_c + 273.15) / capacitance
    return 2 * variance / sample_rate


def mim_corner(header_text):
    found = re.search(r"parameters_cap_(\w+)\.spice", header_text)
    if not found or found.group(1) not in MIM:
        raise MeasureError("the header names no MIM corner")
    return found.group(1)


def subckt_mim_total(netlist_text, subckt, prefix, corner, count):
    """Sum of the MIM instances whose names start with `prefix` in `subckt`, at the cap corner."""
    block = re.search(rf"\.subckt {subckt}\b(.*?)\.ends", netlist_text, re.S | re.I)
    if not block:
        raise MeasureError(f"the netlist holds no {subckt}")
    found = re.findall(rf"^{prefix}\w*\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_[12]\s+w=([\d.]+)\s+l=([\d.]+)",
                       block.group(1), re.M | re.I)
    if len(found) != count:
        raise MeasureError(f"expected {count} {prefix} capacitors in {subckt}, found {len(found)}")
    density, edge = MIM[corner]
    return sum(density * (float(w) + edge) * (float(l) + edge) for w, l in found)
