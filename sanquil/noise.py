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


def read_noise_raw(path):
    """Frequency and every density (V^2/Hz) of an ASCII rawfile written from ngspice's noise1 plot."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path} cannot be read: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise MeasureError(f"{path} is not an ASCII rawfile") from error
    names = [lines[start + k].split()[1] for k in range(count)]
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise MeasureError(f"{path} holds {len(numbers)} numbers, expected {points * (count + 1)}")
    table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    if names[0] != "frequency":
        raise MeasureError(f"{path} does not start with frequency")
    return table[:, 0], {name: table[:, k] ** 2 for k, name in enumerate(names) if k > 0}


def device_densities(densities):
    """Per-device densities (V^2/Hz), each split into flicker and the rest.

    ngspice names a transistor's generators with dots (onoise.m.x1.xm1.msky...id) and a
    resistor's with underscores (onoise_r.x1.xr1.rbody_thermal).
    """
    names = {re.sub(r"^onoise[._]", "", name): psd for name, psd in densities.items()
             if re.match(r"onoise[._]", name) and name not in ("onoise_spectrum", "onoise.spectrum")}
    devices = {}
    for name, psd in names.items():
        base, _, suffix = name.rpartition("_" if name.endswith(("_1overf", "_thermal")) else ".")
        if base in names and suffix == "1overf":
            devices.setdefault(base, {})["flicker"] = psd
        elif base in names and suffix in GENERATORS:
            continue
        else:
            devices.setdefault(name, {})["total"] = psd
    for device, parts in devices.items():
        if "total" not in parts:
            raise MeasureError(f"the noise run gave no total for {device}")
        parts.setdefault("flicker", np.zeros_like(parts["total"]))
        parts["thermal"] = np.maximum(parts["total"] - parts["flicker"], 0.0)
    return devices


# generator suffixes ngspice adds below a device's total
GENERATORS = {"id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs", "thermal"}


def group_terms(devices, groups):
    """Sum device densities into named terms.

    `groups` holds (pattern, term, flicker term) rows. A device goes to the first row whose
    pattern matches its name; its flicker goes to the flicker term when the row names one. A
    device that matches no row fails, so that no source is dropped unseen.
    """
    terms = {}
    for _, term, flicker in groups:
        terms.setdefault(term, 0.0)
        if flicker:
            terms.setdefault(flicker, 0.0)
    for device, parts in devices.items():
        row = next((row for row in groups if re.search(row[0], device)), None)
        if row is None:
            raise MeasureError(f"no noise term takes {device}")
        _, term, flicker = row
        if flicker:
            terms[term] = terms[term] + parts["thermal"]
            terms[flicker] = terms[flicker] + parts["flicker"]
        else:
            terms[term] = terms[term] + parts["total"]
    return terms
