from pathlib import Path

import pytest

from sanquil.measure import MeasureError
from sanquil.spice import Corner, Design, Run, channel_deck, check_log, step_source, trim_sources


def corner():
    fixed = Corner(name="tt", vdd=1.8, temp=27, header=Path("/models/header.spice"),
                   netlist=Path("/cells/cells.spice"), folder=Path("/tmp"))
    fixed.__dict__["design"] = Design(cr_code0_ff=22.25, cr_code31_ff=30.0, cf_ff=20.0)
    return fixed


def test_start_parameters_follow_the_bench_defaults():
    # channel.inc sets defaults; the run's own values must come later to win
    deck = channel_deck(corner(), Run(name="probe", stop=1e-6, start="pd_release", pd_release=2e-6))
    assert deck.index(".param supply_start=1 pd_start=1 pd_release=2e-06") > deck.index("channel.inc")


def test_supply_and_temperature_override_the_corner():
    deck = channel_deck(corner(), Run(name="probe", stop=1e-6, vdd=1.62, temp=-40))
    assert deck.index(".temp -40") > deck.index("header.spice")
    assert ".param vdd=1.62" in deck
    assert ".param vdd=1.8" not in deck


def test_models_and_cells_come_first():
    deck = channel_deck(corner(), Run(name="probe", stop=1e-6))
    lines = deck.splitlines()
    assert lines[0].startswith("Sanquil probe")
    assert lines[1] == ".include /models/header.spice"
    assert lines[2] == ".include /cells/cells.spice"
    assert "$ROOT" not in deck


def test_corner_code_nulls_the_rest_value():
    # 22.25 + 14 * 0.25 = 25.75 is the nearest to 25.7
    assert corner().design.code == 14
    assert Design(cr_code0_ff=20.0, cr_code31_ff=27.75, cf_ff=20.0).code == 23


def test_code_is_clipped_to_the_trim_range():
    assert Design(cr_code0_ff=26.5, cr_code31_ff=34.25, cf_ff=20.0).code == 0
    assert Design(cr_code0_ff=15.0, cr_code31_ff=22.75, cf_ff=20.0).code == 31


def test_awake_run_presets_the_lpf_to_the_expected_output():
    # 0.96 * 0.5 V / 20 fF = 24 mV/fF; Cs 30.7 against Cr 25.75 at code 14 gives 118.8 mV
    deck = channel_deck(corner(), Run(name="probe", stop=1e-6, cs=((0, 30.7),)))
    assert "v(outp)=0.959400 v(outn)=0.840600" in deck


def test_steps_hold_each_value_until_the_next():
    line = step_source("Vcs", "cs_ff", ((0, 25.7), (1e-5, 26.7)))
    assert line == "Vcs cs_ff 0 pwl(0 25.7 1e-05 25.7 1.0001e-05 26.7)"


def test_steps_must_start_at_zero_and_rise():
    with pytest.raises(MeasureError):
        step_source("Vcs", "cs_ff", ((1e-6, 25.7),))
    with pytest.raises(MeasureError):
        step_source("Vcs", "cs_ff", ((0, 25.7), (2e-6, 26.7), (1e-6, 25.7)))


def test_trim_bits_follow_the_code_msb_first():
    lines = trim_sources(((0, 18), (1e-5, 5)))
    # 18 = 10010, 5 = 00101
    assert lines[0] == "Vtrim4_unit trim4_unit 0 pwl(0 1 1e-05 1 1.0001e-05 0)"
    assert lines[2] == "Vtrim2_unit trim2_unit 0 pwl(0 0 1e-05 0 1.0001e-05 1)"
    assert lines[4] == "Vtrim0_unit trim0_unit 0 pwl(0 0 1e-05 0 1.0001e-05 1)"


def test_a_logic_model_that_did_not_load_fails():
    log = ("Instance: a.xdut.aclkgen   Message: d_cosim failed to load simulation binary clkgen.so.\n"
           "No. of Data Rows : 20\n")
    with pytest.raises(MeasureError, match="failed to load"):
        check_log(log, "supply.sp")


def test_a_logic_model_with_the_wrong_port_count_fails():
    # a library built from an older clkgen with one phase fewer
    log = ("Instance: a.xdut.aclkgen   Message: Warning: mismatched XSPICE/co-simulator output counts: 10/9.\n"
           "No. of Data Rows : 20\n")
    with pytest.raises(MeasureError, match="output counts"):
        check_log(log, "supply.sp")


def test_a_clean_log_passes():
    check_log("Note: Dynamic gmin stepping completed\nNo. of Data Rows : 20\n", "supply.sp")
