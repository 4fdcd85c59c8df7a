import numpy as np
import pytest

from sanquil import noise
from sanquil.measure import MeasureError

CARRIER = 1e6
SPACING = 62.5e-9


def odd_lines(count):
    return np.arange(1, 2 * count, 2) * CARRIER


def test_white_noise_folds_to_twice_variance_over_sample_rate():
    # white density N0 up to 300 MHz, releases that do not average (spacing 0)
    frequency = odd_lines(150)
    density = np.full(150, 4e-16)
    variance = 4e-16 * 300e6
    folded = noise.folded_density(frequency, density, 0.0, CARRIER)
    assert folded == pytest.approx(2 * variance / 2e6, rel=1e-9)


def test_three_releases_attenuate_the_first_line_only_a_little():
    frequency = odd_lines(1)
    single = noise.folded_density(frequency, [1e-15], 0.0, CARRIER)
    averaged = noise.folded_density(frequency, [1e-15], SPACING, CARRIER)
    expected = abs((1 + np.exp(-1j * 2 * np.pi * 1e6 * SPACING) + np.exp(-2j * 2 * np.pi * 1e6 * SPACING)) / 3) ** 2
    assert averaged / single == pytest.approx(expected)
    assert 0.9 < expected < 1.0


def test_spectrum_off_the_odd_lines_fails():
    with pytest.raises(MeasureError, match="odd multiples"):
        noise.folded_density([2e6, 4e6], [1e-15, 1e-15], SPACING, CARRIER)


def test_negative_density_fails():
    with pytest.raises(MeasureError, match="negative"):
        noise.folded_density(odd_lines(2), [1e-15, -1e-15], SPACING, CARRIER)


def test_sampling_density_of_one_picofarad():
    # 2 kT/C for the pair at 27 C, two samples a period
    expected = 2 * (2 * 1.380649e-23 * 300.15 / 1e-12) / 2e6
    assert noise.sampling_density(1e-12, 27.0, 2e6) == pytest.approx(expected)
    assert noise.sampling_density(2e-12, 27.0, 2e6) == pytest.approx(expected / 2)


NETLIST = """* cells
.subckt lpf_side IN SUM OUT
XP1 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=22.76 l=22.76
XP2 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=22.76 l=22.76
XP3 t3 b3 sky130_fd_pr__cap_mim_m3_1 w=22.76 l=22.76
XI1 OUT SUM sky130_fd_pr__cap_mim_m3_1 w=110 l=110
.ends lpf_side
"""


@pytest.mark.parametrize("corner, expected_pf", [("nom", 3 * 2.0e-3 * 22.91 ** 2),
                                                 ("high", 3 * 2.23e-3 * 23.005 ** 2),
                                                 ("low", 3 * 1.78e-3 * 22.815 ** 2)])
def test_input_parts_from_the_netlist(corner, expected_pf):
    total = noise.subckt_mim_total(NETLIST, "lpf_side", "XP", corner, 3)
    assert total * 1e12 == pytest.approx(expected_pf, rel=1e-9)


def test_missing_part_fails():
    with pytest.raises(MeasureError, match="expected 4"):
        noise.subckt_mim_total(NETLIST, "lpf_side", "XP", "nom", 4)


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError, match="no lpf_side"):
        noise.subckt_mim_total("* empty\n", "lpf_side", "XP", "nom", 3)


def test_cap_corner_from_header():
    header = ".include /kit/continuous/parameters_cap_high.spice\n"
    assert noise.mim_corner(header) == "high"
    with pytest.raises(MeasureError):
        noise.mim_corner(".include /kit/parameters_fet_tt.spice\n")
