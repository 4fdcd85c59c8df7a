"""Noise estimate of the clocked channel from .noise spectra and the netlist's capacitors."""
import re

import numpy as np

from .measure import MeasureError
from .netlist import mim_total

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


# ROLES OF THE CHARGE AMPLIFIER'S DEVICES
# Roles follow what a device's gate and channel are connected to, so that the schematic and a flat
# extraction, whose devices are renumbered and split into fingers, give the same terms.
CMFB_GATES = ("cm", "cmb", "pd")


def core_role(device):
    """pair_inp, pair_inn, tail, cmfb or other, for one device of the flat ca_core."""
    if not device.is_mos:
        return "other"
    gate = device.gate.lower()
    if gate in ("inp", "inn"):
        return f"pair_{gate}"
    if gate == "vbn" and device.drain.lower() != device.source.lower():
        return "tail"
    if gate in CMFB_GATES:
        return "cmfb"
    return "other"


def core_noise_names(devices, core_devices, instance="xca"):
    """Device densities with the core's own renamed ca.ROLE.PATH, every other device as it was.

    ngspice names a kit device of the core m.INSTANCE.PATH.LEAF (r. for a resistor); one that the
    flat core does not hold fails.
    """
    by_path = {device.name: device for device in core_devices}
    renamed = {}
    for name, parts in devices.items():
        found = re.match(rf"^[mr]\.{instance}\.(.+)\.[^.]+$", name)
        if not found:
            if f".{instance}." in f".{name}":
                raise MeasureError(f"no noise role for {name}")
            renamed[name] = parts
            continue
        device = by_path.get(found.group(1))
        if device is None:
            raise MeasureError(f"{name} is no device of the flat ca_core")
        renamed[f"ca.{core_role(device)}.{found.group(1)}"] = parts
    return renamed


def switched_nets(devices, net, gates=("cm", "cmb")):
    """Nets that the channel of a MOS gated by one of `gates` joins to `net`."""
    found = set()
    for device in devices:
        if not device.is_mos or device.gate.lower() not in gates:
            continue
        ends = (device.drain.lower(), device.source.lower())
        if net.lower() in ends:
            found.update(end for end in ends if end != net.lower())
    return found


def cmfb_caps(devices, corner):
    """Sense and refresh capacitance of one CMFB side (F), from the flat core's MIM devices.

    Sense caps join an output to CMC. Refresh caps have a plate that a CMFB switch joins to CMC.
    """
    density, edge = MIM[corner]
    sides = []
    for output in ("outp", "outn"):
        sense = [device for device in devices if device.is_mim
                 and {node.lower() for node in device.nodes} == {output, "cmc"}]
        sides.append(sense)
    plates = switched_nets(devices, "cmc")
    refresh = [device for device in devices if device.is_mim
               and "cmc" not in {node.lower() for node in device.nodes}
               and plates & {node.lower() for node in device.nodes}]
    if not all(sides) or len(refresh) < 2:
        raise MeasureError(f"the core's CMFB shows {len(sides[0])} and {len(sides[1])} sense caps and "
                           f"{len(refresh)} refresh caps")
    return [mim_total(side, density, edge) for side in sides], mim_total(refresh, density, edge) / 2
